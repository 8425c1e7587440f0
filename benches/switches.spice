shelgain switch on-resistance bench

* Set the rails and gate levels
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vhigh high 0 {vddd}

* Sweep from 0 to 1, mapped onto each range below
Vsweep sweep 0 0

* Hold p1 and p1e on for S1, S3 and S4
Xphase1 inp1 inn1 plp1 pln1 sump1 sumn1 outp1 outn1 vicm1 high 0 high 0 0 high vdda 0 network
Binp1 inp1 0 V = 0.415 + 0.25*V(sweep)
Binn1 inn1 0 V = 0.415 + 0.25*V(sweep)
Vs1p plp1 inp1 10m
Vs1n pln1 inn1 10m
Vicm1 vicm1 0 0.30
Vs3p sump1 vicm1 10m
Vs3n sumn1 vicm1 10m
Boutp1 outp1 0 V = 0.54 + 0.12*V(sweep)
Vs4 outn1 outp1 10m

* Hold p2 on for S2
* S1, S3 and S4 see the same net on both sides here, so only S2 carries current.
Xphase2 plp2 pln2 plp2 pln2 vicm2 vicm2 out2 out2 vicm2 0 high 0 high 0 high vdda 0 network
Bplp2 plp2 0 V = 0.54 + 0.12*V(sweep)
Vs2 pln2 plp2 10m
Vicm2 vicm2 0 0.30
Vout2 out2 0 0.54

* Set code 11111 for the own switches and X reset
* The plate nodes are inside trim, so they are forced by their hierarchical names.
Xtrimhigh vicm3 x3 own3 opp3 vicm3 high 0 high high high high high vdda vddd 0 trim
Bown3 own3 0 V = 0.29 + 0.62*V(sweep)
Vopp3 opp3 0 0.60
Vicm3 vicm3 0 0.30
Vxhigh x3 vicm3 10m
Vbit4high xtrimhigh.plate4 own3 10m
Vbit3high xtrimhigh.plate3 own3 10m
Vbit2high xtrimhigh.plate2 own3 10m
Vbit1high xtrimhigh.plate1 own3 10m
Vbit0high xtrimhigh.plate0 own3 10m

* Set code 00000 for the opp switches and X reset
Xtrimlow vicm4 x4 own4 opp4 vicm4 high 0 0 0 0 0 0 vdda vddd 0 trim
Bopp4 opp4 0 V = 0.29 + 0.62*V(sweep)
Vown4 own4 0 0.60
Vicm4 vicm4 0 0.30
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

* Hold p1 on for the cmfb refresh switches, the cmfb alone and unbiased
* signoff renames nets two levels down, so the cmfb is placed on its own here.
Xcmfbone 0 0 0 0 vocmone vcmbone vdda high 0 0 high vdda 0 cmfb
Bvocmone vocmone 0 V = 0.54 + 0.12*V(sweep)
Bvcmbone vcmbone 0 V = 0.30 + 0.25*V(sweep)
Vrefreshap xcmfbone.ap vocmone 10m
Vrefreshan xcmfbone.an vocmone 10m
Vrefreshbp xcmfbone.bp vcmbone 10m
Vrefreshbn xcmfbone.bn vcmbone 10m

* Hold p2 on for the cmfb switches to the outputs and the control node
Xcmfbtwo sensetwo sensetwo vctltwo 0 0 0 vdda 0 high high 0 vdda 0 cmfb
Bsensetwo sensetwo 0 V = 0.29 + 0.62*V(sweep)
Bvctltwo vctltwo 0 V = 0.30 + 0.25*V(sweep)
Vsenseap xcmfbtwo.ap sensetwo 10m
Vsensean xcmfbtwo.an sensetwo 10m
Vsensebp xcmfbtwo.bp vctltwo 10m
Vsensebn xcmfbtwo.bn vctltwo 10m

.control
set num_threads=1
set noaskquit

* Sweep every switch at once
echo "switches: sweeping every switch"
dc vsweep 0 1 0.005
let supply_analog = v(vdda)[0]
let supply_digital = v(vddd)[0]
echo "switches: vdda $&supply_analog V, vddd $&supply_digital V"
let step = 0.01

* Check S1 over 0.415 to 0.665 V
echo "switches: S1"
let worst = 0
foreach source vs1p vs1n
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let s1_ron_ohm = worst
let s1_budget_ohm = 500
print s1_ron_ohm s1_budget_ohm
if s1_ron_ohm <= s1_budget_ohm
  echo "switches: S1 pass"
else
  echo "switches: S1 FAIL"
end

* Check S2 over 0.54 to 0.66 V
echo "switches: S2"
let worst = 0
foreach source vs2
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let s2_ron_ohm = worst
let s2_budget_ohm = 1000
print s2_ron_ohm s2_budget_ohm
if s2_ron_ohm <= s2_budget_ohm
  echo "switches: S2 pass"
else
  echo "switches: S2 FAIL"
end

* Check S3 at 0.30 V
echo "switches: S3"
let worst = 0
foreach source vs3p vs3n
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let s3_ron_ohm = worst
let s3_budget_ohm = 200
print s3_ron_ohm s3_budget_ohm
if s3_ron_ohm <= s3_budget_ohm
  echo "switches: S3 pass"
else
  echo "switches: S3 FAIL"
end

* Check S4 over 0.54 to 0.66 V
echo "switches: S4"
let worst = 0
foreach source vs4
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let s4_ron_ohm = worst
let s4_budget_ohm = 400
print s4_ron_ohm s4_budget_ohm
if s4_ron_ohm <= s4_budget_ohm
  echo "switches: S4 pass"
else
  echo "switches: S4 FAIL"
end

* Check the X reset at 0.30 V
echo "switches: X reset"
let worst = 0
foreach source vxhigh vxlow
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let xreset_ron_ohm = worst
let xreset_budget_ohm = 5000
print xreset_ron_ohm xreset_budget_ohm
if xreset_ron_ohm <= xreset_budget_ohm
  echo "switches: X reset pass"
else
  echo "switches: X reset FAIL"
end

* Check the trim bit switches over 0.29 to 0.91 V
* No stage budget names a limit for these. 10 kOhm keeps bit 4 (64 fF) at a
* 0.64 ns time constant, well under that of the closed loop.
echo "switches: trim bit switches"
let worst = 0
foreach source vbit4high vbit3high vbit2high vbit1high vbit0high vbit4low vbit3low vbit2low vbit1low vbit0low
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let trimsw_ron_ohm = worst
let trimsw_budget_ohm = 10000
print trimsw_ron_ohm trimsw_budget_ohm
if trimsw_ron_ohm <= trimsw_budget_ohm
  echo "switches: trim bit switches pass"
else
  echo "switches: trim bit switches FAIL"
end
* Check the first-stage short over 0.40 to 0.70 V
echo "switches: first-stage short"
let worst = 0
foreach source vshort
  let current = -i($source)
  let ron = 1e12
  if vecmin(current) > 1e-15
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
  end
end
let short_ron_ohm = worst
let short_budget_ohm = 400
print short_ron_ohm short_budget_ohm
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
    let ron = vecmax(step/current)
  end
  if ron > worst
    let worst = ron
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
