# Gain of the vcmb replica amplifier

## Failure
After the quarter loads and the control PMOS went to L = 0.5 um, the loop bench read the output common mode 17 to 19 mV below vocm at tt_1p20V_27C and ff_1p32V_m40C (schematic), and the replica's own output sat 30 mV under vocm.

## Cause
The amplifier had a diode load on each side, so its gain was near 1. It balances only where vcmb equals its own diode level, and the shorter control device needed vcmb about 20 mV lower than that. The rest appeared as 30 mV at the amplifier's input.

## Fix
The vcmb side's PMOS became a mirror of the diode on the replica side, so the amplifier's output node is high impedance and the replica holds its output within 2 mV of vocm. The pole of that node cost replica margin (30 to 47 degrees), which a nulling resistor three times larger (about 20 kOhm) restored to 58 to 67 degrees at every corner (loop bench). The output common mode then read within 0.02 mV of vocm at every corner.
