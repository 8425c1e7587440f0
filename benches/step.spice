shelgain step bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param step=0.25

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Differential step of 0.5 V through 200 Ohm per side, in phase 1 of cycle 8
Vcm cm 0 {vdd/2}
Vstepp sourcep cm PWL(0 {-step/2} {8*period+2n} {-step/2} {8*period+2n+edge} {step/2})
Vstepn sourcen cm PWL(0 {step/2} {8*period+2n} {step/2} {8*period+2n+edge} {-step/2})
Rsourcep sourcep inp 200
Rsourcen sourcen inn 200

* Clock, reset and mid-scale code
Vclk clksource 0 PULSE(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
Rclk clksource clk 100
Vrst rst_n 0 PWL(0 0 10n 0 {10n+edge} {vddd})
Vtrim4 trim4 0 {vddd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut vdda vddd 0 inp inn outp outn clk rst_n ready trim4 trim3 trim2 trim1 trim0 iref shelgain

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

* Start the charge on the cmfb capacitors at its settled level. The 1 MH tie is
* a short in the operating point and carries under 1 pA in the transient.
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(xdut.vcmb) - v(xdut.vocm)
Ltiectl tiectl xdut.vctl 1Meg

.control
save v(outp) v(outn) v(xdut.p1e) v(vddd)

* Run at 20 MS/s
tran 0.5n 500n
meas tran beforep find v(outp) at=399e-9
meas tran beforen find v(outn) at=399e-9
let before = beforep - beforen
meas tran afterp find v(outp) at=449e-9
meas tran aftern find v(outn) at=449e-9
let after = afterp - aftern
meas tran vdddnow find v(vddd) at=1e-9
let half = vdddnow/2
meas tran resetedge when v(xdut.p1e)=$&half fall=1 from=451e-9
meas tran residualp find v(outp) at=$&resetedge
meas tran residualn find v(outn) at=$&resetedge
let residual = residualp - residualn
let resetpct = 100*abs(residual)/abs(after)
set fast = "$&after"
set resetpct = "$&resetpct"

* Run at 25 MS/s
alterparam period=40n
reset
tran 0.5n 400n
meas tran after25p find v(outp) at=359e-9
meas tran after25n find v(outn) at=359e-9
let after25 = after25p - after25n
set fast25 = "$&after25"

* Run with the clock ten times slower as the settled reference
alterparam period=500n
reset
tran 0.5n 4.6u
meas tran settledp find v(outp) at=4.499e-6
meas tran settledn find v(outn) at=4.499e-6
let settled = settledp - settledn
meas tran settledbeforep find v(outp) at=3.999e-6
meas tran settledbeforen find v(outn) at=3.999e-6
let settledbefore = settledbeforep - settledbeforen

let stepsize = settled - settledbefore
let settling = 100*abs($fast - settled)/abs(stepsize)
let settling25 = 100*abs($fast25 - settled)/abs(stepsize)
echo output step $&stepsize V
echo settling_error_pct = $&settling
echo settling_error_25msps_pct = $&settling25
echo reset_residual_pct = $resetpct
.endc

.end
