dogwood FDC equivalence testbench
* ----------------------------------------------------------------------------
* fdc_equiv.sp
* Transistor and event FDC views on one oscillator
* ----------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param tclk={1/6e6}
.param half=2 drift=0.1n offset=-1.5n
.csparam level={vddd/2}

* ---------------------------------------------------------------- supplies
vvddd vddd 0 {vddd}

* ---------------------------------------------------------------- clock
vclk  clk_source 0 PULSE(0 {vddd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
rclk_tr clk_source clk_tr 100
rclk_ev clk_source clk_ev 100

* ---------------------------------------------------------------- oscillator
* Edge k is centred at clock edge 4 + k * half, moved by offset + k * drift, so a
* run with a whole number of clocks a half-period walks its edges through the CLK
* rising edge in steps of drift. The 50 ps ramp through 2 kOhm gives a 31 ps edge
* (20 % to 80 %) at the FDC, as the oscillator's own 31 ps to 42 ps at tt.
.param edge=50p
.param first={tclk/2 + 0.5n + 4*tclk + offset}
.param period={2*(half*tclk + drift)}
vosc  osc_source 0 PULSE(0 {vdd} {first - edge/2} {edge} {edge} {period/2 - edge} {period})
rosc_tr osc_source osc_tr 2k
rosc_ev osc_source osc_ev 2k
cw_osc_tr osc_tr 0 2f
cw_osc_ev osc_ev 0 2f

* ---------------------------------------------------------------- views
* BIT carries about the gate of the switch driver's input inverter.
xtr   osc_tr clk_tr bit_tr vddd 0 dogwood_fdc
xev   osc_ev clk_ev bit_ev vddd 0 dogwood_fdc_event
cbit_tr bit_tr 0 5f
cbit_ev bit_ev 0 5f

* The kit cells carry no junction capacitance, so Newton can settle one of the
* transistor view's latches in its other state within a long step. Every edge
* of both sources is a breakpoint and the step is held to 10 ns. At the default
* reltol the transistor view then gives the ones of reltol 1e-4 with a 2 ns
* step in every run, and clock for clock but for one edge inside the setup
* window at slow, which it took one clock earlier.

.control
set num_threads=1
save v(bit_tr) v(bit_ev)
setplot const
let tclk = 1/6e6
let first_compared = 4
let worst = 0
let compared = 0
let failed = 0
let step = 0

* ---------------------------------------------------------------- runs
* half-period in clocks, drift and first offset in seconds, clocks a run
compose halves  values 10      2       1       1.0714  0.66667 0.54545
compose drifts  values 0.6e-9  0.15e-9 0.025e-9 0      0.02e-9 0.02e-9
compose offsets values (-1.2e-9) (-1.5e-9) (-0.5e-9) 0      (-0.6e-9) (-0.4e-9)
compose lengths values 48      50      50       40      46      46

foreach tag 0p3mhz 1p5mhz 3p0mhz 2p8mhz 4p5mhz 5p5mhz
  let half = const.halves[const.step]
  let drift = const.drifts[const.step]
  let offset = const.offsets[const.step]
  let stop = const.lengths[const.step] * const.tclk
  let const.step = const.step + 1
  alterparam half = $&half
  alterparam drift = $&drift
  alterparam offset = $&offset
  reset
  tran $&const.tclk $&stop 0 10n
  let reached = time[length(time) - 1]
  if reached < stop - 1e-9
    let const.failed = const.failed + 1
  end

  * BIT a half clock after each CLK edge
  linearize v(bit_tr) v(bit_ev)
  let ones_tr = 0
  let ones_ev = 0
  let running = 0
  let run_worst = 0
  let index = const.first_compared
  while index < length(bit_tr)
    let ones_tr = ones_tr + (bit_tr[index] gt const.level)
    let ones_ev = ones_ev + (bit_ev[index] gt const.level)
    let running = ones_tr - ones_ev
    if abs(running) > run_worst
      let run_worst = abs(running)
    end
    let index = index + 1
  end
  let const.compared = const.compared + length(bit_tr) - const.first_compared
  if run_worst > const.worst
    let const.worst = run_worst
  end
  echo "ones_transistor_$tag = $&ones_tr"
  echo "ones_event_$tag = $&ones_ev"
  echo "count_difference_$tag = $&run_worst"
end

echo "count_difference_max = $&const.worst"
echo "clocks_compared = $&const.compared"
echo "failed_runs = $&const.failed"
.endc

.end
