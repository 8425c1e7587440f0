# Model: ideal amplifier of the sampling bench

## Failure
The sampling bench reads the held charge through an ideal amplifier that holds the summing nodes in phase 2. It was tried with `ngspice -b` on decks built from the tt_1p20V_27C header and netlist of the trim bench's folder in the full signoff run, on commit c38b9a2, before the trim arrays joined the bench. Its first form scaled a gain of 1e5 by v(p2)/vddd. At tt_1p20V_27C it stopped at the first clk rise on "Timestep too small", at the bias's iref node with its output referred to vocm and at its own branch with the output referred to vdda/2. With the scale clamped at zero by `uramp(v(p2))` it ran, but took 2.5 minutes for 18 cycles at 10 Newton iterations a time point. With a gain of 1e3 it ran in 22 s and gave a delay 42 ps shorter than with 1e5, and with 1e4 it stopped again at 152 ns.

## Cause
The scale is not zero wherever p2 is above 0 V, so through p2's edges the amplifier is partly on while the switches of phase 1 start or stop conducting, with a strength that grows with its gain. Before the clamp it also reversed its sign wherever p2 dipped below 0 V. How the partly-on amplifier moved the delay was not traced further, since the fix below removes it. A second slip hid in the first fix: in a B-source expression ngspice pastes `{vddd/2}` as the text `vddd/2`, so `x/{vddd/2}` divided by vddd and then by 2, and the amplifier ran at a quarter of its gain.

## Fix
The amplifier is now scaled by `uramp(2*v(p2)/{vddd} - 1)`, which is zero below half of p2 and one at its top, and its gain is 1e4. The bench ran in 28 s at tt. It gave a delay of 0.4630 and 0.4632 ns at effective gains of 250 and 2500, while the text slip was still in place, and 0.4633 ns at 1e4 once it was gone, so the delay no longer depends on the amplifier.
