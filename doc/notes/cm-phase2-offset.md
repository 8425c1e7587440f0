# Output common mode at the end of phase 2

## Failure
The startup bench reads the output common mode 6.8 mV above vocm at tt_1p20V_27C and 9.1 mV above it at ff_1p32V_m40C at the first phase-2 end after ready, against 5 mV (`signoff sim signoff/shelgain.toml startup --corner tt_1p20V_27C` and the full run, schematic). The frozen-phase loop bench reads the same common mode within 0.02 mV of vocm at every corner.

## Cause
The refresh capacitors settle so that, at the end of phase 2, the output common mode sits vocm plus the control voltage that the OTA holds then, less vcmb. In a transient of shelgain_core with clkgen at 20 MS/s (the step bench's netlist, schematic), the output common mode is 15 to 28 mV below vocm at the end of phase 1 and 6 to 13 mV above it at the end of phase 2, at every corner. With the clock ten times slower the same circuit ends phase 2 within 2.3 mV of vocm. So the control voltage has not reached the OTA's own need by the end of a 25 ns phase 2: part of the common-mode step between the phases settles with a slow mode of the common-mode loop, which the positive path through C_F and the summing nodes gives a pole in the right half plane near 1 MHz.

## Attempts
Each was the same transient at tt_1p20V_27C (and at ff_1p32V_m40C where given), read at the end of phase 2:

| Change | Output common mode less vocm |
|---|---|
| none | +9.0 mV (ff_1p32V_m40C +12.7 mV) |
| tail margin 60 mV larger (vicm and the PMOS cascode gate 60 mV lower as ideal shifts, second stage 1.5 times wider) | +7.9 mV (ff_1p32V_m40C +11.9 mV) |
| vicm held by an ideal source | +7.3 mV |
| 1.35 pF from the control node to ground restored, with the quarter loads at L = 1 um | +9.5 to +31.5 mV over the four corners |

None brings it within 5 mV. A faster slow mode needs more common-mode loop gain below 1 MHz, which the switched-capacitor sense, holding its charge in phase 1, does not give. The row stays open with its best figure in `signoff/pending`.
