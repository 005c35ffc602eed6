dogwood power testbench
* ------------------------------------------------------------------------
* power.sp    active power with every cell as transistors
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param tclk={1/6e6} tpd=1u
.param twin={tpd + 216*tclk}
.param tend={twin + 150*tclk}
.csparam vdd={vdd} vddd={vddd} twin={twin} tend={tend}
.include ../build/xschem/dogwood_tr.spice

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

* Randles electrode, sensor at 0 nA
RS     we dl 10k
CDL    dl 0 1n
RCT    dl 0 2g

Xdut we vref ibias clk pd bit ready vdda vddd 0 dogwood_tr

.ic v(dl)={vref} v(we)={vref}

* The FDC's kit cells carry no junction capacitance, and at the default
* reltol Newton can settle one of its latches in its other state within a
* time step, so this deck keeps the tight tolerance and a 2 ns step.
.option reltol=1e-4

.control
set num_threads=1
save v(bit) i(vvdda) i(vvddd)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 2n $&tend
rusage time tranpoints traniter

* integrity record for benches/integrity.py
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
unset wr_singlescale
unset wr_vecnames

* power over the window
* IBIAS is drawn from the VDDA node, so its power is in the VDDA current.
meas tran idda avg i(vvdda) from=$&twin to=$&tend
meas tran iddd avg i(vvddd) from=$&twin to=$&tend
meas tran bit_avg avg v(bit) from=$&twin to=$&tend
let power_vdda_uw = -idda*vdd*1e6
let power_vddd_uw = -iddd*vddd*1e6
let power_uw = power_vdda_uw + power_vddd_uw
let density = bit_avg/vddd
echo "power_vdda_uw = $&power_vdda_uw"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_uw = $&power_uw"
echo "density = $&density"
.endc
.end
