dogwood untrimmed offset testbench
* ------------------------------------------------------------------------
* untrimmed.sp    open-loop offset at mid-scale trim, oscillator read out
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
.param tclk={1/6e6} tpd=1u
.param span=60m
.param tslope={120*tclk}
.param tmove={24*tclk}
.param tsegment={tmove + 2*tslope}
.param tfirst={tpd + 16*tclk}
.param vref0=0.85 vref1=0.6 vref2=1.1
.param t0={tfirst} t1={tfirst + tsegment} t2={tfirst + 2*tsegment}
.param tend={tfirst + 3*tsegment}
.csparam tclk={tclk} tend={tend} tmove={tmove}
.csparam t0={t0} t1={t1} t2={t2} vref0={vref0} vref1={vref1} vref2={vref2}

* supplies and bias
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VVDDD  vddd_s 0 {vddd}
RVDDD  vddd_s vddd 2
CVDDD  vddd 0 100p
IBIAS  vdda ibias 1u
VPD    pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD    pd_s pd 100

* each reference in turn, ramps of +/-60 mV at 1 mV a clock (6 mV/us), down
* and back up
* The span is the trim's range: an offset beyond it cannot be calibrated, and
* the bench then prints the span. Each ramp starts from its top, where the
* oscillator stands still and costs no time points, and turns at its foot,
* where the oscillator runs at its ceiling.
VVREF  vref_s 0 pwl(0 {vref0} {t1} {vref0} {t1 + 1u} {vref1} {t2} {vref1} {t2 + 1u} {vref2})
RVREF  vref_s vref 1k
CVREF  vref 0 10p
VDL    dl 0 pwl(0 {vref0} {t0} {vref0} {t0 + 1u} {vref0 + span}
+          {t0 + tmove} {vref0 + span} {t0 + tmove + tslope} {vref0 - span} {t1} {vref0 + span}
+          {t1 + 1u} {vref1 + span}
+          {t1 + tmove} {vref1 + span} {t1 + tmove + tslope} {vref1 - span} {t2} {vref1 + span}
+          {t2 + 1u} {vref2 + span}
+          {t2 + tmove} {vref2 + span} {t2 + tmove + tslope} {vref2 - span} {tend} {vref2 + span})
RS     we dl 10k

* trim at mid-scale and CAL low, through kit inverters as in the macro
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

* open loop: the blocks of dogwood_core that set the offset, wired and loaded
* as there, without the DAC, switch driver and FDC logic
* The balance of the loop is an oscillator at a quarter of the clock
* (density 0.5), so the offset is read from the oscillator's frequency and
* the bench needs no clock.
Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xgm    we vref cal pd nb pb nc pc outp outn foldp foldn cms cms nt vdda 0 dogwood_gm
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda 0 dogwood_trim
Xosc   outp outn pd nb pb osc vdda 0 dogwood_osc
XI1    osc   0 0 vddd vddd osc_b sky130_fd_sc_hd__inv_1
XI2    osc_b 0 0 vddd vddd osc_p sky130_fd_sc_hd__inv_1
CPB    osc_b 0 1.8f
CPP    osc_p 0 1.8f
CWOUTP outp 0 1f
CWOUTN outn 0 1f
CWFOLD foldp 0 1f
CWOSC  osc 0 2f
CWNB   nb 0 2f
CWPB   pb 0 2f
CWNC   nc 0 2f
CWPC   pc 0 2f

* No device bypass, which does not conserve the charge at WE (design notes 3.11).
* The default reltol: at 2e-3 the toggle latch stayed unswapped with clock high
* where the ramp brings the oscillator to a standstill, at fast in all three
* seeds (design notes 3.19).
.option klu bypass=0

.control
set num_threads=1
save v(dl) v(osc) v(xosc.clock)
tran 10n $&tend 0 20n
rusage time tranpoints traniter

* integrity record for benches/integrity.py, comparator against oscillator
set wr_singlescale
set wr_vecnames
wrdata integrity.txt v(xosc.clock) v(osc)

* oscillator and ramp for the frequency crossing
wrdata ramp.txt v(dl) v(osc)
unset wr_singlescale
unset wr_vecnames
let start0 = t0 + tmove
let start1 = t1 + tmove
let start2 = t2 + tmove
let target = 1/(4*tclk)
echo "segments = 3" > ramp_settings.txt
echo "target_hz = $&target" >> ramp_settings.txt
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
