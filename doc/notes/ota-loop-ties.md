# Latched operating point in the frozen-clock decks

## Failure
With the redesigned OTA and bias, the loop bench and a characterisation deck settled with both outputs at vdda and the summing nodes 0.17 V above vicm, and in one deck with vicm at 2.1 V.

## Cause
The summing-node ties followed each output, so the output common mode lifted the summing nodes. That squeezes the tail, which lowers the first-stage current and lifts the outputs further, a second DC solution. With the summing nodes high, S3's PMOS conducts from the ideal tie into vicm, which closes a third loop through the bias.

## Fix
The ties follow the differential output only (half of kfb times the output difference on each side), so the summing nodes' common mode is set by vicm alone. The loop and noise benches and the OTA bench use this form.
