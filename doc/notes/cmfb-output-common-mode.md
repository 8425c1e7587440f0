# Output common mode away from vocm at the corners

## Failure
In the frozen-clock benches the outputs sit 3.5 mV from vocm at tt_1p20V_27C, but 9.6 mV at tt and 125 C, 16 mV at ff_1p32V_m40C and 125 C, and 28 to 31 mV at both ss corners. The loop and noise benches then refuse their figures, as they must.

## Cause
The switched-capacitor cmfb stores vcmb - vocm, so the output common mode lands at vocm plus the difference between the control voltage that the loads need and vcmb. The quarter loads carry the difference between half the tail current and the fixed loads, so a few percent of tracking error between the PMOS tail (at 0.2 V Vsd) and the NMOS mirror becomes 10 to 20% of the quarter current, and the control device's gm of about 0.2 mS turns it into tens of mV.

## Attempts
1. A control device and vcmb diode four times wider moved the error at 27 C from -3.3 mV to -12.8 mV and did not shrink its spread over temperature.
2. A replica of one first-stage half and of the control branch at a quarter of the current, generating vcmb, left 10 to 39 mV over the corners, because the quarter current is a small difference of two large ones and the replica's own ratio errors are as large.
3. Every PMOS mirror that feeds the loads and the control branch was given the tail's own Vsd through a replica input device with its gate at vicm, and the finger widths of each mirror pair were made equal. The tail then tracked the NMOS loads within 1%, but at tt the output common mode still sat 15 mV from vocm and at the other corners 70 mV or more. A 1% error of a 230 uA branch is 2 uA of quarter current, and the control device's 0.15 mS turns that into 15 mV, so this part of the error cannot be matched away.

4. The control device became 24 um at 60 uA, near weak inversion, with a 4.2 um vcmb diode, and 1.35 pF from the control node to ground keeps the common-mode loop gain where it was. The refresh capacitors grew to 240 fF so that the control node still loses a fifth of its error each cycle. The settled level depends only on C_R, so the divider does not move it. The diode and quarter loads went to L = 0.5 um, which moved the pole at vq up and gave 62 to 66 degrees of common-mode margin.

With attempt 4 the loop bench reads the output common mode at -5.0 mV (tt_1p20V_27C), 1.0 mV (ss_1p08V_m40C), 4.2 mV (ff_1p32V_m40C), +8.9 mV (ss_1p08V_125C), +8.2 mV at tt and 125 C with 1.08 V and +2.5 mV with 1.32 V. The error now moves with supply and temperature by about 14 mV in all, so ss_1p08V_125C and the hot, low-supply points stay over 5 mV. Those figures stay pending.
