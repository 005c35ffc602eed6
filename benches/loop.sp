dogwood loop testbench
* ------------------------------------------------------------------------
* loop.sp    whole loop converting, then under a VDDA square
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 iin=0 vref=0.85 square=1
.param tclk={1/6e6} tpd=1u
.param tau=37u
.param tready={tpd + 212*tclk}
.param twin={tready + 1110*tclk}
.param tsquare={twin + 480*tclk}
.param twin2={tsquare + 1110*tclk}
.param tend={square > 0 ? twin2 + 480*tclk : tsquare}
.param trim_step=0.5m
.csparam vdd={vdd} vddd={vddd} iin={iin} tclk={tclk} tpd={tpd} tau={tau} square={square}
.csparam twin={twin} tsquare={tsquare} twin2={twin2} tend={tend} trim_step={trim_step}
.include dogwood.spice

* supplies and bias
* A 100 mV, 1 MHz square with 2 ns edges rides on VDDA from the end of the
* first window.
VVDDA  vdda_s 0 pulse({vdd} {vdd + 0.1*square} {tsquare} 2n 2n {0.5u-2n} 1u)
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VVDDD  vddd_s 0 {vddd}
RVDDD  vddd_s vddd 2
CVDDD  vddd 0 100p
IBIAS  vdda ibias 1u
VVREF  vref_s 0 {vref}
RVREF  vref_s vref 1k
CVREF  vref 0 10p

* clock and power-down
* The clock keeps the breakpoints of a pulse source. With a smooth clock the
* solver can reject a step after the sequencer has been called inside it,
* and d_cosim cannot go back in time. Its edges take 0.2 ns, as from a kit
* clock buffer (design notes 3.13).
VCLK   clk_s 0 pulse(0 {vddd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK   clk_s clk 100
VPD    pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD    pd_s pd 100

* Randles electrode, sensor stepped at READY
RS     we dl 10k
CDL    dl 0 1n
RCT    dl 0 2g
ISENS  0 dl pwl(0 0 {tready} 0 {tready+1u} {iin*1n})

Xdut we vref ibias clk pd bit ready vdda vddd 0 dogwood

.ic v(dl)={vref} v(we)={vref}

* No device bypass, which does not conserve the charge at WE (design notes 3.11).
* reltol 2e-3 as in convert.sp, where make tolerance checks it.
.option klu bypass=0 reltol=2e-3

.control
set num_threads=1
save v(we) v(dl) v(bit) v(ready) v(vref)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 10n $&tend 0 20n
rusage time tranpoints traniter

* integrity record
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* READY and the loop time constant
* The time constant is taken where the double-layer node has covered 1 - 1/e
* of its move from READY to the first window. A step of under 1 nA moves the
* node too little to time, and such a run takes the largest time constant.
let half = vddd/2
let tready_meas = tend
meas tran tready_meas when v(ready)=$&half rise=1
meas tran vdl_ready find v(dl) at=$&tready_meas
meas tran vdl_first_window avg v(dl) from=$&twin to=$&tsquare
let tau_run = tau
if abs(iin) >= 1
  let vdl_mark = vdl_ready + (1 - exp(-1))*(vdl_first_window - vdl_ready)
  let tmark = tend
  meas tran tmark when v(dl)=$&vdl_mark cross=1 from=$&tready_meas to=$&twin
  let tau_run = tmark - tready_meas
  let tau_us = tau_run*1e6
  let wait_taus = (twin - tready_meas)/tau_run
  echo "tau_us = $&tau_us" >> figures.txt
  echo "wait_taus = $&wait_taus" >> figures.txt
end

* windows
* Each window's error is its converted current against the input less the
* leak through Rct. Drift is Cdl times the double-layer node's change across
* the window, over the window.
let tedge = 48*tclk
let windows = 1 + square
let window = 0
while window < windows
  let from = twin
  let to = tsquare
  if window = 1
    let from = twin2
    let to = tend
  end
  meas tran bit_avg avg v(bit) from=$&from to=$&to
  meas tran vdl_avg avg v(dl) from=$&from to=$&to
  meas tran vref_avg avg v(vref) from=$&from to=$&to
  meas tran ripple pp v(we) from=$&from to=$&to
  let first_end = from + tedge
  let last_start = to - tedge
  meas tran vdl_first avg v(dl) from=$&from to=$&first_end
  meas tran vdl_last avg v(dl) from=$&last_start to=$&to
  let converted = 12 - 24*bit_avg/vddd
  let error = converted - (iin - vdl_avg/2g*1e9)
  let drift = 1n*(vdl_last - vdl_first)/(last_start - from)*1e9
  let ripple_mv = ripple*1e3
  if window = 0
    let error_first = error
    let inet = iin*1n - vdl_avg/2g
    let residual_mv = (vdl_avg - vref_avg - inet*tau_run/1n)*1e3
    echo "converted_na = $&converted" >> figures.txt
    echo "error_na = $&error" >> figures.txt
    echo "drift_na = $&drift" >> figures.txt
    echo "ripple_mv = $&ripple_mv" >> figures.txt
    echo "residual_mv = $&residual_mv" >> figures.txt
  else
    let shift_na = abs(error - error_first)
    echo "converted2_na = $&converted" >> figures.txt
    echo "error2_na = $&error" >> figures.txt
    echo "drift2_na = $&drift" >> figures.txt
    echo "ripple2_mv = $&ripple_mv" >> figures.txt
    echo "shift_na = $&shift_na" >> figures.txt
  end
  let window = window + 1
end
.endc
.end
