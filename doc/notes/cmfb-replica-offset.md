# Output common mode with the vcmb replica

## Failure
With vcmb from the closed-loop replica, the loop bench at tt_1p20V_27C read the output common mode 23.6 mV below vocm, and 22.2 mV and 22.1 mV below at tt, 125 C with vdda 1.08 V and 1.32 V. The frozen-clock decks then refused their figures.

## Cause
The quarter loads, the cmfb control PMOS and its quarter-load diode were drawn with other finger widths in the OTA (14, 6 and 7 fingers) than in the replica (one finger each). The narrow-width and edge effects of a finger moved each device's current at a given gate voltage by a few percent. The quarter load carries a small difference of large mirrored currents, so the needed control voltage of the OTA differed from the replica's vcmb by enough to place the output common mode 22 mV low at every corner.

## Fix
The OTA's quarter loads, control PMOS and diode have ten fingers of exactly the replica's finger width, and every replica device has the finger width of the device that it copies. The loop bench reads the output common mode within 0.02 mV of vocm at every corner and hot point.

## Attempts
1. The NMOS control device of the plan sat in triode at ff and 125 C, because its drain is the quarter-load diode at about 0.17 V. It became a PMOS from vdda that feeds the diode, which is saturated at every corner and keeps one inversion in the loop.
2. A PMOS-input replica amplifier lost its tail at ss, 1.08 V, -40 C with inputs at vocm. It became an NMOS pair with PMOS diode loads, whose output level matches the PMOS control device.
3. Input devices 0.5/4 um made the amplifier too weak to reach the needed vcmb at ss. 8/1 um devices work at every corner.
4. With the second stage of the replica lengthened to 1.2 um to copy the OTA, the replica loop's margin fell to 36 to 56 degrees, because the larger gate slowed the replica's output. A 3.75 pF Miller capacitor with 6.8 kOhm of nulling moved the crossover to about 2 MHz and restored 63 to 70 degrees at the worst hot points.
