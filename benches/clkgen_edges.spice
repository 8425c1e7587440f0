* clkgen edge timing

.param duty=0.5
.param period=50n
.param edge=0.2n
.option method=gear reltol=1e-4

* Ramp the supply from 0 V, because the operating point at ss and -40 C does not converge with reltol=1e-4.
Vddd vddd 0 PWL(0 0 1n {vddd})
Vclk clk_source 0 PULSE(0 {vddd} 0 {edge} {edge} {duty*period-edge} {period})
Rclk clk_source clk 100

* hold run low, then release it in the middle of a low clock
Vrun run_source 0 PWL(0 0 137.4n 0 137.6n {vddd})
Rrun run_source run 100

Xdut clk run p1 p1b p1e p1eb p2 p2b vddd 0 clkgen

* switch gate loads
* p1e and p1eb carry S3 (48u and 160u a side). Their gate charge over a full
* swing at tt, with vicm at 0.6 and 0.86 V, gives at most 0.23 pF and 1.02 pF.
Cp1 p1 0 0.81p
Cp1b p1b 0 1.86p
Cp1e p1e 0 0.2p
Cp1eb p1eb 0 0.73p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.65p

.save v(clk) v(run) v(vddd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) i(Vddd)

.control
set num_threads=1
tran 5p 410n 0 20p

let supply = v(vddd)[length(time)-1]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let failed = 0
echo "clkgen edges: supply $&supply V"

* Set every measured name to a sentinel first, because a failed meas keeps the old value.
let sentinel = -1
foreach name t_run p1_fall p1b_rise p1e_fall p1eb_rise p2_rise p2b_fall p2_fall p2b_rise p1_rise p1b_fall p1e_rise p1eb_fall hold_p1 hold_p1b hold_p1e hold_p1eb hold_p2 hold_p2b i_vddd
  let $name = sentinel
end
foreach name p1 p1b p1e p1eb p2 p2b
  let rise_$name = sentinel
  let fall_$name = sentinel
end

* check the held phase 1 while run is low, after the supply ramp
echo "clkgen edges: phase 1 hold while run is low"
meas tran hold_p1 min v(p1) from=10n to=137n
meas tran hold_p1e min v(p1e) from=10n to=137n
meas tran hold_p2b min v(p2b) from=10n to=137n
meas tran hold_p1b max v(p1b) from=10n to=137n
meas tran hold_p1eb max v(p1eb) from=10n to=137n
meas tran hold_p2 max v(p2) from=10n to=137n

* take the crossings of one settled cycle, clk falling near 325 ns and rising at 350 ns
echo "clkgen edges: crossings at half supply"
meas tran t_run when v(run)=$&half rise=1
meas tran p1e_fall when v(p1e)=$&half fall=1 td=310n
meas tran p1eb_rise when v(p1eb)=$&half rise=1 td=310n
meas tran p1_fall when v(p1)=$&half fall=1 td=310n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=310n
meas tran p2_rise when v(p2)=$&half rise=1 td=310n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=310n
meas tran p2_fall when v(p2)=$&half fall=1 td=340n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=340n
meas tran p1_rise when v(p1)=$&half rise=1 td=340n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=340n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=340n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=340n

* measure 10-90% edges in the same cycle
echo "clkgen edges: 10-90% edges"
foreach name p1 p1b p1e p1eb p2 p2b
  meas tran rise_$name trig v($name) val=$&low rise=1 td=310n targ v($name) val=$&high rise=1 td=310n
  meas tran fall_$name trig v($name) val=$&high fall=1 td=310n targ v($name) val=$&low fall=1 td=310n
end

* average supply current over four whole cycles
meas tran i_vddd avg i(Vddd) from=200n to=400n

* refuse a missing reading
foreach name t_run p1_fall p1b_rise p1e_fall p1eb_rise p2_rise p2b_fall p2_fall p2b_rise p1_rise p1b_fall p1e_rise p1eb_fall hold_p1 hold_p1e hold_p2b rise_p1 fall_p1 rise_p1b fall_p1b rise_p1e fall_p1e rise_p1eb fall_p1eb rise_p2 fall_p2 rise_p2b fall_p2b
  if $name < 0
    echo "clkgen edges: FAIL, no reading for $name"
    let failed = failed + 1
  end
end
if i_vddd = sentinel
  echo "clkgen edges: FAIL, no reading for i_vddd"
  let failed = failed + 1
end
if hold_p1b = sentinel or hold_p1eb = sentinel or hold_p2 = sentinel
  echo "clkgen edges: FAIL, no reading of a held-low gate"
  let failed = failed + 1
end

