# Simulation time of the whole stage

## Failure
The first sine run at tt_1p20V_27C took 8 min 51 s for 40 clock cycles, against the 1.1 s a cycle that the CI budget assumes.

## Cause
The deck asked for a 0.05 ns step, and the stage has about 500 MOS devices, of which the synthesised seq holds about 280 (eight flip-flops with reset). Each PSP device costs about 38 us a time point through OSDI, so a point costs 19 ms. A trial with seq's clock held still took as long, so the cost is the device count and not the switching.

## Fix so far
The step was raised to 1 ns, which the edges still refine, and the runs are single-threaded. A cycle now costs about 6 s at reltol 1e-4. The CI time is recorded in the README. It is over the 50 CPU-minutes of the plan.

## Redesigned OTA
With the redesigned OTA a cycle of shelgain_core with clkgen cost 7.3 s at tt_1p20V_27C and reltol 1e-4, and a whole `signoff run signoff/shelgain.toml` took 33 minutes on 8 cores (227 CPU-minutes). Device evaluation was 86% of the time, and 28% of the time points were rejected. The same ten cycles at reltol 1e-3 took half the time, and the figures moved far less than their limits:

| Figure, schematic | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| differential output after ten cycles, tt_1p20V_27C | 0.4995507 V | 0.4995482 V |
| gain_error, ss_1p08V_125C | 0.0222% | 0.0216% |
| settling, ss_1p08V_m40C | 0.0441% | 0.0408% |
| settling_25msps, ss_1p08V_m40C | 0.299% | 0.284% |
| reset_residual, ss_1p08V_m40C | 0.00244% | 0.00248% |

The stage's configuration and the trim bench run at reltol 1e-3. The OTA's configuration keeps 1e-4, since its bench is an operating point and .ac.
