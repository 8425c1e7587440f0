# S3 and the X reset at the stage's vicm

## Failure
With vicm from a replica of the tail and input pair, vicm lies near 0.48 to 0.62 V at vdda 1.08 V and near 0.76 to 0.86 V at vdda 1.32 V. The NMOS-only S3 (16 um) and X reset (1.5 um) had been sized at a fixed 0.30 V. Once each became a transmission gate with an unsized PMOS (64 um and 3 um), a sweep of the two gates over vicm 0.45 to 0.65 V (vdda 1.08 V) and 0.73 to 0.89 V (vdda 1.32 V) gave these worst readings. The sweep covered ss, tt and ff at -40 and 125 C with each of vdda and vddd at 1.08 and 1.32 V.

| Switch | Worst on-resistance | Where | Budget |
|---|---|---|---|
| S3 | 529 Ohm | ss, -40 C, both supplies 1.08 V, vicm 0.595 V | 200 Ohm |
| X reset | 11.1 kOhm | ss, -40 C, both supplies 1.08 V, vicm 0.615 V | 5 kOhm |

## Cause
Near 0.6 V with both supplies at 1.08 V, neither half has much overdrive. The NMOS sees about 0.48 V of Vgs and the PMOS about 0.6 V of Vsg with the cold threshold. With vicm above about 0.85 V and vddd at 1.08 V the NMOS is off, so the PMOS alone must carry the top of the range. Its body sits at vdda, which raises its threshold further.

## Fix
S3 is 48 um NMOS and 160 um PMOS a side, and the X reset is 4 um NMOS and 10 um PMOS, all at L = 0.5 um. The same sweep then gives at most 196 Ohm for S3 and 3.2 kOhm for the X reset, both at ss, -40 C with both supplies at 1.08 V near vicm 0.61 V.

The S3 PMOS gates load p1eb with about 1.0 pF, against 0.05 pF before. The p1eb driver became 18 um NMOS and 38 um PMOS behind a 3.5 um and 7 um taper, and the p1e driver 7 um and 16 um for its 0.4 pF. The clkgen_edges testbench carries these loads. With them, the slowest phase-1 edge is 0.45 ns at ss_1p08V_125C and the p1e lead is 0.25 ns at ff_1p32V_m40C.

Note that a wider S3 holds more channel charge. It moves the summing nodes' common mode when p1e falls, so the stack margins must be taken at the level that a transient measures at the end of phase 2.
