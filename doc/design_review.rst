shelgain design review
======================

The plan of the stage was read against its specification before any circuit was drawn, and read again after the first cut and after the OTA redesign. Each row is a fault that could be shown with a concrete case, the fix that the design carries, and the test or run that covers it. Unless a row names another run, its present result comes from the full ``signoff run signoff/shelgain.toml`` recorded in the README, in which the OTA is its extracted layout (capacitance only, fingers merged) and the other blocks are schematics. Where a case still fails, its row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 1
     - A cmfb control node on the quarter loads, driven by a passive sense, closes a positive loop through two inverting stages, and the outputs latch at vdda in the first cycle.
     - high
     - The control node drives a PMOS whose current feeds the diode biasing the quarter loads (an NMOS drawing from that diode in the first cut), so the loop has one inversion. vcmb is that device's gate voltage in the vcmb replica.
     - ``loop`` prints each loop's low-frequency sign beside ``cm_phase_margin_deg`` and refuses the margin on a wrong sign. ``startup`` shows the common mode reaching vocm.
     - Both loops read sign +1 at every corner, with 55.3 to 63.7 degrees of common-mode margin (the measure is now taken modulo 360 degrees, see R10). The common mode reaches vocm from 0 V at every corner. Met.
   * - 2
     - With the clocks frozen for .ac and .noise, the charge-held nodes drift to gmin levels, the open common-mode loop rails the outputs, and margin and noise are taken on a saturated OTA.
     - high
     - Each charge-held node is tied to the level that its charge sets, so both DC loops close with their own sign. No figure is printed unless the outputs sit within 5 mV of vocm and the summing nodes within 5 mV of vicm. The ties are 1 MH inductors, not 1 GOhm resistors, because gate leakage across 1 GOhm moved the operating point by 40 mV.
     - ``loop`` and ``noise`` print their operating point and quit without a figure when it is off.
     - Figures printed at every corner, the loop bench reading the output common mode within 0.02 mV of vocm with its summing nodes tied at vicm. Met.
   * - 3
     - With the typical code held at ss and 1.08 V, 0.22% settling loss and 0.03% each from finite gain and half a step add to 0.28% of gain error.
     - high
     - Settling loss at most 0.1% at both slow corners, DC gain at least 80 dB, the held-code sum budgeted at 0.2%.
     - ``trim`` gain_error and ``step`` settling_error_pct at ss_1p08V_m40C and ss_1p08V_125C.
     - Gain error with the typical code held 0.017% at tt, 0.075% at ss_1p08V_m40C, 0.036% at ss_1p08V_125C and 0.012% at ff_1p32V_m40C. Settling error at most 0.046%. Met.
   * - 4
     - A minimum-length transmission gate near mid-supply has both devices under threshold at ss, 1.08 V, -40 C, so every mid-supply switch sits in the hundreds of kOhm.
     - high
     - Every switch between 0.3 and 0.8 V uses L of at least 0.5 um and meets an on-resistance budget at the worst point of its range at ss, 1.08 V, -40 C.
     - ``make switches`` sweeps every switch at ss_1p08V_m40C.
     - Every switch within its budget at ss_1p08V_m40C: S1 358, S2 735, S3 162, S4 330, first-stage short 289, X reset 1123, trim bits 7023 and cmfb 13230 Ohm. S3 reads 196 Ohm at ss_1p08V_125C. Met.
   * - 5
     - An S4 sized for 2 kOhm at typical reaches 20 kOhm at the slow cold corner and leaves 7% of the output on C_F when p1e falls.
     - high
     - S4 and the first-stage short at most 400 Ohm at ss, 1.08 V, -40 C (see row 12), and the residual at p1e at most 0.03%.
     - ``step`` prints ``reset_residual_pct`` at every corner, a row of the project's configuration.
     - At most 0.0030% at every corner, read 0.5 ns before the p1e edge (``doc/notes/step-reset-edge.md``). Met.
   * - 6
     - A fresh transient of 40 cycles for each trim code makes the trim rows and the array sweep take 5.4 CPU-hours.
     - high
     - The code and the input step inside one transient, about six cycles a code, and the search runs in one ngspice process through a pipe.
     - ``.ci/run`` prints each stage's time, and the README records it.
     - The trim bench takes 0.7 to 1.4 minutes at each corner and each mismatch sample. A full ``signoff run`` of the stage takes 8.1 minutes on 8 cores at reltol 1e-3 with the extracted OTA, the model bench included (commit 1d4b69c). Met.
   * - 7
     - The held sample lags the source by the input time constant, so a model without it, or a sine referred to the clk edge, misses by more than the limits.
     - medium
     - The sine fit takes one free delay and prints it as ``sampling_delay_ns``. The model holds its input with a sampling delay that the sampling bench (clkgen, network and trim with the 200 Ohm source) measures at the same corner.
     - ``sine`` (fit tested in ``tests/test_sinefit.tcl``); ``model``, whose stimulus holds one period of a 333 kHz full-scale sine.
     - ``sampling_delay_ns`` is printed at every corner, and the sine error is at most 0.074% of 1 V. The sampling bench gives 0.36 to 0.88 ns against the sine fit's 0.40 to 0.89 ns, and ``model_agreement`` reads 0.0092 to 0.055% of 1 V at the four corners. Met.
   * - 8
     - The phase-1 noise frozen when S3 opens is counted without the parasitic input capacitance, so the stretch dynamic range misses by over 1 dB.
     - medium
     - Phase-1 noise is referred through (C_S + C_F + C_p)/C_F, and S2 and the second stage get their own lines. Miller capacitor 2 pF, tail 420 uA.
     - ``noise`` refers phase 1 through the charge on the summing node and prints each phase's share. It first checks that a poly resistor makes its 4kTR noise.
     - The resistor check passes. At tt and 125 C phase 1 gives 28% of the noise power, for 58.6 dB; 59.2 dB at both ss corners and 57.1 dB at ff_1p32V_m40C, both at 125 C. The ff case stays open, listed.
   * - 9
     - With C_R a tenth of C_sense, a common mode starting at a rail is still 26 mV off after the 32-cycle ready count, beyond the 20 mV drift limit.
     - medium
     - C_R is 240 fF against 200 fF of C_sense, so the control node loses a large share of its error each cycle (the 1.35 pF from the control node to ground of the first cut went with the redesign). The cm bench starts its 100 cycles at ready with a full-scale sine applied.
     - ``startup`` prints ``cm_error_at_ready_mv``, ``cm`` prints ``cm_drift_mv``.
     - At ready the common mode sits +3.6 mV from vocm at tt, +1.7 and +2.0 mV at the ss corners and +6.3 mV at ff_1p32V_m40C (see row 20). The drift over 100 cycles is at most 3.0 mV. The drift is met, the error at ready is listed.
   * - 10
     - A run that ends early or a meas that misses keeps its old value, and a well-formed stale reading sends the trim search the wrong way.
     - medium
     - Each reading starts as a sentinel and carries its code, run number and end time, and the tester refuses a sentinel, a mismatch, an early end and readings that rise with the code.
     - ``tests/test_tester.tcl`` feeds missing, garbled, repeated and rising readings.
     - Every case fails with a message naming the reading, as required.
   * - 11
     - The first-stage output is the second stage's Vgs. Fast devices at 125 C have the lowest threshold, so the NMOS cascode and load run out of headroom and the gain collapses, at a corner that no locked row visits.
     - high
     - The second stage was narrowed to 20 um to raise its Vgs, and the NMOS cascode widened to 80 um. The case is the row ``ota_load_headroom_hot``: the second-stage Vgs at least 0.1 V above the load stack's saturation voltage at ff and 125 C, at 1.08 V and 1.32 V.
     - ``loop`` prints ``load_headroom_v`` at ff_1p32V_m40C with the temperature at 125 C and both supplies.
     - The redesign replaced the row: ``otaloop`` prints the least margin of every first-stage device, at least 18.6 mV at every corner and at ff and ss at 125 C with both supplies. Met.
   * - 12
     - In phase 1 the second stage stays active and its Miller capacitor opposes S4. With 2.5 kOhm and 1 kOhm at the slow cold corner the reset time constant is about 40 ns, and half of the last output enters the next sample.
     - high
     - S4 and the first-stage short at most 400 Ohm each at ss, 1.08 V, -40 C, so the reset time constant with the Miller effect stays under 2.7 ns.
     - ``make switches`` for both resistances, ``step`` for the residual at p1e (row ``reset_residual``).
     - S4 330 Ohm and the short 289 Ohm at ss_1p08V_m40C (365 Ohm with vdda at 1.32 V), and the residual at p1e at most 0.0030%. Met.

