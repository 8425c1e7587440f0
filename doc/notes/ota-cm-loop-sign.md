# Common-mode loop read with the wrong sign

## Failure
The first loop bench broke the common-mode loop between the cmfb sense node and the gate of the control device. At tt_1p20V_27C it read 16.7 dB with a phase of -180 degrees from 1 kHz up, which is positive feedback, although the control path alone (summing nodes pinned to vicm) read +58 dB with the right sign.

## Cause
In phase 2 the summing nodes float, and C_F moves their common mode with the output common mode. The input pair follows as a source follower, the tail's Vsd shrinks, its current falls, and the first-stage outputs, which see a cascoded impedance, fall further. The second stage inverts that back into the output, so this path is a positive loop with a gain near 100. Broken at the control gate, the rest of the circuit holds a right-half-plane pole and the return ratio flips sign even though the closed loop is stable.

## Fix
The cmfb now senses the outputs through its own OTA pins (sensep, sensen), which the top joins to outp and outn. The loop bench breaks both loops at the outputs, where the cmfb path and the path through C_F and the summing nodes both pass. At tt_1p20V_27C the common-mode loop then reads +56 dB at 1 kHz, crosses at 21.6 MHz and has 65 degrees of margin (schematic, `signoff sim signoff/shelgain.toml loop --corner tt_1p20V_27C`). The parasitic path itself is still there and is the reason the tail needs Vsd beyond its saturation voltage.
