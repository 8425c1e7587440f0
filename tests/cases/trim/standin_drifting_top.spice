* Stand-in whose common mode rises 0.1 mV a cycle and never settles

.subckt shelgain_core vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb
Xstage vdda vddd vss inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref vctl vcmb vocm drift standin_stage
Bdrift drift vss V = 1e-4*time/50n
.ends
