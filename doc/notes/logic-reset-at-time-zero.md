# Reset at time zero in the RTL

## Failure
The first version of the reset test gave rst_n its low level in the declaration. On `rtl/seq.sv` it counted 5283 unknown output samples of 13666. With the clock running, run and ready were x until the first rising edge. With the clock stopped they stayed x until the clock started, and ready stayed x for the rest of the run. The same test on the gate netlist `build/seq/seq.v` counted none.

## Cause
A declaration initialiser sets rst_n before any process starts, so `always_ff @(posedge clk or negedge rst_n)` never sees a falling edge, and the count stays unknown after release. The kit's flop models reset on the level of RESET_B through their UDP, as the silicon does, so the gates were right.

## Fix
The reset test and the logic bench declare rst_n without a value and drive it to 0 after `#0` at time zero, when every flop is waiting on its edges. The step from x to 0 is a falling edge, so the RTL flops reset at once with the clock stopped. The RTL and the gates then both give 0 unknown outputs. seq is unchanged.
