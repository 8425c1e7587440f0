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

Every figure below comes from the schematic netlists (no layout is extracted yet). Unless a row says otherwise it comes from the full `signoff run signoff/shelgain.toml` that `.ci/run` made on a clean clone of commit 28b15f5. The clock rows come from `signoff sim signoff/shelgain.toml clkgen_edges --corner NAME` on the same netlists. A dash means that the row does not run at that corner, and "refused" means that the bench printed no figure because its operating-point check failed (see `signoff/pending`).

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_125C | ff_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| function_typical (sine error, % of 1 V) | at most 1 | 0.084 | - | - | - | met |
| function (sine error, % of 1 V) | at most 1 | 0.084 | 0.138 | 0.307 | 0.059 | met |
| sampling delay of the sine fit (ns) | reported | 1.22 | 1.48 | 2.63 | 0.79 | printed |
| gain_error with the typical code held (%) | at most 0.25 | 0.010 | 0.117 | 0.472 | 0.058 | open at ss_1p08V_125C |
| gain_error_mismatch, 10 samples (%) | at most 0.25 | 0.004 to 0.021 | - | - | - | met |
| gain_error_untrimmed (%) | stretch, reported | 0.162 | 0.287 | 0.638 | 0.114 | printed |
| input_offset, 10 samples (mV) | stretch, reported | -3.0 to 4.4 | - | - | - | printed |
| trim_step (%) | at most 0.1 | 0.058 | - | - | - | met |
| settling at 20 MS/s (% of step) | at most 0.25 | 0.004 | 0.007 | 0.054 | 0.004 | met |
| settling_25msps (% of step) | stretch, 0.25 | 0.010 | 0.085 | 0.538 | 0.008 | missed at ss_1p08V_125C |
| dynamic_range at 125 C (dB) | at least 58 | 60.7 | refused | refused | refused | open |
| dynamic_range_stretch at 125 C (dB) | stretch, 62 | 60.7 | refused | refused | refused | missed |
| phase_margin (deg) | at least 55 | 80.3 | 88.0 | refused | 74.8 | open at ss_1p08V_125C |
| cm_phase_margin (deg) | at least 55 | 65.6 | 62.2 | refused | 63.5 | open at ss_1p08V_125C |
| bias_startup (% of 420 uA) | 90 to 110 | 99.2 | 93.5 | 97.2 | 99.5 | met |
| common-mode error at ready (mV) | reported | -3.3 | -0.6 | 6.6 | 0.0 | printed |
| cm_drift over 100 cycles (mV) | at most 20 | 1.2 | 7.9 | 8.2 | 0.8 | met |
| power (mW) | at most 4 | 1.87 | - | - | - | met |
| model_agreement (% of 1 V) | at most 0.1 | not built | | | | open |
| logic_bench, logic_reset | 0 | not built | | | | open |
| flow rows (route, antenna, derate, slack) | as locked | not built | | | | open |
| ota_load_headroom_hot (V), ff at 125 C | at least 0.1 | - | - | - | 0.111 at 1.08 V, 0.103 at 1.32 V | met |
| reset_residual at the p1e edge (% of the output) | at most 0.03 | 0.0008 | 0.0236 | 0.0006 | 0.0057 | met |
| clock p1e lead (ns) | at least 0.2 | 0.50 | 0.55 | 0.84 | 0.33 | met |
| clock non-overlap p1 to p2, p2 to p1 (ns) | 0.4 to 1.6 | 0.96, 0.94 | 1.33, 1.32 | 1.51, 1.48 | 0.64, 0.63 | met |
| clock edges p1, p2 (ns) | at most 0.5 | 0.27, 0.26 | 0.39, 0.36 | 0.42, 0.40 | 0.19, 0.17 | met |
| clock runt pulses after run rises | 0 | 0 | 0 | 0 | 0 | met |
| switches S1, S2, S3, S4 (Ohm) | 500, 1000, 200, 400 | - | 447, 868, 157, 374 | - | - | met |
| first-stage short, X reset (Ohm) | 400, 5000 | - | 361, 1964 | - | - | met |

The rows from ota_load_headroom_hot down are the project's own, from the design review. The dynamic range is an estimate from .noise of both frozen clock phases, since ngspice has no periodic noise analysis. At tt and 125 C phase 1 contributes 40% of the noise power and phase 2 60%.

The whole run took 26 minutes on 8 cores (154 CPU-minutes), which is over the 50 CPU-minutes that the plan allows, because a clock cycle of the stage costs about 6 s in ngspice.

Only the sine and startup benches simulate seq, since it acts only at start-up. The step, cm and trim benches drive shelgain_core and clkgen with a run signal from the bench, and the array bench reads every code from `.ac`. At tt_1p20V_27C a clock cycle of the core with clkgen costs 1.8 s and a cycle of the whole stage with seq 6.6 s, as the wall time of `signoff sim signoff/shelgain.toml cm --corner tt_1p20V_27C --samples 0` divided by its cycles (133 cycles of the core with the present bench, 140 cycles of the stage with the bench of commit b9ab8bf).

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
