dogwood oscillator block testbench
* ------------------------------------------------------------------------
* osc.sp    oscillator frequency, slope, curvature and delay
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vcm=0.75
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam vcm={vcm}

* supplies and bias
* The bias cell has its own copy of VDDA, so that VVDDA carries the oscillator alone.
* Bias and control start at their operating point and only the oscillator is held in
* power-down for the first 50 ns. Released together, the tails would kick the
* control gates, which then settle through 5 MOhm for several us.
VVDDA  vdda  0 {vdd}
VBIAS  vbias 0 {vdd}
IBIAS  vbias ibias 1u
RIBIAS vbias ibias 1g
VPB    pdb   0 0
VPD    pdin  0 pwl(0 {vddd} 50n {vddd} 51n 0)
RPD    pdin  pd 1k
Xbias  ibias pdb nb pb nc pc vbias 0 dogwood_bias

* control pair, through the transconductor's output resistance
VCP    cpin  0 {vcm}
VCN    cnin  0 {vcm}
RCP    cpin  ctrlp 5meg
RCN    cnin  ctrln 5meg

Xosc   ctrlp ctrln pd nb pb osc vdda 0 dogwood_osc
COSC   osc   0 5f

.control
set num_threads=1
save v(osc)
setplot const
let vhalf = vdd/2
let ok = 1

* ------------------------------------------------------------------------
* frequency points
* ------------------------------------------------------------------------
* Each point is one transient of about seven periods at the frequency it expects.
* Rising OSC edges are counted first, and the mean period is timed from the second
* edge to the last only where at least four were found, so a stopped or slow
* oscillator gives -1 instead of a failed measure.
let targets = vector(5)
let targets[0] = 0.29
let targets[1] = 0.5
let targets[2] = 1.5
let targets[3] = 2.5
let targets[4] = 2.82
let crossing = vector(5)*0
let found = vector(5)*0
let points = 40
let fv = vector(points)*0 - 1
let vv = vector(points)*0
let job = 0
let goal = 0
let tries = 0
let stopped = 0

* A point within 0.3 % of its target is close enough: the secant through it and
* the next nearest point then misses the crossing by under 2 uV of control. Near
* 2.82 MHz at the fast corners the points scatter by about 0.4 %, so a crossing
* is also taken once the points on either side of it lie within 0.2 mV.
let tolerance = 0.003
let bracket = 0.2m

* job list after the searches: sine samples, slope pairs, ceiling
let sine_first = -1
let slope_first = -1
let ceiling_job = -1
let step = 0.005
let retried = -1
let stretch = 1

