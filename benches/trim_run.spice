* Trim bench circuit

Xdut vdda vddd 0 inp inn outp outn clk rst_n ready trim4 trim3 trim2 trim1 trim0 iref shelgain

* Supplies and reference
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Iref iref 0 10u

* Inputs through 200 Ohm per side
* The DC levels are altered by the bench between input points.
Vinp inp_source 0 dc {vdd/2}
Vinn inn_source 0 dc {vdd/2}
Rinp inp_source inp 200
Rinn inn_source inn 200

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

* Clock and reset
Vclk clk_source 0 PULSE(0 {vddd} 0 0.2n 0.2n 24.8n 50n)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 10n 0 10.2n {vddd})
Rrst rst_source rst_n 100

* Trim pins, set by the bench
Vtrim4 trim4 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0

* Start the charge on the cmfb capacitors at its settled level. The 1 MH tie is
* a short in the operating point and carries under 1 pA in the transient.
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(xdut.vcmb) - v(xdut.vocm)
Ltiectl tiectl xdut.vctl 1Meg

.save v(outp) v(outn) v(inp) v(inn)
.option method=gear reltol=1e-4
