# Layout: sources shorted to drains

## Cause
Magic's MOS generator labels the diffusion stripes D0, S1, D2 and so on, but the last stripe of a unit gets no label. The first OTA script looked up every stripe by its label. The lookup of the missing label left the box on the stripe before it, so the drain strap put a via on a source stripe, and the extracted OTA had every source and drain on one net.

## Fix
The stripe positions were first taken from D0 and S1 alone, with the others at that pitch. They are now computed from the unit's box without labels (see layout-one-finger-units.md). If you change the generator options, check the extracted netlist of one unit before you trust the positions.
