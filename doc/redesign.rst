OTA and bias redesign for 1.08 V and 125 C
==========================================

The first cut of the OTA reached 58 to 74 dB of DC gain over the corners, and at ss, 1.08 V, 125 C and at ff, 125 C, 1.08 V its tail and PMOS cascode left saturation. vicm came from a resistor string as 0.72 (vdda - Vsg), which does not follow the tail's saturation voltage, and vcmb came from an open-loop diode, so the output common mode sat -5 to +14 mV from vocm. This page changes the plan of the ota, cmfb and bias leaves and of the switches that touch vicm. The telescopic-cascode first stage with a common-source second stage, Miller compensation and a nulling resistor stays, as do the phases, the network, the trim array and every limit.

First stage
-----------

The stack from vdda is the tail, the PMOS input pair, the PMOS cascodes, the NMOS cascodes and the NMOS loads (three quarters on vbn, one quarter on the cmfb's vq). At 125 C a saturation voltage does not fall below about 0.145 V, so the five devices need 0.73 V of the 1.08 V supply before any margin. Every first-stage device is held at its saturation voltage plus 20 to 40 mV at every corner and at ff and ss at 125 C with vdda at 1.08 V and 1.32 V. The devices are lengthened where their output resistance limits the gain.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Plan
     - Reason
   * - tail
     - 736/1 um, 420 uA
     - L 1 um, W set for a saturation voltage near 0.15 V at ss and -40 C
     - common-mode rejection only, so its margin is kept small
   * - input pair
     - 100/0.2 um
     - L 0.3 to 0.5 um, moderate inversion, bulk on the tail
     - ro and 1/f noise; the gate capacitance (up to 1.4 pF a side) is counted in the feedback factor
   * - PMOS cascodes
     - 200/0.2 um
     - L 0.5 to 1 um
     - gm·ro of 40 to 50
   * - NMOS cascodes
     - 80/0.5 um
     - L 1 um
     - gm·ro only 15 to 18 at 125 C, the NMOS side limits the gain
   * - NMOS loads
     - 72/1 um and 24/0.5 um
     - L 2 to 4 um, the quarter load of the same L
     - the load's ro sets the cascode's output resistance
   * - second stage NMOS
     - 20/0.13 um
     - W/L 40 to 60 at L 0.5 to 0.7 um, 500 uA a side
     - its Vgs is placed in the middle of the window that the stack leaves (0.35 to 0.50 V at 125 C, 0.23 to 0.67 V at -40 C)
   * - second stage PMOS
     - 450/0.5 um on vbp
     - L 1 um on vbp
     - output resistance of the second stage

The aim is 80 dB at every corner and the floor is 75 dB, so that 1/(A·beta) stays under 0.06% and moves less than that from typical. A feasibility estimate with ideal bias sources set at each corner gave about 79 dB at the worst corner without gain boosting, so the plan has no boosters. If the drawn bias cannot reach 75 dB, regulated cascodes are added on the NMOS side first, and each booster's output range at both temperatures and its loop's margin are shown.

Bias levels from replicas
-------------------------

vbp stays the gate of the iref diode and biases the tail, the second stage's current sources and the cmfb. The other levels come from replicas of the stack devices, scaled in width at the current density of the device that they copy, so that they follow the threshold and the saturation voltage over process and temperature:

- vicm: a PMOS follower at low current density with its gate on vbp and its bulk on its source lifts a node to about vbp + Vth. A diode-connected replica of one input device, at a slightly higher current density than the pair, drops from that node to vicm. The tail's Vsd is then its Vsg less the follower's Vsg plus the difference of the two input-device Vsg, which is its saturation voltage plus a margin set by the two density ratios. vicm lands near 0.48 to 0.62 V at vdda 1.08 V and 0.76 to 0.86 V at 1.32 V.
- vbpc: the same pair of shifts from the replica input node holds the input pair's drains at its saturation voltage plus a margin below its sources.
- vbnc: the wide-swing cascode bias of the first cut (a diode of reduced aspect ratio) holds the NMOS loads at their saturation voltage plus a margin.
- vocm: unchanged, an rppd divider at vdda/2 decoupled by cap_cmim.

vicm and vbpc are decoupled by cap_cmim to vss, because S3 moves charge into vicm at every p1e edge.

Common-mode feedback and vcmb
-----------------------------

The switched-capacitor cmfb stays: sense capacitors from each output to the control node, refresh capacitors of at least a quarter of the sense charged between vocm and vcmb in phase 1, and one inversion between the control node and the quarter loads. The control device is a PMOS from vdda whose gate is the control node (about vdda - 0.45 V) and whose drain current feeds the diode that biases the quarter loads, so a rise of the output common mode lowers the quarter-load current. vcmb becomes the output of a closed loop. A replica of one OTA half, scaled to a tenth of the current, holds a tail, one input device at vicm, both cascodes, the three-quarter and quarter loads with their own diode and control device, and a second stage. A small amplifier with a current-mirror load compares the replica's output with vocm and drives the gate of the replica's control device, which is vcmb. The replica keeps a Miller capacitor, which gives the loop its dominant pole, and its nulling resistor puts a zero near the pole of the amplifier's output at vcmb, so the margin is at least 55 degrees at every corner. The refresh capacitors hang on vcmb in phase 1 only, so a capacitor of 1.95 pF on vcmb, four times both of them, sets that pole in both phases. The control device is sized to stay saturated at every corner. The systematic offset of the first cut (the quarter load as a small difference of large mirrored currents) is then cancelled in the replica, and the output common mode lands within 5 mV of vocm at every corner.

Switches at vicm
----------------

With vicm up to 0.86 V and vddd down to 1.08 V an NMOS alone does not pass vicm, so S3 and the reset of the trim bridge node X become transmission gates with L of 0.5 um. S3 needs its PMOS gate on p1e's complement, which clkgen already makes (p1eb) and the core receives. S3 is held at 200 Ohm and the X reset at 5 kOhm at the vicm of each corner and supply pairing. S3's channel charge moves the summing nodes' common mode when p1e falls (about 30 mV with S3 at 200 Ohm), so the stack margins are taken with the summing nodes at the level that a transient measures at the end of phase 2.

Benches
-------

- otaloop: the OTA with its cmfb and the bias block in the amplifying-phase feedback network (C_S, C_F, the 1 pF load, the trim and cmfb loads as kit capacitors), clocks frozen in phase 2 and charge-held nodes tied as in the loop bench. It prints phase_margin_deg, dc_gain_db and stack_margin_v, the least Vds less saturation voltage of any first-stage device, with the summing nodes at the level measured in phase 2. dc_gain_db (at least 75 dB) and stack_margin_v (at least 0 V) are rows at every corner and at ff and ss at 125 C with both supplies.
- loop: prints the output common mode against vocm (within 5 mV, a row) and the vcmb replica loop's phase margin (at least 55 degrees, a row), besides both loops' margins and signs.
- startup: the common-mode error at ready within 5 mV, a row.
- switches: each switch at the node voltages of the stage's operating point, at every corner and at both supply crossings.

Budgets
-------

GBW (at least 200 MHz at the slow corners), the 0.1% settling loss at the slow corners, 55 degrees of phase margin, the noise budget for 58 dB of dynamic range at 125 C, and 2.0 mW at typical are kept. The replica branches add about 60 uA at typical and the vcmb replica about 100 uA, which the 4 mW limit allows.

Summing-node common mode in phase 2
-----------------------------------

The switched stage showed a path that the frozen benches hide. In phase 2 the summing nodes float and the sampling plates are shorted to each other, so capacitance alone holds their common mode. A rise of the output common mode reaches them through C_F with a factor of about 0.5, lifts the tail node and, with the tail near its saturation voltage, lowers the tail current, which raises the outputs further. This positive path competes with the cmfb inside every phase 2. With S3's charge lifting the summing nodes by about 0.15 V at tt, a 13 pF vq node and 1.35 pF on the control node, the outputs railed at tt and at ff, -40 C, 1.32 V (``doc/notes/ota-phase2-common-mode.md``). The plan changes as follows.

- S3 gets a dummy of half its width for each of its devices on each summing node (source and drain on the node, gate on the opposite phase line, the PMOS dummy's n-well on vicm like S3's). It takes up the channel and overlap charge that S3 releases there.
- The quarter loads and their diode are drawn at L 0.5 um and the control PMOS at 30/0.5 um, so the pole at vq lies above the common-mode crossover. The NMOS cascodes become 400/1 um, since at 600/2 um their gate capacitance on the load node put a pole near 60 MHz into the common-mode loop. The DC gain floor of 75 dB is held at ss, 1.08 V, 125 C with 0.6 dB to spare.
- The capacitor from the control node to ground goes, which raises the sense gain in phase 1 from about 0.19 to 0.5 and holds the output common mode in phase 1 near its phase-2 level.
- The vcmb replica keeps the OTA's current densities in whole fingers, and its amplifier gets a current-mirror load, because the diode-loaded amplifier (gain near 1) left the replica output up to 30 mV from vocm when the needed vcmb moved away from the diode's own level. Its Miller nulling resistor rises to about 42 kOhm so that the zero meets the pole at vcmb with its 1.95 pF capacitor.
- The loop bench takes each margin as the distance from -180 degrees modulo 360, because the positive path gives the broken common-mode loop a pole in the right half plane and the unwrapped phase passes 360 degrees before crossover.
- The step bench prints the summing nodes' common mode at the end of phase 2 against its phase-1 level (sum_shift_mv), at every corner and at both supply crossings, and the OTA bench ties its summing nodes at the largest shift measured.
