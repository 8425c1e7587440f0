# Reset residual read on the p1e edge

## Failure
The step bench read 0.048% of the output left at the reset at ss_1p08V_m40C, against 0.03%, after the OTA redesign (`signoff sim signoff/shelgain.toml step --corner ss_1p08V_m40C`, schematic).

## Cause
The bench read the outputs at the instant p1e crosses mid-supply. A transient of the same netlist, read every 0.05 ns around the three p1e edges of cycles 7 to 9, gave these differential outputs (schematic, ss_1p08V_m40C):

| p1e edge | 1 ns before | 0.5 ns before | at mid-supply |
|---|---|---|---|
| cycle 7 (input negative) | -0.023 mV | -0.021 mV | +0.258 mV |
| cycle 8 (input positive) | -0.027 mV | -0.021 mV | -0.292 mV |
| cycle 9 (input positive) | +0.023 mV | +0.021 mV | -0.258 mV |

The reset itself had cleared the last output to about 0.02 mV (0.004%) half a nanosecond before the edge. The 0.26 to 0.29 mV at mid-supply is S3's turn-off, and its sign follows the input being sampled, not the output being cleared. It is sampling charge, a part of the gain and offset that the trim and sine benches measure, and not memory of the last output.

## Fix
The bench reads the reset 0.5 ns before p1e crosses mid-supply, ahead of its edge at every corner. The limit and the sizes are unchanged.
