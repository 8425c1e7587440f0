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
