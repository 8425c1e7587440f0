# First-stage output window at 125 C

## Failure
With every first-stage device held at its saturation voltage plus 25 to 50 mV, the DC gain of the redesigned OTA was 74.6 dB at ss, 1.08 V, 125 C and 75.5 dB at ff, 125 C, 1.08 V, against 80 to 83 dB at the cold corners and at typical. The NMOS cascode kept only 9 to 13 mV at ff and 125 C.

## Cause
At practical sizes the saturation voltages at 125 C are 0.16 to 0.175 V, so the five stack devices leave about 0.25 V of margin in all at 1.08 V. The window for the first-stage output is then about 0.13 V wide and centred near 0.43 V at every process corner. The second-stage NMOS (50/0.6 um at 500 uA) has a Vgs of 0.475 V at ss and 0.376 V at ff at 125 C, so one cascode or the other sits at the edge of the window.

The small-signal figures show that the margins are not the only limit. The NMOS side sets the first stage's output resistance at every corner (120 to 160 kOhm against 0.3 to 1.4 MOhm on the PMOS side), because the loads at L 2 um have an output resistance of only 7 to 8 kOhm near saturation and the cascode's gm·ro is 15 to 23. The second stage's gain was only 19 to 22.

## Fix
- NMOS cascodes 600/2 um and loads 800/4 um with quarter loads 268/4 um (the same saturation voltages at twice the length), with the vbn mirror, the vbnc diode, the cmfb diode and the replica scaled alike. The NMOS side's output resistance rose to 190 to 265 kOhm.
- Second stage 76/1.2 um. The longer device raises the second stage's gain to 22 to 26, and its width puts Vgs near the middle of the window at 125 C on both ss and ff.
- Miller capacitor 1.65 pF and nulling resistor 1 kOhm, which keep the loop's crossover and margin with the larger second-stage gate.

The gain is now 78.2 dB at ss, 125 C, 1.08 V and 79.7 dB at ff, 125 C, 1.08 V, with a stack margin of at least 15 mV.

## Attempts
1. Second stage 30/0.6 um: Vgs 0.58 V at ss, 125 C, the PMOS cascode 95 mV short of saturation.
2. Second stage 60/0.6 um: 75.0 dB at ss, 125 C, 73.3 dB at ff, 125 C, 1.08 V, with the NMOS cascode 17 mV short at ff.
3. Input-pair and load margins cut to 0 to 15 mV to widen the window: 71 to 73 dB at both hot points, because devices at the edge of saturation lose their output resistance.
4. NMOS loads 400/2 um, NMOS cascodes 300/1 um and PMOS cascodes 400/0.5 um to lower the saturation voltages: 74.4 dB and 75.4 dB.
5. Second-stage current from a replica (a tenth-size second stage whose gate is held at a fixed fraction of vdda, mirrored into the PMOS sources), so that Vgs stays at the window's middle: the margins balanced, but the gain rose only to 75.5 to 76.8 dB, and the current fell to 190 uA at ss, -40 C and rose to 1.1 mA at ff, 1.32 V, so the loop's margin fell to 50 degrees at ss. A fixed Vgs carries the whole threshold spread into the current.
6. PMOS cascodes at L 1 um on top of the fix: 1.2 dB more at ss, 125 C, but the pole at the cascode's source dropped the loop's margin to 40 degrees at ff, 125 C.
