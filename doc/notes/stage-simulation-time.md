# Simulation time of the whole stage

## Failure
The first sine run at tt_1p20V_27C took 8 min 51 s for 40 clock cycles, against the 1.1 s a cycle that the CI budget assumes.

## Cause
The deck asked for a 0.05 ns step, and the stage has about 500 MOS devices, of which the synthesised seq holds about 280 (eight flip-flops with reset). Each PSP device costs about 38 us a time point through OSDI, so a point costs 19 ms. A trial with seq's clock held still took as long, so the cost is the device count and not the switching.

## Fix so far
The step was raised to 1 ns, which the edges still refine, and the runs are single-threaded. A cycle now costs about 6 s at reltol 1e-4. The CI time is recorded in the README. It is over the 50 CPU-minutes of the plan.
