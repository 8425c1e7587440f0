* shelgain sampling bench

* The switched-capacitor network without the OTA: clkgen, network, both trim
* arrays and bias, with the 200 Ohm source. The OTA is left as its input
* capacitance, and an ideal amplifier holds the summing nodes in phase 2, so
* that its output carries the charge that the network sampled. Full-scale
* cycles give the gain at codes 10000, 00000 and 11111, and the lag of the
* charge behind the source is read on ramps of both signs, referred to the
* start of the clk fall, as the sine fit does.

.param period=50n
.param edge=0.2n
.param swing=0.25
.param amplifier=1e4

* OTA input capacitance of one side, which the model bench sets from the OTA bench
.param otacap=0

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u
Xbias iref vbpc vbnc vbn vicm vocm vcmb vdda 0 bias

* Clock, and run rising 2 ns into the first phase 1
Vclk clksource 0 PULSE(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
Rclk clksource clk 100
Vrun runsource 0 PWL(0 0 2n 0 {2n+edge} {vddd})
Rrun runsource run 100
Xclkgen clk run p1 p1b p1e p1eb p2 p2b vddd 0 clkgen

* Cycles 1 to 6 at full scale each way, 7 to 18 a ramp up and a ramp down,
* 19 to 24 full scale each way at code 00000 and 25 to 30 at code 11111
Vcm cm 0 {vdd/2}
Vsourcep sourcep cm PWL(0 {swing/2} {3*period+5n} {swing/2} {3*period+6n} {-swing/2}
+ {6*period} {-swing/2} {12*period} {swing/2} {18*period} {-swing/2}
+ {18*period+5n} {-swing/2} {18*period+6n} {swing/2} {21*period+5n} {swing/2} {21*period+6n} {-swing/2}
+ {24*period+5n} {-swing/2} {24*period+6n} {swing/2} {27*period+5n} {swing/2} {27*period+6n} {-swing/2})
Vsourcen sourcen cm PWL(0 {-swing/2} {3*period+5n} {-swing/2} {3*period+6n} {swing/2}
+ {6*period} {swing/2} {12*period} {-swing/2} {18*period} {swing/2}
+ {18*period+5n} {swing/2} {18*period+6n} {-swing/2} {21*period+5n} {-swing/2} {21*period+6n} {swing/2}
+ {24*period+5n} {swing/2} {24*period+6n} {-swing/2} {27*period+5n} {-swing/2} {27*period+6n} {swing/2})
Rsourcep sourcep inp 200
Rsourcen sourcen inn 200

* Code 10000, then 00000 and 11111
Vtrim4 trim4 0 PWL(0 {vddd} {18*period+5n} {vddd} {18*period+5n+edge} 0 {24*period+5n} 0 {24*period+5n+edge} {vddd})
Vtrim3 trim3 0 PWL(0 0 {24*period+5n} 0 {24*period+5n+edge} {vddd})
Vtrim2 trim2 0 PWL(0 0 {24*period+5n} 0 {24*period+5n+edge} {vddd})
Vtrim1 trim1 0 PWL(0 0 {24*period+5n} 0 {24*period+5n+edge} {vddd})
Vtrim0 trim0 0 PWL(0 0 {24*period+5n} 0 {24*period+5n+edge} {vddd})

Xnetwork inp inn plp pln sump sumn outp outn vicm p1 p1b p1e p1eb p2 p2b vdda 0 network
Xtrimp sump xp outp outn vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd 0 trim
Xtrimn sumn xn outn outp vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd 0 trim

Cotap sump 0 {otacap}
Cotan sumn 0 {otacap}

* Ideal amplifier, on only above half of p2 and so idle at every p2 low level
Bamplifierp outp 0 V = {vdd/2} - {amplifier/2}*v(sump, sumn)*uramp(2*v(p2)/{vddd} - 1)
Bamplifiern outn 0 V = {vdd/2} + {amplifier/2}*v(sump, sumn)*uramp(2*v(p2)/{vddd} - 1)

.control
set num_threads=1
save v(outp) v(outn) v(sourcep) v(sourcen) v(p1e) v(p2) v(vddd)
tran 10p 1500n 0 0.1n

let vout = v(outp) - v(outn)
let vsource = v(sourcep) - v(sourcen)
let supply = v(vddd)[length(time) - 1]
let half = supply/2
let period = 50e-9
let slope = 2*0.25/(6*period)
let sentinel = 9.99e9

* Gain and offset of each code from its full-scale cycles, skipping the first of each level
foreach code 16 0 31
  let high$code = 0
  let low$code = 0
end
let k = 2
while k <= 30
  let tread = k*period - 1e-9
  let reading = sentinel
  meas tran reading find vout at=$&tread
  if reading = sentinel
    echo sampling: no output at $&tread s
    quit 1
  end
  if k = 2 or k = 3
    let high16 = high16 + reading/2
  end
  if k = 5 or k = 6
    let low16 = low16 + reading/2
  end
  if k = 20 or k = 21
    let high0 = high0 + reading/2
  end
  if k = 23 or k = 24
    let low0 = low0 + reading/2
  end
  if k = 26 or k = 27
    let high31 = high31 + reading/2
  end
  if k = 29 or k = 30
    let low31 = low31 + reading/2
  end
  let k = k + 1
end
foreach code 16 0 31
  let gain$code = (high$code - low$code)/(2*0.25)
end
let gain = gain16
let offset = (high16 + low16)/2

* Lag of each ramp sample behind the source at the clk fall
let sum = 0
let least = sentinel
let most = -sentinel
let k = 7
while k <= 18
  let tread = k*period - 1e-9
  let tfall = (k - 1)*period + period/2
  let reading = sentinel
  let source = sentinel
  meas tran reading find vout at=$&tread
  meas tran source find vsource at=$&tfall
  if reading = sentinel or source = sentinel
    echo sampling: no reading in cycle $&k
    quit 1
  end
  let held = (reading - offset)/gain
  let rate = slope
  if k > 12
    let rate = -slope
  end
  let lag = (source - held)/rate
  let sum = sum + lag
  if lag < least
    let least = lag
  end
  if lag > most
    let most = lag
  end
  let k = k + 1
end
let delay = 1e9*sum/12
let spread = 1e9*(most - least)

* Clock phases after one settled clk fall
let tfall = 9*period + period/2
let p1efall = sentinel
let p2rise = sentinel
meas tran p1efall when v(p1e)=$&half fall=1 td=$&tfall
meas tran p2rise when v(p2)=$&half rise=1 td=$&tfall
if p1efall = sentinel or p2rise = sentinel
  echo sampling: no p1e fall or p2 rise after $&tfall s
  quit 1
end
let p1edelay = 1e9*(p1efall - tfall)
let p2delay = 1e9*(p2rise - tfall)

echo sampling: gain $&gain, offset $&offset V, p1e falls $&p1edelay ns after the clk fall
echo sampling: lags of the 12 ramp samples spread over $&spread ns
echo sampling_delay_ns = $&delay
echo phase2_delay_ns = $&p2delay
echo gain_code16 = $&gain16
echo gain_code0 = $&gain0
echo gain_code31 = $&gain31
.endc
