shelgain start-up bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param ramp=1u

* Supplies ramp from 0 V, the reference follows them
Vdda vdda 0 PWL(0 0 {ramp} {vdd})
Vddd vddd 0 PWL(0 0 {ramp} {vddd})
Iref iref 0 10u

* Inputs at their common mode through 200 Ohm per side
Bcm cm 0 V = v(vdda)/2
Rsourcep cm inp 200
Rsourcen cm inn 200

* Clock follows vddd, reset released after the ramp
Bclk clksource 0 V = v(vddd)*v(clkunit)
Vclkunit clkunit 0 PULSE(0 1 0 {edge} {edge} {period/2-edge} {period})
Rclk clksource clk 100
Brst rst_n 0 V = v(vddd)*v(rstunit)
Vrstunit rstunit 0 PWL(0 0 {ramp+10n} 0 {ramp+10n+edge} 1)
Vtrim4 trim4 0 PWL(0 0 {ramp} {vddd})
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

Xdut vdda vddd 0 inp inn outp outn clk rst_n ready trim4 trim3 trim2 trim1 trim0 iref shelgain

.control
save v(outp) v(outn) v(ready) v(vddd) v(xdut.vocm) @n.xdut.xcore.xota.xmt.nsg13_lv_pmos[ids]
tran 1n 3.2u uic

* Output common mode at the first phase-2 end after ready
meas tran vdddlevel find v(vddd) at=3u
let half = vdddlevel/2
meas tran readytime when v(ready)=$&half rise=1
let k = ceil(readytime/50e-9) + 1
let tsample = k*50e-9 - 1e-9
meas tran positive find v(outp) at=$&tsample
meas tran negative find v(outn) at=$&tsample
meas tran vocmlevel find v(xdut.vocm) at=$&tsample
let cmerror = 1e3*((positive + negative)/2 - vocmlevel)
let readyus = readytime*1e6
echo ready at $&readyus us
echo cm_error_at_ready_mv = $&cmerror

* Tail current at the end, against its design value
* The tail is 40 units of the 10 uA vbp diode, 400 uA.
meas tran tail avg @n.xdut.xcore.xota.xmt.nsg13_lv_pmos[ids] from=3.1u to=3.2u
let biaspct = 100*abs(tail)/400e-6
echo bias_pct = $&biaspct
.endc

.end
