# shelgain

shelgain is a fully differential switched-capacitor sample-and-amplify stage with a gain of 2, built as a hard macro on IHP SG13G2. It drives the channel ADC of a direct-conversion receiver at 20 MS/s. The input is sampled on C_S (2 pF a side) in phase 1 and transferred to C_F (1 pF a side) in phase 2, with bottom-plate sampling: the summing-node switch opens on the early phase p1e before the input switches open on p1, so the charge that the input switches inject never reaches the summing node. A five-bit array on C_F trims the gain in steps of about 0.06%, and the target is a gain error within 0.25% after trim from 1.08 to 1.32 V and -40 to 125 C.

Every block is transistors on the kit. The OTA with its common-mode feedback is drawn in Magic (`layout/ota.tcl`, 350 by 161 um, picture in `doc/ota_layout.png`), clean in the kit's DRC and matched in LVS, and every stage bench simulates its extracted netlist. A real-number SystemVerilog model (`model/shelgain.sv`) takes its parameters from block benches at each corner and is held against the transistors on the settled output. seq has a self-checking Icarus testbench around the model and a reset test, and it goes through the stock OpenROAD flow. The datasheet for integrators is `doc/datasheet.md`. Every row that is not met is listed in `signoff/pending`.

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
| ota | `xschem/ota.sch`, `layout/ota.tcl` | PMOS-input telescopic first stage (tail 1280/1, pair 200/0.35, cascodes 400/0.5 and 400/1, loads 800/4 um), NMOS common-source second stage, 1.65 pF Miller capacitors with rppd nulling resistors, first-stage short in phase 1 |
| cmfb | `xschem/cmfb.sch` | switched-capacitor common-mode feedback (C_sense 200 fF, C_R 240 fF), acting on a quarter of the first-stage load through one inversion |
| bias | `xschem/bias.sch`, `xschem/cmrep.sch` | mirrors from iref, vicm and the cascode gates from replicas of the stack, vocm divider, vcmb from a closed-loop replica of one OTA half, held by 1.95 pF of its own |
| clkgen | `xschem/clkgen.sch` | non-overlapping phase generator and switch drivers on vddd |
| network | `xschem/network.sch` | C_S and C_F of both sides, switches S1 to S4, half-width dummies beside S3 |
| trim | `xschem/trim.sch` | one side's bridged binary array on C_F |
| seq | `rtl/seq.sv` | reset synchroniser and 32-cycle ready count, synthesised by Yosys to sg13g2 cells |
| top | `spice/shelgain.spice` | hand-written SPICE that connects the blocks |
| model | `model/shelgain.sv` | real-number model of shelgain_core and of the macro with seq (`doc/model_records.md`) |
| flow | `flow/` | seq through the stock OpenROAD flow scripts, timed per corner (`doc/logic.md`) |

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
| ready | output | high 32 cycles after run rises (the 34th rising clk edge after reset release), once the common-mode loop has settled |
| trim4 to trim0 | input | static gain trim code, mid-scale 10000, gain falls as the code rises |
| iref | input | 10 uA reference current sunk from the pin |

## Results

