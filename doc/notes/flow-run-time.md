# Flow run time

## Failure
The first run of the stock flow on seq took 97 s, with ORFS's default of one thread a core. Each of the two global placements (3_1_place_gp_skip_io and 3_3_place_gp) took 20 s for 24 cells, at 630 to 680% CPU on a machine that other jobs shared.

## Fix
`flow/run.sh` passes NUM_CORES=2. Both placements then took under a second and the flow 67 s. Global and detailed routing then took longest, 9 and 12 s, with 8 s of each in pin access, because the platform's tracks miss the cells' 0.48 um site and 0.42 um row grid. `flow/seq/tracks.tcl` puts Metal1 to Metal5 on that grid and `flow/seq/fastroute.tcl` sets a layer adjustment of 0.3. Global and detailed routing then took 4 and 5 s, and the whole flow 56 to 60 s. The steps' own logs add up to 17 to 20 s of that, and the rest goes to make and to starting a tool for each of the twenty steps.
