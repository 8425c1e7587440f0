# shelgain

shelgain is a fully differential switched-capacitor sample-and-amplify stage with a gain of 2, built as a hard macro on IHP SG13G2. It drives the channel ADC of a direct-conversion receiver at 20 MS/s. The input is sampled on C_S (2 pF a side) in phase 1 and transferred to C_F (1 pF a side) in phase 2, with bottom-plate sampling: the summing-node switch opens on the early phase p1e before the input switches open on p1, so the charge that the input switches inject never reaches the summing node. A five-bit array on C_F trims the gain in steps of about 0.06%, and the target is a gain error within 0.25% after trim from 1.08 to 1.32 V and -40 to 125 C.

This is the first cut: every block is transistors at schematic level and the stage works at the typical corner. Corners, mismatch, the drawn OTA, the model and the logic flow come next, and everything not met or not built yet is listed in `signoff/pending`.

## Block diagram

```
 inp ─200Ω─┐                          trim[4:0]
 inn ─200Ω─┤                              │
           ▼                              ▼
       network ─── sump/sumn ───►  ota + cmfb ──── outp/outn ──► 1 pF each
   (C_S, C_F, S1 to S4)    ▲          ▲     ▲          │
           ▲               └── trim ──┘     │          │
           │                 (both sides)  bias ◄── iref
           │                              vicm, vocm, vcmb
 clk ──► seq ── run ──► clkgen ── p1e, p1, p2 and complements ──► switches
 rst_n ──┘  └── ready
```

| Block | Source | Contents |
|---|---|---|
| ota | `xschem/ota.sch` | PMOS-input telescopic first stage, NMOS common-source second stage, 2 pF Miller capacitors with rppd nulling resistors, first-stage short in phase 1 |
| cmfb | `xschem/cmfb.sch` | switched-capacitor common-mode feedback (C_sense 200 fF, C_R 50 fF), acting on a quarter of the first-stage load through one inversion |
| bias | `xschem/bias.sch` | mirrors from iref, vicm from a replica of the input branch, vocm divider, vcmb |
| clkgen | `xschem/clkgen.sch` | non-overlapping phase generator and switch drivers on vddd, typed out by `scripts/clkgen/make_sch.py` |
| network | `xschem/network.sch` | C_S and C_F of both sides, switches S1 to S4 |
| trim | `xschem/trim.sch` | one side's bridged binary array on C_F |
| seq | `rtl/seq.sv` | reset synchroniser and 32-cycle ready count, synthesised by Yosys to sg13g2 cells |
| top | `spice/shelgain.spice` | hand-written SPICE that connects the blocks |

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | clock generator, switch drivers and logic, same range as vdda |
| vss | ground | common ground and substrate |
| inp, inn | input | differential input, 0.5 Vppd full scale, common mode vdda/2 |
| outp, outn | output | differential output, 1 Vppd full scale, valid at the end of phase 2, 1 pF load each |
| clk | input | sample clock, 20 MS/s, high is phase 1 |
| rst_n | input | active-low reset, released on a rising clk edge |
| ready | output | high 32 cycles after reset release, once the common-mode loop has settled |
| trim4 to trim0 | input | static gain trim code, mid-scale 10000, gain falls as the code rises |
| iref | input | 10 uA reference current sunk from the pin |

## Results

RESULTS_TABLE

## Getting started

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, Yosys, ngspice 45 with OSDI, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on this machine. signoff judges every figure against the locked limits of the specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, run:

```
make demo     # the stage at typical: sine error, sampling delay, power, settling
make check    # netlists from source, the project's own tests, then signoff run on each configuration
```

`make switches` sweeps every switch's on-resistance at ss_1p08V_m40C against its budget. `.ci/run` installs what is missing, runs `make check` and prints `signoff/pending` with the time of each stage.

## Open items

`signoff/pending` holds every row that is not met and every part that is not built yet, with its reason. The design notes in `doc/notes/` record each failure met on the way, and `doc/design_review.rst` holds the review of the plan with the present result of each case.
