shelgain design review
======================

The plan of the stage was read against its specification before any circuit was drawn, and read a second time later, without simulation. Rows 1 to 10 come from the first reading and rows 11 and 12 from the second. Each row is a fault that could be shown with a concrete case, the fix that the design carries, and the test or run that covers it. Every present result comes from the schematic, in `signoff sim` runs of the bench named beside it and the full `signoff run` recorded in the README. Where a case still fails, its row stays in ``signoff/pending``.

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
     - The control node drives an NMOS that draws current from the diode biasing the quarter loads, so the loop has one inversion. vcmb is that NMOS's nominal gate voltage.
     - ``loop`` prints each loop's low-frequency sign beside ``cm_phase_margin_deg`` and refuses the margin on a wrong sign. ``startup`` shows the common mode reaching vocm.
     - Both signs +1 at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_m40C, with 66, 62 and 63 degrees of common-mode margin. The common mode reaches vocm from 0 V at every corner. Met.
   * - 2
     - With the clocks frozen for .ac and .noise, the charge-held nodes drift to gmin levels, the open common-mode loop rails the outputs, and margin and noise are taken on a saturated OTA.
     - high
     - Each charge-held node is tied to the level that its charge sets, so both DC loops close with their own sign. No figure is printed unless the outputs sit within 5 mV of vocm and the summing nodes within 5 mV of vicm. The ties are 1 MH inductors, not 1 GOhm resistors, because gate leakage across 1 GOhm moved the operating point by 40 mV.
     - ``loop`` and ``noise`` print their operating point and quit without a figure when it is off.
     - Figures printed at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_m40C. Refused where the output common mode of the frozen phase sits 7 to 11 mV from vocm: ss_1p08V_125C, and the noise runs at 125 C on the ss and ff corners. Still open, listed.
   * - 3
     - With the typical code held at ss and 1.08 V, 0.22% settling loss and 0.03% each from finite gain and half a step add to 0.28% of gain error.
     - high
     - Settling loss at most 0.1% at both slow corners, DC gain at least 80 dB, the held-code sum budgeted at 0.2%.
     - ``trim`` gain_error and ``step`` settling_error_pct at ss_1p08V_m40C and ss_1p08V_125C.
     - Gain error 0.010% at tt, 0.12% at ss_1p08V_m40C, 0.058% at ff_1p32V_m40C and 0.47% at ss_1p08V_125C, where the OTA's DC gain is about 59 dB (80 dB budgeted). Settling error at most 0.054%. Still open, listed.
   * - 4
     - A minimum-length transmission gate near mid-supply has both devices under threshold at ss, 1.08 V, -40 C, so every mid-supply switch sits in the hundreds of kOhm.
     - high
     - Every switch between 0.3 and 0.8 V uses L of at least 0.5 um and meets an on-resistance budget at the worst point of its range at ss, 1.08 V, -40 C.
     - ``make switches`` sweeps every switch at ss_1p08V_m40C.
     - Every switch within its budget: S1 447, S2 868, S3 157, S4 374, first-stage short 361, X reset 1964, trim bits 8148 and cmfb 16942 Ohm.
   * - 5
     - An S4 sized for 2 kOhm at typical reaches 20 kOhm at the slow cold corner and leaves 7% of the output on C_F when p1e falls.
     - high
     - S4 and the first-stage short at most 400 Ohm at ss, 1.08 V, -40 C (see row 12), and the residual at p1e at most 0.03%.
     - ``step`` prints ``reset_residual_pct`` at every corner, a row of the project's configuration.
     - 0.024% at ss_1p08V_m40C and under 0.006% at the other corners. Met.
   * - 6
     - A fresh transient of 40 cycles for each trim code makes the trim rows and the array sweep take 5.4 CPU-hours.
     - high
     - The code and the input step inside one transient, about six cycles a code, and the search runs in one ngspice process through a pipe.
     - ``.ci/run`` prints each stage's time, and the README records it.
     - The stage costs about 6 s a cycle, not 1.1 s, because of its 500 PSP devices. CI is over the planned 50 CPU-minutes, listed in pending.
   * - 7
     - The held sample lags the source by the input time constant, so a model without it, or a sine referred to the clk edge, misses by more than the limits.
     - medium
     - The sine fit takes one free delay and prints it as ``sampling_delay_ns``. The model takes the same delay.
     - ``sine`` (fit tested in ``tests/test_sinefit.tcl``), and the model when it is built.
     - ``sampling_delay_ns`` is 1.2 ns at tt, 2.6 ns at ss_1p08V_125C and 0.8 ns at ff_1p32V_m40C, and the sine error is at most 0.31% of 1 V. The model is not built yet, listed.
   * - 8
     - The phase-1 noise frozen when S3 opens is counted without the parasitic input capacitance, so the stretch dynamic range misses by over 1 dB.
     - medium
     - Phase-1 noise is referred through (C_S + C_F + C_p)/C_F, and S2 and the second stage get their own lines. Miller capacitor 2 pF, tail 420 uA.
     - ``noise`` refers phase 1 through the charge on the summing node and prints each phase's share. It first checks that a poly resistor makes its 4kTR noise.
     - The resistor check passes (1.005 of 4kTR). At tt and 125 C phase 1 gives 4.3e-8 V2 and phase 2 6.3e-8 V2 (40% and 60%), for 60.7 dB. Refused at the ss and ff corners at 125 C by row 2. Still open, listed.
   * - 9
     - With C_R a tenth of C_sense, a common mode starting at a rail is still 26 mV off after the 32-cycle ready count, beyond the 20 mV drift limit.
     - medium
     - C_R is 240 fF against 200 fF of C_sense, with 1.35 pF from the control node to ground, so the control node loses a fifth of its error each cycle. The cm bench starts its 100 cycles at ready with a full-scale sine applied.
     - ``startup`` prints ``cm_error_at_ready_mv``, ``cm`` prints ``cm_drift_mv``.
     - At ready the common mode sits -3.3 mV from vocm at tt, -0.6 mV at ss_1p08V_m40C and +6.6 mV at ss_1p08V_125C, which is the static offset of row 2 and not a settling residue. The drift over 100 cycles is at most 7.9 mV. Met.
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
     - 0.110 V at 1.08 V and 0.103 V at 1.32 V. Fixed, and kept as a row. The narrower second stage costs PMOS headroom at ss and 1.08 V, listed.
   * - 12
     - In phase 1 the second stage stays active and its Miller capacitor opposes S4. With 2.5 kOhm and 1 kOhm at the slow cold corner the reset time constant is about 40 ns, and half of the last output enters the next sample.
     - high
     - S4 and the first-stage short at most 400 Ohm each at ss, 1.08 V, -40 C, so the reset time constant with the Miller effect stays under 2.7 ns.
     - ``make switches`` for both resistances, ``step`` for the residual at p1e (row ``reset_residual``).
     - S4 374 Ohm and the short 361 Ohm at ss_1p08V_m40C, and the residual at p1e 0.024% there. Fixed.

