# Trim array: static gain from .ac

## Failure
The array bench swept all 32 codes in one transient of 136 clock cycles of the whole stage with seq. At tt_1p20V_27C it took 1083 s and set the wall time of CI. It printed only the largest step, so an array that did not trim at all (every step zero) would have passed trim_step.

## Cause
The step between codes is a static gain, and the transient spent most of its time on the settling of each code and on seq, which does nothing after start-up.

## Fix
The bench now holds the clocks in the amplifying phase, drives the input plates with a 1 V differential AC source about the input common mode, and reads the gain of every code from `.ac`. Every capacitor and junction of shelgain_core stays in place, and the charge-held nodes (summing nodes, node X of both arrays, the cmfb control node) are tied through 1 MH inductors as in the loop bench. The summing nodes follow half of 0.29 times the output difference each, and not each output, because a tie that follows the output common mode lets the OTA latch with both outputs at vdda (seen with the redesigned OTA and bias, where every code then read the outputs 600 mV from vocm). The gain is read at 100 kHz and again at 1 MHz. Node X with its 134 fF resonates with its tie near 435 Hz, so a read at 1 kHz is 24% large, while at 100 kHz the tie is about 5e4 times the reactance of the node.

The bench prints step_max_pct, step_min_pct and range_pct (code 0 against code 31), each in % of the mid-scale gain, and step_spread_pct, the largest change of a step between the two frequencies. It prints no figure when the gain does not fall at every step, when a step moves by more than a twentieth between the two frequencies, or when the outputs or summing nodes sit more than 25 mV from vocm and vicm at any code.

`signoff sim signoff/shelgain.toml array --corner tt_1p20V_27C --samples 0` on the schematic of the first-cut OTA and bias gave these figures in 5 s:

| Figure | Value |
|---|---|
| step_max_pct (codes 0 to 1) | 0.0575 |
| step_min_pct (codes 30 to 31) | 0.0556 |
| range_pct | 1.752 |
| step_spread_pct | 0.00007 |
| gain at 00000, 10000, 11111 | 2.01517, 1.99696, 1.98017 |

The trim bench's transient readings of the same corner (`signoff sim signoff/shelgain.toml trim --corner tt_1p20V_27C --samples 0`) gave a gain of 2.000369 at code 13 and 1.999238 at code 14, a step of 0.0566% of the mid-scale gain, against 0.0567% from `.ac`.

The same pair read at other frequencies shows the tie's resonance:

| Frequency | Step of codes 13 to 14 (%) |
|---|---|
| 100 Hz | -0.0475 |
| 1 kHz | 0.0701 |
| 10 kHz | 0.05676 |
| 100 kHz | 0.05665 |
| 1 MHz | 0.05662 |

## ngspice traps met on the way
- `ac lin 2 100k 1Meg` returned a single point. `ac dec 1 100k 1Meg` returns both.
- `$&vector` expands to six significant digits, too coarse for a 0.06% step. Each analysis's result is copied into the constants plot as `{$last}.ratio`, with `last` set from `$curplot`, which keeps full precision.
