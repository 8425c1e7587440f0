# Common mode of the summing nodes in phase 2

## Failure
With the redesigned first stage (tail margin about 10 mV over its saturation voltage), the outputs of shelgain_core railed in the switched stage: the step bench's netlist at tt_1p20V_27C ran into both rails within two cycles, and at ff_1p32V_m40C and at ff, -40 C, 1.08 V the outputs swung between the rails from cycle to cycle. The first-cut OTA, whose tail has over 0.3 V of margin, ran at the four corners at 20 MS/s, but its settled reference (the same step with the clock ten times slower) railed at ss_1p08V_125C.

## Cause
In phase 2 the summing nodes float, and the sampling plates are shorted to each other, so nothing but capacitance holds their common mode. A rise of the output common mode reaches the summing nodes through C_F with a factor of about 0.5, lifts the tail node of the PMOS input pair and, with the tail near the edge of saturation, lowers the tail current. Less tail current lowers the first-stage outputs and raises the outputs further. This positive common-mode path competes with the cmfb. Three things gave it the upper hand:

1. S3's channel and overlap charge (128 um PMOS, 24 um NMOS) lifted the summing nodes by about 0.15 V at tt when p1e fell, so phase 2 started with the tail already in triode.
2. The pole at vq sat near 6 MHz: the quarter loads and their diode had been drawn at L = 4 um for output resistance, 13 pF on vq. The positive path has no such pole, so within a phase the cmfb lagged it.
3. In phase 1 the cmfb holds vctl by charge, and its sense gain was only about 0.19 (0.4 pF of sense capacitance against 1.35 pF to ground and the control gate). The OTA needs a different vctl in phase 1 (summing nodes at vicm, tail current higher) from phase 2, so the output common mode in phase 1 fell 60 to 180 mV below vocm, and C_F carried that step back into the summing nodes at the start of the next phase 2. The shift grows from cycle to cycle when the product of the C_F factor, the tail's sensitivity and the inverse of the sense gain reaches one.

## Fixes tried
Each was a transient of shelgain_core with clkgen (the step bench's netlist, schematic, 10 cycles at 20 MS/s, one step of 0.5 V) at tt_1p20V_27C, ss_1p08V_125C, ss_1p08V_m40C and ff_1p32V_m40C, read at the end of each phase.

| Change | Result |
|---|---|
| S3 PMOS n-well on vdda instead of vicm | vicm kick from 165 to 46 mV at tt; outputs still railed |
| 20 pF ideal capacitor on vicm | outputs still railed at tt |
| Quarter loads and diode at L = 1 um (vq pole about 16 times higher) | ran at tt and ss_1p08V_125C; summing nodes 0.13 V above vicm in phase 2 at tt; ff_1p32V_m40C railed |
| Same, with S3 at L = 0.13 um and a quarter of the width | ran at tt, ss and ff at 125 C, 1.08 V; ff_1p32V_m40C railed. Not kept: the switch rule of the plan asks for L of at least 0.5 um, whose threshold is lower |
| Tail at 2560/2 um instead of 1280/1 um | ff_1p32V_m40C railed |
| vicm and the PMOS cascode gate 50 mV lower (ideal sources) | ff, -40 C, 1.08 V ran, ff_1p32V_m40C railed |
| Quarter loads at L = 1 um and half-width S3 dummies clocked opposite to S3 | ran at all four corners; output common mode in phase 2 8 to 31 mV from vocm |
| Same, without the 1.35 pF from vctl to ground | ran at all four corners and in the ten-times-slower reference at ss_1p08V_125C and ff_1p32V_m40C; phase-2 output common mode -10.5 to +33.5 mV from vocm (tt +5, ff_1p32V_m40C -3.5, ss_1p08V_m40C -10.5, ss_1p08V_125C +33.5); summing nodes 16 to 50 mV above their phase-1 level |

## Fix
- S3 has a dummy of half its width on each summing node for each device (64 um PMOS clocked by p1e, 12 um NMOS clocked by p1eb, source and drain on the summing node). It takes up the charge that S3 releases there at every corner, because it sees the same gate swing and channel voltage.
- The quarter loads are 67/1 um a side and their diode 33.5/1 um, at the same 6.7 um fingers. The DC gain falls by 0.8 dB (otaloop, ss_1p08V_125C, schematic: 77.4 dB against 78.2 dB).
- The 1.35 pF from vctl to ground is gone, which raises the sense gain in phase 1 from about 0.19 to about 0.5.
- The vcmb replica keeps the OTA's current densities: its quarter load and diode are one 6.7 um finger each and its control device 12 um, so the replica's control branch carries a fifth of the OTA's.

## Left open
The output common mode in phase 2 still moves with the corner in the switched stage (+33.5 mV at ss_1p08V_125C), because the OTA needs a different vctl in phase 2 than the replica, whose input sits at vicm and not at the phase-2 level of the summing nodes. The loop bench's figure (frozen phase, summing nodes tied at vicm) does not see this. The common-mode loop's return ratio in the loop bench rises in phase from 14 to 77 degrees between 1 and 40 kHz while its magnitude falls, which is the signature of a pole in the right half plane inside the broken loop, so its crossover phase cannot be read as a margin without the encirclement count.