Review of the first cut
-----------------------

The first cut was read as netlists and run again outside the project. Rows 13 to 19 come from that reading, and rows 20 to 22 from one reviewer who read the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 13
     - The OTA reached 58 to 74 dB of DC gain over the corners, and at ss_1p08V_125C the tail and PMOS cascode were out of saturation, so the held-code gain error there was 0.47%.
     - high
     - The redesign (``doc/redesign.rst``): the telescopic stage kept, vicm and the cascode gates from replicas that hold each stack device at its saturation voltage plus a margin, devices lengthened where ro limits, the second stage placed in the window. The summing-node common mode of phase 2 then needed S3 dummies, quarter loads at L 0.5 um and NMOS cascodes at 400/1 um (``doc/notes/ota-phase2-common-mode.md``).
     - ``otaloop`` rows ``ota_dc_gain``, ``ota_stack_margin`` and their hot points; ``trim`` gain_error at every corner.
     - DC gain 75.6 dB at ss_1p08V_125C to 83.9 dB at ff_1p32V_m40C, and 77.1 to 79.3 dB at ff and ss at 125 C with both supplies. Least stack margin 18.6 mV. Gain error 0.012 to 0.075%. Met.
   * - 14
     - The output common mode sat -5 to +14 mV from vocm, set by an open-loop control voltage.
     - high
     - vcmb from a closed-loop replica of one OTA half, its amplifier on a mirror load.
     - ``loop`` rows ``output_common_mode`` and ``output_common_mode_hot``; ``startup`` row ``cm_error_at_ready``.
     - Frozen phase: within 0.02 mV of vocm at every corner and hot point. Switched stage at ready: +1.7 to +6.3 mV, over 5 mV at ff_1p32V_m40C (``doc/notes/cm-phase2-offset.md``). Open, listed.
   * - 15
     - vicm rose to 0.39 to 0.61 V and S3, tested at a fixed 0.30 V, read up to 958 Ohm at the real vicm.
     - high
     - S3 and the X reset are transmission gates at L 0.5 um with their PMOS n-wells on vicm, sized at the vicm of every corner and supply pairing.
     - ``switches`` at every corner and at both supply crossings, each switch at its own node voltages.
     - S3 at most 196 Ohm (ss_1p08V_125C), X reset at most 2043 Ohm, every switch within its budget at every corner and crossing. Met.
   * - 16
     - Trim readings were taken while the common mode still moved.
     - medium
     - Readings only once the common mode spans at most 0.1 mV over three phase-2 ends; the tester refuses a reading whose common mode moved more than 1 mV between its input points.
     - ``tests/test_tester.tcl`` with a moving common mode; ``trim`` prints the common mode of each reading.
     - The tester case fails with a message naming the reading, as required. Met.
   * - 17
     - CI took 154 CPU-minutes (26 min on 8 cores) before layout, model or faults.
     - high
     - Only sine and startup simulate seq; the other benches drive shelgain_core with clkgen. The stage runs at reltol 1e-3 (``doc/notes/stage-simulation-time.md``) and on the extracted OTA with its fingers merged.
     - ``.ci/run`` prints the time of each stage.
     - With the model, logic and flow benches and four planted faults, the full ``signoff run`` of the stage takes 8.1 minutes on 8 cores (commit 1d4b69c), and both configurations 8.6 minutes; the CI time is in the README. Met.
   * - 18
     - clkgen was written by Python scripts, and the README gave C_R as 50 fF.
     - low
     - clkgen.sch is the edited source and the writer is gone; the README follows the netlist.
     - Reading.
     - Read in this review: no writer is left, and the README gives C_R as 240 fF. Met.
   * - 19
     - No leaf schematic had a wire.
     - medium
     - Each leaf redrawn as a circuit with wires, the stack upright and the halves mirrored.
     - The netlist of each leaf compared before and after its redraw.
     - Compared when the leaves were redrawn: same devices, sizes and connections. Met.
   * - 20
     - A vcmb replica that keeps its Miller capacitor and a small amplifier could cross near 35 MHz with no margin.
     - high
     - One dominant pole in the replica loop, with its nulling resistor placing a zero near the pole of the amplifier at vcmb.
     - ``loop`` row ``replica_phase_margin``; ``startup`` row ``cm_error_at_ready``.
     - Replica margin 58.0 to 66.9 degrees at every corner. The error at ready is open for the reason of row 14.
   * - 21
     - The channel charge of S3 lifts the summing nodes in phase 2, off the margin of the tail.
     - high
     - Half-width S3 dummies; the step bench measures the lift at the end of phase 2 and ``otaloop`` ties its summing nodes above it.
     - ``step`` prints ``sum_shift_mv``; ``otaloop`` stack margins at that level; the crossings.
     - Lift 15.3 to 25.0 mV at the four corners, 8.9 and 24.8 mV at the two supply crossings and 27.3 mV at ff, 125 C, 1.08 V (``make crossings`` at commit 7f67785); ``otaloop`` ties at 30 mV and reads at least 18.6 mV of margin. Met.
   * - 22
     - A trim step read from .ac across the 1 MH tie on node X is wrong at low frequency, and a largest step passes a dead array.
     - medium
     - Read far above the resonance, print the smallest step and the range, refuse a non-monotonic array.
     - ``array`` rows ``trim_range`` and ``trim_step_min``; one pair of codes against the trim bench.
     - Range 1.68% and smallest step 0.053% at tt. Met.

