# Trim bench: end time of a reading

## Symptom

A hand run of the trim bench on the behavioural stand-in (tests/cases/trim/standin_top.spice, hot header) printed the end time of the first input point (549 ns) for a reading whose second point ended at 699 ns. The reading was still accepted, but it did not carry its final simulated time.

## Cause

The bench keeps the end time of the point that fell furthest short of its stop time. Both points had reached their stops, and the difference between the expected and the printed end time came out as a rounding residue of either sign. The first point won the comparison on a residue of about 1e-22 s.

## Fix

A point now counts as short only when it ends more than one part in 1e9 before its stop, and a tie goes to the later point. The stand-in tests (standin-hot, standin-typical and early-end in tests/test_trim_bench.tcl) print the end time of each reading and were rerun after the fix.
