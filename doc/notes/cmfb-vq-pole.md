# Common-mode phase margin of 16 degrees

## Failure
With the control device four times the vcmb diode and the quarter loads mirrored 1:5.25 from a 4.6 um diode, the common-mode loop at tt_1p20V_27C crossed at 69 MHz, above the differential loop's 63 MHz, with 15.6 degrees of margin (schematic, loop bench broken at the cmfb control node).

## Cause
The diode node vq carries the gates of both 24 um quarter loads, about 0.5 pF, against 1/gm of a 10 uA diode, so it made a pole near 40 MHz inside the common-mode loop. The large control device also raised the loop gain.

## Fix
The diode was widened to 16 um at 35 uA (a 1:1.5 mirror onto the quarter loads), which lowers the loop gain and moves the pole up, and the control device became 6 um at 30 uA. The common-mode loop then crossed at 26 MHz with 59 degrees at the control node, and 21.6 MHz with 65 degrees measured at the outputs.

The stronger control device of the output common-mode fix (see that note) cut the margin at ss_1p08V_m40C to 54.6 degrees, and a larger divider capacitor made it worse (53.8 degrees), so the pole at vq was the limit. The diode and the quarter loads went from L = 1 um to L = 0.5 um, which halves their gate capacitance and raises the diode's gm. The margin became 62.2 degrees at ss_1p08V_m40C, 63.5 at ff_1p32V_m40C and 65.6 at tt_1p20V_27C (loop bench, schematic).
