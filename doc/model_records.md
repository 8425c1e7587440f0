# Real-number model and its records

`model/shelgain.sv` is a real-number SystemVerilog model of the stage for records that are too long for the transistors and for the logic bench. It holds two modules with the macro's pins. shelgain_core is the analog core with clkgen, and shelgain adds seq (`rtl/seq.sv`) in front of it, as the netlist does. The model takes its parameters at time zero from a plain text file that the model bench writes at each corner from block benches on the extracted OTA, and the model bench holds it against the transistors on the settled output.

| Module | Pins |
|---|---|
| shelgain_core | clk, run, trim[4:0] (logic inputs), inp, inn (real inputs), outp, outn (real outputs) |
| shelgain | clk, rst_n, trim[4:0] (logic inputs), inp, inn (real inputs), outp, outn (real outputs), ready (logic output) |

## Equations

clk high is phase 1. On each clk fall with run high, the model holds the differential input as it was one sampling delay earlier and starts phase 2. The output then approaches its settled value with one time constant from the p2 rise, from the zero that the reset left, and it returns to zero on the clk rise.

```
held      = (inp - inn) at (t_fall - sampling_delay)
C_F(code) = C_F + C_b C_u sum_k s_k 2^k / (C_b + C_X + 31 C_u)      s_k = +1 for a bit at 1, -1 at 0
settled   = (C_S / C_F(code) * held + V_os / beta) / (1 + 1 / (A beta))      A = 10^(gain_db / 20)
v_out(t)  = settled * (1 - exp(-(t - t_fall - phase2_delay) / tau))        in phase 2, 0 in phase 1
v_cm      = 0 V while run is low, then vdda/2 + (v_cm - vdda/2) C_sense / (C_sense + C_R) at each clk rise
outp      = v_cm + v_out / 2,   outn = v_cm - v_out / 2
```

The outputs are updated every 0.1 ns. The input is kept as the list of its changes, so a stepped input and a finely stepped waveform are both held as the simulator saw them. While run is low the model holds phase 1 with both outputs at 0 V. An unknown trim code at a clk fall gives NaN outputs with an error message, so that no check can pass on them.

## Parameter file

You name the file with `+shelgain_params=FILE`. Each line holds a name and a plain decimal value, and `#` starts a comment. A missing file, or a value that is missing, repeated, unknown, garbled or outside its physical range, stops the simulation with `$fatal`, so vvp exits with 1.

| Name | Unit | Source |
|---|---|---|
| vdda_v | V | the corner's vdd |
| ota_gain_db | dB | OTA bench, `dc_gain_db` at 100 Hz |
| feedback_factor | | OTA bench, summing-node over output difference at 1 MHz |
| input_offset_v | V | OTA bench, summing-node difference at zero OTA output |
| settling_tau_ns | ns | OTA bench, 1/(2 pi f_c) at the differential loop's crossover f_c |
| sampling_delay_ns | ns | sampling bench, lag of the held charge behind the source on ramps, with the OTA's input capacitance from the OTA bench |
| phase2_delay_ns | ns | sampling bench, p2 rise after the start of the clk fall |
| sampling_cap_ff | fF | netlist, C_S of one side |
| feedback_cap_ff | fF | netlist, C_F of one side |
| trim_unit_ff | fF | netlist, one unit of the trim array |
| trim_bridge_ff | fF | netlist, the bridge capacitor C_b |
| trim_node_ff | fF | sampling bench, the whole load of node X from the gains at 00000 and 11111 |
| cmfb_sense_ff | fF | netlist, C_sense of the cmfb |
| cmfb_refresh_ff | fF | netlist, C_R of the cmfb |

Capacitors are read from the run's netlist as cap_cmim at 1.5 fF/um2 and 40 aF/um of perimeter. The corner's scaling of the capacitance cancels in every ratio that the model uses. The OTA bench is `benches/otaloop.spice`, which prints `crossover_mhz`, `feedback_factor` and `input_offset_mv` for the model beside its own figures. The sampling bench is `benches/sampling.spice`, which holds clkgen, network, both trim arrays and bias with the 200 Ohm source. In place of the OTA it holds an ideal amplifier in phase 2 and a capacitor on each summing node for the OTA's input. The model bench sizes that capacitor from the OTA bench as C_F/beta - C_S - C_F - C_w of that bench's own network (535 fF a side at tt), because the summing node's capacitance sets part of the input time constant through S3.

