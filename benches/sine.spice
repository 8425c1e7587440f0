shelgain sine bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param amplitude=0.25
.param frequency=200k

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Differential sine through 200 Ohm per side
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
save v(outp) v(outn) i(vdda) i(vddd) v(vdda) v(vddd) v(sourcep) v(sourcen)
tran 1n 2u

* Write each output read at a phase-2 end against the clk fall that sampled it
echo amplitude_v 0.25 > sine_source.txt
echo frequency_hz 200000 >> sine_source.txt
echo phase_rad 0 >> sine_source.txt
echo full_scale_v 1.0 >> sine_source.txt
shell rm -f sine_samples.txt
let k = 9
while k <= 40
  let tsample = k*50e-9 - 1e-9
  let tsampled = k*50e-9 - 25e-9
  let positive = 9.99e9
  let negative = 9.99e9
  meas tran positive find v(outp) at=$&tsample
  meas tran negative find v(outn) at=$&tsample
  let vsample = positive - negative
  echo $&tsampled $&vsample >> sine_samples.txt
  let k = k + 1
end

* Average power over whole cycles
meas tran idda avg i(vdda) from=500n to=2u
meas tran iddd avg i(vddd) from=500n to=2u
meas tran vddamean avg v(vdda) from=500n to=2u
meas tran vdddmean avg v(vddd) from=500n to=2u
let power = -1e3*(vddamean*idda + vdddmean*iddd)
echo power_mw = $&power
.endc

.end
