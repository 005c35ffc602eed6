dogwood convert testbench
* ------------------------------------------------------------------------
* convert.sp    whole macro converting a sensor current step
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 iin=0 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tready={tpd + 173*tclk}
.param tstep={tready + 100u}
.param twin={tstep + 100u}
.param tend={twin + 480*tclk}
.csparam vdd={vdd} vddd={vddd} iin={iin} tpd={tpd} tstep={tstep} twin={twin} tend={tend}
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
VCLK   clk_s 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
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

* The kit cells carry no junction capacitance, and at the default reltol Newton
* can settle one of the FDC's latches in its other state within a time step.
.option reltol=1e-4

.control
set num_threads=1
save v(we) v(dl) v(bit) v(ready) i(vvdda) i(vvddd) v(vref)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 2n $&tend

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* wake-up and settling
let tsettle_from = tstep - 20u
let half = vddd/2
meas tran tready_meas when v(ready)=$&half rise=1
let wake_us = (tready_meas - tpd)*1e6
echo "wake_us = $&wake_us"
meas tran vdl_final avg v(dl) from=$&tsettle_from to=$&tstep
meas tran vref_avg avg v(vref) from=$&tsettle_from to=$&tstep
let offset_closed_mv = (vdl_final - vref_avg)*1e3
echo "offset_closed_mv = $&offset_closed_mv"
* The electrode can approach from one side only, so the settling time is
* taken from its distance to the final value rather than from two band edges.
let settle_distance = abs(v(dl) - vdl_final)
meas tran distance_max max settle_distance from=$&tready_meas to=$&tstep
meas tran distance_end find settle_distance at=$&tstep
let tsettle = tready_meas
if distance_end > 0.1m
  let tsettle = tstep
else
  if distance_max > 0.1m
    meas tran tsettle when settle_distance=0.1m cross=last from=$&tready_meas to=$&tstep
  end
end
let settle_us = (tsettle - tready_meas)*1e6
echo "settle_us = $&settle_us"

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

* ripple and power
meas tran ripple pp v(we) from=$&twin to=$&tend
let ripple_mv = ripple*1e3
echo "ripple_mv = $&ripple_mv"
meas tran idda avg i(vvdda) from=$&twin to=$&tend
meas tran iddd avg i(vvddd) from=$&twin to=$&tend
let power_uw = -(idda*vdd + iddd*vddd)*1e6
echo "power_uw = $&power_uw"
.endc
.end
