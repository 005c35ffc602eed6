dogwood offset testbench
* ------------------------------------------------------------------------
* offset.sp    open-loop electrode offset after calibration at 0.85 V
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param tclk={1/6e6} tpd=1u
.param span=12m
.param tslope={60*tclk}
.param tmove={24*tclk}
.param tsegment={tmove + 2*tslope}
.param tfirst={tpd + 216*tclk}
.param vref0=0.85 vref1=0.6 vref2=1.1
.param t0={tfirst} t1={tfirst + tsegment} t2={tfirst + 2*tsegment}
.param tend={tfirst + 3*tsegment}
.csparam tclk={tclk} tend={tend} tmove={tmove} tslope={tslope}
.csparam t0={t0} t1={t1} t2={t2} vref0={vref0} vref1={vref1} vref2={vref2}
.include ../build/xschem/dogwood.spice

* supplies and bias
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VVDDD  vddd_s 0 {vddd}
RVDDD  vddd_s vddd 2
CVDDD  vddd 0 100p
IBIAS  vdda ibias 1u

* calibration at 0.85 V, then each reference in turn
* Each segment moves VREF and the double-layer node together to the foot of
* the ramp, waits tmove, ramps up by 2*span and back down at 0.4 mV a clock.
VVREF  vref_s 0 pwl(0 {vref0} {t1} {vref0} {t1 + 1u} {vref1} {t2} {vref1} {t2 + 1u} {vref2})
RVREF  vref_s vref 1k
CVREF  vref 0 10p
VDL    dl 0 pwl(0 {vref0} {t0} {vref0} {t0 + 1u} {vref0 - span}
+          {t0 + tmove} {vref0 - span} {t0 + tmove + tslope} {vref0 + span} {t1} {vref0 - span}
+          {t1 + 1u} {vref1 - span}
+          {t1 + tmove} {vref1 - span} {t1 + tmove + tslope} {vref1 + span} {t2} {vref1 - span}
+          {t2 + 1u} {vref2 - span}
+          {t2 + tmove} {vref2 - span} {t2 + tmove + tslope} {vref2 + span} {tend} {vref2 - span})
RS     we dl 10k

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

Xdut we vref ibias clk pd bit ready vdda vddd 0 dogwood

* No device bypass, which does not conserve the charge at WE (design notes 3.11);
* set here so that the deck does not rest on the simulator's default.
* reltol 2e-3 as in convert.sp, where make tolerance checks it.
.option klu bypass=0 reltol=2e-3

.control
set num_threads=1
save v(dl) v(bit) v(vddd) v(vref)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran $&tclk $&tend 0 20n
rusage time tranpoints traniter

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* one sample a clock, between clock edges, for the crossing measure
* linearize takes its step from the analysis, so the analysis' output step is
* the clock and the samples fall on the falling edges, where BIT is settled.
linearize v(dl) v(bit) v(vddd) v(vref)
wrdata ramp.txt v(dl) v(bit) v(vddd) v(vref)
let start0 = t0 + tmove
let start1 = t1 + tmove
let start2 = t2 + tmove
echo "segments = 3" > ramp_settings.txt
echo "window = 8" >> ramp_settings.txt
echo "vref_0 = $&vref0" >> ramp_settings.txt
echo "start_0 = $&start0" >> ramp_settings.txt
echo "stop_0 = $&t1" >> ramp_settings.txt
echo "vref_1 = $&vref1" >> ramp_settings.txt
echo "start_1 = $&start1" >> ramp_settings.txt
echo "stop_1 = $&t2" >> ramp_settings.txt
echo "vref_2 = $&vref2" >> ramp_settings.txt
echo "start_2 = $&start2" >> ramp_settings.txt
echo "stop_2 = $&tend" >> ramp_settings.txt
.endc
.end
