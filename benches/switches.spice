shelgain switch on-resistance bench

.include $ROOT/spice/shelgain.spice

* Set the rails and gate levels
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhigh high 0 {vddd}
Iref iref 0 10u

* Sweep from 0 to 1, mapped onto each range below
Vsweep sweep 0 0

* Hold the core in phase 1 for its bias levels
* vicm, vocm and vcmb are read from the core at the run's corner and supplies,
* so every switch is swept about the levels that it sees in the stage.
Vcm cm 0 {vdd/2}
Rsourcep cm inpcore 200
Rsourcen cm inncore 200
Xcore vdda vddd 0 inpcore inncore outpcore outncore high 0 0 0 0 iref
+ high 0 high 0 0 high sumpcore sumncore plpcore plncore xpcore xncore vctl vicm vocm vcmb shelgain_core
Cloadp outpcore 0 1p
Cloadn outncore 0 1p
* The cmfb control node holds its level by charge alone in phase 1. The 1 MH tie
* sets it to the level that the refresh leaves and is a short at DC.
Bctl tiectl 0 V = (v(outpcore) + v(outncore))/2 + v(vcmb) - v(vocm)
Ltiectl tiectl vctl 1Meg

* Hold p1 and p1e on for S1, S3 and S4
* S1 spans the input, vdda/2 within 0.125 V. S3 spans vicm within 30 mV for its
* charge shift and mismatch. S4 spans vocm to 0.12 V above it.
Xphase1 inp1 inn1 plp1 pln1 sump1 sumn1 outp1 outn1 vicm1 high 0 high 0 0 high vdda 0 network
Binp1 inp1 0 V = v(vdda)/2 - 0.125 + 0.25*V(sweep)
Binn1 inn1 0 V = v(vdda)/2 - 0.125 + 0.25*V(sweep)
Vs1p plp1 inp1 10m
Vs1n pln1 inn1 10m
Bvicm1 vicm1 0 V = v(vicm) - 0.03 + 0.06*V(sweep)
Vs3p sump1 vicm1 10m
Vs3n sumn1 vicm1 10m
Boutp1 outp1 0 V = v(vocm) + 0.12*V(sweep)
Vs4 outn1 outp1 10m

* Hold p2 on for S2, plates from vdda/2 to 0.12 V above it
* S1, S3 and S4 see the same net on both sides here, so only S2 carries current.
Xphase2 plp2 pln2 plp2 pln2 vicm2 vicm2 out2 out2 vicm2 0 high 0 high high 0 vdda 0 network
Bplp2 plp2 0 V = v(vdda)/2 + 0.12*V(sweep)
Vs2 pln2 plp2 10m
Bvicm2 vicm2 0 V = v(vicm)
Bout2 out2 0 V = v(vocm)

* Set code 11111 for the own switches and X reset
* The plates follow an output over vocm - 0.25 V to vocm + 0.37 V. The plate
* nodes are inside trim, so they are forced by their hierarchical names.
Xtrimhigh vicm3 x3 own3 opp3 vicm3 high 0 high high high high high vdda vddd 0 trim
Bown3 own3 0 V = v(vocm) - 0.25 + 0.62*V(sweep)
Bopp3 opp3 0 V = v(vocm)
Bvicm3 vicm3 0 V = v(vicm) - 0.03 + 0.06*V(sweep)
Vxhigh x3 vicm3 10m
Vbit4high xtrimhigh.plate4 own3 10m
Vbit3high xtrimhigh.plate3 own3 10m
Vbit2high xtrimhigh.plate2 own3 10m
Vbit1high xtrimhigh.plate1 own3 10m
Vbit0high xtrimhigh.plate0 own3 10m

