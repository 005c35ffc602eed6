dogwood convert testbench
* ------------------------------------------------------------------------
* convert.sp    whole macro converting a sensor current step
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 iin=0 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tau=37u
.param tready={tpd + 212*tclk}
.param tstep={tready}
.param twin={tstep + 1110*tclk}
.param tend={twin + 480*tclk}
.param trim_step=0.5m
.param tight=0
.csparam vdd={vdd} vddd={vddd} iin={iin} vref={vref} tclk={tclk} tpd={tpd} tau={tau}
.csparam tstep={tstep} twin={twin} tend={tend} trim_step={trim_step} tight={tight}
.include ../build/xschem/dogwood.spice

* supplies and bias
VVDDA  vdda_s 0 {vdd}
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
* clock buffer: with 1 ns edges the FDC's clock buffer switched inside each
* ramp in many small steps, about 12 % more CPU a clock (design notes 3.13).
VCLK   clk_s 0 pulse(0 {vddd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK   clk_s clk 100
VPD    pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD    pd_s pd 100

* Randles electrode, sensor stepped at READY
RS     we dl 10k
CDL    dl 0 1n
RCT    dl 0 2g
ISENS  0 dl pwl(0 0 {tstep} 0 {tstep+1u} {iin*1n})

Xdut we vref ibias clk pd bit ready vdda vddd 0 dogwood

.ic v(dl)={vref} v(we)={vref}

* The wait after the sensor step is five of the loop's largest time constant,
* 1,110 clocks, at 0 nA too, so that the calibration residual settles with it.
* The loop's time constant is Cdl/G + Rs*Cdl: 20 us to 26 us from the quantiser
* gain plus 10 us from the electrode's own series resistance, which the
* transconductor sees in series with the DAC current; the runs timed 23 us
* to 36 us. The run measures its own time constant and prints how many of
* them the wait held.
* No device bypass: with bypass the charge at WE is not conserved and the
* transconductor's input read a mean of 0.65 nA that no device carries. It is
* set off here so that the deck does not rest on the simulator's default.
* reltol 2e-3 takes a fifth of the Newton iterations off each oscillator
* firing; make tolerance holds it against reltol 1e-4 with a 2 ns step.
.option klu bypass=0 reltol=2e-3

.control
set num_threads=1
save v(we) v(dl) v(bit) v(ready) v(vref) i(vvdda)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)

* solver setting
* The loop's own time constant, not the clock, sets the largest step. The
* tight setting (reltol 1e-4, 2 ns) is the reference that the
* default one is compared with.
if tight = 1
  option reltol=1e-4
  tran 10n $&tend 0 2n
else
  tran 10n $&tend 0 20n
end
rusage time tranpoints traniter

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* conversion over the 480-clock window
meas tran bit_avg avg v(bit) from=$&twin to=$&tend
meas tran vdl_win avg v(dl) from=$&twin to=$&tend
let density = bit_avg/vddd
let leak_na = vdl_win/2g*1e9
let converted_na = 12 - 24*density
let target_na = iin - leak_na
let error_na = abs(converted_na - target_na)
echo "density = $&density"
echo "leak_na = $&leak_na"
echo "converted_na = $&converted_na"
echo "target_na = $&target_na"
echo "error_na = $&error_na"

* drift of the double-layer node over the window
let tedge = 48*tclk
let tfirst = twin + tedge
let tlast = tend - tedge
meas tran vdl_first avg v(dl) from=$&twin to=$&tfirst
meas tran vdl_last avg v(dl) from=$&tlast to=$&tend
let drift_na = 1n*(vdl_last - vdl_first)/(tlast - twin)*1e9
echo "drift_na = $&drift_na"

* loop time constant after the step
* Taken where the double-layer node has covered 1 - 1/e of its move from READY.
* The calibration residual settles with the same time constant, so the two
* moves share one exponential. A step of under 1 nA moves the node too little
* to time, and such a run takes the largest time constant of the loop.
let half = vddd/2
let tready_meas = tend
meas tran tready_meas when v(ready)=$&half rise=1
meas tran vdl_ready find v(dl) at=$&tready_meas
let tau_run = tau
if abs(iin) >= 1
  let vdl_mark = vdl_ready + (1 - exp(-1))*(vdl_win - vdl_ready)
  let tmark = tend
  meas tran tmark when v(dl)=$&vdl_mark cross=1 from=$&tready_meas to=$&twin
  let tau_run = tmark - tready_meas
  let tau_us = tau_run*1e6
  let wait_taus = (twin - tready_meas)/tau_run
  echo "tau_us = $&tau_us"
  echo "wait_taus = $&wait_taus"
end

* calibration residual and wake-up
* The loop holds the double-layer node at VREF + r + I_net*tau/Cdl, where I_net
* is the sensor current less the leak through Rct. READY counts as wake-up only
* when the residual r is within 0.6 of the array's largest step at any corner:
* a right search rounds to within half a step and the estimate carries about a
* tenth of a step of its own error. Otherwise the run's whole length is printed.
meas tran vref_win avg v(vref) from=$&twin to=$&tend
let inet = iin*1n - vdl_win/2g
let residual = vdl_win - vref_win - inet*tau_run/1n
let residual_mv = residual*1e3
echo "residual_mv = $&residual_mv"
let wake_us = (tend - tpd)*1e6
if abs(residual) <= 0.6*trim_step
  let wake_us = (tready_meas - tpd)*1e6
end
echo "wake_us = $&wake_us"

* settling after READY
* Time from READY until the double-layer node stays within 20 uV of its window
* mean, a tenth of the largest residual and above its 5 uV ripple a clock.
let settle_distance = abs(v(dl) - vdl_win)
let tsettle = tready_meas
meas tran distance_max max settle_distance from=$&tready_meas to=$&twin
if distance_max > 20u
  meas tran tsettle when settle_distance=20u cross=last from=$&tready_meas to=$&twin
end
let settle_us = (tsettle - tready_meas)*1e6
echo "settle_us = $&settle_us"

* ripple and supply
meas tran ripple pp v(we) from=$&twin to=$&tend
meas tran ripple_dl pp v(dl) from=$&twin to=$&tend
let ripple_mv = ripple*1e3
let ripple_dl_uv = ripple_dl*1e6
echo "ripple_mv = $&ripple_mv"
echo "ripple_dl_uv = $&ripple_dl_uv"
meas tran idda avg i(vvdda) from=$&twin to=$&tend
let power_vdda_uw = -idda*vdd*1e6
echo "power_vdda_uw = $&power_vdda_uw"
.endc
.end
