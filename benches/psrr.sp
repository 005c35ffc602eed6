dogwood psrr testbench
* ------------------------------------------------------------------------
* psrr.sp    converted current shift under a VDDA square
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 iin=0 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tready={tpd + 173*tclk}
.param tstep={tready + 100u}
.param twin={tstep + 100u}
.param tsquare={twin + 480*tclk}
.param twin2={tsquare + 60u}
.param tend={twin2 + 480*tclk}
.csparam vdd={vdd} vddd={vddd} iin={iin} tpd={tpd} tstep={tstep} twin={twin} tsquare={tsquare} twin2={twin2} tend={tend}
.include ../build/xschem/dogwood.spice

* supplies and bias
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
save v(dl) v(bit)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 2n $&tend

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* conversion over the 480-clock window
meas tran bit_avg avg v(bit) from=$&twin to=$&tsquare
meas tran vdl_win avg v(dl) from=$&twin to=$&tsquare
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

* second window under the supply square
meas tran bit_avg2 avg v(bit) from=$&twin2 to=$&tend
meas tran vdl_win2 avg v(dl) from=$&twin2 to=$&tend
let converted2_na = 12 - 24*bit_avg2/vddd
let target2_na = iin - vdl_win2/2g*1e9
echo "converted2_na = $&converted2_na"
let shift_na = abs((converted2_na - target2_na) - (converted_na - target_na))
echo "shift_na = $&shift_na"
.endc
.end