The settling time constant comes from the OTA bench's crossover, because that bench runs at every corner in seconds and its loop holds the stage's amplifying-phase network. A step of the core would also catch the slow tail that one pole misses (see below). But the step bench's settled reference runs at a ten times slower clock, where the output common mode sits 6 to 11 mV away, and at ff_1p32V_m40C its 20 MS/s reading lies 0.15 mV above that reference (full signoff run of commit 12720ef), which one pole cannot follow.

Node X carries about 9.5 fF of switch junctions beyond the 4 fF wire estimate of the schematic. With the estimate alone, the model's trim step was 7% large, as the design note on the load of the trim bridge node records, so trim_node_ff is taken from the sampling bench and the estimate stays in the file's comments.

`model/params_tt_1p20V_27C.txt` is the file that the model bench wrote at tt_1p20V_27C in the run named below, for benches that need one.

## Agreement with the transistors

The model bench `benches/model.tcl` judges the row model_agreement. At one corner it writes one stimulus file for both simulators, runs the stage (shelgain_core with clkgen on the extracted OTA, through the run's header and netlist) and, beside it, the OTA bench and the sampling bench. It then writes the parameter file, runs the model on the same stimulus in Icarus (`model/replay.sv`), and prints the largest difference of the differential outputs read 1 ns before each clk rise over the 100 compared cycles, in % of 1 V, as `error_pct_fs`.

| Cycles | Differential input | Code |
|---|---|---|
| 1 to 10 | 0 V, not compared | 10000 |
| 11 to 16, 17 to 22 | +0.25 V, then -0.25 V | 10000 |
| 23 to 28, 29 to 34 | +0.25 V, then -0.25 V | 00000 |
| 35 to 40, 41 to 46 | +0.25 V, then -0.25 V | 11111 |
| 47 to 50 | 0 V | 10000 |
| 51 to 110 | one period of a 333 kHz sine of 0.25 V, from zero | 10000 |

Levels and codes change 5 ns into phase 1, with 1 ns input edges and 0.2 ns code edges. The bench fails when a simulation fails, a reading is missing, or the two sample lists differ in length or in time.

These figures come from the model with parameters from the extracted-OTA block benches, against the stage on the extracted OTA. The error_pct_fs column is the model row of the full `signoff run signoff/shelgain.toml` of commit 5814dd9. The other columns come from `signoff sim` runs of the same bench at each corner, one at a time, on the same files before they were committed, which printed the same figures within 0.0001%. `make -j4 model-records` at commit 5814dd9 reran the bench at every corner and printed the same figures again.

| Corner | error_pct_fs | Largest difference | Wall time |
|---|---|---|---|
| tt_1p20V_27C | 0.0130 | 0.13 mV, cycle 29 (-0.25 V, 00000) | 211 s |
| ss_1p08V_m40C | 0.0472 | 0.47 mV, cycle 29 (-0.25 V, 00000) | 214 s |
| ss_1p08V_125C | 0.0311 | 0.31 mV, cycle 29 (-0.25 V, 00000) | 204 s |
| ff_1p32V_m40C | 0.0066 | 0.07 mV, cycle 64 (the sine, +0.49 V) | 226 s |

## Differences that remain

The largest difference at ss_1p08V_m40C is the stage's settling. There, the stage's output still rises by 0.3 mV in the last nanosecond of phase 2, in a waveform of the bench's stage deck. It ends 0.50 mV short of the value that the same deck reaches with a 500 ns clock and the input held at +0.25 V, code 00000, and the step bench of the full signoff run of commit 12720ef reads the same 0.047% of its 1 V step at code 10000. The OTA bench's crossover lies at 155 MHz, so the model's one pole leaves nothing unsettled. At the other corners that step bench's 20 MS/s reading is within 0.16 mV of its slow reference.

At ss_1p08V_125C and 20 MS/s the stage's gains at codes 00000, 10000 and 11111 do not lie on one line of 1/gain against the code's weight, as the model's do. Code 10000 sits 0.031% off the line through the other two, against 0.004% at tt and 0.008% at ss_1p08V_m40C. With a 500 ns clock in the same deck the three codes at ss_1p08V_125C lie on the model's line within 0.0001%, so this is settling that depends on the code and not the trim array's capacitors. It gives the 0.31 mV there.

The sampling delays of the sampling bench (0.52, 0.61, 0.88 and 0.36 ns at tt_1p20V_27C, ss_1p08V_m40C, ss_1p08V_125C and ff_1p32V_m40C) lie up to 0.1 ns under those of the sine fit in the full signoff run of commit 12720ef (0.57, 0.71, 0.88 and 0.40 ns). The sine fit takes 32 samples, a third of a period, with the gain held at 2, so the stage's gain error can move its delay by several tens of picoseconds. In the model bench's sine segment, half the difference between the rising and the falling zero crossing, which is the part that a delay gives, is 0.02 mV at tt and 0.01 mV at ff (under 20 ps), and 0.06 to 0.07 mV at the two ss corners (about 60 ps, with the stage later).

The offset is zero to rounding at every corner, since the runs hold no mismatch.

## Records

The records run the model with the parameter file of each corner's model bench run (`build/model/params_CORNER.txt`) and write their data to `build/model/`. Every figure in this section comes from the model, with parameters from the block benches on the extracted OTA, and none from a transistor simulation of the stage. The model holds no nonlinearity, so its transfer curve is a straight line to the print's rounding and its INL record checks only the model's arithmetic. The stage's own nonlinearity shows in the function row of the transistor benches. In the same way, the spectrum's SNDR is set by the noise that is added.

Each record below was made by `make -j4 model-records` at commit 5814dd9 (5 minutes on 8 cores), which runs the model bench at each corner for its parameter file and then the make targets `model-transfer`, `model-spectrum` and `model-trim`. The noise comes from `signoff sim signoff/shelgain.toml noise --corner CORNER --samples 0 --at temp=T --out build/model/noise_CORNER` at the corner's own temperature (the noise bench's row runs at 125 C). No record failed.

