# First-stage short over its budget

## Failure
The switch deck at ss_1p08V_m40C read 722 Ohm for the first-stage short (NMOS 20 um, PMOS 40 um, L 0.5 um) over 0.40 to 0.70 V, against 400 Ohm.

## Cause
The first-stage outputs sit near 0.6 V at the slow cold corner, where neither half of a gate this small is far above threshold.

## Fix
The short was doubled to NMOS 40 um and PMOS 80 um. The deck then read 361 Ohm. The extra gate load on p1 and p1b is about 0.3 pF.
