# NMOS load headroom at ff and 125 C

## Failure
A prototype netlist of the OTA and bias, its two loops closed by controlled sources in the testbench, was run at ff and 125 C at 1.08 V and 1.32 V (operating point only). With a second stage of 60 um at 0.13 um the first-stage output sat at 0.37 V, and the second-stage Vgs less the saturation voltages of the NMOS cascode and load was -0.027 V and -0.035 V, where 0.1 V is required. The cascode was in triode and the gain fell to 63 dB.

## Cause
The first-stage output is the second stage's Vgs. Fast devices at 125 C have the lowest threshold, so that Vgs drops below the two saturation voltages that the load stack needs.

## Fix so far
The second stage was narrowed to 20 um, which raises its Vgs by about 0.1 V, and the NMOS cascode was widened to 80 um. The margin became 0.109 V and 0.102 V in the same runs, and 0.30 V at tt_1p20V_27C in the loop bench. The price is PMOS headroom at ss and 1.08 V: the PMOS cascode there sits 0.04 to 0.09 V short of saturation. Both cases are rows of the project's configuration (ota_load_headroom_hot) or pending items, because a telescopic stack of five devices at 1.08 V leaves about 0.08 V between them.