* Set code 00000 for the opp switches and X reset
Xtrimlow vicm4 x4 own4 opp4 vicm4 high 0 0 0 0 0 0 vdda vddd 0 trim
Bopp4 opp4 0 V = v(vocm) - 0.25 + 0.62*V(sweep)
Bown4 own4 0 V = v(vocm)
Bvicm4 vicm4 0 V = v(vicm) - 0.03 + 0.06*V(sweep)
Vxlow x4 vicm4 10m
Vbit4low xtrimlow.plate4 opp4 10m
Vbit3low xtrimlow.plate3 opp4 10m
Vbit2low xtrimlow.plate2 opp4 10m
Vbit1low xtrimlow.plate1 opp4 10m
Vbit0low xtrimlow.plate0 opp4 10m

* Hold p1 on for the first-stage short
* Every bias line sits at its off level, so only the switch under test conducts.
Xotaone 0 0 0 0 0 0 high 0 0 high 0 0 0 vdda vdda 0 0 vdda 0 ota
Bfirst xotaone.o1n 0 V = 0.40 + 0.30*V(sweep)
Vshort xotaone.o1p xotaone.o1n 10m

* Hold p1 on for the cmfb refresh switches, in an unbiased OTA
* Every run simulates the extracted OTA, whose cmfb nets are flat (xcm_ap).
Xotacmone 0 0 0 0 0 0 high 0 0 high vocmone vcmbone 0 vdda vdda 0 0 vdda 0 ota
Bvocmone vocmone 0 V = v(vocm) + 0.12*V(sweep)
Bvcmbone vcmbone 0 V = v(vcmb) - 0.05 + 0.10*V(sweep)
Vrefreshap xotacmone.xcm_ap vocmone 10m
Vrefreshan xotacmone.xcm_an vocmone 10m
Vrefreshbp xotacmone.xcm_bp vcmbone 10m
Vrefreshbn xotacmone.xcm_bn vcmbone 10m

* Hold p2 on for the cmfb switches to the outputs and the control node
Xotacmtwo 0 0 0 0 sensetwo sensetwo 0 high high 0 0 0 vctltwo vdda vdda 0 0 vdda 0 ota
Bsensetwo sensetwo 0 V = v(vocm) - 0.25 + 0.62*V(sweep)
Bvctltwo vctltwo 0 V = v(vcmb) - 0.05 + 0.10*V(sweep)
Vsenseap xotacmtwo.xcm_ap sensetwo 10m
Vsensean xotacmtwo.xcm_an sensetwo 10m
Vsensebp xotacmtwo.xcm_bp vctltwo 10m
Vsensebn xotacmtwo.xcm_bn vctltwo 10m

.control
set num_threads=1
set noaskquit
let failed = 0

* Sweep every switch at once
echo "switches: sweeping every switch"
dc vsweep 0 1 0.005
let points = length(v(sweep))
if points < 201
  echo "switches: FAIL, the sweep stopped after $&points points"
  let failed = failed + 1
end
let supply_analog = v(vdda)[0]
let supply_digital = v(vddd)[0]
echo "switches: vdda $&supply_analog V, vddd $&supply_digital V"

* Check the core's levels before any figure
let vicm_v = v(vicm)[0]
let vocm_v = v(vocm)[0]
let vcmb_v = v(vcmb)[0]
let outcm_v = (v(outpcore)[0] + v(outncore)[0])/2
if vicm_v < 0.2 or vicm_v > supply_analog - 0.2 or vocm_v < 0.2 or vocm_v > supply_analog - 0.2
  echo "switches: FAIL, bias levels out of range"
  let failed = failed + 1
end

* Use an undefined vector on a failed check, so the run ends in error and prints no figure.
if failed > 0
  echo "switches: FAIL, $&failed checks failed before any reading"
  let stop = switches_reading_missing
end
print vicm_v vocm_v vcmb_v outcm_v
let step = 0.01

* Check S1 over the input range
echo "switches: S1"
let worst = 0
let at = 0
foreach source vs1p vs1n
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(inp1))
  end
end
let s1_ron_ohm = worst
let s1_at_v = at
let s1_budget_ohm = 500
print s1_ron_ohm s1_at_v s1_budget_ohm
if s1_ron_ohm <= s1_budget_ohm
  echo "switches: S1 pass"
