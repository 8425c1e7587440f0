* Trim bench circuit

.param period=50n
.param edge=0.2n
.param duty=0.5
.param code=0

* Differential input, set by the bench between input points
Vsourcep sourcep cm dc 0
Vsourcen sourcen cm dc 0

.save v(outp) v(outn) v(inp) v(inn)
.option method=gear reltol=1e-3

* Start every operating point of the session near the working state. A
* search runs many transients in one process, and the operating point of each
* starts from the last one's end, from where it can land in the latched state
* in which the outputs lift the summing nodes into the tail.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
