dogwood psrr testbench
* ------------------------------------------------------------------------
* psrr.sp    converted current shift under a VDDA square
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 iin=0 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tau=37u
.param tready={tpd + 212*tclk}
.param tstep={tready + 2*tau}
.param twin={tstep + 5*tau}
.param tsquare={twin + 480*tclk}
.param twin2={tsquare + 5*tau}
.param tend={twin2 + 480*tclk}
.csparam vdd={vdd} vddd={vddd} iin={iin} tclk={tclk} twin={twin} tsquare={tsquare} twin2={twin2} tend={tend}
.include ../build/xschem/dogwood.spice

* supplies and bias, 100 mV 1 MHz square on VDDA after the first window
VVDDA  vdda_s 0 pulse({vdd} {vdd+0.1} {tsquare} 2n 2n {0.5u-2n} 1u)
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

* Randles electrode, sensor stepped after the loop has settled at 0 nA
RS     we dl 10k
CDL    dl 0 1n
RCT    dl 0 2g
ISENS  0 dl pwl(0 0 {tstep} 0 {tstep+1u} {iin*1n})

Xdut we vref ibias clk pd bit ready vdda vddd 0 dogwood

.ic v(dl)={vref} v(we)={vref}

* No device bypass, which does not conserve the charge at WE (design notes 3.11);
* set here so that the deck does not rest on the simulator's default.
.option klu bypass=0

.control
set num_threads=1
save v(dl) v(bit)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 10n $&tend 0 20n
rusage time tranpoints traniter

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* both windows
* Each window's error is its converted current against the input less the
* leak through Rct; the shift is the change of that error under the square.
let tedge = 48*tclk
let window = 0
while window < 2
  let from = twin
  let to = tsquare
  if window = 1
    let from = twin2
    let to = tend
  end
  meas tran bit_avg avg v(bit) from=$&from to=$&to
  meas tran vdl_avg avg v(dl) from=$&from to=$&to
  let first_end = from + tedge
  let last_start = to - tedge
  meas tran vdl_first avg v(dl) from=$&from to=$&first_end
  meas tran vdl_last avg v(dl) from=$&last_start to=$&to
  let converted = 12 - 24*bit_avg/vddd
  let error = converted - (iin - vdl_avg/2g*1e9)
  let drift = 1n*(vdl_last - vdl_first)/(last_start - from)*1e9
  if window = 0
    let error_na = error
    echo "converted_na = $&converted"
    echo "drift_na = $&drift"
  else
    let error2_na = error
    echo "converted2_na = $&converted"
    echo "drift2_na = $&drift"
  end
  let window = window + 1
end
let shift_na = abs(error2_na - error_na)
echo "error_na = $&error_na"
echo "error2_na = $&error2_na"
echo "shift_na = $&shift_na"
.endc
.end
