shelgain hold bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param duty=0.5
.param step=0.25
.param code=16

.include $ROOT/benches/core_stimulus.spice
.include $ROOT/benches/core_code.spice

* Full-scale differential step in phase 1 of cycle 8
Vstepp sourcep cm PWL(0 {-step/2} {8*period+2n} {-step/2} {8*period+2n+edge} {step/2})
Vstepn sourcen cm PWL(0 {step/2} {8*period+2n} {step/2} {8*period+2n+edge} {-step/2})

.control
save v(outp) v(outn) v(vcmb) v(vocm) v(p2) v(vddd)

* Hold phase 2 of cycle 8 for 1 us
* The run stops 5 ns into that phase 2, with the clock already low, and the
* clock source is then held low, so the edge that would end the phase never
* comes.
stop when time = 430n
tran 0.2n 1.43u
alter @vclk[pulse] = [ 0 0 0 0.2n 0.2n 24.8n 50n ]
resume

* Check that phase 2 started and was held
meas tran vdddlevel find v(vddd) at=1e-9
let half = vdddlevel/2
meas tran holdstart when v(p2)=$&half rise=1 from=420n
meas tran holdlevel min v(p2) from=440n to=1.43u
if holdlevel < half
  echo phase 2 was not held, no figure printed
  quit 1
end
let holdend = holdstart + 1u

* Swing of vcmb early in the hold and over its last 100 ns
let earlystart = holdstart + 20n
let earlystop = holdstart + 120n
let latestart = holdend - 100n
meas tran vcmbearly pp v(vcmb) from=$&earlystart to=$&earlystop
meas tran vcmblate pp v(vcmb) from=$&latestart to=$&holdend
let earlymv = 1e3*vcmbearly
let latemv = 1e3*vcmblate
let decay = vcmblate/vcmbearly
echo vcmb_swing_early_mv = $&earlymv
echo vcmb_swing_late_mv = $&latemv
echo vcmb_decay = $&decay

* Swing of the output common mode over the same windows
let outcm = (v(outp) + v(outn))/2
meas tran cmearly pp outcm from=$&earlystart to=$&earlystop
meas tran cmlate pp outcm from=$&latestart to=$&holdend
let cmearlymv = 1e3*cmearly
let cmlatemv = 1e3*cmlate
let cmdecay = cmlate/cmearly
echo cm_swing_early_mv = $&cmearlymv
echo cm_swing_late_mv = $&cmlatemv
echo cm_decay = $&cmdecay
.endc

.end
