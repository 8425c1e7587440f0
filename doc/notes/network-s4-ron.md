# S4 on-resistance at the slow cold corner

The first sizing of S4 (NMOS 36 um, PMOS 72 um, both at L = 0.5 um) reached 401 Ohm near 0.635 V at ss, 1.08 V, -40 C, which is over its 400 Ohm limit. The figure came from a DC sweep of one 10 um NMOS and one 10 um PMOS at that corner, scaled to the drawn widths. The PMOS carries the upper half of the range, and near 0.63 V neither device is far above threshold, so the worst point sits there and not at the ends.

S4 now uses NMOS 30 um (5 fingers) and PMOS 84 um (7 fingers). The switch testbench reads 374 Ohm at 0.62 V at ss_1p08V_m40C. The extra width went to the PMOS because p1b has the stronger driver, and the NMOS was narrowed to hold the p1 load.
