# shelgain datasheet

shelgain samples a differential input and holds twice its value at the output for the ADC. It is a fully differential switched-capacitor sample-and-amplify stage on IHP SG13G2, made to drive the channel ADC of a direct-conversion receiver at 20 MS/s. In phase 1 the input is sampled on C_S (2 pF a side) while the outputs are shorted together. In phase 2 the input plates of both sides are shorted, the charge moves onto C_F (1 pF a side), and the output settles to twice the sampled input. Sampling is bottom-plate. The summing-node switch opens on the early phase p1e before the input switches open, so the charge that the input switches inject never reaches the summing node. A five-bit array on C_F trims the gain, and the code found in production test holds the gain error within 0.25% from 1.08 to 1.32 V and from -40 to 125 C.

The OTA is a PMOS-input telescopic first stage followed by an NMOS common-source second stage, with Miller capacitors, rppd nulling resistors and switched-capacitor common-mode feedback. It is drawn in Magic, and every stage figure in this datasheet is simulated on its extracted netlist. The bias, the clock generator, the capacitor network and the trim array are schematics with estimated wire loads, and the reset sequencer is synthesised to kit cells.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog supply |
| vddd | supply | clock generator, switch drivers and reset sequencer |
| vss | ground | common ground and substrate |
| inp, inn | input | differential input |
| outp, outn | output | differential output, valid at the end of phase 2 |
| clk | input | sample clock, high is phase 1 |
| rst_n | input | active-low reset, asserted asynchronously |
| ready | output | high once the common-mode loop has settled after reset |
| trim4 to trim0 | input | static gain trim code, mid-scale 10000 |
| iref | input | reference current, sunk from the pin |

## Operating conditions

