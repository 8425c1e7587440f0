# Operating point of the array bench at a crossing

## Failure
After vcmb got its own capacitor and the replica's nulling resistor went to 80 um, `make crossings` voided the array bench at ff_1p32V_m40C with passives at wcs. The operating point of code 00000 failed in gmin and source stepping and then in the transient start ("trouble with node iref"), though the 31 other codes solved. The same run with the earlier replica solved every code.

## Cause
With the clocks frozen, the stage's DC equations have more than one solution, and the default start finds the right one only by luck. A start with vcmb alone at 0.66 vdda converged, but to outputs 349 mV off vocm, which the bench refuses.

## Fix
The bench starts vcmb and the cmfb control node together at 0.6 vdda, near the level that both settle at over the corners. Every code then solves at the four corners and at the four crossings that run the array bench. At tt_1p20V_27C the figures are those of the full run (step_max_pct 0.055218, step_min_pct 0.053448, range_pct 1.6841).
