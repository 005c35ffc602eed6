dogwood curvature block testbench
* ------------------------------------------------------------------------
* curvature.sp    oscillator frequency curvature against the electrode
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.csparam vdd={vdd}

* supplies and bias
* The electrode is driven as an offset on VREF. alter takes its value in six digits,
* which on the whole electrode voltage would round the offset to 1 or 10 uV.
VVDDA  vdda  0     {vdd}
VVDDD  vddd  0     {vddd}
IBIAS  vdda  ibias 1u
VVREF  vref  0     {vref}
VWE    we    vref  0
VPD    pd    0     0
VCAL   cal   0     0

* trim at mid-scale
VT8    t8    0     {vddd}
VT7    t7    0     0
VT6    t6    0     0
VT5    t5    0     0
VT4    t4    0     0
VT3    t3    0     0
VT2    t2    0     0
VT1    t1    0     0
VT0    t0    0     0

* oscillator start
* Only the oscillator is held in power-down for the first 20 ns, so that each transient
* starts it from reset while bias and transconductor begin at their operating point.
VSTART start 0     pwl(0 {vdd} 20n {vdd} 21n 0)

Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xgm    we vref cal pd nb pb nc pc outp outn foldp foldn cms cms nt vdda 0 dogwood_gm
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda 0 dogwood_trim
Xosc   outp outn start nb pb osc vdda 0 dogwood_osc

* FDC input stage and wiring, as in the macro
COSC   osc   0 2f
Xfirst osc   0 0 vddd vddd osc_b sky130_fd_sc_hd__inv_1
Xnext  osc_b 0 0 vddd vddd osc_p sky130_fd_sc_hd__inv_1
COSCB  osc_b 0 1.5f

.control
set num_threads=1
save v(outp) v(outn)
setplot const
let half_swing = vdd/2
let ok = 1

* ------------------------------------------------------------------------
* starting pair from the DC transfer
* ------------------------------------------------------------------------
* The pair is taken where the outputs stand 25 mV apart towards the fast side and
* where they balance, so that the first transients are short whatever the offset.
* Each DC point is an operating point from scratch with gmin stepping, some 480
* Newton iterations, so the whole 0.1 mV sweep over +/-30 mV took two thirds of a
* run. The transfer is taken on a 5 mV grid, then on 0.5 mV across the crossing,
* and only the last millivolt on the 0.1 mV grid, which gives the same pair.
set balance = "0"
set fast = "0"
set below = "-1"
dc vwe -0.03 0.03 0.005
let control = v(outp) - v(outn)
if (vecmin(control) < -0.03) & (vecmax(control) > 0.005)
  let k = 0
  while k < length(control) - 1
    if (control[k] < 0) & (control[k + 1] >= 0)
      set below = "$&k"
      break
    end
    let k = k + 1
  end
end
destroy all
setplot const
if $below < 0
  echo "error: the outputs do not cross within 30 mV of VREF"
  let ok = 0
else
  let sweep_low = -0.03 + 0.005*$below
  let sweep_high = sweep_low + 0.005
  dc vwe $&sweep_low $&sweep_high 0.0005
  let control = v(outp) - v(outn)
  set below = "-1"
  let k = 0
  while k < length(control) - 1
    if (control[k] < 0) & (control[k + 1] >= 0)
      set below = "$&k"
      break
    end
    let k = k + 1
  end
  destroy all
  setplot const

  * fine grid, one step of 0.5 mV either side
  * The fast point lies about 0.12 mV below balance.
  let sweep_low = sweep_low + 0.0005*($below - 1)
  let sweep_high = sweep_low + 0.001
  dc vwe $&sweep_low $&sweep_high 0.0001
  let control = v(outp) - v(outn)
  if (vecmin(control) < -0.025) & (vecmax(control) >= 0)
    meas dc balance_at when control=0
    meas dc fast_at when control=-0.025
    set balance = "$&balance_at"
    set fast = "$&fast_at"
  else
    echo "error: the fine sweep misses the starting pair"
    let ok = 0
  end
  destroy all
  setplot const
end
let start_fast = $fast
let start_balance = $balance
delete all
save v(osc)

* ------------------------------------------------------------------------
* frequency points
* ------------------------------------------------------------------------
* Each point is one transient of 5.5 periods at the frequency it expects. Rising OSC
* edges are counted on the waveform first, and the mean period is timed from the
* second edge to the last only where at least four were found, so a stopped or slow
* oscillator gives -1 rather than a failed measure.
let goals = 7
let targets = vector(goals)
let targets[0] = 2.82
let targets[1] = 2.5
let targets[2] = 2.0
let targets[3] = 1.5
let targets[4] = 1.0
let targets[5] = 0.5
let targets[6] = 0.29
let found = vector(goals)*0
let crossing = vector(goals)*0
let points = 36
let frequency = vector(points)*0 - 1
let offset = vector(points)*0
let job = 0
let goal = 0
let tries = 0
let tolerance = 0.01
let stopped = 0