Every stage figure below comes from the full `signoff run signoff/shelgain.toml` of commit 1d4b69c, in which the OTA is its extracted layout (Magic, capacitance only, fingers merged by `scripts/merge_fingers.tcl`) and the other blocks are schematics. The model row compares the real-number model with that stage, the logic rows come from Icarus and the flow rows from the stock OpenROAD flow of seq. A dash means that the row does not run at that corner.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_125C | ff_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| function (200 kHz full-scale sine, error in % of 1 V) | at most 1 | 0.029 | 0.074 | 0.046 | 0.031 | met |
| sampling delay of the sine fit (ns) | reported | 0.56 | 0.71 | 0.89 | 0.40 | printed |
| gain_error with the typical code held (%) | at most 0.25 | 0.017 | 0.075 | 0.036 | 0.012 | met |
| gain_error_mismatch, 10 samples (%) | at most 0.25 | 0.0004 to 0.022 | - | - | - | met |
| gain_error_untrimmed (%) | reported | 0.071 | 0.128 | 0.092 | 0.067 | printed |
| input_offset, 10 samples (mV) | reported | -1.2 to 2.0 | - | - | - | printed |
| trim_step (%) | at most 0.1 | 0.055 | - | - | - | met |
| settling at 20 MS/s (% of step) | at most 0.25 | 0.005 | 0.046 | 0.006 | 0.001 | met |
| settling_25msps (% of step) | stretch, 0.25 | 0.034 | 0.269 | 0.189 | 0.007 | missed at ss_1p08V_m40C |
| dynamic_range at 125 C (dB) | at least 58 | 58.6 | 59.2 | 59.2 | 57.1 | open at ff_1p32V_m40C |
| phase_margin (deg) | at least 55 | 73.8 | 82.6 | 74.2 | 71.4 | met |
| cm_phase_margin (deg) | at least 55 | 56.3 | 63.7 | 55.4 | 55.3 | met |
| bias_startup (% of 400 uA) | 90 to 110 | 97.2 | 94.2 | 98.3 | 96.5 | met |
| cm_drift over 100 cycles, 200 kHz full-scale sine (mV) | at most 20 | 1.3 | 2.7 | 3.0 | 1.0 | met |
| power (mW) | at most 4 | 2.03 | - | - | - | met |
| model_agreement (% of 1 V) | at most 0.1 | 0.0092 | 0.055 | 0.027 | 0.010 | met |
| logic_bench failures, logic_reset unknown outputs | 0, 0 | 0, 0 | - | - | - | met |
| flow route and antenna violations, derate (%) | 0, 0, at least 5 | 0, 0, 5.0 | - | - | - | met |
| flow setup and hold slack, slow and fast corners (ns) | at least 0 | 38.8 and 0.367 slow, 39.4 and 0.123 fast | - | - | - | met |
| OTA DC gain (dB) | at least 75 | 80.9 | 81.2 | 75.6 | 83.9 | met |
| OTA DC gain at 125 C, vdda 1.08 and 1.32 V (dB) | at least 75 | - | - | 75.6, 79.2 | 77.1, 79.3 | met |
| OTA least stack margin (mV) | at least 0 | 23.9 | 21.9 | 29.1 | 18.6 | met |
| output common mode, frozen phase (mV) | within 5 | -0.001 | -0.001 | -0.010 | -0.001 | met |
| vcmb replica loop margin, vcmb loaded as in phase 2 (deg) | at least 55 | 72.0 | 71.2 | 73.8 | 68.8 | met |
| vcmb replica loop margin, both refresh capacitors on vcmb as in phase 1 (deg) | at least 55 | 74.8 | 77.8 | 75.6 | 72.4 | met |
| both replica margins at 125 C, vdda 1.08 and 1.32 V (deg) | at least 55 | - | 73.8 to 75.7 | - | 70.0 to 70.8 | met |
| vcmb swing late in a 1 us phase-2 hold, against early | at most 0.1 | 0.0017 | 0.0004 | 0.0061 | 0.0008 | met |
| output common-mode swing late in the hold, against early | at most 0.1 | 0.0058 | 0.0011 | 0.0033 | 0.013 | met |
| common-mode error at ready, switched (mV) | within 5 | +3.6 | +1.7 | +2.0 | +6.3 | open at ff_1p32V_m40C |
| trim range, smallest step (%) | at least 0.6, 0.03 | 1.68, 0.053 | - | - | - | met |
| reset_residual before p1e falls (% of the output) | at most 0.03 | 0.00006 | 0.0026 | 0.0030 | 0.00002 | met |
| summing-node lift at the end of phase 2 (mV) | reported | 18.2 | 15.3 | 17.4 | 25.0 | printed |
| clock p1e lead (ns) | at least 0.2 | 0.29 to 0.76 over the corners | | | | met |
| clock non-overlap and edges (ns) | 0.4 to 1.6, at most 0.5 | 0.63 to 1.52, at most 0.43 | | | | met |
| switches S1, S2, S3, S4 (Ohm) | 500, 1000, 200, 400 | - | 358, 735, 162, 330 | S3 196 | - | met at every corner and crossing |
| first-stage short, X reset, trim, cmfb switches (Ohm) | 400, 5000, 10000, 20000 | - | 289, 1123, 7023, 13230 | - | - | met at every corner and crossing |

The rows from the OTA DC gain down are the project's own, from the design review. The OTA rows come from `benches/otaloop.spice`, whose summing nodes are tied 30 mV above vicm, above the largest lift that the step bench measures (8.9 to 25.0 mV at the four corners and both supply crossings, 27.3 mV at ff, 125 C, 1.08 V in the crossing runs of commit 7f67785). The dynamic range is an estimate from .noise of both frozen clock phases, since ngspice has no periodic noise analysis. At tt and 125 C phase 1 gives 28% of the noise power.

