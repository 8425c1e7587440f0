# Layout: the Miller capacitors are larger than one MIM

## Cause
The schematic has each Miller capacitor as one cap_cmim of 33 um by 33 um (1.65 pF). Magic's cap_cmim generator refuses sides above 30 um and clamps them to 30 um. LVS compares the area and the perimeter of merged parallel MIMs, each within 1%, and no set of smaller MIMs has both the area and the perimeter of one 33 um square, because splitting a plate always adds perimeter.

## Fix
The schematic now gives each Miller capacitor as two parallel cap_cmim of 23.3 um by 23.3 um (CCN and CCN2, CCP and CCP2). The layout draws them side by side under each second stage, with the bottom plates joined on Metal5 and the top plates on TopMetal1, and LVS matches them.
