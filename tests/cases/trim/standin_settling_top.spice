* Stand-in whose common mode falls from 20 mV above vdda/2 with a 300 ns time constant

.subckt shelgain_core vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb
Xstage vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref vctl vcmb vocm drift standin_stage
Bdrift drift vss V = 0.02*exp(-time/300n)
.ends
