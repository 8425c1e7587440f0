* Core stimulus

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Inputs through 200 Ohm per side, each deck drives sourcep and sourcen about cm
Vcm cm 0 {vdd/2}
Rsourcep sourcep inp 200
Rsourcen sourcen inn 200

* Clock and run through 100 Ohm
* run rises 2 ns into the first phase 1, as seq raises it just after a rising clk edge.
* The including deck sets duty, the high share of the clock (phase 1).
Vclk clksource 0 PULSE(0 {vddd} 0 {edge} {edge} {duty*period-edge} {period})
Rclk clksource clk 100
Vrun runsource 0 PWL(0 0 2n 0 {2n+edge} {vddd})
Rrun runsource run 100

Xclkgen clk run p1 p1b p1e p1eb p2 p2b vddd 0 clkgen
Xdut vdda vddd 0 inp inn outp outn trim4 trim3 trim2 trim1 trim0 iref
+ p1 p1b p1e p1eb p2 p2b sump sumn plp pln xp xn vctl vicm vocm vcmb shelgain_core

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

* Tie the cmfb control node to its settled level for the operating point only.
* The 1 MH inductor is a short at DC and carries under 1 pA in the transient.
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg
