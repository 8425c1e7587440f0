# clkgen operating point at the slow cold corner

With vddd held at a fixed 1.08 V, the clkgen_edges testbench did not reach an operating point at ss_1p08V_m40C. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, every node of the block read NaN, and the run printed no figure. It showed up in the hand-run wrapper of clkgen_edges at that corner, with reltol=1e-4 and gear integration. The same deck converged with reltol=1e-3, and the other three corners converged with reltol=1e-4.

The testbench now ramps vddd from 0 V to its corner value in 1 ns. The operating point is then solved with every node at 0 V, and the block powers up in phase 1 because run is low. The hold check starts at 10 ns, after the ramp. If you place the block in another deck with a fixed vddd at this corner, expect the same failure and ramp the supply there too.
