# Common-mode margin at the hot crossings

## Failure
Outside CI, the loop bench reads 49.3 degrees of common-mode margin at ff, 125 C, 1.08 V and 46.6 degrees at ss, 125 C, 1.08 V with bcs capacitors, against 55 degrees (`make crossings`, extracted OTA, recorded in `doc/crossings.md`). The CI corners read 55.0 to 63.9 degrees.

## Cause
The common-mode loop crosses near 30 MHz. Below that the positive path through C_F, the summing nodes and the tail (stronger where the tail's gds is largest, fast devices at 125 C) costs phase, and above it the pole of the NMOS cascodes' source node and the second stage's output pole take the rest. Smaller MIM capacitors (bcs) raise the crossover into that region.

## Attempts
Each was `signoff sim` of the loop bench at ff, 125 C, 1.08 V on a configuration made of the project's own and the crossing corners, with the OTA as a schematic (50.0 degrees unchanged):

| Change | Common-mode margin | Crossover |
|---|---|---|
| none | 50.0 deg | 30.3 MHz |
| sense capacitors 1.5 times larger | 50.5 deg | 31.5 MHz |
| sense capacitors 0.67 times | 49.5 deg | 29.3 MHz |
| NMOS cascodes 300/1 um (and their replicas) | 49.7 deg | 28.8 MHz |

None moves the margin by more than 0.5 degree. The case stays open in `signoff/pending` with its best figure.
