# S3 and X reset at the slow hot corner

The on-resistance limits of S3 (200 Ohm) and of the X reset (5 kOhm) are set at ss, 1.08 V, -40 C, but both NMOS switches pass only 0.30 V and are weaker when hot. Running the switch testbench at ss_1p08V_125C printed S3 at 293 Ohm and, with the first 1 um X reset, 5.28 kOhm. The testbench then reports S3 as FAIL at that corner because it compares every corner with the same limit.

The X reset was widened to 1.5 um, which reads 1.96 kOhm at ss_1p08V_m40C and 3.46 kOhm at ss_1p08V_125C. S3 was left at 16 um, because widening it to meet 200 Ohm hot would take about 24 um and push p1e past its 0.25 pF driver load. The input time constant still holds at the hot corner: (200 + 338 + 293) Ohm across C_S of 2.2 pF with cap_wcs gives 1.83 ns against 2.0 ns. You should run the testbench at ss_1p08V_m40C for the switch limits and read the hot figures only against the input time constant.
