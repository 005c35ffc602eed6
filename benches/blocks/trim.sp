dogwood trim block testbench
* ------------------------------------------------------------------------
* trim.sp    trim step and rounded search residual
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.csparam vdd={vdd} vddd={vddd} vref={vref}

* supplies and bias
VVDDA  vdda 0 {vdd}
IBIAS  vdda ibias 1u
VVREF  vref 0 {vref}
VWE    we 0 {vref}
VPD    pd 0 0
VCAL   cal 0 0

* code lines, set bit by bit from the control section
VT8    t8 0 {vddd}
VT7    t7 0 0
VT6    t6 0 0
VT5    t5 0 0
VT4    t4 0 0
VT3    t3 0 0
VT2    t2 0 0
VT1    t1 0 0
VT0    t0 0 0

* an offset current on one fold node stands for an input offset during calibration
IOFF   0 foldp 0

Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xgm    we vref cal pd nb pb nc pc outp outn foldp foldn cms cms nt vdda 0 dogwood_gm
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda 0 dogwood_trim
* DC only, so the oscillator's gates, which draw no DC current, are left off.

* initial guesses
* Every op point starts from scratch under ngbehavior=hsa. Without these guesses
* each one needs gmin stepping, about 0.9 s, and with them a few iterations.
.nodeset v(xgm.nr)=0.42 v(xgm.pr)={vdd-0.67} v(nt)=0.40 v(xgm.pf)={vdd-1.32} v(xgm.swg)={vdd-0.68}
.nodeset v(xgm.tn)={vref-0.49} v(xgm.tp)={vref+0.52} v(xgm.rs)=0.05 v(xgm.pcg)=0.42
.nodeset v(cms)=1.0 v(outp)=0.86 v(outn)=0.86 v(foldp)=1.15 v(foldn)=1.15
.nodeset v(xgm.fbp)=0.52 v(xgm.fbn)=0.52 v(xgm.sp)=0.36 v(xgm.sn)=0.36
.nodeset v(xtrim.pt)={vdd-1.24} v(xtrim.ptc)={vdd-1.33} v(xtrim.ud)={vdd-0.37}

.control
set num_threads=1
* Loop state lives in the const plot, which every analysis plot can read; each
* result is carried out of its analysis plot through a shell variable.
setplot const
let vref_set = vref
let window   = 0.2
let halvings = 13
let target   = 0.06
let unit     = 13n

* ------------------------------------------------------------------------
* searches over the code
* ------------------------------------------------------------------------
* The first two find the last code whose trim is above +60 mV and above -60 mV.
* The other eight run the search with CAL high at offsets spread across one step
* (unit, the current of one step at tt) and keep a bit while the outputs say that
* the frequency is still above the centre, as the sequencer does on the density.
let searches    = 10
let search_code = vector(searches)
let index = 0
while index < searches
  if index < 2
    alter vcal dc=0
    alter ioff dc=0
    let point = vref_set + target - 2*target*index
  else
    alter vcal dc=$&vddd
    let offset = 100n + (index - 2)*unit/8
    alter ioff dc=offset
    let point = vref_set
  end
  alter vwe dc=point
  let code   = 0
  let weight = 256
  while weight >= 1
    let trial = code + weight
    let bit = 8
    while bit >= 0
      let level = vddd*(floor(trial/2^bit) - 2*floor(trial/2^(bit + 1)))
      alter vt$&bit dc=level
      let bit = bit - 1
    end
    op
    set take = 0
    if v(outp) < v(outn)
      set take = 1
    end
    setplot const
    destroy all
    if $take = 1
      let code = trial
    end
    let weight = weight/2
  end
  let search_code[index] = code
  let index = index + 1
end

* codes and offsets of the crossings
* The full-scale codes and the three about mid-scale come first, then three codes
* from each 60 mV search, then the eight searched codes at their offsets.
let crossings       = 19
let crossing_code   = 0*vector(crossings)
let crossing_offset = 0*vector(crossings)
let crossing_code[0] = 0
let crossing_code[1] = 255
let crossing_code[2] = 256
let crossing_code[3] = 257
let crossing_code[4] = 511
let index = 0
while index < 3
  let crossing_code[5 + index] = min(search_code[0] + index, 511)
  let crossing_code[8 + index] = min(search_code[1] + index, 511)
  let index = index + 1
end
let index = 0
while index < 8
  let crossing_code[11 + index]   = search_code[2 + index]
  let crossing_offset[11 + index] = 100n + index*unit/8
  let index = index + 1
end

