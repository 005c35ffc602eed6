dogwood FDC testbench
* ----------------------------------------------------------------------------
* fdc.sp
* FDC density against oscillator frequency
* ----------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param tclk={1/6e6}
.param fosc=0.3e6

* ---------------------------------------------------------------- supplies
vvddd vddd 0 {vddd}
vvss  vss  0 0

* ---------------------------------------------------------------- clock and oscillator
vclk clk_source 0 PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_source clk 1k
* Width at half swing is pw + 1 ns, so the duty cycle is 50 %.
vosc osc_source 0 PULSE(0 {vdd} 37n 1n 1n {0.5/fosc - 1n} {1/fosc})
rosc osc_source osc 1k

* ---------------------------------------------------------------- converter
xfdc osc clk bit vddd vss dogwood_fdc
cbit bit 0 5f

* The kit cells carry no junction or wire capacitance, and at the default trtol
* a flip-flop can toggle twice or settle in its other state. Both sources set a
* breakpoint at every edge and the step is held to 10 ns, so the default reltol
* gives the ones of reltol 1e-4 clock for clock. A 20 ns step lost two ones at
* 2.8 MHz.
.option trtol=1

.save v(bit) v(vddd)

.control
set num_threads=1
let tclk = 1/6e6
let start = 8*tclk + 20n
let stop = start + 100*tclk
compose frequencies values 0.3e6 1.5e6 2.8e6 3.3e6 4.5e6 5.5e6
let step = 0
let deviation_max = 0
let failed = 0

* Frequency steps, one transient each
foreach tag 0p3mhz 1p5mhz 2p8mhz 3p3mhz 4p5mhz 5p5mhz
  let fosc = const.frequencies[const.step]
  let const.step = const.step + 1
  alterparam fosc = $&fosc
  reset
  tran 10n $&const.stop
  let high = -1
  let bit_mean = -1
  let density = -1
  meas tran high avg v(vddd) from=$&const.start to=$&const.stop
  meas tran bit_mean avg v(bit) from=$&const.start to=$&const.stop
  if high > 0
    let density = bit_mean/high
  end
  let expected = 2*fosc/6e6
  if expected > 1
    let expected = 1
  end
  if density < 0
    let const.failed = const.failed + 1
  end
  if abs(density - expected) > const.deviation_max
    let const.deviation_max = abs(density - expected)
  end
  echo "density_$tag = $&density"
  echo "expected_$tag = $&expected"
end

echo "density_deviation_max = $&const.deviation_max"
echo "failed_measures = $&const.failed"
.endc

.end