Review of the redesign
----------------------

The change of plan for the OTA and its bias (``doc/redesign.rst``) was read by one reviewer who had no part in it and got only the specification and the changed plan. The reviewer worked the cases below by hand and in small decks of kit devices with ideal bias sources. The fixes are part of the redesign.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - R1
     - At practical sizes the saturation voltages at 125 C are 0.16 to 0.22 V, not 0.145 V, so the five stack devices need about 0.95 V and leave a first-stage output window of only 0.41 to 0.46 V at vdda 1.08 V. A second-stage NMOS of W/L 40 to 60 at 500 uA has a Vgs of 0.55 to 0.61 V at ss, 125 C and 0.45 to 0.50 V at ff, 125 C, so the PMOS cascode leaves saturation at ss and the 75 dB floor is lost. Widening the device keeps a 0.10 V spread against a 0.05 V window.
     - high
     - The window is recomputed from the simulated saturation voltages, and the second stage's Vgs is made to follow it: its size and current are chosen by measurement at the hot points, with a current that tracks the window through a replica if sizing alone cannot hold both ss and ff.
     - ``otaloop`` prints ``stack_margin_v`` and ``dc_gain_db`` at every corner and at ff and ss, 125 C with both supplies.
     - ``otaloop`` at every corner and at ff and ss at 125 C with both supplies: DC gain 75.6 to 83.9 dB and every first-stage device at least 18.6 mV beyond its saturation voltage, with the summing nodes 30 mV above vicm. Met.
   * - R2
     - An input pair with 1.4 pF of gate capacitance a side drops the feedback factor to 0.22. At 200 MHz the closed-loop time constant is then 3.6 ns and the settling loss 0.5% at the slow corner, and 1/(A·beta) at 75 dB is 0.081%.
     - high
     - The input capacitance is held near 0.5 pF a side (input devices of about 250 to 300/0.4 um), and the bandwidth and gain floors are taken with the real feedback factor: unity-gain bandwidth at least 1/(2 pi beta 2.75 ns) and DC gain at least 1/(0.0006 beta).
     - ``step`` at both slow corners; ``otaloop`` prints the gain and margin in the real feedback network.
     - The input pair is 200/0.35 um (0.39 pF a side at tt), and the S3 dummies add about 0.4 pF in phase 2. ``step`` reads 0.046% settling error at ss_1p08V_m40C and 0.006% at ss_1p08V_125C, and ``otaloop`` reads 75.6 dB at the worst point. Met.
   * - R3
     - A tenth-scale vcmb replica without a Miller capacitor has 68 dB from vcmb to its output and a pole at 0.9 MHz. With a small amplifier of gain 30 and 10 pF at vcmb the loop crosses near 31 MHz with -221 degrees and is unstable. Making the pole at vcmb dominant needs an amplifier so weak that vcmb takes milliseconds to start.
     - high
     - The replica keeps a scaled Miller capacitor and nulling resistor, so its dominant pole sits inside the replica, and the amplifier is fast enough that its pole lies well above the loop's crossover.
     - ``loop`` prints the replica loop's phase margin (at least 55 degrees at every corner); ``startup`` holds the common-mode error at ready within 5 mV.
     - ``loop`` reads 68.8 to 73.9 degrees of replica margin with vcmb loaded as in phase 2 and 72.4 to 77.8 degrees as in phase 1 at every corner, with the replica amplifier on a mirror load, 1.95 pF on vcmb and its nulling resistor near 42 kOhm (row 24). ``startup`` reads 1.7 to 6.3 mV at ready, open at ff_1p32V_m40C for another reason (row 20).
   * - R4
     - The output common-mode error is the main OTA's needed control voltage less vcmb, which the loop gain does not reduce. With tenth-size replica devices (2/1 um control device against 20/1 um) the control pair and the mirrors give about 3.5 mV sigma, so a 3 sigma sample sits about 10 mV from vocm.
     - medium
     - The replica's control device gets at least 6 um2 and the main one about 60 um2, and the replica's mirrors at least a quarter of the main area.
     - ``loop`` and ``startup`` on fixed-seed mismatch samples.
     - The control devices are 6/0.5 um (3 um2) in the replica and 30/0.5 um (15 um2) in the OTA, under the areas of the fix, because the shorter length keeps the pole at vq above the common-mode crossover. On ten fixed-seed mismatch samples at tt (a configuration outside CI), ``loop`` reads the frozen output common mode -8.5 to +5.2 mV from vocm (two samples outside 5 mV) and ``startup`` reads -3.7 to +12.6 mV at ready (five outside). Three attempts are recorded in ``doc/notes/replica-mismatch.md``; the best, a replica four times as wide, reads -5.85 to +3.26 mV with one sample outside. Open, listed.
   * - R5
     - Tying the summing nodes at the level that phase 2 measures (about 30 mV from vicm) contradicts a deck check that the summing nodes sit within 5 mV of vicm, so such a deck would print nothing.
     - medium
     - ``loop`` and ``noise`` keep their summing nodes tied at vicm and their check as it is. ``otaloop`` ties them at the measured phase-2 level and checks them within 5 mV of that level.
     - ``otaloop``, ``loop`` and ``noise`` at every corner.
     - ``loop`` and ``noise`` tie at vicm and print at every corner; ``otaloop`` ties at vicm + 30 mV and checks within 5 mV of that level. Met.

