dogwood stability testbench
* ------------------------------------------------------------------------
* stability.sp    loop gain of the transconductor self-bias loop
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85

* supplies and bias
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
IBIAS  vdda ibias 1u
VVREF  vref_s 0 {vref}
RVREF  vref_s vref 1k
CVREF  vref 0 10p
RPD    0 pd 1k

* trim at mid-scale, loop closed on the electrode input
VHI    hi 0 {vddd}
RT8    hi t8 1k
RT7    0 t7 1k
RT6    0 t6 1k
RT5    0 t5 1k
RT4    0 t4 1k
RT3    0 t3 1k
RT2    0 t2 1k
RT1    0 t1 1k
RT0    0 t0 1k
RCAL   0 cal 1k

Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
* the self-bias loop is broken where the level above joins CMS to CMG
Xgm    vref vref cal pd nb pb nc pc outp outn foldp foldn cms cmg nt vdda 0 dogwood_gm
VINJ   cmg cms dc 0 ac 1
IINJ   0   cmg dc 0 ac 0
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda 0 dogwood_trim
* The oscillator is held in power-down. Its steering pairs still run from NB, so
* the outputs see the same gates, but its latches and relaxation loop, which have
* no steady state, stay out of the operating point.
VPDOSC pd_osc 0 {vddd}
Xosc   outp outn pd_osc nb pb osc vdda 0 dogwood_osc

* initial guesses
* the typical solution at 0.85 V, the outputs 50 mV apart at mid-scale trim
.nodeset v(xgm.nr)=0.42 v(xgm.pr)={vdd-0.67} v(nt)=0.40 v(xgm.pf)=0.48 v(xgm.swg)={vdd-0.68}
.nodeset v(xgm.rs)=0.05 v(xgm.pcg)=0.45 v(cms)=1.06 v(outp)=0.92 v(outn)=0.87
.nodeset v(foldp)=1.18 v(foldn)=1.18 v(xgm.fbp)=0.54 v(xgm.fbn)=0.54 v(xgm.sp)=0.36 v(xgm.sn)=0.36
.nodeset v(xtrim.pt)=0.56 v(xtrim.ptc)=0.47 v(xtrim.ud)=1.42
.nodeset v(nb)=0.69 v(pb)=1.07 v(nc)=1.00 v(pc)=0.68
.nodeset v(xbias.ncd)=1.02 v(xbias.ncm)=0.12 v(xbias.pbd)=0.99 v(xbias.pcd)=0.68

.control
set num_threads=1

* ------------------------------------------------------------------------
* loop gain by double injection
* ------------------------------------------------------------------------
* CMG drives about 1.5 pF of gates against the 2.7 MOhm of CMS, so a voltage
* injection alone reads the capacitive feed-through as loop gain above 1 MHz.
* A second run injects current at the same point, and the two are combined
* (Middlebrook): T = (Tv Ti - 1)/(Tv + Ti + 2).
* The tail current, the sum of the nMOS and pMOS tails, is printed for each
* analysis, so that an op resting on the reference's zero-current state shows.
ac dec 20 10 1g
let tail_voltage_ua = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "tail_voltage_ua = $&tail_voltage_ua"
let voltage = -v(cms)/v(cmg)
set first = $curplot
alter vinj ac=0
alter iinj ac=1
ac dec 20 10 1g
let tail_current_ua = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "tail_current_ua = $&tail_current_ua"
let current = i(vinj)/(1 - i(vinj))
let voltage = {$first}.voltage
let loop = (voltage*current - 1)/(voltage + current + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_dc find loop_mag at=10
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=unity_hz
let margin_deg = 180 + phase_unity
let loop_db = 20*log10(gain_dc)
let unity_mhz = unity_hz/1e6
echo "loop_db = $&loop_db"
echo "unity_mhz = $&unity_mhz"
echo "margin_deg = $&margin_deg"
.endc
.end
