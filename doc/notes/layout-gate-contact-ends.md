# Layout: pSD enclosure of the PMOS gates

## Cause
With `botc 0` the MOS generator leaves out the gate contacts at the bottom end of the fingers. The kit's DRC deck then reported pSD.i (pSD enclosure of a PFET gate, 0.30 um) at the bottom end of every PMOS unit.

## Fix
Every unit keeps its gate contacts at both ends (the default). One gate strip carries the gate out and the other is left unconnected on Metal2. The top strip is used, except on the cmfb switch PMOS, which take their gates down to the rows below them.
