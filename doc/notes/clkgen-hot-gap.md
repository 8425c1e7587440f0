# clkgen non-overlap at the slow hot corner

The first cut delayed both edges of the p1 path with two long-channel inverters (L = 0.6 um) to make the p1e lead. The lead then added to the gap from the fall of p2 to the rise of p1, and long-channel stages slow down most at ss_1p08V_125C. In the hand-run wrapper of clkgen_edges on the prototype netlist, nonoverlap_21_ns read 1.11 ns at tt_1p20V_27C and 1.74 ns at ss_1p08V_125C, against at most 1.6 ns. With the 3 fF wire estimates added it still read 1.65 ns.

Each delay stage is now slow on one edge only. LEAD_1 and LEAD_2 have their long device where late falls, so p1 still falls 0.5 ns after p1e but rises without the lead. GAP1_1 and GAP1_2 are slow only where p1 rises. With this change and the final sizing, the wrapper reads 0.94 ns at tt_1p20V_27C and 1.48 ns at ss_1p08V_125C.

Note that both gaps grow by a factor of about 1.58 from typical to ss_1p08V_125C. The typical gaps are therefore set near 0.95 ns rather than 1.0 ns, to keep the slow corner under 1.6 ns.
