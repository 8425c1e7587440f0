# Switches with vddd at 1.08 V and vdda at 1.32 V

## Failure
The switch testbench at ss_1p08V_m40C with `--at vdd=1.32` (vddd stays at 1.08 V) reads every transmission gate above its budget. Each switch is swept about the stage's own levels there (input and plates from vdda/2 = 0.66 V, vocm 0.66 V, vicm 0.617 V from the bias netlist of that run).

| Switch | Reading | At | Budget |
|---|---|---|---|
| S1 | 561 Ohm | 0.643 V | 500 Ohm |
| S2 | 1046 Ohm | 0.66 V | 1 kOhm |
| S3 | 247 Ohm | 0.622 V | 200 Ohm |
| S4 | 444 Ohm | 0.66 V | 400 Ohm |
| first-stage short | 456 Ohm | 0.642 V | 400 Ohm |
| trim bit switches | 10.5 kOhm | 0.624 V | 10 kOhm |

At ss_1p08V_125C with the same crossing every switch holds its budget.

## Cause
The signal levels follow vdda and rise by 0.12 V, but the gate drive stays at 1.08 V. The NMOS loses that much of its Vgs. The PMOS gains Vsg, but its body sits at vdda 1.32 V, and the raised threshold takes most of the gain.

## Fix
Not yet made. The PMOS halves of S1, S2 and S4 need about 15 to 25% more width, or the crossing has to be kept out of the budget by a decision recorded in the specification's terms. The S3 reading is taken at the vicm of today's bias netlist (0.617 V). The replica bias places vicm at 0.76 to 0.86 V at this crossing, where S3 is sized to hold 200 Ohm.
