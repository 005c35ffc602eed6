dogwood FDC power testbench
* ------------------------------------------------------------------------
* power_fdc.sp    transistor FDC on the recorded oscillator and clock
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param tclk={1/6e6}
.param twin=10u tend=90u clock_delay={tclk/2}
.csparam vdd={vdd} vddd={vddd} twin={twin} tend={tend}

* supplies and bias for the switch driver that BIT drives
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
VPD    pd 0 0

* OSC as the whole-macro run recorded it, through the output resistance of
* the oscillator's last inverter, and the bench's own clock in the same phase.
* Both are sources with breakpoints at their edges: a source without them
* lets the solver step over a clock edge, and the flip-flops then resolve
* their races within one step.
.include osc_drive.spice
ROSC   osc_s osc 5k
VCLK   clk_s 0 pulse(0 {vddd} {clock_delay} 0.2n 0.2n {tclk/2-0.2n} {tclk})
RCLK   clk_s clk 100

Xfdc   osc clk bit vddd 0 dogwood_fdc
Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xdrv   bit pd nb vref gw gd vdda 0 dogwood_drv
CGW    gw 0 1f
CGD    gd 0 1f

* Every edge of OSC and CLK is a breakpoint, so no time step spans one and
* the default tolerance serves: it gave the VDDD current of reltol 1e-4 with a
* 2 ns step within 0.1 %, at a third of the CPU (design notes 3.17).
.control
set num_threads=1
save v(bit) v(osc) i(vvddd) v(xfdc.tog_rise) v(xfdc.tog_fall)
tran 10n $&tend 0 10n
rusage time tranpoints traniter

set wr_singlescale
set wr_vecnames
wrdata toggles.txt v(osc) v(xfdc.tog_rise) v(xfdc.tog_fall) v(bit)
unset wr_singlescale
unset wr_vecnames

meas tran iddd avg i(vvddd) from=$&twin to=$&tend
meas tran bit_avg avg v(bit) from=$&twin to=$&tend
let power_fdc_uw = -iddd*vddd*1e6
let density = bit_avg/vddd
echo "power_fdc_uw = $&power_fdc_uw" >> figures.txt
echo "density = $&density" >> figures.txt
.endc
.end
