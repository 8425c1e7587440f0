# Layout: rppd without EXTBlock

## Failure
The nulling resistors, drawn with Magic's rppd generator, came out of `gds write` with no EXTBlock (111/0). Extracted from that GDS, a trial resistor gave no device at all, while the kit's DRC passed it.

## Cause
Magic's GDS output for this kit leaves EXTBlock out, and Magic's GDS input makes a poly resistor only where EXTBlock covers it. The kit's DRC checks the EXTBlock enclosure (Rppd.d, 0.18 um) only where there is EXTBlock.

## Fix
The `layout` rule of the Makefile runs layout/extblock.py after Magic. It draws EXTBlock 0.18 um around the poly of every resistor (GatPoly merged with the 128/0 body that it touches) and rewrites build/layout/ota.gds. The resistors are drawn with `bar 0` for CntB.h1.
