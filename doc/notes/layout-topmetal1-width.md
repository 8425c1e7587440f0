# Layout: TopMetal1 width and space

## Failure
The kit's DRC reported TM1.a (TopMetal1 width at least 1.64 um) on the bar that joins the sense capacitor tops, and TM1.b (space at least 1.64 um) between the Miller capacitors.

## Cause
The bar was drawn 1.6 um high. The TopMetal1 bridge between a Miller pair filled only the 1 um gap between the Metal5 plates, so it stopped short of both top plates, which lie 0.8 um inside.

## Fix
Every TopMetal1 strap and bar is now 2 um wide, and a bridge runs 2 um into each plate.
