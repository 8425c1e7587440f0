shelgain trim array bench

.include $ROOT/spice/shelgain.spice

.param period=50n
.param edge=0.2n
.param level=0.4
.param settle=400n
.param codetime=200n

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Input alternates between +0.2 V and -0.2 V every two cycles
Vcm cm 0 {vdd/2}
Vlevelp sourcep cm PULSE({level/2} {-level/2} {settle+codetime/2+2n} {edge} {edge} {codetime/2-edge} {codetime})
Vleveln sourcen cm PULSE({-level/2} {level/2} {settle+codetime/2+2n} {edge} {edge} {codetime/2-edge} {codetime})
Rsourcep sourcep inp 200
Rsourcen sourcen inn 200

* Clock and reset
Vclk clksource 0 PULSE(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
Rclk clksource clk 100
Vrst rst_n 0 PWL(0 0 10n 0 {10n+edge} {vddd})

* Code counts up from 00000 every four cycles, changing in phase 1
Vtrim0 trim0 0 PULSE(0 {vddd} {settle+1*codetime+2n} {edge} {edge} {1*codetime-edge} {2*codetime})
Vtrim1 trim1 0 PULSE(0 {vddd} {settle+2*codetime+2n} {edge} {edge} {2*codetime-edge} {4*codetime})
Vtrim2 trim2 0 PULSE(0 {vddd} {settle+4*codetime+2n} {edge} {edge} {4*codetime-edge} {8*codetime})
Vtrim3 trim3 0 PULSE(0 {vddd} {settle+8*codetime+2n} {edge} {edge} {8*codetime-edge} {16*codetime})
Vtrim4 trim4 0 PULSE(0 {vddd} {settle+16*codetime+2n} {edge} {edge} {16*codetime-edge} {32*codetime})

Xdut vdda vddd 0 inp inn outp outn clk rst_n ready trim4 trim3 trim2 trim1 trim0 iref shelgain

* ADC sampling capacitors
Cloadp outp 0 1p
Cloadn outn 0 1p

* Start the charge on the cmfb capacitors at its settled level. The 1 MH tie is
* a short in the operating point and carries under 1 pA in the transient.
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(xdut.vcmb) - v(xdut.vocm)
Ltiectl tiectl xdut.vctl 1Meg

.control
save v(outp) v(outn) v(sourcep) v(sourcen)
tran 0.5n 6.8u

* Gain of each code from the last cycle at each input level
let gain = vector(32)
let code = 0
while code < 32
  let start = 400e-9 + code*200e-9
  let thigh = start + 100e-9 - 1e-9
  let tlow = start + 200e-9 - 1e-9
  let highp = 9.99e9
  let lowp = 9.99e9
  meas tran highp find v(outp) at=$&thigh
  meas tran highn find v(outn) at=$&thigh
  meas tran lowp find v(outp) at=$&tlow
  meas tran lown find v(outn) at=$&tlow
  meas tran inhighp find v(sourcep) at=$&thigh
  meas tran inhighn find v(sourcen) at=$&thigh
  meas tran inlowp find v(sourcep) at=$&tlow
  meas tran inlown find v(sourcen) at=$&tlow
  let outhigh = highp - highn
  let outlow = lowp - lown
  let inhigh = inhighp - inhighn
  let inlow = inlowp - inlown
  if abs(outhigh) > 10 or abs(outlow) > 10
    echo reading of code $&code is missing, no figure printed
    quit 1
  end
  let gain[code] = (outhigh - outlow)/(inhigh - inlow)
  let code = code + 1
end

* Largest step between adjacent codes, and the direction of each step
let largest = 0
let rising = 0
let code = 0
while code < 31
  let step = 100*(gain[code] - gain[code+1])/2
  if step < 0
    let rising = rising + 1
  end
  if abs(step) > largest
    let largest = abs(step)
  end
  let code = code + 1
end
let gainlow = gain[0]
let gainmid = gain[16]
let gainhigh = gain[31]
echo gain at 00000 $&gainlow, at 10000 $&gainmid, at 11111 $&gainhigh
echo steps where the gain rises with the code: $&rising
echo step_max_pct = $&largest
.endc

.end
