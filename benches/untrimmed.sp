dogwood untrimmed offset testbench
* ------------------------------------------------------------------------
* untrimmed.sp    open-loop offset of the core at mid-scale trim
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param tclk={1/6e6} tpd=1u
.param span=100m
.param tslope={100*tclk}
.param tmove={24*tclk}
.param tsegment={tmove + 2*tslope}
.param tfirst={tpd + 16*tclk}
.param vref0=0.85 vref1=0.6 vref2=1.1
.param t0={tfirst} t1={tfirst + tsegment} t2={tfirst + 2*tsegment}
.param tend={tfirst + 3*tsegment}
.csparam tclk={tclk} tend={tend} tmove={tmove}
.csparam t0={t0} t1={t1} t2={t2} vref0={vref0} vref1={vref1} vref2={vref2}
.include ../build/xschem/dogwood_core.spice

* supplies and bias
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VVDDD  vddd_s 0 {vddd}
RVDDD  vddd_s vddd 2
CVDDD  vddd 0 100p
IBIAS  vdda ibias 1u

* each reference in turn, ramps of +/-100 mV at 2 mV a clock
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
* The clock is a smooth source with about 1.4 ns edges. A pulse source sets a
* breakpoint at each corner of its wave, which cost a third of the time points.
* This deck has no sequencer, so no d_cosim call can fall inside a rejected step.
BCLK   clk_s 0 V = {vddd}*0.5*(1 + tanh(58*sin(2*pi*(time - {tclk/2})/{tclk})))
RCLK   clk_s clk 100
VPD    pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD    pd_s pd 100

* trim at mid-scale, loop enabled, through kit inverters as in the macro
VHI    hi 0 {vddd}
XB8    0   0 0 vddd vddd t8    sky130_fd_sc_hd__inv_1
XB7    hi  0 0 vddd vddd t7    sky130_fd_sc_hd__inv_1
XB6    hi  0 0 vddd vddd t6    sky130_fd_sc_hd__inv_1
XB5    hi  0 0 vddd vddd t5    sky130_fd_sc_hd__inv_1
XB4    hi  0 0 vddd vddd t4    sky130_fd_sc_hd__inv_1
XB3    hi  0 0 vddd vddd t3    sky130_fd_sc_hd__inv_1
XB2    hi  0 0 vddd vddd t2    sky130_fd_sc_hd__inv_1
XB1    hi  0 0 vddd vddd t1    sky130_fd_sc_hd__inv_1
XB0    hi  0 0 vddd vddd t0    sky130_fd_sc_hd__inv_1
XBC    hi  0 0 vddd vddd cal   sky130_fd_sc_hd__inv_1
XBD    0   0 0 vddd vddd dacen sky130_fd_sc_hd__inv_1

Xdut we vref ibias clk pd cal dacen t8 t7 t6 t5 t4 t3 t2 t1 t0 bit vdda vddd 0 dogwood_core

* No device bypass, which does not conserve the charge at WE (design notes 3.11);
* set here so that the deck does not rest on the simulator's default.
.option klu bypass=0

.control
set num_threads=1
save v(dl) v(bit) v(vddd) v(vref)
save v(xdut.xosc.clock) v(xdut.osc) v(xdut.xfdc.tog_rise) v(xdut.xfdc.tog_fall)
tran 10n $&tend 0 20n
rusage time tranpoints traniter

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xosc.clock) v(xdut.osc) v(xdut.xfdc.tog_rise) v(xdut.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* one sample a clock, between clock edges, for the crossing measure
linearize v(dl) v(bit) v(vddd) v(vref)
wrdata ramp.txt v(dl) v(bit) v(vddd) v(vref)
let start0 = t0 + tmove
let start1 = t1 + tmove
let start2 = t2 + tmove
echo "segments = 3" > ramp_settings.txt
echo "window = 4" >> ramp_settings.txt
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