| Condition | Value |
|---|---|
| vdda | 1.08 to 1.32 V, 1.2 V typical |
| vddd | 1.08 to 1.32 V, independent of vdda |
| Temperature | -40 to 125 C |
| Sample rate | 20 MS/s |
| clk duty | 50% within 2% |
| iref | 10 uA |
| Input | 0.5 Vppd differential full scale, common mode vdda/2 |
| Source | 200 Ohm a side in every testbench |
| Output | 1 Vppd differential full scale, common mode vdda/2 |
| Load | 1 pF a side (the ADC's sampling capacitor) |

The stage is simulated at the four corners below. `doc/crossings.md` records the runs outside them: slow at 1.32 V and cold, fast at 1.08 V and hot, the passives at the opposite corner to the transistors, vddd and vdda 0.24 V apart in both directions, and a clock duty of 48 and 52%.

| Corner | Process | vdda and vddd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt_1p20V_27C | tt | 1.2 V | 27 C | typical |
| ss_1p08V_m40C | ss | 1.08 V | -40 C | wcs |
| ss_1p08V_125C | ss | 1.08 V | 125 C | wcs |
| ff_1p32V_m40C | ff | 1.32 V | -40 C | bcs |

The stage draws 2.03 mW at tt_1p20V_27C from both supplies, clock drivers included, while it converts a sine. The same bench prints 1.78 mW at ss_1p08V_m40C, 1.80 mW at ss_1p08V_125C and 2.28 mW at ff_1p32V_m40C (`signoff run signoff/shelgain.toml` of commit 1d4b69c, OTA extracted).

## Operation

| Phase | clk | Closed switches | Output |
|---|---|---|---|
| 1 | high | S1 (input to C_S), S3 (summing node to vicm, on p1e), S4 (outp to outn), first-stage short | cleared, both sides at vocm |
| 2 | low | S2 (input plates of both sides together) | settles to 2 (inp - inn) as sampled at the end of phase 1 |

Take the ADC sample at the end of phase 2, just before clk rises. The output is cleared in every phase 1, so it is valid only near the end of phase 2. Every testbench reads the output 1 ns before the rising clk edge, and the gain and settling figures refer to that instant. The clock generator leaves a gap between the phases and lets p1e fall before p1, and the design rows below give both times at each corner.

The held sample does not fall exactly on the clock edge. A fit of the output samples of a sine to twice the source voltage with one free delay finds each sample equal to twice the source 0.56 ns before the falling clk edge at tt_1p20V_27C, 0.71 ns at ss_1p08V_m40C, 0.89 ns at ss_1p08V_125C and 0.40 ns at ff_1p32V_m40C (sine bench, same run).

Hold rst_n low while the supplies and iref come up. Its release is synchronised by two flops on the rising clk edge, and the clock generator holds phase 1 until then. ready rises on the 34th rising clk edge after the release, once the common-mode feedback has had 32 cycles to settle. Take no samples before ready.

Tie trim4 to trim0 to the code that the production test found. The gain falls as the code rises, by about 0.055% a step.

## Results

The tables below are generated from the last full sign-off run. The netlist column says what was simulated. "Transistors, OTA extracted" means that the OTA is its extracted layout (Magic, capacitance only, fingers merged by `scripts/merge_fingers.tcl`) and the other blocks are schematics. "Extracted" means the OTA alone in its own configuration, and "model against transistors" compares the real-number model with the stage. A dash marks a corner that a row does not visit. A row at 125 C is simulated with the process and supplies of each corner and the temperature moved to 125 C, so ss_1p08V_m40C and ss_1p08V_125C give the same figure there. A condition on vdda moves vdda alone, and vddd keeps the level of its corner.

<!-- begin results, generated by scripts/datasheet.tcl -->
This table is generated by `tclsh scripts/datasheet.tcl` from the runs below and must not be edited by hand. Each run's tracked inputs were compared with its commit before the table was written.

| Run | Command | Commit | Verdict |
|---|---|---|---|
| stage | `signoff run signoff/shelgain.toml` | 1d4b69c | SIGNOFF OPEN |
| OTA | `signoff run signoff/ota.toml` | 1d4b69c | SIGNOFF PASS |

| Row | Limit | Unit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_125C | ff_1p32V_m40C | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| `function_typical` | at most 1.0 | % of 1 V | 0.0290 | - | - | - | transistors, OTA extracted | stage | met |
| `function` | at most 1.0 | % of 1 V | 0.0290 | 0.0737 | 0.0461 | 0.0314 | transistors, OTA extracted | stage | met |
| `gain_error` | at most 0.25 | % | 0.0172 | 0.0746 | 0.0363 | 0.0120 | transistors, OTA extracted | stage | met |
| `gain_error_mismatch`, 10 samples | at most 0.25 | % | 0.000409 to 0.0218 (10 samples) | - | - | - | transistors, OTA extracted | stage | met |
| `gain_error_untrimmed` | reported | % | 0.0706 | 0.128 | 0.0920 | 0.0666 | transistors, OTA extracted | stage | reported |
| `input_offset`, 10 samples | reported | mV | -1.16 to 1.95 (10 samples) | - | - | - | transistors, OTA extracted | stage | reported |
| `trim_step` | at most 0.1 | % | 0.0552 | - | - | - | transistors, OTA extracted | stage | met |
| `settling` | at most 0.25 | % of step | 0.00465 | 0.0464 | 0.00604 | 0.000901 | transistors, OTA extracted | stage | met |
| `settling_25msps` | stretch, at most 0.25 | % of step | 0.0337 | 0.269 | 0.189 | 0.00660 | transistors, OTA extracted | stage | stretch, missed |
| `dynamic_range` at 125 C | at least 58 | dB | 58.6 | 59.2 | 59.2 | 57.1 | transistors, OTA extracted | stage | missed, open |
| `dynamic_range_stretch` at 125 C | stretch, at least 62 | dB | 58.6 | 59.2 | 59.2 | 57.1 | transistors, OTA extracted | stage | stretch, missed |
| `phase_margin` | at least 55 | deg | 73.8 | 82.6 | 74.2 | 71.4 | transistors, OTA extracted | stage | met |
| `cm_phase_margin` | at least 55 | deg | 56.3 | 63.7 | 55.4 | 55.3 | transistors, OTA extracted | stage | met |
| `bias_startup` | 90 to 110 | % of design | 97.2 | 94.2 | 98.3 | 96.5 | transistors, OTA extracted | stage | met |
| `cm_drift` | at most 20 | mV | 1.33 | 2.67 | 3.00 | 1.03 | transistors, OTA extracted | stage | met |
| `power` | at most 4 | mW | 2.03 | - | - | - | transistors, OTA extracted | stage | met |
| `model_agreement` | at most 0.1 | % of 1 V | 0.00918 | 0.0549 | 0.0267 | 0.0102 | model against transistors | stage | met |
| `logic_bench` | at most 0 |  | 0 | - | - | - | model and seq, logic bench | stage | met |
| `logic_reset` | at most 0 |  | 0 | - | - | - | seq in Icarus | stage | met |
| `flow_route` | at most 0 |  | 0 | - | - | - | seq through the flow | stage | met |
| `flow_antenna` | at most 0 |  | 0 | - | - | - | seq through the flow | stage | met |
| `flow_derate` | at least 5 |  | 5.00 | - | - | - | seq through the flow | stage | met |
| `flow_setup_slow` | at least 0 | ns | 38.8 | - | - | - | seq through the flow | stage | met |
| `flow_hold_slow` | at least 0 | ns | 0.367 | - | - | - | seq through the flow | stage | met |
| `flow_setup_fast` | at least 0 | ns | 39.4 | - | - | - | seq through the flow | stage | met |
| `flow_hold_fast` | at least 0 | ns | 0.123 | - | - | - | seq through the flow | stage | met |
| `ota_phase_margin` | at least 55 | deg | 81.0 | 71.1 | 79.5 | 78.6 | extracted | OTA | met |
<!-- end results -->

The function and cm_drift rows come from a 200 kHz full-scale sine, and no figure is given for a faster one.

The two mismatch rows come from ten fixed-seed samples at tt_1p20V_27C. Each sample is trimmed at 27 C and 1.2 V on its own draw before its gain error is judged, and the input offset is read untrimmed, since trim acts on gain only.

### Design rows

These rows come from the design review of the stage and are the project's own. They bound the OTA, the common mode, the trim array, the clock phases and the on-resistance of each switch.

<!-- begin design, generated by scripts/datasheet.tcl -->
This table is generated with the one above, from the same stage run (1d4b69c).

| Row | Limit | Unit | tt_1p20V_27C | ss_1p08V_m40C | ss_1p08V_125C | ff_1p32V_m40C | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| `ota_dc_gain` | at least 75 | dB | 80.9 | 81.2 | 75.6 | 83.9 | transistors, OTA extracted | stage | met |
| `ota_dc_gain_hot` at 125 C, vdda 1.08 and 1.32 V | at least 75 | dB | - | 75.6 (vdda 1.08 V), 79.2 (vdda 1.32 V) | - | 77.1 (vdda 1.08 V), 79.3 (vdda 1.32 V) | transistors, OTA extracted | stage | met |
| `ota_stack_margin` | at least 0 | V | 0.0239 | 0.0219 | 0.0291 | 0.0186 | transistors, OTA extracted | stage | met |
| `ota_stack_margin_hot` at 125 C, vdda 1.08 and 1.32 V | at least 0 | V | - | 0.0291 (vdda 1.08 V), 0.0382 (vdda 1.32 V) | - | 0.0236 (vdda 1.08 V), 0.0200 (vdda 1.32 V) | transistors, OTA extracted | stage | met |
| `output_common_mode` | -5 to 5 | mV | -0.000812 | -0.000591 | -0.0104 | -0.000568 | transistors, OTA extracted | stage | met |
| `output_common_mode_hot` at 125 C, vdda 1.08 and 1.32 V | -5 to 5 | mV | - | -0.0104 (vdda 1.08 V), -0.0133 (vdda 1.32 V) | - | -0.0153 (vdda 1.08 V), -0.0194 (vdda 1.32 V) | transistors, OTA extracted | stage | met |
| `replica_phase_margin` | at least 55 | deg | 72.0 | 71.2 | 73.8 | 68.8 | transistors, OTA extracted | stage | met |
| `replica_phase_margin_hot` at 125 C, vdda 1.08 and 1.32 V | at least 55 | deg | - | 73.8 (vdda 1.08 V), 73.9 (vdda 1.32 V) | - | 70.6 (vdda 1.08 V), 70.8 (vdda 1.32 V) | transistors, OTA extracted | stage | met |
| `replica_refresh_margin` | at least 55 | deg | 74.8 | 77.8 | 75.6 | 72.4 | transistors, OTA extracted | stage | met |
| `replica_refresh_margin_hot` at 125 C, vdda 1.08 and 1.32 V | at least 55 | deg | - | 75.6 (vdda 1.08 V), 75.7 (vdda 1.32 V) | - | 70.0 (vdda 1.08 V), 70.5 (vdda 1.32 V) | transistors, OTA extracted | stage | met |
| `hold_vcmb_decay` | at most 0.1 |  | 0.00167 | 0.000413 | 0.00611 | 0.000832 | transistors, OTA extracted | stage | met |
| `hold_vcmb_decay_hot` at 125 C, vdda 1.08 V | at most 0.1 |  | - | - | - | 0.00487 | transistors, OTA extracted | stage | met |
| `hold_cm_decay` | at most 0.1 |  | 0.00576 | 0.00106 | 0.00331 | 0.0126 | transistors, OTA extracted | stage | met |
| `hold_cm_decay_hot` at 125 C, vdda 1.08 V | at most 0.1 |  | - | - | - | 0.00406 | transistors, OTA extracted | stage | met |
| `cm_error_at_ready` | -5 to 5 | mV | 3.61 | 1.70 | 2.00 | 6.28 | transistors, OTA extracted | stage | missed, open |
| `trim_range` | at least 0.6 | % of the gain | 1.68 | - | - | - | transistors, OTA extracted | stage | met |
| `trim_step_min` | at least 0.03 | % | 0.0534 | - | - | - | transistors, OTA extracted | stage | met |
| `reset_residual` | at most 0.03 | % of the output | 0.0000600 | 0.00262 | 0.00302 | 0.0000200 | transistors, OTA extracted | stage | met |
| `clock_p1e_lead` | at least 0.2 | ns | 0.440 | 0.447 | 0.761 | 0.293 | transistors, clkgen schematic | stage | met |
| `clock_nonoverlap_12` | 0.4 to 1.6 | ns | 0.963 | 1.33 | 1.51 | 0.643 | transistors, clkgen schematic | stage | met |
| `clock_nonoverlap_21` | 0.4 to 1.6 | ns | 0.940 | 1.32 | 1.48 | 0.628 | transistors, clkgen schematic | stage | met |
| `clock_edge_p1` | at most 0.5 | ns | 0.277 | 0.391 | 0.429 | 0.187 | transistors, clkgen schematic | stage | met |
| `clock_edge_p2` | at most 0.5 | ns | 0.268 | 0.379 | 0.416 | 0.173 | transistors, clkgen schematic | stage | met |
| `clock_runts` | at most 0 |  | 0 | 0 | 0 | 0 | transistors, clkgen schematic | stage | met |
| `switch_s1` | at most 500 | Ohm | 159 | 358 | 277 | 88.7 | transistors, OTA extracted | stage | met |
| `switch_s1_vddd_low` at vdda 1.32 V | at most 500 | Ohm | - | 452 | 314 | - | transistors, OTA extracted | stage | met |
| `switch_s1_vdda_low` at vdda 1.08 V | at most 500 | Ohm | - | - | - | 73.1 | transistors, OTA extracted | stage | met |
| `switch_s2` | at most 1000 | Ohm | 314 | 735 | 549 | 174 | transistors, OTA extracted | stage | met |
| `switch_s2_vddd_low` at vdda 1.32 V | at most 1000 | Ohm | - | 844 | 619 | - | transistors, OTA extracted | stage | met |
| `switch_s2_vdda_low` at vdda 1.08 V | at most 1000 | Ohm | - | - | - | 142 | transistors, OTA extracted | stage | met |
| `switch_s3` | at most 200 | Ohm | 104 | 162 | 196 | 58.4 | transistors, OTA extracted | stage | met |
| `switch_s3_vddd_low` at vdda 1.32 V | at most 200 | Ohm | - | 181 | 168 | - | transistors, OTA extracted | stage | met |
| `switch_s3_vdda_low` at vdda 1.08 V | at most 200 | Ohm | - | - | - | 59.4 | transistors, OTA extracted | stage | met |
| `switch_s4` | at most 400 | Ohm | 142 | 330 | 253 | 79.5 | transistors, OTA extracted | stage | met |
| `switch_s4_vddd_low` at vdda 1.32 V | at most 400 | Ohm | - | 373 | 279 | - | transistors, OTA extracted | stage | met |
| `switch_s4_vdda_low` at vdda 1.08 V | at most 400 | Ohm | - | - | - | 66.9 | transistors, OTA extracted | stage | met |
| `switch_first_stage_short` | at most 400 | Ohm | 114 | 289 | 200 | 53.7 | transistors, OTA extracted | stage | met |
| `switch_first_stage_short_vddd_low` at vdda 1.32 V | at most 400 | Ohm | - | 365 | 226 | - | transistors, OTA extracted | stage | met |
| `switch_first_stage_short_vdda_low` at vdda 1.08 V | at most 400 | Ohm | - | - | - | 51.0 | transistors, OTA extracted | stage | met |
| `switch_x_reset` | at most 5000 | Ohm | 898 | 1123 | 1505 | 572 | transistors, OTA extracted | stage | met |
| `switch_x_reset_vddd_low` at vdda 1.32 V | at most 5000 | Ohm | - | 2043 | 1795 | - | transistors, OTA extracted | stage | met |
| `switch_x_reset_vdda_low` at vdda 1.08 V | at most 5000 | Ohm | - | - | - | 433 | transistors, OTA extracted | stage | met |
| `switch_trim` | at most 10000 | Ohm | 2854 | 7023 | 4851 | 1740 | transistors, OTA extracted | stage | met |
| `switch_trim_vddd_low` at vdda 1.32 V | at most 10000 | Ohm | - | 9083 | 5553 | - | transistors, OTA extracted | stage | met |
| `switch_trim_vdda_low` at vdda 1.08 V | at most 10000 | Ohm | - | - | - | 1575 | transistors, OTA extracted | stage | met |
| `switch_cmfb` | at most 20000 | Ohm | 4957 | 13230 | 8890 | 2909 | transistors, OTA extracted | stage | met |
| `switch_cmfb_vddd_low` at vdda 1.32 V | at most 20000 | Ohm | - | 17318 | 10161 | - | transistors, OTA extracted | stage | met |
| `switch_cmfb_vdda_low` at vdda 1.08 V | at most 20000 | Ohm | - | - | - | 2632 | transistors, OTA extracted | stage | met |
<!-- end design -->

`replica_phase_margin` is read with vcmb loaded as it is in phase 2, where the refresh capacitors are off, and `replica_refresh_margin` with both refresh capacitors on vcmb through their switches, as in phase 1. The hold rows keep phase 2 for 1 us after a full-scale step and compare the swing of vcmb and of the output common mode over the last 100 ns of the hold with their swing 20 to 120 ns into it.

### Gain error

The gain error is the gain from two DC inputs against 2.000, read as the production tester reads it (see Trim).

<!-- begin gain_error_plot, generated by scripts/datasheet.tcl -->
![Gain error magnitude at each corner before and after trim](gain_error.png)

Gain error magnitude at each corner with the mid-scale code 10000 and with code 01111, which the tester found at tt_1p20V_27C, held. Transistors, OTA extracted, from `signoff run signoff/shelgain.toml` of commit 1d4b69c. Drawn by `tclsh scripts/datasheet.tcl`.
<!-- end gain_error_plot -->

### Settling

The settling error is the output at the end of phase 2 at 20 MS/s against the output of the same step with the clock ten times slower, as a share of the 1 V step.

<!-- begin settling_plot, generated by scripts/datasheet.tcl -->
![Output step and its settling at ss_1p08V_m40C](settling.png)

Differential output around a 1 V step at ss_1p08V_m40C (top, with p1e) and its distance from the same step with the clock ten times slower (bottom). Transistors, OTA extracted, from `signoff run signoff/shelgain.toml` of commit 1d4b69c. Drawn by `tclsh scripts/datasheet.tcl`.
<!-- end settling_plot -->

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the output noise is an estimate from .noise with the clocks frozen in each phase in turn (`benches/noise.spice`). Every node that holds its level by charge alone is tied to that level through a 1 MH inductor, which is a short at DC, over 6 GOhm from 1 kHz up and noiseless. In phase 1 the ties of the nodes that a closed switch already drives are opened by 1e15 Ohm resistors without noise.

The phase-1 noise is referred to the phase-2 output through the charge that the summing nodes hold when p1e falls, ((C_S + C_F + C_p) v(sump, sumn) - C_S v(plp, pln) - C_F v(outp, outn)) / C_F with a C_p of 0.4 pF. The phase-2 noise is read at the output. Both are integrated from 1 kHz to 10 GHz and added as powers, and the dynamic range is that of a 1 Vppd sine (0.125 V2) over their sum. Before the estimate the bench checks that the kit's poly resistor makes its 4kTR, and it prints no figure unless the outputs sit within 5 mV of vocm and the summing nodes within 5 mV of vicm in both phases.

<!-- begin noise, generated by scripts/datasheet.tcl -->
This table is generated by `tclsh scripts/datasheet.tcl` from the noise bench's logs of `signoff run signoff/shelgain.toml` of commit 1d4b69c.

| Corner at 125 C | Phase 1 (1e-8 V2) | Phase 2 (1e-8 V2) | Phase 1 share (%) | Total (uV rms) | Dynamic range (dB) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 4.87 | 12.6 | 27.9 | 417 | 58.6 |
| ss_1p08V_m40C | 4.22 | 10.8 | 28.1 | 388 | 59.2 |
| ss_1p08V_125C | 4.22 | 10.8 | 28.1 | 388 | 59.2 |
| ff_1p32V_m40C | 5.38 | 19.1 | 21.9 | 495 | 57.1 |
<!-- end noise -->

## Trim

The gain is trimmed once, in production test at 27 C and 1.2 V, and the code is then held at every supply and temperature. The tester's procedure is `tester/trim.tcl`, and the trim bench (`benches/trim.tcl`) runs it on the transistor-level stage in one ngspice session:

1. Set a code, apply a DC differential input of +0.2 V and wait until the output common mode spans at most 0.1 mV over three phase-2 ends. Read the differential output at the end of phase 2.
2. Apply -0.2 V, wait in the same way and read again. The gain is the output difference over the input difference.
3. Bisect the 32 codes for the crossing of 2.000 in five readings, since the gain falls as the code rises.
4. Keep whichever code beside the crossing has its gain nearer 2.000. A tie goes to the lower code.

The tester refuses a reading that still holds its sentinel, carries another code or run number, ended before its stop time, repeats an earlier reading, does not fall with the code, or whose output common mode moved more than 1 mV between its two inputs. A refused reading stops the trim, so a part is never trimmed on a stale or unsettled value.

In `signoff run signoff/shelgain.toml` of commit 1d4b69c the search at tt_1p20V_27C read codes 10000, 01000, 01100, 01110 and 01111 and kept 01111 at a gain of 1.99966. The trim bench then held that code at the other three corners, and the gain error plot above shows the result.

<!-- begin trim_plot, generated by scripts/datasheet.tcl -->
![Gain over the trim codes](trim_gain.png)

Gain over the 32 trim codes from the real-number model at each corner (build/model/trim_gain.txt, written by make -j4 model-records of commit 1d4b69c), with the transistor gain that the array bench reads from .ac in the frozen amplifying phase and the tester's readings, both at tt_1p20V_27C (transistors, OTA extracted, from `signoff run signoff/shelgain.toml` of commit 1d4b69c). Drawn by `tclsh scripts/datasheet.tcl`.
<!-- end trim_plot -->

## Model

The real-number SystemVerilog model of the stage takes its finite gain, settling time constant, offset and sampling delay from block benches at the same corner. The row `model_agreement` compares it with the transistor-level stage on the settled output over 100 cycles, and records that are too long for transistors, such as the spectrum below, come from the model.

<!-- begin spectrum_plot, generated by scripts/datasheet.tcl -->
![Output spectrum of the model at tt_1p20V_27C](model_spectrum.png)

Output spectrum of the real-number model at tt_1p20V_27C (build/model/spectrum_tt_1p20V_27C.txt, written by make -j4 model-records of commit 1d4b69c), with an SNDR of 59.7 dB. Drawn by `tclsh scripts/datasheet.tcl`.
<!-- end spectrum_plot -->

<!-- begin model, generated by scripts/datasheet.tcl -->
This table is generated by `tclsh scripts/datasheet.tcl` from the files in build/model, written by make -j4 model-records of commit 1d4b69c.

| Corner | SNDR (dB) | Output noise (uV rms) | Largest INL (%) |
|---|---|---|---|
| tt_1p20V_27C | 59.7 | 372 | 5.0e-12 |
| ss_1p08V_m40C | 60.9 | 327 | 5.1e-12 |
| ss_1p08V_125C | 59.4 | 388 | 5.3e-12 |
| ff_1p32V_m40C | 59.5 | 382 | 5.0e-12 |
<!-- end model -->

## Layout

The OTA with its common-mode feedback is the drawn part of the macro, and the other blocks are schematics with estimated wire loads. `layout/ota.tcl` draws the OTA in Magic as one flat cell of 350 by 161 um. The tail and the second stage's PMOS current sources lie along vdda at the top. The input pair sits below the tail as a common-centroid row (units A B B A between dummies), followed by the PMOS cascodes, the first-stage short and the NMOS cascodes and loads in two mirrored columns. The second stage is placed in the outer columns with its Miller capacitors and nulling resistors below it, and the cmfb capacitors and switches lie below the core.

![Layout of the OTA with its common-mode feedback](ota_layout.png)

The picture is made by `make picture` (`layout/picture.py` in KLayout, wells and implants hidden). The OTA's own configuration checks the cell against the kit's DRC deck and its schematic, and extracts the netlist that the stage benches simulate.

<!-- begin layout, generated by scripts/datasheet.tcl -->
This table is generated by `tclsh scripts/datasheet.tcl` from `signoff run signoff/ota.toml` of commit 1d4b69c.

| Check | Cell | Status | Result |
|---|---|---|---|
| DRC | ota | pass | no violation |
| LVS | ota | pass | 45 devices and 19 ports match |
| PEX | ota | pass | 3942 fF and 2 resistors of wiring in build/signoff/ota/netlists/ota.spice |
<!-- end layout -->

`layout/rules.py` measures two of the kit's rules on its own. Run on the drawn OTA (`$PYTHON_EXE layout/rules.py build/layout/ota.gds` at commit c38b9a2), it finds every N+ area outside a well within 5.44 um of a substrate tie, against the 20 um of LU.b, and no wide-metal space under its limit.

## Open items

Every row that is not met and every part that is not built yet stands in `signoff/pending` with its reason and best figure.

<!-- begin open, generated by scripts/datasheet.tcl -->
This list is generated by `tclsh scripts/datasheet.tcl` from signoff/pending.

| Item | Reason |
|---|---|
| `shelgain:spec:dynamic_range` | 57.1 dB at ff_1p32V_m40C moved to 125 C, against 58 dB (tt 58.6 dB, both ss corners 59.2 dB at 125 C; full signoff run, extracted OTA). The OTA's NMOS loads and second-stage sources sit at a low overdrive in the 1.08 V stack, so their noise is close to the input pair's. Six recorded attempts reached at most 57.35 dB (doc/notes/noise-ff-hot.md). |
| `shelgain:spec:cm_error_at_ready` | +6.3 mV at ff_1p32V_m40C against 5 mV (+3.6 mV at tt_1p20V_27C, +1.7 and +2.0 mV at the ss corners; full signoff run, extracted OTA). At 20 MS/s part of the common-mode step between the phases settles with a slow mode of the common-mode loop, which the positive path through C_F gives a pole near 1 MHz. Three recorded attempts on that mode moved it by at most 1.7 mV (doc/notes/cm-phase2-offset.md); the capacitor on vcmb took it from +7.5 to +6.3 mV at ff_1p32V_m40C (doc/notes/vcmb-replica-phase2.md). |
| `crossing-cm-margin` | outside CI, the common-mode loop's margin is 49.2 degrees at ff, 125 C, 1.08 V and 46.6 degrees at ss, 125 C, 1.08 V with bcs capacitors, against 55 (doc/crossings.md, extracted OTA). Three recorded attempts on the sense capacitors and the NMOS cascodes moved it by at most 0.5 degree; the best is 50.5 degrees on the schematic (doc/notes/cm-margin-crossings.md). |
| `review-replica-mismatch` | review row R4: on ten mismatch samples at tt the frozen output common mode spreads -5.3 to +8.0 mV from vocm (four outside 5 mV) and the error at ready -6.2 to +11.1 mV (six outside), against 5 mV (a configuration outside CI, extracted OTA; the capacitor on vcmb changed the draws). Three recorded attempts on the replica reached at best -5.85 to +3.26 mV with one sample outside on the earlier draws (doc/notes/replica-mismatch.md); the OTA's own control device and quarter loads would have to grow too. |
<!-- end open -->

## Regenerating this datasheet

`scripts/datasheet.tcl` rewrites every generated table and caption and the plots beside this file. Run it from the project root after a full `signoff run` of both configurations:

```
tclsh scripts/datasheet.tcl --commit HASH --ota-commit HASH --model-run TEXT
```

The commits are those of the runs in build/signoff/shelgain and build/signoff/ota (HEAD by default), and the script refuses a run whose tracked inputs differ from its commit. `--model-run` names the command and commit that wrote build/model. `--step DIR --step-run TEXT` draws the settling plot from another run of the step bench at ss_1p08V_m40C. Give output names (tables, gain_error, settling, trim, spectrum, model) to write only those. The plots need gnuplot with its cairo terminal.