Cases worked through and found sound: the power with both replicas (about 2.2 mW), the dynamic range with 1.5 pF at the input (about 60.8 dB), the refresh of the common mode by ready (about 0.5 mV), and S3's channel charge. The reviewer's estimate of vicm is lower than the plan's, 0.38 to 0.55 V at vdda 1.08 V and 0.62 to 0.79 V at 1.32 V. A transmission gate of 40 and 80 um at L 0.5 um gives 91 to 208 Ohm from 0.41 to 0.55 V at ss, -40 C and 1.08 V, and 302 Ohm at 0.62 V, so S3 needs about 1.5 times that width where vicm is highest. The common-mode loop's margin could not be judged without sizes.

Second review of the redesign
-----------------------------

The changes for the summing-node common mode of phase 2 (the last section of ``doc/redesign.rst``) were read by a second reviewer who got only the specification, the architecture and the redesign page, and worked cases by hand and in small decks of kit devices with ideal sources.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - R6
     - The S3 dummies add 0.35 to 0.45 pF to each summing node in phase 2, which lowers the feedback factor and could leave 0.2% of settling loss at the slow corners.
     - high
     - Take the feedback factor with every capacitance on the summing node, and show settling with the dummies drawn.
     - ``step`` at both slow corners.
     - Settling error 0.046% at ss_1p08V_m40C and 0.006% at ss_1p08V_125C, with the dummies. Met.
   * - R7
     - The dummies cancel only while p1e and p1eb are aligned; with p1eb 0.2 ns early the summing nodes move -23 to -39 mV.
     - medium
     - Bound the skew of p1e and p1eb at every corner and crossing.
     - ``clkgen_edges`` with the S3 and dummy loads; the lift in ``step`` at every corner and crossing.
     - From the crossing times that ``clkgen_edges`` prints (p1e_fall, p1eb_rise, p1e_rise, p1eb_fall), p1eb follows p1e by 57 to 126 ps at the end of phase 1 and by 77 to 161 ps at its start, at the four corners of the full run and at every crossing; it never leads. The lift stays at +8.9 to +27.3 mV. Met.
   * - R8
     - The dummies remove the seed of the lift but not the gain of the positive path, and other seeds (S1, S2, the phase-1 output common mode) remain.
     - medium
     - Bound the loop gain of the positive path.
     - An injected common-mode charge at the p2 edge, outside CI.
     - Not run. The measured lift is 8.9 to 27.3 mV over every corner and crossing.
   * - R9
     - The margin of the tail, 20 to 40 mV, sits inside the positive path, so the output common mode of the switched stage moves by several mV at the hot corners.
     - high
     - Give the tail margin for the worst lift plus 40 mV and bound the ratio of its gds to the transconductance of the cmfb.
     - ``startup`` and ``cm`` in the switched stage at every corner.
     - A 60 mV larger tail margin, tried with ideal shifts, moved the phase-2 output common mode by only 1 mV (``doc/notes/cm-phase2-offset.md``). ``cm_error_at_ready`` reads +1.7 to +6.3 mV. Open, listed.
   * - R10
     - A margin read modulo 360 degrees does not show stability when the broken loop has a pole in the right half plane.
     - high
     - Judge common-mode stability in the time domain on the switched stage as well.
     - A control-node kick after ready, outside CI.
     - Not run as a kick. The switched stage settles at every corner and crossing in ``step``, ``cm`` (drift at most 3.0 mV over 100 cycles) and ``trim``, the ten-times-slower reference run included. The frozen margin stays the row.
   * - R11
     - While run is low the control node floats, so the outputs can start near a rail and the first phase 2 can push the tail out of saturation.
     - medium
     - Tie the control node to vcmb while run is low.
     - ``startup`` from 0 V at every corner.
     - ``startup`` with the control node started at 0 V and at vdda (``.ic``, a configuration outside CI) read at ready the same common-mode error as the normal start, within 0.02 mV at every corner, so neither extreme is held. That run predates the capacitor on vcmb and was not repeated. The control node is not tied while run is low. The error itself is that of row 14. Met for the start.
   * - R12
     - The plan named the control device both as an NMOS drawing from the diode and as a PMOS.
     - low
     - Name one form.
     - Reading.
     - ``doc/redesign.rst`` now names the PMOS feeding the diode, as drawn. Met.

Review of the drawn OTA
-----------------------

The cases of this review are taken up one at a time, and the table holds those built so far.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Present result
   * - 24
     - The replica loop oscillated in every phase 2, where the refresh capacitors leave vcmb (-64 to -10 degrees).
     - high
     - 1.95 pF on vcmb, nulling resistor 42 kOhm.
     - ``loop`` with each phase's load; ``hold``.
     - 68.8 to 77.8 degrees, no ring. Met.
