# Layout: Metal3 notch at the resistor ends

## Failure
The kit's DRC reported M3.b (Metal3 space or notch at least 0.21 um) at both ends of each nulling resistor.

## Cause
The Metal3 piece of each end started at the wrong side of the end pad, 0.13 um clear of the Metal3 that Magic draws with the row of Via2.

## Fix
Each piece now starts at the far side of the end pad and covers the whole row of Via2.
