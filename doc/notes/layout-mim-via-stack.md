# Layout: via stacks at the MIM plates

## Failure
A trial stack from Metal3 to TopMetal1 on a 1.64 um square failed TV1.d (TopMetal1 enclosure of TopVia1, 0.42 um) and V3.c1, V4.c1, M4.c1 and M5.c1 at its corner cuts.

## Cause
Magic fills a contact area with as many cuts as fit. On 1.64 um the Via3 and Via4 arrays reach 5 nm from the edge, which leaves no endcap at the corners, and the TopVia1 cuts sit 0.19 um inside a TopMetal1 that ends with the area.

## Fix
The stack proc paints Via3, Via4 and TopVia1 on a 1 um square, which centres two by two cuts of Via3 and Via4 and one TopVia1 cut. A TopMetal1 pad of 1.9 um is painted over it.
