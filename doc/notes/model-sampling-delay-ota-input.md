# Model: OTA input capacitance in the sampling bench

## Failure
The sampling bench first held the network without any stand-in for the OTA. At tt_1p20V_27C it gave a sampling delay of 0.464 ns, against 0.57 ns from the sine fit of the full signoff run of commit 12720ef. In the model bench's sine segment (`signoff sim /tmp/model/try.toml model --corner tt_1p20V_27C --samples 0` on commit e7c633f, the model's files not yet committed) the model read 0.06 mV high at the rising zero crossing and 0.09 mV low at the falling one, about 70 ps early.

## Cause
The OTA's input pair loads each summing node with about 0.5 pF, as the OTA bench's feedback factor implies. During tracking, the current into C_S flows through S3, and the charge held at the p1e fall counts the summing node's whole capacitance, so that load adds to the input time constant.

## Fix
The sampling bench places a capacitor on each summing node, and the model bench sizes it from the OTA bench as C_F/beta - C_S - C_F - C_w of that bench's own network (535 fF a side at tt). The delay at tt became 0.521 ns. Half the difference between the sine segment's rising and falling zero crossings, which is the part that a delay gives, fell from 0.07 to 0.02 mV. The sine fit still reads 0.05 ns more. It fits 32 samples, a third of a period, with the gain held at 2, and over that window the stage's gain error of 0.08% can move its delay by about 0.07 ns.
