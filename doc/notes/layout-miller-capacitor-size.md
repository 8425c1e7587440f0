# Layout: the Miller capacitors are larger than one MIM

## Cause
The schematic has each Miller capacitor as one cap_cmim of 33 um by 33 um (1.65 pF). Magic's cap_cmim generator refuses sides above 30 um and clamps them to 30 um. LVS compares the area and the perimeter of merged parallel MIMs, each within 1%, and no set of smaller MIMs has both the area and the perimeter of one 33 um square, because splitting a plate always adds perimeter.

## Fix
Not drawn yet. The schematic should give the Miller capacitor as parallel units that the generator can draw (for example two of 23.3 um by 23.3 um, 1.64 pF), so that the layout can match it.