Four planted faults are patches in `tests/faults/` that signoff applies to a copy of the project, and each was caught in the runs above. Swapping the replica amplifier's inputs leaves the loop bench without a replica margin at any corner. A cascode bias diode ten times too wide drops the OTA's DC gain to 55.7 to 63.7 dB against 75 dB. That gain is the finite gain that the model reads from the OTA bench, so the fault would lower the model's gain by 0.2 to 0.6% through 1/(1 + 1/(A beta)) (computed from the printed gains, not run). A crossed input unit in the layout fails LVS in `signoff/ota.toml`, and a ready count one cycle short in seq gives 9 failures in the logic bench.

The OTA's own configuration, `signoff run signoff/ota.toml` of commit 1d4b69c, ends in SIGNOFF PASS: DRC clean in the kit's deck, LVS matched, the merged netlist accepted, its phase margin row met on the extracted OTA and its planted layout fault caught. `layout/rules.py` measures two more of the kit's rules on the drawn OTA and finds no violation: every N+ area outside a well lies within 5.44 um of a substrate tie (LU.b allows 20 um), and no wide-metal spacing is under its limit. The runs at the crossings of the supply, temperature and passive ranges are recorded in `doc/crossings.md`.

The full stage run took 8.1 minutes on 8 cores (about 59 minutes of bench runs added up, from the times of the run folders), and both configurations together 8.6 minutes. The model bench is the longest run at each corner, about 2.7 minutes while the other benches share the cores. In this run it started 5 minutes in, after the benches of the rows that come before it in the locked limits, so it set the end of the run. The run of commit 5814dd9, whose vcmb still rang through every phase 2, took 17.7 minutes. The whole of `.ci/run` on a clean clone of commit 6809072, with an empty HOME, took 9.6 minutes on 8 cores (578 s, of which 544 s for the signoff runs of both configurations). Only the sine and startup benches simulate seq. The step, cm and trim benches drive shelgain_core and clkgen with a run signal from the bench, and the array bench reads every code from `.ac`. At tt_1p20V_27C a clock cycle of the core with clkgen costs 1.5 s and a cycle of the whole stage with seq 4.2 s, as the wall times of `signoff sim signoff/shelgain.toml cm --corner tt_1p20V_27C --samples 0` (133 cycles, 193 s) and of the same command for sine (40 cycles, 169 s) at commit 8540ce1, divided by their cycles.

## Getting started

The project needs the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, Yosys, ngspice 45 with OSDI, Magic, KLayout with a Python that imports its `klayout` module (`PYTHON_EXE`), Icarus Verilog 13 (iverilog and vvp, for the model and the logic benches), OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`, platform ihp-sg13g2), Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on this machine. signoff judges every figure against the locked limits of the specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The scripts are Tcl, except `layout/rules.py` and `layout/extblock.py`, which are Python because KLayout's geometry operations (sizing, merging and distance checks of GDS shapes) have no Tcl interface.

On a fresh machine, run:

```
make demo     # the stage at typical: sine error, sampling delay, power, settling
make check    # netlists, layout and extraction from source, the project's own tests, then signoff run on each configuration
```

`make layout` draws the OTA and `make extracted` extracts it and merges its fingers. `make flow` runs seq through the stock OpenROAD flow into `build/flow`. `make model-records` runs the model bench at each corner for its parameters and then the long records through the model (transfer curve, spectrum, gain over every trim code), recorded in `doc/model_records.md`. Give it at most `-j4` on 8 cores, because each model bench run holds two ngspice processes. `make datasheet` regenerates the datasheet's results tables and plots from the runs in `build/signoff` and `build/model`, and needs gnuplot (Debian package gnuplot-nox). `make switches` sweeps every switch's on-resistance at ss_1p08V_m40C against its budget. `make crossings` runs each block's shortest bench at the crossings and writes `doc/crossings.md`, outside CI. `.ci/run` installs what is missing, runs `make check` and prints `signoff/pending` with the time of each stage.

## Open items

`signoff/pending` holds every row that is not met and every part that is not built yet, with its reason. The design notes in `doc/notes/` record each failure met on the way, and `doc/design_review.rst` holds the review of the plan with the present result of each case.
