# Step waveform window for the datasheet

## Failure
The first version of the waveform lines in the step bench set the window with `set cut-tstart` and `set cut-tstop` before `cutout`. On a small RC deck in ngspice 45 this wrote the whole transient (1124 points from 0 to 500 ns) instead of the 85 ns around the step, and printed no error.

## Cause
`cutout` reads its bounds from the vectors `cut-tstart` and `cut-tstop` of the current plot, not from shell variables. Without those vectors it copies every point of the plot.

## Fix
The bench makes them vectors with `let` in the plot of the 20 MS/s run, cuts out 370 to 455 ns, writes the differential output and p1e with `wrdata`, and returns to the main plot with `setplot`. `signoff sim signoff/shelgain.toml step --corner ss_1p08V_m40C --samples 0` then wrote 446 lines (32 kB) and printed the same figures as the full run of commit 12720ef (settling error 0.0467097% of the step, 0.287211% at 25 MS/s, reset residual 0.00270362%). `scripts/datasheet.tcl` reads the output at 449 ns from the file and refuses the plot unless it gives the printed settling error within 2%.
