# Derate read back on short wires

## Failure
The first timing script of the flow bench read the net derate on the clock net of one register. At the slow corner it gave 5.045% late and 4.963% early, and at the fast corner 4.986% early, against the 5% that the SDC sets. derate_pct would have missed its row.

## Cause
OpenSTA gives arrival properties in ns with six decimals. That clock net's delay was about 1 ps, so the last decimal alone was 0.1% of it.

## Fix
`flow/sta.tcl` reads arrivals in ps (`set_cmd_units -time ps`) and takes the net derate on the longest wire from a driver to a register input, about 4.5 ps on the routed seq. The cell derate is read on the slowest clock-to-output arc of a register. The net derates then read between 4.993% and 5.011% and the cell derates exactly 5.000%, so the bench rounds the least of them to 0.1%.
