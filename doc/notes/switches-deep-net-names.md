# Switch deck and nets two levels down

## Failure
The first version of the switch deck forced the cmfb refresh nodes through the OTA, as xotaone.xcm.ap. Every cmfb switch read 1e12 Ohm.

## Cause
signoff rewrites a node name with two dots in an element line to xotaone.xcm_ap, which is a new, unconnected node, so no current flowed.

## Fix
The deck places a cmfb of its own and forces xcmfbone.ap, one level down. The switches then read at most 16.9 kOhm at ss_1p08V_m40C.
