# Dynamic range at ff and 125 C

## Failure
The noise bench reads 57.0 dB of dynamic range at ff_1p32V_m40C moved to 125 C, against 58 dB (`signoff sim signoff/shelgain.toml noise --corner ff_1p32V_m40C`, schematic). The same run reads 58.5 dB at tt and 59.1 dB at ss, both at 125 C. Phase 2 gives 79% of the noise power (19.6e-8 V2 of 25.0e-8 V2).

## Cause
The OTA's own thermal noise dominates the phase-2 output. A per-device breakdown of the phase-2 .noise at that point (ngspice's summary of each generator) gives these shares: input pair 24%, NMOS loads 16%, second-stage PMOS sources 16%, quarter loads 9%, nulling resistors 9%, second-stage NMOS 9%, S2 7%, PMOS and NMOS cascodes 10%. The NMOS loads and the second-stage sources run at a low overdrive, because the stack leaves them no more than about 0.1 V at 1.08 V, so their transconductance is close to the input pair's and their noise is not small beside it. For a loop with one dominant pole, the integrated noise does not depend on the bandwidth, so a slower loop does not remove it.

## Attempts
Each was the same noise deck, phase 2 changed in the netlist only, at ff and 125 C, 1.32 V (schematic):

| Change | Dynamic range |
|---|---|
| none | 56.99 dB |
| Miller capacitors 1.25 times larger | 57.31 dB |
| nulling resistors halved | 57.10 dB |
| second-stage NMOS twice as wide | 57.07 dB |
| second-stage NMOS twice as wide and Miller capacitors 1.25 times larger | 57.35 dB |
| quarter loads at 67/1 um | 57.00 dB |

None reaches 58 dB. A larger share of the supply for the loads and sources (a higher overdrive at a lower transconductance) would, but the stack margins of the first stage are 20 to 30 mV at ss, 1.08 V and 125 C, and it cannot give that headroom. The row stays open with its best figure, 57.0 dB, in `signoff/pending`.