while (job < points) & (ok = 1)
  let simulate = 0

  * starting pair
  if job = 0
    let vnow = 0
    let fexp = 1.5
    let simulate = 1
  end
  if job = 1
    let vnow = 0.02
    let fexp = 0.9
    let simulate = 1
  end

  * secant search, one target after another
  * The secant runs through the nearest points on either side of the target once
  * both exist, otherwise through the two nearest. It can overshoot into the range
  * where the oscillator stops. The step after a stopped point goes halfway back
  * to the nearest running one instead.
  while (simulate = 0) & (goal < 5) & (ok = 1)
    let target = targets[goal]
    let nearest = -1
    let second = -1
    let lower = -1
    let upper = -1
    let k = 0
    while k < job
      if fv[k] > 0
        if nearest < 0
          let nearest = k
        else
          if abs(fv[k] - target) < abs(fv[nearest] - target)
            let second = nearest
            let nearest = k
          else
            if second < 0
              let second = k
            else
              if abs(fv[k] - target) < abs(fv[second] - target)
                let second = k
              end
            end
          end
        end
        if fv[k] >= target
          if upper < 0
            let upper = k
          else
            if fv[k] < fv[upper]
              let upper = k
            end
          end
        end
      end
      let k = k + 1
    end

    * The lower end is the point below the target nearest in control to the
    * upper end, so that every new point narrows the bracket.
    if upper >= 0
      let k = 0
      while k < job
        if (fv[k] > 0) & (fv[k] < target)
          if lower < 0
            let lower = k
          else
            if abs(vv[k] - vv[upper]) < abs(vv[lower] - vv[upper])
              let lower = k
            end
          end
        end
        let k = k + 1
      end
    end
    let narrow = 0
    if (lower >= 0) & (upper >= 0)
      let nearest = lower
      let second = upper
      if abs(vv[upper] - vv[lower]) < bracket
        let narrow = 1
      end
    end
    if (nearest < 0) | (second < 0) | (tries >= 8)
      let ok = 0
      break
    end
    if abs(fv[nearest] - fv[second]) < 1e-6
      let ok = 0
      break
    end
    let secant = vv[second] + (target - fv[second])*(vv[nearest] - vv[second])/(fv[nearest] - fv[second])
    if stopped = 1
      let vnow = (vv[job - 1] + vv[nearest])/2
      let fexp = target
      let simulate = 1
      let tries = tries + 1
    else
      if (abs(fv[nearest] - target) < tolerance*target) | (abs(fv[second] - target) < tolerance*target) | (narrow = 1)
        let found[goal] = 1
        let crossing[goal] = secant
        let goal = goal + 1
        let tries = 0
      else
        let vnow = secant
        let fexp = target
        let simulate = 1
        let tries = tries + 1
      end
    end
  end

  * sine samples between 0.5 MHz and 2.5 MHz, then slope pairs, then the ceiling
  if (simulate = 0) & (ok = 1)
    if sine_first < 0
      let sine_first = job
      let centre = (crossing[1] + crossing[3])/2
      let amplitude = (crossing[1] - crossing[3])/2
      let slope_first = job + 3
      let ceiling_job = job + 9
    end
    let index = job - sine_first
    if index = 0
      let vnow = centre
      let fexp = 1.5
    end
    if index = 1
      let vnow = centre + 0.70711*amplitude
      let fexp = 0.9
    end
    if index = 2
      let vnow = centre - 0.70711*amplitude
      let fexp = 2.1
    end
    if (index >= 3) & (index < 9)
      let pair = floor((index - 3)/2)
      let which = index - 3 - 2*pair
      let at = 0
      if pair = 1
        let at = 2
      end
      if pair = 2
        let at = 4
      end
      let vnow = crossing[at] - step + 2*step*which
      let fexp = targets[at]
    end
    if index = 9
      let vnow = -0.4
      let fexp = 4
    end
    if index > 9
      break
    end
    let simulate = 1
  end
  if simulate = 0
    break
  end

  * one transient
  let vp = vcm + vnow/2
  let vn = vcm - vnow/2
  alter vcp = $&vp
  alter vcn = $&vn
  let tstop = 0.2u + 7*stretch/(0.8*fexp*1e6)
  tran 2n $&tstop 0 5n
  let above = v(osc) gt vhalf
  let last = length(above) - 1
  let before = last - 1
  let edges = floor(mean(above[1,last] gt above[0,before])*last + 0.5)
  set result = "-1"
  if edges >= 4
    meas tran edge_first when v(osc)=$&vhalf rise=2
    meas tran edge_last when v(osc)=$&vhalf rise=$&edges
    let mean_mhz = (edges - 2)/(edge_last - edge_first)/1e6
    set result = "$&mean_mhz"
  end
  destroy all
  setplot const
  let fv[job] = $result
  let vv[job] = vnow
  let stopped = 0
  if fv[job] < 0
    let stopped = 1
  end
  let control_mv = 1000*vnow
  let osc_mhz = fv[job]
  echo "point $&job: control $&control_mv mV, osc $&osc_mhz MHz"

  * A sample or slope point that found too few edges runs once more, four times
  * as long. At low supply and low capacitance the oscillator stops about 7 mV
  * above 0.29 MHz, so the upper point of that slope pair runs near 0.08 MHz.
  let stretch = 1
  if (stopped = 1) & (sine_first >= 0) & (retried < job)
    let retried = job
    let stretch = 4
  else
    let job = job + 1
  end
end

* ------------------------------------------------------------------------
* figures from the points
* ------------------------------------------------------------------------
* A sine of amplitude A about the centre, sampled at eight equal phases, lands on the
* five control values of 0.5 MHz, 2.5 MHz and the three samples. Its first three
* harmonics of frequency follow exactly from them for any curve up to fifth order.
* The slope is a magnitude: the frequency falls as CTRLP rises.
let figures = 0
if (ok = 1) & (ceiling_job > 0) & (job > ceiling_job)
  let figures = 1
  let k = sine_first
  while k <= ceiling_job
    if fv[k] < 0
      let figures = 0
    end
    let k = k + 1
  end
