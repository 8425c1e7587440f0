# Model: load of the trim bridge node

## Failure
The first run of the model bench at tt_1p20V_27C (`signoff sim /tmp/model/try.toml model --corner tt_1p20V_27C --samples 0` on commit 9d4e405, the model's files not yet committed, with the scratch configuration adding the model bench to `signoff/shelgain.toml`) took the trim array's weights from the netlist alone, with node X loaded by the bridge, the 31 units and the 4 fF wire estimate of `xschem/trim.sch`. Each unit then passed 0.290 fF to the summing node. The model's gain spanned 1.80% from code 00000 to 11111 against 1.68% in the stage, and the largest difference was 0.42 mV (0.042% of 1 V) at code 00000 and full scale.

## Cause
The stage passes 0.271 fF a unit, so node X carries about 10 fF more than the netlist's capacitors. That is the junction and overlap capacitance of the X reset switch (NMOS 4u and PMOS 10u at L 0.5u), which the wire estimate does not hold and which the device models add in every transient.

## Fix
The sampling bench places both trim arrays on the summing nodes and reads the gain at codes 00000 and 11111. Their difference is 62 units of the passed capacitance, from which the model bench computes the whole load of node X (13.2 to 13.7 fF over the four corners) and writes it as trim_node_ff. The netlist's wire estimate is kept in the parameter file's comments. The same command on commit e7c633f then gave 0.013% of 1 V, with the largest difference 0.13 mV.
