dogwood power testbench
* ------------------------------------------------------------------------
* power.sp    whole macro converting 0 nA, the FDC on a supply of its own
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param tclk={1/6e6} tpd=1u
.param tready={tpd + 212*tclk}
.param twin={tready + 100*tclk}
.param tend={twin + 480*tclk}
.csparam vdd={vdd} vddd={vddd} twin={twin} tend={tend}
.include dogwood_split.spice

* supplies and bias
* IBIAS is drawn from the VDDA node, so its power is in the VDDA current. The
* FDC's cells are supplied from VDDF: the FDC's power is taken from its
* transistor view alone, so that each cell is counted once.
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VVDDD  vddd_s 0 {vddd}
RVDDD  vddd_s vddd 2
CVDDD  vddd 0 100p
VVDDF  vddf_s 0 {vddd}
RVDDF  vddf_s vddf 2
CVDDF  vddf 0 100p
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

* Randles electrode, sensor at 0 nA
RS     we dl 10k
CDL    dl 0 1n
RCT    dl 0 2g

Xdut we vref ibias clk pd bit ready vdda vddd 0 vddf dogwood_split

.ic v(dl)={vref} v(we)={vref}

* No device bypass, which does not conserve the charge at WE (design notes 3.11).
* reltol 2e-3 as in convert.sp, where make tolerance checks it.
.option klu bypass=0 reltol=2e-3

.control
set num_threads=1
save v(bit) v(clk) v(xdut.xcore.osc) i(vvdda) i(vvddd)
save v(xdut.xcore.xosc.clock) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)
tran 10n $&tend 0 20n
rusage time tranpoints traniter

* integrity record
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xdut.xcore.xosc.clock) v(xdut.xcore.osc) v(xdut.xcore.xfdc.tog_rise) v(xdut.xcore.xfdc.tog_fall)

* oscillator and clock for the transistor FDC
wrdata drive.txt v(xdut.xcore.osc) v(clk) v(bit)
unset wr_singlescale
unset wr_vecnames

* power over the window
meas tran idda avg i(vvdda) from=$&twin to=$&tend
meas tran iddd avg i(vvddd) from=$&twin to=$&tend
meas tran bit_avg avg v(bit) from=$&twin to=$&tend
let power_vdda_uw = -idda*vdd*1e6
let power_interface_uw = -iddd*vddd*1e6
let density = bit_avg/vddd
echo "power_vdda_uw = $&power_vdda_uw" >> figures.txt
echo "power_interface_uw = $&power_interface_uw" >> figures.txt
echo "density = $&density" >> figures.txt
echo "window_start = $&twin" >> figures.txt
echo "window_end = $&tend" >> figures.txt
.endc
.end
