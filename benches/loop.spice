shelgain loop bench

* Clocks frozen in phase 2. Both loops are broken at the OTA outputs, where
* every feedback path passes, and measured by Tian's double injection: the
* differential loop with opposite injections, the common-mode loop with equal.

.param kfb=0.29

* Supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref iref 0 10u

* Phase lines held in the amplifying phase
Vp1 p1 0 0
Vp1b p1b 0 {vddd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vddd}
Vp2 p2 0 {vddd}
Vp2b p2b 0 0

* Mid-scale code
Vtrim4 trim4 0 {vddd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* Source impedance, open in phase 2
Vcm cm 0 {vdd/2}
Rsourcep cm inp 200
Rsourcen cm inn 200

* The stage, wired from its leaves to reach the break points
Xbias iref vbpc vbnc vbn vicm vocm vcmb vdda 0 bias
Xota sump sumn otap otan outp outn p1 p1b p2 p2b vocm vcmb vctl iref vbpc vbnc vbn vdda 0 ota
Xnetwork inp inn plp pln sump sumn outp outn vicm p1 p1b p1e p1eb p2 p2b vdda 0 network
Xtrimp sump xp outp outn vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd 0 trim
Xtrimn sumn xn outn outp vicm p1 p1b trim4 trim3 trim2 trim1 trim0 vdda vddd 0 trim
Cloadp outp 0 1p
Cloadn outn 0 1p

* Break points
Vbreakp outp otap DC 0 AC 0
Vbreakn outn otan DC 0 AC 0
Ibreakp 0 outp DC 0 AC 0
Ibreakn 0 outn DC 0 AC 0

* Ties to the levels that the stored charge sets. A 1 MH inductor is a short at
* DC, so gate and junction leakage cannot move the operating point as it does
* across a 1 GOhm resistor (tens of mV), and it is over 6 GOhm from 1 kHz up.
* The summing nodes follow the differential output only, so the DC solution
* cannot settle where the outputs lift the summing nodes into the tail.
Bsump tiesump 0 V = v(vicm) + kfb*(v(outp) - v(outn))/2
Bsumn tiesumn 0 V = v(vicm) - kfb*(v(outp) - v(outn))/2
Ltiesump tiesump sump 1Meg
Ltiesumn tiesumn sumn 1Meg
Ltieplp cm plp 1Meg
Ltiepln cm pln 1Meg
Ltiexp vicm xp 1Meg
Ltiexn vicm xn 1Meg
* Two more replicas of the vcmb loop, each broken between its amplifier and
* its control gate. Each amplifier drives the vcmb pin of an unbiased OTA copy,
* so it carries the cmfb switches and wiring that vcmb carries: refresh
* capacitors off in phase 2, and on through their switches in phase 1. The
* copies take their bias lines through followers, so they load none of the
* lines that the loops above run through.
Vhigh high 0 {vddd}
Bvbpcopy vbpcopy 0 V = v(iref)
Bvicmcopy vicmcopy 0 V = v(vicm)
Bvbpccopy vbpccopy 0 V = v(vbpc)
Bvbnccopy vbnccopy 0 V = v(vbnc)
Bvbncopy vbncopy 0 V = v(vbn)
Bvocmcopy vocmcopy 0 V = v(vocm)
Xreptwo vbpcopy vicmcopy vbpccopy vbnccopy vbncopy vocmcopy reptwoamp reptwogate vdda 0 cmrep
Vbreaktwo reptwoamp reptwogate DC 0 AC 0
Ibreaktwo 0 reptwogate DC 0 AC 0
Xloadtwo 0 0 vocmcopy vocmcopy vocmcopy vocmcopy 0 high high 0 vocmcopy reptwoamp loadtwoctl vdda vdda 0 0 vdda 0 ota
Ltieloadtwo tiectl loadtwoctl 1Meg

Xrepone vbpcopy vicmcopy vbpccopy vbnccopy vbncopy vocmcopy reponeamp reponegate vdda 0 cmrep
Vbreakone reponeamp reponegate DC 0 AC 0
Ibreakone 0 reponegate DC 0 AC 0
Xloadone 0 0 vocmcopy vocmcopy vocmcopy vocmcopy high 0 0 high vocmcopy reponeamp loadonectl vdda vdda 0 0 vdda 0 ota
Ltieloadone tiectl loadonectl 1Meg

Bctl tiectl 0 V = (v(outp) + v(outn))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg

* Start the search away from the latched state with the outputs at a rail
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(otap)={vdd/2} v(otan)={vdd/2}
.nodeset v(sump)={vdd*0.4} v(sumn)={vdd*0.4} v(vctl)={vdd*0.35} v(vicm)={vdd*0.4}
.nodeset v(xota.o1p)={vdd*0.45} v(xota.o1n)={vdd*0.45} v(xota.tail)={vdd-0.2} v(xota.vq)={vdd*0.27}

.control
op

* Check the operating point before any figure
let outerror = max(abs(v(outp) - v(vocm)), abs(v(outn) - v(vocm)))
let sumerror = max(abs(v(sump) - v(vicm)), abs(v(sumn) - v(vicm)))
let outerrormv = 1e3*outerror
let sumerrormv = 1e3*sumerror
let outcmmv = 1e3*((v(outp) + v(outn))/2 - v(vocm))
echo operating point: outputs $&outerrormv mV from vocm, summing nodes $&sumerrormv mV from vicm, output common mode $&outcmmv mV
* The common-mode offset is a property of the bias and the replica, so it is
* printed whenever the outputs are within 25 mV of vocm and the OTA is
* clearly not railed. The stack margins are the OTA bench's.
if outerror <= 25e-3 and sumerror <= 25e-3
  echo cm_offset_mv = $&outcmmv
end
if outerror > 5e-3 or sumerror > 5e-3
  echo operating point off by more than 5 mV, no loop figure printed
else

  * Differential loop, voltage then current injection
  alter @vbreakp[acmag] = 0.5
  alter @vbreakn[acmag] = 0.5
  alter @vbreakn[acphase] = 180
  ac dec 20 1k 10G
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  alter @ibreakp[acmag] = 0.5
  alter @ibreakn[acmag] = 0.5
  alter @ibreakn[acphase] = 180
  ac dec 20 1k 10G
  alter @ibreakp[acmag] = 0
  alter @ibreakn[acmag] = 0

  * Common-mode loop, voltage then current injection
  alter @vbreakp[acmag] = 0.5
  alter @vbreakn[acmag] = 0.5
  alter @vbreakn[acphase] = 0
  ac dec 20 1k 10G
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  alter @ibreakp[acmag] = 0.5
  alter @ibreakn[acmag] = 0.5
  alter @ibreakn[acphase] = 0
  ac dec 20 1k 10G

  * Replica loops, voltage then current injection, phase-2 load first
  alter @ibreakp[acmag] = 0
  alter @ibreakn[acmag] = 0
  alter @vbreaktwo[acmag] = 1
  ac dec 20 1k 10G
  alter @vbreaktwo[acmag] = 0
  alter @ibreaktwo[acmag] = 1
  ac dec 20 1k 10G
  alter @ibreaktwo[acmag] = 0
  alter @vbreakone[acmag] = 1
  ac dec 20 1k 10G
  alter @vbreakone[acmag] = 0
  alter @ibreakone[acmag] = 1
  ac dec 20 1k 10G

  * Combine the injections into each return ratio
  setplot ac1
  let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
  setplot ac2
  let ia = -i(vbreakp) + i(vbreakn)
  let ti = -ia/(ia + 1)
  let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  setplot ac3
  let tvc = -(v(otap) + v(otan))/(v(outp) + v(outn))
  setplot ac4
  let iac = -i(vbreakp) - i(vbreakn)
  let tic = -iac/(iac + 1)
  let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)

  * Low-frequency sign, then the margin at crossover
  let dmsign = real(ac2.tdm[0])/abs(real(ac2.tdm[0]))
  let cmsign = real(tcm[0])/abs(real(tcm[0]))
  let dmdc = db(ac2.tdm[0])
  let cmdc = db(tcm[0])
  echo differential loop gain at 1 kHz $&dmdc dB, sign $&dmsign
  echo common-mode loop gain at 1 kHz $&cmdc dB, sign $&cmsign
  echo dm_loop_sign = $&dmsign
  echo cm_loop_sign = $&cmsign
  if dmsign < 0 or cmsign < 0
    echo a loop has the wrong sign, no margin printed
    quit 1
  end
  let dmdb = db(ac2.tdm)
  let dmphase = 180/pi*cph(ac2.tdm)
  meas ac dmcross when dmdb=0 fall=1
  meas ac dmphasecross find dmphase when dmdb=0 fall=1
  let cmdb = db(tcm)
  let cmphase = 180/pi*cph(tcm)
  meas ac cmcross when cmdb=0 fall=1
  meas ac cmphasecross find cmphase when cmdb=0 fall=1
  * cph unwraps the phase from 1 kHz. Where a positive path gives the
  * common-mode loop a pole in the right half plane (output common mode to
  * the summing nodes through C_F, then the tail), the unwrapped phase can
  * pass 360 degrees before crossover, so each margin is the distance from
  * -180 degrees taken modulo 360.
  let pmdm = 180 + dmphasecross
  let pmcm = 180 + cmphasecross
  if pmdm > 180
    let pmdm = pmdm - 360
  end
  if pmcm > 180
    let pmcm = pmcm - 360
  end
  let dmcrossmhz = dmcross/1e6
  let cmcrossmhz = cmcross/1e6
  echo differential crossover $&dmcrossmhz MHz, common-mode crossover $&cmcrossmhz MHz
  echo phase_margin_deg = $&pmdm
  echo cm_phase_margin_deg = $&pmcm

  * Replica loops without wrapping, so a phase past -180 degrees prints as
  * a negative margin
  setplot ac5
  let tvr = -v(reptwoamp)/v(reptwogate)
  setplot ac6
  let irep = i(vbreaktwo)
  let tir = -irep/(irep + 1)
  let trep = (ac5.tvr*tir - 1)/(ac5.tvr + tir + 2)
  let repsign = real(trep[0])/abs(real(trep[0]))
  let repdb = db(trep)
  let repphase = 180/pi*cph(trep)
  meas ac repcross when repdb=0 fall=1
  meas ac repphasecross find repphase when repdb=0 fall=1
  let pmrep = 180 + repphasecross
  let repcrossmhz = repcross/1e6
  echo replica loop, vcmb as in phase 2: crossover $&repcrossmhz MHz, sign $&repsign
  set repsign = "$&repsign"
  set repmargin = "$&pmrep"

  setplot ac7
  let tvr = -v(reponeamp)/v(reponegate)
  setplot ac8
  let irep = i(vbreakone)
  let tir = -irep/(irep + 1)
  let trep = (ac7.tvr*tir - 1)/(ac7.tvr + tir + 2)
  let refsign = real(trep[0])/abs(real(trep[0]))
  let refdb = db(trep)
  let refphase = 180/pi*cph(trep)
  meas ac refcross when refdb=0 fall=1
  meas ac refphasecross find refphase when refdb=0 fall=1
  let pmref = 180 + refphasecross
  let refcrossmhz = refcross/1e6
  echo replica loop, vcmb as in phase 1: crossover $&refcrossmhz MHz, sign $&refsign

  let repsign = $repsign
  if repsign < 0 or refsign < 0
    echo a replica loop has the wrong sign, no replica margin printed
  else
    echo replica_phase_margin_deg = $repmargin
    echo replica_refresh_margin_deg = $&pmref
  end
end
.endc

.end
