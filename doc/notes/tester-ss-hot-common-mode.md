# Trim bench: refused readings at ss_1p08V_125C

## Symptom

`signoff sim signoff/shelgain.toml trim --corner ss_1p08V_125C --samples 0` found code 13 at typical and then failed at the corner. The tester refused the second corner reading because the gain rose with the code (1.98270 at code 13, 1.98354 at code 16), so no figure was printed.

## Cause

A hand run of the same corner deck, read at the end of every phase 2, showed that the output common mode starts at vdda and settles slowly. It was 0.709 V at cycle 8, 0.593 V at cycle 14 and still 0.570 V at cycle 26, against 0.54 V. The differential output crept up by about 0.1% a cycle while the first corner reading was taken, so the earlier code read low. The gain of about 1.983 at this corner is itself 0.85% short of 2.

## Status

The bench is left as it is, because the refusal is the intended outcome for an unsettled stage. The start of the common-mode loop (the initial condition on vctl at 0.35 vdd) and its speed at the slow hot corner belong to the OTA and its common-mode feedback, and stay open there. The bench now prints the output common mode beside each reading, so you can see such a case in the log. At tt_1p20V_27C (mismatch sample 2 of `signoff sim ... trim --corner tt_1p20V_27C --samples 2`) it read 0.656 V at the first reading and 0.606 V at the last, against 0.60 V, so the typical search is also taken on a common mode that is still settling.
