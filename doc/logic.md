# Logic

seq (`rtl/seq.sv`) starts the stage after reset. rst_n clears every register at once, and its release is taken through two flops on the rising clk edge to give run, which starts clkgen. A five-bit count of the rising edges with run high then gives ready, which rises on the 32nd edge after run and holds until the next reset.

| Register | Width | Reset | Function |
|---|---|---|---|
| sync | 1 | 0 | first stage of the synchroniser, loads 1 |
| run | 1 | 0 | second stage, starts clkgen |
| count | 5 | 0 | edges with run high, stops when ready is set |
| ready | 1 | 0 | set on the edge that finds count at 31, held until reset |

## Running the checks

You need `make netlists` first, because the reset test also runs on `build/seq/seq.v`. Both benches work in `SIGNOFF_DIR`, so when you run one by hand, give it a folder of your own:

```
SIGNOFF_DIR=/tmp/logic tclsh benches/logic.tcl     # logic bench and reset test, about 2 s
SIGNOFF_DIR=/tmp/flow tclsh benches/flow.tcl       # stock flow and timing of seq, about 1 minute
```

In sign-off they are the command benches `logic` and `flow`. The logic bench prints `failures` and `unknown_outputs`, and the flow bench prints `route_violations`, `antenna_violations`, `derate_pct` and the setup and hold slack at the slow and fast corners. Either exits non-zero when a tool fails or a report is missing or garbled. `tclsh tests/test_logic.tcl` and `tclsh tests/test_flow.tcl` test their parsers.

## Logic bench

`benches/logic/bench.sv` drives the real-number model (`model/shelgain.sv`, which holds seq and the core) in Icarus with the typical parameters in `model/params_tt_1p20V_27C.txt`, which the model bench wrote at tt_1p20V_27C, and the mid-scale trim code 10000. The input steps in mid phase 2 to a new level of up to 0.25 V differential each cycle. The clock is driven by the bench, so it can stop in either level and release reset at any point. Each check counts its failures, and the bench prints the total.

| Check | Judged | Clean | ready_count_one_short |
|---|---|---|---|
| ready_count | 1 ns after every rising edge, ready is high exactly when run has been high for 32 edges or more | 0 of 452 | 9 of 452 |
| reset_drop | 10 ps after rst_n falls in mid phase 1 with ready high and in mid phase 2 while counting, and after each edge while reset is held, run and ready are low | 0 of 38 | 0 of 38 |
| release_edge | run rises on the second edge after a release in mid phase 2, and on the first or second edge after the edge nearest a release 0.1 ns or 1 ps before it, at it or after it | 0 of 10 | 0 of 10 |
| clock_stop | run and ready do not move while clk stops for 2 us, high or low, during the count and after ready | 0 of 4 | 0 of 4 |
| output_valid | at the end of every phase 2 whose sample was taken with ready high, the differential output is within 2.5 mV of twice the sampled input and the common mode within 5 mV of vdda/2, and at least 100 outputs are scored | 0 of 263 | 0 of 281 |

The 2.5 mV is 0.25% of the 1 V differential full scale, and the 5 mV is the limit on the common-mode error at ready. The count after a release near an edge accepts either outcome of the synchroniser, and the count from there on must still be exact. The last part of the bench runs at 25 MS/s with phase 1 at 52% of the period.

An output taken before ready is never scored. A copy of the bench that scored every phase 2 with run high found 70 output failures in the common-mode start-up of the model, where the common mode climbs from ground over about seven cycles.

The results come from the RTL of seq inside the real-number model, not from a schematic or a layout. They are from `signoff sim` of the `logic` bench at tt_1p20V_27C on the logic files above commit c38b9a2, before they were committed, with the model as it stood then. The fault column is `tclsh benches/logic.tcl` on a copy of the tree with `tests/faults/ready_count_one_short.patch` applied and `make netlists` run. The faults check of `signoff run` on a configuration with this fault alone reported it caught by spec:logic_bench with 9 failures.

