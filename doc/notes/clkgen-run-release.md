# clkgen run release

The run input passes through a latch (SET, LATCH and LATCHB in the schematic) that follows run only while clk is high. A low run clears the latch at once.

| Event | Response |
|---|---|
| run low | p1 and p1e held high, p2 held low, whatever clk does |
| run rises while clk is low | no change until clk rises, then a full phase 2 after the next falling edge |
| run rises while clk is high | the next falling edge of clk starts a full phase 2 |
| run falls | phase 1 at once, so a phase 2 in progress is cut short |

Without the latch, releasing run 2.5 ns before a rising clk edge gave a p2 pulse of about 1 ns and matching dips of p1 and p1e. The hand-run wrapper of clkgen_edges at tt_1p20V_27C, with run released at 147.5 ns and the latch bypassed in the netlist, printed runt_count = 3. The same run with the latch printed runt_count = 0.

When run falls in the middle of phase 2, p2 falls 1.3 ns later and p1 rises 0.94 ns after that (tt_1p20V_27C, run falling at 387.5 ns). The shortened phase 2 is the response to an asynchronous reset. The clkgen_edges testbench does not drive run low again, so it does not cover this case.

A change of run within a gate delay of the falling clk edge can leave the latch undecided. seq changes run just after the rising edge, 25 ns away from it.