else
  echo "switches: S1 FAIL"
end

* Check S2 over its plate range
echo "switches: S2"
let worst = 0
let at = 0
foreach source vs2
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(plp2))
  end
end
let s2_ron_ohm = worst
let s2_at_v = at
let s2_budget_ohm = 1000
print s2_ron_ohm s2_at_v s2_budget_ohm
if s2_ron_ohm <= s2_budget_ohm
  echo "switches: S2 pass"
else
  echo "switches: S2 FAIL"
end

* Check S3 about vicm
echo "switches: S3"
let worst = 0
let at = 0
foreach source vs3p vs3n
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(vicm1))
  end
end
let s3_ron_ohm = worst
let s3_at_v = at
let s3_budget_ohm = 200
print s3_ron_ohm s3_at_v s3_budget_ohm
if s3_ron_ohm <= s3_budget_ohm
  echo "switches: S3 pass"
else
  echo "switches: S3 FAIL"
end

* Check S4 from vocm up
echo "switches: S4"
let worst = 0
let at = 0
foreach source vs4
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(outp1))
  end
end
let s4_ron_ohm = worst
let s4_at_v = at
let s4_budget_ohm = 400
print s4_ron_ohm s4_at_v s4_budget_ohm
if s4_ron_ohm <= s4_budget_ohm
  echo "switches: S4 pass"
else
  echo "switches: S4 FAIL"
end

* Check the X reset about vicm
echo "switches: X reset"
let worst = 0
let at = 0
foreach source vxhigh vxlow
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(vicm3))
  end
end
let xreset_ron_ohm = worst
let xreset_at_v = at
let xreset_budget_ohm = 5000
print xreset_ron_ohm xreset_at_v xreset_budget_ohm
if xreset_ron_ohm <= xreset_budget_ohm
  echo "switches: X reset pass"
else
  echo "switches: X reset FAIL"
end

* Check the trim bit switches over the output range
* No stage budget names a limit for these. 10 kOhm keeps bit 4 (64 fF) at a
* 0.64 ns time constant, well under that of the closed loop.
echo "switches: trim bit switches"
let worst = 0
let at = 0
foreach source vbit4high vbit3high vbit2high vbit1high vbit0high vbit4low vbit3low vbit2low vbit1low vbit0low
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(own3))
  end
end
let trimsw_ron_ohm = worst
let trimsw_at_v = at
let trimsw_budget_ohm = 10000
print trimsw_ron_ohm trimsw_at_v trimsw_budget_ohm
if trimsw_ron_ohm <= trimsw_budget_ohm
  echo "switches: trim bit switches pass"
else
  echo "switches: trim bit switches FAIL"
end

* Check the first-stage short over 0.40 to 0.70 V
echo "switches: first-stage short"
let worst = 0
let at = 0
foreach source vshort
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
    let at = vecmax((ron ge worst) * v(xotaone.o1n))
  end
end
let short_ron_ohm = worst
let short_at_v = at
let short_budget_ohm = 400
print short_ron_ohm short_at_v short_budget_ohm
if short_ron_ohm <= short_budget_ohm
  echo "switches: first-stage short pass"
else
  echo "switches: first-stage short FAIL"
end

* Check the cmfb switches over their ranges
* No stage budget names a limit for these. 20 kOhm keeps a 50 fF refresh
* capacitor at a 1 ns time constant, a tenth of either phase.
echo "switches: cmfb switches"
let worst = 0
foreach source vrefreshap vrefreshan vrefreshbp vrefreshbn vsenseap vsensean vsensebp vsensebn
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = step/current
  end
  if vecmax(ron) > worst
    let worst = vecmax(ron)
  end
end
let cmfbsw_ron_ohm = worst
let cmfbsw_budget_ohm = 20000
print cmfbsw_ron_ohm cmfbsw_budget_ohm
if cmfbsw_ron_ohm <= cmfbsw_budget_ohm
  echo "switches: cmfb switches pass"
else
  echo "switches: cmfb switches FAIL"
end
.endc

.end
