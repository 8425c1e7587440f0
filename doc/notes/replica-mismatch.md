# Output common mode on mismatch samples

## Failure
On ten fixed-seed mismatch samples at tt_1p20V_27C the loop bench reads the frozen output common mode -8.5 to +5.2 mV from vocm, two samples outside 5 mV, and the startup bench reads -3.7 to +12.6 mV at ready, five outside (`signoff sim` of a configuration outside CI that adds both rows with ten samples to the project's own, extracted OTA).

## Cause
The output common mode is the OTA's needed control voltage less vcmb, and the loop gain does not reduce that difference. The vcmb replica is a tenth of one OTA half, with its quarter load, diode and control device at 1.7 to 3 um2, so their threshold mismatch moves vcmb by several mV. The OTA's own quarter loads and control device (15 to 17 um2) add to it.

## Attempts
Each was the loop bench on the same ten samples (sample 7 is the worst in every case):

| Change | Output common mode, least to most |
|---|---|
| none | -8.46 to +5.17 mV |
| replica amplifier pair 16 times larger in area | -8.46 to +5.17 mV, replica margin down to 43 degrees |
| every replica device but the amplifier twice as wide, Miller capacitor doubled, nulling resistor halved | -6.93 to +4.05 mV |
| the same four times | -5.85 to +3.26 mV |

The replica's share falls as expected, but sample 7 stays outside 5 mV even with a replica of 0.4 times an OTA half, so the OTA's own control device and quarter loads must grow as well, which changes the drawn layout and the common-mode loop's margin. The row stays open with its best figure in `signoff/pending`.
