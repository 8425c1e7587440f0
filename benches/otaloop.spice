shelgain OTA loop bench

* The OTA with its cmfb and bias in the amplifying-phase network, clocks
* frozen in phase 2, differential loop broken at the outputs by Tian's double
* injection as in the loop bench.

.param kfb=0.29

* The summing nodes sit above vicm at the end of phase 2. The step bench
* reads 12 to 28 mV at the four corners and at both supply crossings, so the
* ties hold them 30 mV above vicm.
.param sumshift=30m

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Phase lines held in the amplifying phase
Vp1 p1 0 0
Vp1b p1b 0 {vddd}
Vp2 p2 0 {vddd}
Vp2b p2b 0 0

Xbias iref vbpc vbnc vbn vicm vocm vcmb vdda 0 bias
Xota sump sumn otap otan outp outn p1 p1b p2 p2b vocm vcmb vctl iref vbpc vbnc vbn vdda 0 ota

* Sampling capacitors with their plates joined through S2
XCsp sump plp cap_cmim w=36.5e-6 l=36.5e-6 m=1
XCsn sumn pln cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRs2 plp pln 0 rppd w=1e-6 l=3.5e-6 m=1 b=0

* Feedback capacitors, ADC sampling capacitors
XCfp sump outp cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCfn sumn outn cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCloadp outp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCloadn outn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Trim arrays, S3 and S4 junctions and wiring
XCwsump sump 0 cparasitic C=100f
XCwsumn sumn 0 cparasitic C=100f
XCwoutp outp 0 cparasitic C=150f
XCwoutn outn 0 cparasitic C=150f

* Break points
Vbreakp outp otap DC 0 AC 0
Vbreakn outn otan DC 0 AC 0
Ibreakp 0 outp DC 0 AC 0
Ibreakn 0 outn DC 0 AC 0

* Ties to the levels that the stored charge sets, through 1 MH. The summing
* nodes follow the differential output only, so the DC solution cannot find
* the latched state in which the outputs lift the summing nodes into the tail.
Vshift shift 0 {sumshift}
Bsump tiesump 0 V = v(vicm) + v(shift) + kfb*(v(outp) - v(outn))/2
Bsumn tiesumn 0 V = v(vicm) + v(shift) - kfb*(v(outp) - v(outn))/2
Ltiesump tiesump sump 1Meg
Ltiesumn tiesumn sumn 1Meg
Vplate plate 0 {vdd/2}
Ltieplp plate plp 1Meg
Ltiepln plate pln 1Meg
Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(otap)={vdd/2} v(otan)={vdd/2}
.nodeset v(sump)={vdd*0.45} v(sumn)={vdd*0.45} v(vicm)={vdd*0.45}

.control
op

* Check the operating point before any figure
let outerror = max(abs(v(outp) - v(vocm)), abs(v(outn) - v(vocm)))
let sumerror = max(abs(v(sump) - v(vicm) - v(shift)), abs(v(sumn) - v(vicm) - v(shift)))
let outerrormv = 1e3*outerror
let sumerrormv = 1e3*sumerror
echo operating point: outputs $&outerrormv mV from vocm, summing nodes $&sumerrormv mV from their phase-2 level
if outerror > 5e-3 or sumerror > 5e-3
  echo operating point off by more than 5 mV, no figure printed
  quit 1
end

* Least Vds less saturation voltage over the first stage
let margin = v(vdda) - v(xota.tail) - abs(@n.xota.xmt.nsg13_lv_pmos[vdss])
let m1 = v(xota.tail) - v(xota.c1n) - abs(@n.xota.xm1.nsg13_lv_pmos[vdss])
let m2 = v(xota.tail) - v(xota.c1p) - abs(@n.xota.xm2.nsg13_lv_pmos[vdss])
let m3 = v(xota.c1n) - v(xota.o1n) - abs(@n.xota.xm3.nsg13_lv_pmos[vdss])
let m4 = v(xota.c1p) - v(xota.o1p) - abs(@n.xota.xm4.nsg13_lv_pmos[vdss])
let m5 = v(xota.o1n) - v(xota.n1n) - @n.xota.xm5.nsg13_lv_nmos[vdss]
let m6 = v(xota.o1p) - v(xota.n1p) - @n.xota.xm6.nsg13_lv_nmos[vdss]
let m7 = v(xota.n1n) - @n.xota.xm7.nsg13_lv_nmos[vdss]
let m8 = v(xota.n1p) - @n.xota.xm8.nsg13_lv_nmos[vdss]
let m7q = v(xota.n1n) - @n.xota.xm7q.nsg13_lv_nmos[vdss]
let m8q = v(xota.n1p) - @n.xota.xm8q.nsg13_lv_nmos[vdss]
echo margins: tail $&margin, input $&m1 $&m2, PMOS cascode $&m3 $&m4, NMOS cascode $&m5 $&m6, loads $&m7 $&m8, quarter loads $&m7q $&m8q
let stack = margin
foreach name m1 m2 m3 m4 m5 m6 m7 m8 m7q m8q
  if $name < stack
    let stack = $name
  end
end

* Differential loop, voltage then current injection
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
alter @vbreakn[acphase] = 180
ac dec 20 100 10G
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 0.5
alter @ibreakn[acmag] = 0.5
alter @ibreakn[acphase] = 180
ac dec 20 100 10G

* OTA gain at 100 Hz, far below its dominant pole
setplot ac1
let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
let gain = db((v(otap) - v(otan))/(v(sump) - v(sumn)))
let dcgain = gain[0]
setplot ac2
let ia = -i(vbreakp) + i(vbreakn)
let ti = -ia/(ia + 1)
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let dmsign = real(tdm[0])/abs(real(tdm[0]))
if dmsign < 0
  echo the differential loop has the wrong sign, no figure printed
  quit 1
end

* Margin at the first fall through 0 dB
let dmdb = db(tdm)
let dmphase = 180/pi*cph(tdm)
let npoints = length(dmdb)
let k = 1
let crossing = 0
while k < npoints
  if crossing = 0 and dmdb[k - 1] >= 0 and dmdb[k] < 0
    let crossing = k
  end
  let k = k + 1
end
if crossing = 0
  echo no crossover found, no figure printed
  quit 1
end
let share = dmdb[crossing - 1]/(dmdb[crossing - 1] - dmdb[crossing])
let pm = 180 + dmphase[crossing - 1] + share*(dmphase[crossing] - dmphase[crossing - 1])
let fc = frequency[crossing - 1] + share*(frequency[crossing] - frequency[crossing - 1])
let fcmhz = real(fc)/1e6
let dcgainv = ac1.dcgain
let stackv = op1.stack
echo loop crossover $&fcmhz MHz
echo phase_margin_deg = $&pm
echo dc_gain_db = $&dcgainv
echo stack_margin_v = $&stackv

* Closed-loop figures for the model: crossover, feedback factor at 1 MHz and input offset
echo crossover_mhz = $&fcmhz
setplot ac1
let mhzindex = 0
let m = 0
while m < length(frequency)
  if mhzindex = 0 and real(frequency[m]) >= 1e6
    let mhzindex = m
  end
  let m = m + 1
end
let fbratio = abs((v(sump) - v(sumn))/(v(outp) - v(outn)))
let fbfactor = fbratio[mhzindex]
let signedgain = real((v(otap) - v(otan))/(v(sump) - v(sumn)))
setplot op1
let offsetmv = 1e3*((v(sump) - v(sumn)) - (v(outp) - v(outn))/ac1.signedgain[0])
echo feedback_factor = $&ac1.fbfactor
echo input_offset_mv = $&offsetmv
.endc

.end