end
if figures = 1
  let f_mid = fv[sine_first]
  let f_up = fv[sine_first + 1]
  let f_down = fv[sine_first + 2]
  let fund = abs((targets[1] - targets[3]) + 1.41421*(f_up - f_down))/4
  let second = abs(targets[1] + targets[3] - 2*f_mid)/4
  let third = abs(1.41421*(f_up - f_down) - (targets[1] - targets[3]))/4
  let hd2 = 100*second/fund
  let hd3 = 100*third/fund
  let s = slope_first
  let slope_low = (fv[s] - fv[s + 1])/(2*step)
  let slope_mid = (fv[s + 2] - fv[s + 3])/(2*step)
  let slope_high = (fv[s + 4] - fv[s + 5])/(2*step)
  let slope_min = slope_low
  let slope_max = slope_low
  if slope_mid < slope_min
    let slope_min = slope_mid
  end
  if slope_high < slope_min
    let slope_min = slope_high
  end
  if slope_mid > slope_max
    let slope_max = slope_mid
  end
  if slope_high > slope_max
    let slope_max = slope_high
  end
  let ceiling = fv[ceiling_job]
  let v_low = 1000*crossing[0]
  let v_mid = 1000*crossing[2]
  let v_high = 1000*crossing[4]
  echo "ceiling_mhz = $&ceiling"
  echo "slope_0p29_mhz_per_v = $&slope_low"
  echo "slope_1p5_mhz_per_v = $&slope_mid"
  echo "slope_2p82_mhz_per_v = $&slope_high"
  echo "slope_min_mhz_per_v = $&slope_min"
  echo "slope_max_mhz_per_v = $&slope_max"
  echo "v_0p29mhz_mv = $&v_low"
  echo "v_1p5mhz_mv = $&v_mid"
  echo "v_2p82mhz_mv = $&v_high"
  echo "hd2_pct = $&hd2"
  echo "hd3_pct = $&hd3"
  echo "transients = $&job"
else
  echo "error: a frequency point failed, no slope or curvature figures"
end

* ------------------------------------------------------------------------
* comparator delay and supply current at 1.5 MHz
* ------------------------------------------------------------------------
* The delay runs from the ramp crossing the threshold to the OSC edge that follows,
* averaged over a rising and a falling OSC edge. Kickback from the latch can take the
* ramp back across the threshold just before the swap, so the second crossing is
* looked for 50 ns after the first edge. Every measure ends at the fifth rise of OSC,
* about 3.1 us in, so the run stops 0.9 us after it. The 0.1 ns step stays: at
* 0.5 ns the delay read 7 ps short of a reltol 1e-5 run.
if figures = 1
  let vp = vcm + crossing[2]/2
  let vn = vcm - crossing[2]/2
  alter vcp = $&vp
  alter vcn = $&vn
  let tstop = 0.2u + 4.5/(0.8*1.5e6)
  save v(osc) v(xosc.ramp) v(xosc.threshold) i(vvdda)
  tran 0.1n $&tstop 0 0.1n
  meas tran ta when v(osc)=$&vhalf rise=2
  meas tran tb when v(osc)=$&vhalf rise=5
  meas tran tc when v(xosc.ramp)=v(xosc.threshold) rise=4
  meas tran te when v(osc)=$&vhalf cross=1 from=$&tc
  let tnext = te + 50n
  meas tran td when v(xosc.ramp)=v(xosc.threshold) rise=1 from=$&tnext
  meas tran tf when v(osc)=$&vhalf cross=1 from=$&td
  let delay = (te - tc + tf - td)/2*1e9
  echo "comp_delay_ns = $&delay"
  meas tran idd avg i(vvdda) from=$&ta to=$&tb
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
  destroy all
  setplot const
end

* ------------------------------------------------------------------------
* power-down leakage
* ------------------------------------------------------------------------
alter vcp = $&vcm
alter vcn = $&vcm
alter @vpd[pwl] = [ 0 $&vddd 1 $&vddd ]
alter @vpb[dc] = $&vddd
alter @ibias[dc] = 0
save i(vvdda)
tran 1n 2u 0 10n
meas tran ipd avg i(vvdda) from=1u to=2u
let pd_na = -ipd*1e9
echo "pd_leak_na = $&pd_na"
.endc
.end