| Corner | Gain at 10000 | Largest INL (% of 1 V) | Noise bench range (dB) | Noise added (uV rms) | SNDR (dB) | Gain at 00000 and 11111 |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.998792 | 5.0e-12 | 59.55 | 372.3 | 59.71 | 2.016303, 1.982649 |
| ss_1p08V_m40C | 1.998830 | 5.0e-12 | 60.69 | 326.6 | 60.85 | 2.016372, 1.982660 |
| ss_1p08V_125C | 1.997533 | 5.0e-12 | 59.19 | 388.0 | 59.35 | 2.015012, 1.981419 |
| ff_1p32V_m40C | 1.998984 | 5.1e-12 | 59.34 | 381.5 | 59.50 | 2.016481, 1.982854 |

The transfer curve steps the input over 501 levels from -0.25 to +0.25 V at code 10000, one a cycle, and fits the least-squares line. The spectrum plays a full-scale sine of 401 periods in 4096 cycles (1.958 MHz) at code 10000, adds Gaussian noise of the rms that the noise bench's dynamic range gives for a full-scale sine (seed 1), and takes the power of each bin against a full-scale sine. The signal sits at -0.005 dBFS. SNDR lies 0.16 dB above the noise bench's range at every corner, because the fixed seed draws the same 4096 samples each time, and their power falls 3.6% under the square of the rms. The trim record reads every code from +0.2 and -0.2 V at each corner. The model's trim range is 1.68 to 1.69% at the four corners, against the 1.68% that the trim_range row reads on the stage at tt in the full signoff run of commit 12720ef.

| File | Lines |
|---|---|
| build/model/transfer_CORNER.txt | `input_v output_v inl_pct` after comment lines |
| build/model/spectrum_CORNER.txt | `frequency_hz power_dbfs` after comment lines that include `# sndr_db N` and `# noise_rms_v N` |
| build/model/trim_gain.txt | `# code tt_1p20V_27C ss_1p08V_m40C ss_1p08V_125C ff_1p32V_m40C`, then the code (0 to 31) and the gain at each corner |

## Running the model

```
iverilog -g2012 -o model.vvp model/shelgain.sv rtl/seq.sv model/replay.sv
vvp -n model.vvp +shelgain_params=model/params_tt_1p20V_27C.txt +stimulus=STIMULUS +samples=SAMPLES
```

`model/replay.sv` plays a stimulus file into shelgain_core and writes the differential output 1 ns before each clk rise of the compared cycles. The file holds `period`, `cycles`, `first` (the first compared cycle), `run` (when run rises) and `step` (the replay step on sloped input) in seconds or counts, then `input TIME VOLTS` breakpoints of the differential input, joined linearly as in a SPICE PWL source, and `code TIME CODE` changes. The model bench writes one as `model_stimulus.txt` in its run folder.

The model's tests are `tests/test_model.tcl`, with their inputs in `tests/cases/model/`. They check the comparison, the sample and parameter readers, the capacitors of small netlists, the parameters from known figures, the stage's sources and, in Icarus, the model's output against its equations and its stop on every kind of bad parameter file.
