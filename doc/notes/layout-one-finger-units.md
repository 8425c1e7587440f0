# Layout: no stripe labels on one-finger units

## Failure
The first placement of the cmfb switches (NMOS 1/0.5 um and PMOS 3/0.5 um, one finger each) put both stripes and the gate at the same point, the position of the gate label.

## Cause
Magic's MOS generator labels no diffusion stripe on a one-finger unit, so the lookups of D0 and S1 fell through to the last label found.

## Fix
The placement proc no longer reads labels. The stripes lie at a pitch of l + 0.38 um, centred in the unit's box, and the upper gate strip lies 0.22 um above the fingers. These positions were checked against the label positions of every core unit. Note that the gate height is computed with w / 2.0, because Tcl divides integers exactly (w = 5 gave 2 and put the gate of the first-stage short 0.5 um low).
