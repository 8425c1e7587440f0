shelgain step bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param duty=0.5
.param step=0.25
.param code=16

.include $ROOT/benches/core_stimulus.spice
.include $ROOT/benches/core_code.spice

* Differential step of 0.5 V in phase 1 of cycle 8
Vstepp sourcep cm PWL(0 {-step/2} {8*period+2n} {-step/2} {8*period+2n+edge} {step/2})
Vstepn sourcen cm PWL(0 {step/2} {8*period+2n} {step/2} {8*period+2n+edge} {-step/2})

.control
save v(outp) v(outn) v(p1e) v(vddd) v(sump) v(sumn)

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
meas tran resetedge when v(p1e)=$&half fall=1 from=451e-9
* Read the reset 0.5 ns before p1e crosses mid-supply, before its edge
* starts. The edge itself kicks the outputs by about 0.3 mV with the sign of
* the input now sampled, not of the output being cleared: that is sampling
* charge, which the trim and sine benches see, not memory of the last output.
let resetread = resetedge - 0.5e-9
meas tran residualp find v(outp) at=$&resetread
meas tran residualn find v(outn) at=$&resetread
let residual = residualp - residualn
let resetpct = 100*abs(residual)/abs(after)
set fast = "$&after"
* Common mode of the summing nodes at the end of phase 2 against its level
* at the end of phase 1 (vicm through S3), for the OTA bench's stack margins
meas tran sump1 find v(sump) at=424e-9
meas tran sumn1 find v(sumn) at=424e-9
meas tran sump2 find v(sump) at=449e-9
meas tran sumn2 find v(sumn) at=449e-9
let sumshift = 1e3*((sump2 + sumn2)/2 - (sump1 + sumn1)/2)
set sumshift = "$&sumshift"
set resetpct = "$&resetpct"

* Write the cycles around the step for the datasheet
set mainplot = $curplot
let cut-tstart = 370e-9
let cut-tstop = 455e-9
cutout
let vout = v(outp) - v(outn)
wrdata step_waveform.txt vout v(p1e)
setplot $mainplot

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
echo sum_shift_mv = $sumshift
.endc

.end
