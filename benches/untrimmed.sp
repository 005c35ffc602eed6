dogwood untrimmed offset testbench
* ------------------------------------------------------------------------
* untrimmed.sp    open-loop offset of the core at mid-scale trim
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tramp={tpd + 40*tclk}
.param span=100m
.param tslope={100*tclk}
.param tend={tramp + 2*tslope + 2*tclk}
.csparam tclk={tclk} tend={tend} tramp={tramp} vref={vref}
.include ../build/xschem/dogwood_core.spice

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

* trim at mid-scale, loop enabled, through kit buffers
VHI    hi 0 {vddd}
XB6    hi  0 0 vddd vddd t6    sky130_fd_sc_hd__buf_2
XB5    0   0 0 vddd vddd t5    sky130_fd_sc_hd__buf_2
XB4    0   0 0 vddd vddd t4    sky130_fd_sc_hd__buf_2
XB3    0   0 0 vddd vddd t3    sky130_fd_sc_hd__buf_2
XB2    0   0 0 vddd vddd t2    sky130_fd_sc_hd__buf_2
XB1    0   0 0 vddd vddd t1    sky130_fd_sc_hd__buf_2
XB0    0   0 0 vddd vddd t0    sky130_fd_sc_hd__buf_2
XBC    0   0 0 vddd vddd cal   sky130_fd_sc_hd__buf_2
XBD    hi  0 0 vddd vddd dacen sky130_fd_sc_hd__buf_2

* double-layer node ramped through Rs, up and down about the reference
VDL    dl 0 pwl(0 {vref} {tramp} {vref-span} {tramp+tslope} {vref+span} {tramp+2*tslope} {vref-span})
RS     we dl 10k

Xdut we vref ibias clk pd cal dacen t6 t5 t4 t3 t2 t1 t0 bit vdda vddd 0 dogwood_core

* The kit cells carry no junction capacitance, and at the default reltol Newton
* can settle one of the FDC's latches in its other state within a time step.
.option reltol=1e-4

.control
set num_threads=1
save v(dl) v(bit) v(vddd)
save v(xdut.xosc.clock) v(xdut.osc) v(xdut.xfdc.tog_rise) v(xdut.xfdc.tog_fall)
setplot const
let vref_set = vref
let ramp_start = tramp
tran $&tclk $&tend

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xosc.clock) v(xdut.osc) v(xdut.xfdc.tog_rise) v(xdut.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames
linearize v(dl) v(bit) v(vddd)
wrdata ramp.txt v(dl) v(bit) v(vddd)
echo "vref = $&vref_set" > ramp_settings.txt
echo "ramp_start = $&ramp_start" >> ramp_settings.txt
echo "window = 4" >> ramp_settings.txt
.endc
.end