Review of the redesign
----------------------

The change of plan for the OTA and its bias (``doc/redesign.rst``) was read by one reviewer who had no part in it and got only the specification and the changed plan. The reviewer worked the cases below by hand and in small decks of kit devices with ideal bias sources. The fixes are part of the redesign, and the present results are filled in as the runs are made.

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
     - Open.
   * - R2
     - An input pair with 1.4 pF of gate capacitance a side drops the feedback factor to 0.22. At 200 MHz the closed-loop time constant is then 3.6 ns and the settling loss 0.5% at the slow corner, and 1/(A·beta) at 75 dB is 0.081%.
     - high
     - The input capacitance is held near 0.5 pF a side (input devices of about 250 to 300/0.4 um), and the bandwidth and gain floors are taken with the real feedback factor: unity-gain bandwidth at least 1/(2 pi beta 2.75 ns) and DC gain at least 1/(0.0006 beta).
     - ``step`` at both slow corners; ``otaloop`` prints the gain and margin in the real feedback network.
     - Open.
   * - R3
     - A tenth-scale vcmb replica without a Miller capacitor has 68 dB from vcmb to its output and a pole at 0.9 MHz. With a small amplifier of gain 30 and 10 pF at vcmb the loop crosses near 31 MHz with -221 degrees and is unstable. Making the pole at vcmb dominant needs an amplifier so weak that vcmb takes milliseconds to start.
     - high
     - The replica keeps a scaled Miller capacitor and nulling resistor, so its dominant pole sits inside the replica, and the amplifier is fast enough that its pole lies well above the loop's crossover.
     - ``loop`` prints the replica loop's phase margin (at least 55 degrees at every corner); ``startup`` holds the common-mode error at ready within 5 mV.
     - Open.
   * - R4
     - The output common-mode error is the main OTA's needed control voltage less vcmb, which the loop gain does not reduce. With tenth-size replica devices (2/1 um control device against 20/1 um) the control pair and the mirrors give about 3.5 mV sigma, so a 3 sigma sample sits about 10 mV from vocm.
     - medium
     - The replica's control device gets at least 6 um2 and the main one about 60 um2, and the replica's mirrors at least a quarter of the main area.
     - ``loop`` and ``startup`` on fixed-seed mismatch samples.
     - Open.
   * - R5
     - Tying the summing nodes at the level that phase 2 measures (about 30 mV from vicm) contradicts a deck check that the summing nodes sit within 5 mV of vicm, so such a deck would print nothing.
     - medium
     - ``loop`` and ``noise`` keep their summing nodes tied at vicm and their check as it is. ``otaloop`` ties them at the measured phase-2 level and checks them within 5 mV of that level.
     - ``otaloop``, ``loop`` and ``noise`` at every corner.
     - Open.

Cases worked through and found sound: the power with both replicas (about 2.2 mW), the dynamic range with 1.5 pF at the input (about 60.8 dB), the refresh of the common mode by ready (about 0.5 mV), and S3's channel charge. The reviewer's estimate of vicm is lower than the plan's, 0.38 to 0.55 V at vdda 1.08 V and 0.62 to 0.79 V at 1.32 V. A transmission gate of 40 and 80 um at L 0.5 um gives 91 to 208 Ohm from 0.41 to 0.55 V at ss, -40 C and 1.08 V, and 302 Ohm at 0.62 V, so S3 needs about 1.5 times that width where vicm is highest. The common-mode loop's margin could not be judged without sizes.
