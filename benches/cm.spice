shelgain common-mode drift bench

.include $ROOT/spice/shelgain.spice

.param code=16
.param period=50n
.param edge=0.2n
.param duty=0.5
.param frequency=200k
.param amplitude=0.25

.include $ROOT/benches/core_stimulus.spice
.include $ROOT/benches/core_code.spice

* Full-scale differential sine
Vsinep sourcep cm SIN(0 {amplitude/2} {frequency})
Vsinen sourcen cm SIN(0 {-amplitude/2} {frequency})

.control
save v(outp) v(outn) v(vocm)
tran 1n 6.65u

* Start where ready would rise, 32 cycles after run
let ready = 2e-9 + 32*50e-9
let first = ceil(ready/50e-9) + 1
let last = first + 99

* Span of the output common mode over 100 cycles
let highest = -1e9
let lowest = 1e9
let k = first
while k <= last
  let tsample = k*50e-9 - 1e-9
  let positive = 9.99e9
  let negative = 9.99e9
  meas tran positive find v(outp) at=$&tsample
  meas tran negative find v(outn) at=$&tsample
  let common = (positive + negative)/2
  if common > highest
    let highest = common
  end
  if common < lowest
    let lowest = common
  end
  let k = k + 1
end
if highest > 10
  echo a common-mode reading is missing, no figure printed
  quit 1
end
meas tran vocmlevel find v(vocm) at=$&tsample
let offsetmv = 1e3*(lowest + highest)/2 - 1e3*vocmlevel
let drift = 1e3*(highest - lowest)
echo output common mode $&offsetmv mV from vocm over the window
echo cm_drift_mv = $&drift
.endc

.end
