shelgain common-mode drift bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param amplitude=0.25
.param frequency=200k

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Full-scale differential sine through 200 Ohm per side
Vcm cm 0 {vdd/2}
Vsinep sourcep cm SIN(0 {amplitude/2} {frequency})
Vsinen sourcen cm SIN(0 {-amplitude/2} {frequency})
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
save v(outp) v(outn) v(ready) v(vddd) v(xdut.vocm)
tran 1n 7u

* Find the first phase-2 end after ready rises
meas tran vdddlevel find v(vddd) at=1n
let half = vdddlevel/2
meas tran readytime when v(ready)=$&half rise=1
let first = ceil(readytime/50e-9) + 1
let last = first + 99
if last*50e-9 > 7e-6
  echo ready came too late for 100 cycles, no figure printed
  quit 1
end

* Span of the output common mode over 100 cycles from ready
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
meas tran vocmlevel find v(xdut.vocm) at=$&tsample
let offsetmv = 1e3*(lowest + highest)/2 - 1e3*vocmlevel
let drift = 1e3*(highest - lowest)
echo output common mode $&offsetmv mV from vocm over the window
echo cm_drift_mv = $&drift
.endc

.end
