* shelgain top level

* Analog core with the clock phases as ports
.subckt shelgain_core vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb

* Bias and references
Xbias iref vbpc vbnc vbn vicm vocm vcmb vdda vss bias

* Amplifier with its common-mode feedback sensing the outputs
Xota sump sumn outp outn outp outn p1 p1b p2 p2b vocm vcmb vctl iref vbpc vbnc vbn vdda vss ota

* Sampling and feedback capacitors with switches
Xnetwork inp inn plp pln sump sumn outp outn vicm p1 p1b p1e p1eb p2 p2b vdda vss network

* Gain trim arrays, one a side
Xtrimp sump xp outp outn vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd vss trim
Xtrimn sumn xn outn outp vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd vss trim
.ends

* Complete stage
.subckt shelgain vdda vddd vss inp inn outp outn clk rst_n ready trim4 trim3 trim2 trim1 trim0 iref

* Reset synchroniser and ready count
Xseq clk rst_n run ready vddd vss seq

* Non-overlapping phases
Xclkgen clk run p1 p1b p1e p1eb p2 p2b vddd vss clkgen

Xcore vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb shelgain_core
.ends
