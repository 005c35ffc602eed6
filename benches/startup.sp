dogwood startup testbench
* ------------------------------------------------------------------------
* startup.sp    transconductor start-up from power-down release
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param tpd=1u tend=20u
.csparam vdd={vdd} tpd={tpd} tend={tend}

* supplies and bias
VVDDA  vdda_s 0 {vdd}
RVDDA  vdda_s vdda 2
CVDDA  vdda 0 100p
VGM    vdda vdda_gm 0
IBIAS  vdda ibias 1u
VVREF  vref_s 0 {vref}
RVREF  vref_s vref 1k
CVREF  vref 0 10p
VPD    pd_s 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD    pd_s pd 100

* trim at mid-scale, calibration switch closed as during wake-up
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
RCAL   hi cal 1k

* transconductor with its own supply feed, trim and oscillator as its loads
Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xgm    vref vref cal pd nb pb nc pc outp outn foldp foldn cms cms nt vdda_gm 0 dogwood_gm
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda 0 dogwood_trim
Xosc   outp outn pd nb pb osc vdda 0 dogwood_osc

.control
set num_threads=1
save i(vgm) v(cms)
tran 2n $&tend
let igm = i(vgm)
let tfinal = tend - 1u
meas tran ifinal avg igm from=$&tfinal to=$&tend
meas tran cmfinal avg v(cms) from=$&tfinal to=$&tend

* settling
* The supply current overshoots while the start-up device pulls the reference up,
* so its first crossing of 90% says nothing, and the oscillator's edges put
* spikes of about 10% on it. The current is therefore averaged over 200 ns
* windows, and the time is taken to the end of the last window outside 10% of
* the final current. The common mode is taken to the last sample more than 20 mV
* from its final value.
let span         = 200n
let windows      = floor((tend - tpd)/span)
let current_last = tpd
let window = 0
while window < windows
  let start = tpd + window*span
  let stop  = start + span
  meas tran level avg igm from=$&start to=$&stop
  if abs(level - ifinal) > 0.1*abs(ifinal)
    let current_last = stop
  end
  let window = window + 1
end
let mode_last = tpd
let index = 0
while index < length(time)
  if time[index] > tpd
    if abs(v(cms)[index] - cmfinal) > 0.02
      let mode_last = time[index]
    end
  end
  let index = index + 1
end
let time_us    = (current_last - tpd)*1e6
let cm_time_us = (mode_last - tpd)*1e6
let ifinal_ua  = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

* tail current at the end of the run, the sum of the nMOS and pMOS tails
let tail_ua = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "tail_ua = $&tail_ua"
echo "time_us = $&time_us"
echo "cm_time_us = $&cm_time_us"
.endc
.end