while (job < points) & (ok = 1)

  * starting pair
  let simulate = 0
  if job = 0
    let offset_now = start_fast
    let expected = 1.6
    let simulate = 1
  end
  if job = 1
    let offset_now = start_balance
    let expected = 0.6*frequency[0]
    if expected < 0.5
      let expected = 0.5
    end
    let simulate = 1
  end

  * secant search, one target after another
  * A point within 1% of the target is close enough: the secant through it and the
  * next nearest point then misses the crossing by under 0.1 uV for any curvature
  * within the loop's budget.
  while (simulate = 0) & (goal < goals) & (ok = 1)
    let target = targets[goal]
    let nearest = -1
    let second = -1
    let k = 0
    while k < job
      if frequency[k] > 0
        if nearest < 0
          let nearest = k
        else
          if abs(frequency[k] - target) < abs(frequency[nearest] - target)
            let second = nearest
            let nearest = k
          else
            if second < 0
              let second = k
            else
              if abs(frequency[k] - target) < abs(frequency[second] - target)
                let second = k
              end
            end
          end
        end
      end
      let k = k + 1
    end
    if (nearest < 0) | (second < 0) | (tries >= 5)
      let ok = 0
      break
    end
    if abs(frequency[nearest] - frequency[second]) < 1e-6
      let ok = 0
      break
    end
    let secant = offset[second] + (target - frequency[second])*(offset[nearest] - offset[second])/(frequency[nearest] - frequency[second])

    * The secant can overshoot into the range where the oscillator stops. The step
    * after a stopped point goes halfway back to the nearest running one instead.
    if stopped = 1
      let offset_now = (offset[job - 1] + offset[nearest])/2
      let expected = target
      let simulate = 1
      let tries = tries + 1
    else
      if abs(frequency[nearest] - target) < tolerance*target
        let found[goal] = 1
        let crossing[goal] = secant
        let goal = goal + 1
        let tries = 0
      else
        let offset_now = secant
        let expected = target
        let simulate = 1
        let tries = tries + 1
      end
    end
  end
  if simulate = 0
    break
  end

  * one transient
  alter vwe dc=$&offset_now
  let tstop = 20n + 5.5/(expected*1e6)
  tran 1n $&tstop 0 2n
  let above = v(osc) gt half_swing
  let last = length(above) - 1
  let before = last - 1
  let edges = floor(mean(above[1,last] gt above[0,before])*last + 0.5)
  set result = "-1"
  if edges >= 4
    meas tran edge_first when v(osc)=$&half_swing rise=2
    meas tran edge_last when v(osc)=$&half_swing rise=$&edges
    let mean_mhz = (edges - 2)/(edge_last - edge_first)/1e6
    set result = "$&mean_mhz"
  end
  destroy all
  setplot const
  let frequency[job] = $result
  let offset[job] = offset_now
  let stopped = 0
  if frequency[job] < 0
    let stopped = 1
  end
  let we_mv = 1000*offset_now
  let osc_mhz = frequency[job]
  echo "point $&job: we $&we_mv mV, osc $&osc_mhz MHz"
  let job = job + 1
end

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------
* For a sine sweep of frequency the three-point second harmonic holds up to fifth
* order in the curve. Kg is taken over each of the six segments between the seven
* targets, and the frequency falls as WE rises, so the gain is printed as a magnitude.
let all_found = 1
let k = 0
while k < goals
  if found[k] = 0
    let all_found = 0
  end
  let k = k + 1
end
if (ok = 1) & (all_found = 1)
  let v_0p5 = 1000*crossing[5]
  let v_1p5 = 1000*crossing[3]
  let v_2p5 = 1000*crossing[1]
  let gain = 2/abs(v_2p5 - v_0p5)
  let hd2 = 1000*abs(v_0p5 + v_2p5 - 2*v_1p5)/4
  let kg_min = 1e9
  let kg_max = 0
  let k = 0
  while k < goals - 1
    let segment = (targets[k] - targets[k + 1])/abs(1000*(crossing[k] - crossing[k + 1]))
    if segment < kg_min
      let kg_min = segment
    end
    if segment > kg_max
      let kg_max = segment
    end
    let k = k + 1
  end
  let v_0p29 = 1000*crossing[6]
  let v_2p82 = 1000*crossing[0]
  echo "v_0p29_mv = $&v_0p29"
  echo "v_0p5_mv = $&v_0p5"
  echo "v_1p5_mv = $&v_1p5"
  echo "v_2p5_mv = $&v_2p5"
  echo "v_2p82_mv = $&v_2p82"
  echo "kg_ghz_per_v = $&gain"
  echo "kg_min_ghz_per_v = $&kg_min"
  echo "kg_max_ghz_per_v = $&kg_max"
  echo "we_hd2_uv = $&hd2"
  echo "transients = $&job"
else
  echo "error: the search did not reach every target from 0.29 MHz to 2.82 MHz"
  echo "we_hd2_uv = -1"
  echo "kg_ghz_per_v = -1"
  echo "kg_min_ghz_per_v = -1"
  echo "kg_max_ghz_per_v = -1"
end
.endc
.end