* ------------------------------------------------------------------------
* crossings by bisection of op points, with CAL low
* ------------------------------------------------------------------------
* Under ngbehavior=hsa every point of a dc sweep is solved from scratch with gmin
* stepping, so a sweep at a fine step stalls. The first two points are the
* window's ends, and the last bracket is interpolated.
alter vcal dc=0
let crossing = 0*vector(crossings)
let valid    = 0*vector(crossings)
let index = 0
while index < crossings
  let code = crossing_code[index]
  let bit = 8
  while bit >= 0
    let level = vddd*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vt$&bit dc=level
    let bit = bit - 1
  end
  let offset = crossing_offset[index]
  alter ioff dc=offset
  let low  = vref_set - window
  let high = vref_set + window
  let pass = 0
  while pass < halvings + 2
    let point = (low + high)/2
    if pass = 0
      let point = low
    end
    if pass = 1
      let point = high
    end
    alter vwe dc=point
    op
    let output = v(outp) - v(outn)
    set carried = "$&output"
    setplot const
    destroy all
    let output = $carried
    if pass = 0
      let output_low = output
    end
    if pass = 1
      let output_high = output
      if output_low >= 0 or output_high <= 0
        break
      end
    end
    if pass >= 2
      if output < 0
        let low        = point
        let output_low = output
      else
        let high        = point
        let output_high = output
      end
    end
    let pass = pass + 1
  end
  if output_low < 0 and output_high > 0
    let crossing[index] = low + (high - low)*output_low/(output_low - output_high)
    let valid[index]    = 1
  end
  let index = index + 1
end
let crossing_mv = crossing*1e3
let trim_mv     = (crossing - vref_set)*1e3

* ------------------------------------------------------------------------
* steps and range
* ------------------------------------------------------------------------
let figures      = 11
let figure       = 0*vector(figures)
let figure_valid = 0*vector(figures)
let figure[0] = crossing_mv[1] - crossing_mv[2]
let figure[1] = crossing_mv[2] - crossing_mv[3]
let figure[2] = trim_mv[0]
let figure[3] = trim_mv[4]
let figure_valid[0] = valid[1]*valid[2]
let figure_valid[1] = valid[2]*valid[3]
let figure_valid[2] = valid[0]
let figure_valid[3] = valid[4]

* steps at the codes nearest +60 mV and -60 mV
* Each search gives the last code above its target; the step is taken at that
* code or the next, whichever trims nearer the target.
let side = 0
while side < 2
  let first = 5 + 3*side
  let goal  = (target - 2*target*side)*1e3
  let code  = crossing_code[first]
  if valid[first] and valid[first + 1] and valid[first + 2] and code <= 509
    if trim_mv[first] >= goal and trim_mv[first + 1] < goal
      let nearest = first
      let code    = crossing_code[first]
      if trim_mv[first] - goal > goal - trim_mv[first + 1]
        let nearest = first + 1
        let code    = crossing_code[first + 1]
      end
      let figure[4 + side]       = crossing_mv[nearest] - crossing_mv[nearest + 1]
      let figure[6 + side]       = trim_mv[nearest]
      let figure_valid[4 + side] = 1
      let figure_valid[6 + side] = 1
    end
  end
  if side = 0
    echo "code_plus60 = $&code"
  else
    echo "code_minus60 = $&code"
  end
  let side = side + 1
end

* search residual at offsets spread across one step
let residual_valid = 1
let residual_max   = trim_mv[11]
let residual_min   = trim_mv[11]
let sample = 0
while sample < 8
  let code     = crossing_code[11 + sample]
  let residual = trim_mv[11 + sample]
  echo "code_$&sample = $&code"
  if valid[11 + sample]
    echo "residual_{$&sample}_mv = $&residual"
  else
    echo "residual_{$&sample}_mv = failed"
    let residual_valid = 0
  end
  let residual_max = max(residual_max, residual)
  let residual_min = min(residual_min, residual)
  let sample = sample + 1
end
let figure[8]       = residual_max
let figure[9]       = residual_min
let figure[10]      = max(residual_max, -residual_min)/figure[1]
let figure_valid[8]  = residual_valid
let figure_valid[9]  = residual_valid
let figure_valid[10] = residual_valid*figure_valid[1]

* figures
* A failed crossing prints its figures as failed rather than as a stale value.
let index = 0
foreach name step_255_mv step_256_mv trim_0_mv trim_511_mv step_plus60_mv step_minus60_mv trim_plus60_mv trim_minus60_mv residual_max_mv residual_min_mv residual_steps
  if figure_valid[index]
    let value = figure[index]
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
  let index = index + 1
end
.endc
.end
