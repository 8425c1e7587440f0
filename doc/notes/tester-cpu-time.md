# Trim bench: CPU time

## Symptom

The architecture budgets the trim rows at 17 CPU-minutes, from 1.1 s a clock cycle of the whole stage. The schematic stage costs more. `signoff sim signoff/shelgain.toml trim --corner tt_1p20V_27C --samples 0` took 215 s for its 28 cycles, about 7.7 s a cycle with the model load included. The runs at ss_1p08V_m40C and ff_1p32V_m40C took about 5.5 minutes each for 44 cycles.

## Changes

Each input point takes two cycles instead of three. In a hand run of the stage at typical, with a source-driven stand-in for clkgen, the reading one cycle after a change of code or input lay within 3e-6 V of the reading two cycles later. The same run with a 0.1 ns maximum step instead of 0.5 ns moved the reading by 1.1e-6 V, so the bench keeps 0.5 ns.

When the header of a run is already typical (the tt corner and its mismatch samples), the search readings serve as the corner readings and the second ngspice process is skipped.

## Open

With 11 runs at tt of about 3.6 minutes and 3 corner runs of about 5.5 minutes, the trim rows still need about 56 CPU-minutes against the budget of 17.