* count phase pulses shorter than 10 ns after run rises
echo "clkgen edges: pulses after run rises"
let runt_count = 0
let pulses = 0
let points = length(time)
let after = time gt t_run
foreach name p1 p1e p2
  let level = v($name) gt half
  let step = level[1,points-1] - level[0,points-2]
  let rises = mean((step gt 0.5) * after[1,points-1]) * (points - 1)
  let falls = mean((step lt -0.5) * after[1,points-1]) * (points - 1)
  let start_level = sentinel
  meas tran start_level find v($name) at=$&t_run
  if start_level = sentinel
    echo "clkgen edges: FAIL, no level of $name at run"
    let failed = failed + 1
  end
  let starts_high = start_level gt half

  * high pulses, each rise with the fall that follows it
  let k = 1
  while k <= rises
    let fall_index = k + starts_high
    if fall_index <= falls
      let pulse_rise = sentinel
      let pulse_fall = sentinel
      meas tran pulse_rise when v($name)=$&half rise=$&k td=$&t_run
      meas tran pulse_fall when v($name)=$&half fall=$&fall_index td=$&t_run
      if pulse_rise = sentinel or pulse_fall = sentinel
        echo "clkgen edges: FAIL, high pulse $&k of $name not found"
        let failed = failed + 1
      else
        let pulses = pulses + 1
        if pulse_fall - pulse_rise < 10n
          echo "clkgen edges: runt high pulse on $name at $&pulse_rise s"
          let runt_count = runt_count + 1
        end
      end
    end
    let k = k + 1
  end

  * low pulses, each fall with the rise that follows it
  let k = 1
  while k <= falls
    let rise_index = k + 1 - starts_high
    if rise_index <= rises
      let pulse_rise = sentinel
      let pulse_fall = sentinel
      meas tran pulse_fall when v($name)=$&half fall=$&k td=$&t_run
      meas tran pulse_rise when v($name)=$&half rise=$&rise_index td=$&t_run
      if pulse_rise = sentinel or pulse_fall = sentinel
        echo "clkgen edges: FAIL, low pulse $&k of $name not found"
        let failed = failed + 1
      else
        let pulses = pulses + 1
        if pulse_rise - pulse_fall < 10n
          echo "clkgen edges: runt low pulse on $name at $&pulse_fall s"
          let runt_count = runt_count + 1
        end
      end
    end
    let k = k + 1
  end
end
echo "clkgen edges: $&pulses pulses checked after run rises"
if pulses < 20
  echo "clkgen edges: FAIL, only $&pulses pulses after run rises"
  let failed = failed + 1
end

* count hold failures
let hold_high = min(min(hold_p1, hold_p1e), hold_p2b)
let hold_low = max(max(hold_p1b, hold_p1eb), hold_p2)
let hold_failures = 0
if hold_high < high
  echo "clkgen edges: a gate held high drops to $&hold_high V"
  let hold_failures = hold_failures + 1
end
if hold_low > low
  echo "clkgen edges: a gate held low reaches $&hold_low V"
  let hold_failures = hold_failures + 1
end

* derive the figures in ns
let p1e_lead_ns = (p1_fall - p1e_fall) * 1e9
let nonoverlap_12_ns = (p2_rise - p1_fall) * 1e9
let nonoverlap_21_ns = (min(p1_rise, p1e_rise) - p2_fall) * 1e9
let p2_width_ns = (p2_fall - p2_rise) * 1e9
let p1_edge = max(max(rise_p1, fall_p1), max(rise_p1b, fall_p1b))
let p1_edge = max(p1_edge, max(max(rise_p1e, fall_p1e), max(rise_p1eb, fall_p1eb)))
let p1_edge_ns = p1_edge * 1e9
let p2_edge_ns = max(max(rise_p2, fall_p2), max(rise_p2b, fall_p2b)) * 1e9
let skew_p1 = max(abs(p1_fall - p1b_rise), abs(p1_rise - p1b_fall))
let skew_p1e = max(abs(p1e_fall - p1eb_rise), abs(p1e_rise - p1eb_fall))
let skew_p2 = max(abs(p2_rise - p2b_fall), abs(p2_fall - p2b_rise))
let skew_ns = max(max(skew_p1, skew_p1e), skew_p2) * 1e9
let vddd_ua = -i_vddd * 1e6

* Use an undefined vector on a failed reading, so the run ends in error and prints no figure.
if failed > 0
  echo "clkgen edges: FAIL, $&failed readings missing"
  let stop = clkgen_edges_reading_missing
else
  echo "p1e_lead_ns = $&p1e_lead_ns"
  echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
  echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
  echo "p1_edge_ns = $&p1_edge_ns"
  echo "p2_edge_ns = $&p2_edge_ns"
  echo "skew_ns = $&skew_ns"
  echo "p2_width_ns = $&p2_width_ns"
  echo "runt_count = $&runt_count"
  echo "hold_failures = $&hold_failures"
  echo "vddd_ua = $&vddd_ua"
end
.endc

.end
