# S2 held open in the switch testbench

## Failure
The switch testbench printed s2_ron_ohm = 1e+12 at ss_1p08V_m40C.

## Cause
When network gained its p1eb port, the phase-2 instance in the testbench kept its old gate levels. They then landed one port early, so p2 sat at 0 V and p2b at vddd, and S2 stayed open.

## Fix
The phase-2 instance now drives p1 and p1e low, p1b and p1eb high, p2 high and p2b low. S2 then reads 868 Ohm at ss_1p08V_m40C against 1 kOhm.