## Reset test

`benches/logic/reset_test.sv` holds three copies of seq, one with the clock running, one with it stopped low and one with it stopped high. rst_n is asserted from time zero, released 2 ns after a rising edge of the running clock, and the stopped clocks start 100 ns later for 40 cycles. Every output is sampled each nanosecond and on every change, from 1 ns on, and any x or z counts as unknown.

| Netlist | Unknown outputs | Samples |
|---|---|---|
| RTL, `rtl/seq.sv` | 0 | 13818 |
| gates, `build/seq/seq.v` with the kit's cell models | 0 | 13818 |

Icarus ignores the specify blocks of the kit's cell models, so the gate run shows the reset and count logic but not setup, hold or recovery.

## Flow

`flow/run.sh` runs the stock OpenROAD flow scripts under `FLOW_HOME` on seq, with the configuration and constraints in `flow/seq/`. It works in `build/flow` (variant `period50`, or `periodN` for `flow/run.sh N`), empties that variant first, and leaves nothing in the flow's own folder. `flow/sta.tcl` then times the routed design once for each corner.

| Setting | Value |
|---|---|
| Die and core | 160 and 100 um square, the least in which the platform's power grid fits |
| Corners | `CORNERS = slow fast`, the kit's `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib` |
| Repair margins | setup 0.2 ns, hold 0.1 ns |
| Clock tree | clusters of 8 at most, buffers every 100 um |
| Tracks | 0.48 by 0.42 um on Metal1 to Metal5, global routing layer adjustment 0.3 |
| Fill | `sg13g2_fill_1` and `sg13g2_fill_2`, no decaps |
| Threads | 2 |

| Constraint | Value |
|---|---|
| clk | 50 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| rst_n | input delay 0 to 10 ns from the rising clk edge, so recovery and removal are timed |
| run, ready | output delay 0 to 10 ns, 10 fF load |
| Inputs | driven by sg13g2_buf_4 |
| Derate | 0.95 early and 1.05 late on every cell and net |

The platform carries older copies of the slow and fast Liberty (revision 0.1.3, against 0.1.4 in the PDK, with other footprint names), so the flow is given the PDK's files. Its synthesis still maps to the platform's typical library.

Each corner is timed in its own OpenROAD session with only that corner's Liberty loaded. The session reads `6_final.odb`, the committed SDC and propagated clocks, and extracts the wires with the flow's OpenRCX rules. The extracted resistance and capacitance are scaled by 1.11 at the slow corner and 0.89 at the fast one, the spread that the sign-off tool's timing help (section "corners, parasitics") gives for IHP. The derate is read back from the delays, timed with and without it, on the slowest clock-to-output arc of a register and on the longest wire into a register input.

| Figure | 50 ns | 40 ns |
|---|---|---|
| route_violations | 0 | 0 |
| antenna_violations | 0 | 0 |
| derate_pct | 5.0 | 5.0 |
| setup_slack_slow_ns | 38.8296 | 30.8523 |
| hold_slack_slow_ns | 0.3668 | 0.3660 |
| setup_slack_fast_ns | 39.3930 | 31.4002 |
| hold_slack_fast_ns | 0.1235 | 0.1233 |

Every figure comes from the routed layout of seq, extracted by OpenRCX, on the flow files above commit c38b9a2 before they were committed. The 50 ns column is `signoff sim` of the `flow` bench at tt_1p20V_27C, which took 56 s. The 40 ns column, the 25 MS/s stretch, is `flow/run.sh 40` followed by `flow/sta.tcl` at each corner by hand, 64 s in all.

The routed seq holds 29 cells in 642 um²: the 8 flops, 12 gates and a tie cell from synthesis, 3 clock buffers, 3 port buffers and 2 delay cells that the hold repair put on rst_n and on sync. The setup slack is set by the 10 ns input and output budgets, with the rst_n recovery check the worst path. The least hold slack is the count's own feedback at the fast corner, after the 0.05 ns uncertainty.
