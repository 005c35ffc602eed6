dogwood transconductor block testbench
* ------------------------------------------------------------------------
* gm.sp    transconductor gain, noise, offsets and pair shares
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.param reference={vref} offset=0 calibrate=0
.csparam vdd={vdd} vddd={vddd} vref={vref}
.csparam mismatch={MC_MM_SWITCH}

* supplies and bias
* The transconductor and the trim array have their own VDDA sources, so that each
* supply current can be read. Every source that the control section moves takes
* its value from a parameter, because reset, which loads the guesses below,
* undoes alter.
VVDDA  vdda  0 {vdd}
VGM    vdda  vdda_gm   0
VTRIM  vdda  vdda_trim 0
IBIAS  vdda  ibias 1u
VVREF  vref  0 {reference}
VPD    pd    0 0
VCAL   cal   0 {calibrate*vddd}

* electrode as an offset on VREF
* WE is driven through a small source in series with VREF, so that the offset is
* set to full precision and a change of VREF carries WE with it.
VOFF   we    vref dc {offset} ac 1

* trim at mid-scale, oscillator as the output load
VT8    t8 0 {vddd}
VT7    t7 0 0
VT6    t6 0 0
VT5    t5 0 0
VT4    t4 0 0
VT3    t3 0 0
VT2    t2 0 0
VT1    t1 0 0
VT0    t0 0 0

Xbias  ibias pd nb pb nc pc vdda 0 dogwood_bias
Xgm    we vref cal pd nb pb nc pc outp outn foldp foldn cms cms nt vdda_gm 0 dogwood_gm
Xtrim  t8 t7 t6 t5 t4 t3 t2 t1 t0 cal pd nb nt foldp foldn vdda_trim 0 dogwood_trim

* The oscillator is held in power-down. Its steering pairs still run from NB, so
* the outputs see the same gates, but its latches and relaxation loop have no
* steady state, and with them in an op every point needed gmin stepping.
VPDOSC pd_osc 0 {vddd}
Xosc   outp outn pd_osc nb pb osc vdda 0 dogwood_osc

* initial guesses
* Under ngbehavior=hsa every op starts from scratch. Each op is therefore given
* the last solution as its nodeset: the control section writes it into these
* parameters and reset takes them up. The first values are the typical solution
* at 0.85 V. The tail nodes follow VREF and are left free.
.param guess_nr=0.42    guess_pr={vdd-0.67} guess_nt=0.40      guess_pf=0.48       guess_swg={vdd-0.68}
.param guess_rs=0.05    guess_pcg=0.45      guess_cms=1.06     guess_outp=0.92     guess_outn=0.87
.param guess_foldp=1.18 guess_foldn=1.18    guess_fbp=0.54     guess_fbn=0.54      guess_sp=0.36
.param guess_sn=0.36    guess_pt=0.56       guess_ptc=0.47     guess_ud=1.42
.param guess_nb=0.69    guess_pb=1.07       guess_nc=1.00      guess_pc=0.68
.param guess_ncd=1.02   guess_ncm=0.12      guess_pbd=0.99     guess_pcd=0.68
.nodeset v(xgm.nr)={guess_nr} v(xgm.pr)={guess_pr} v(nt)={guess_nt} v(xgm.pf)={guess_pf}
.nodeset v(xgm.swg)={guess_swg} v(xgm.rs)={guess_rs} v(xgm.pcg)={guess_pcg} v(cms)={guess_cms}
.nodeset v(outp)={guess_outp} v(outn)={guess_outn} v(foldp)={guess_foldp} v(foldn)={guess_foldn}
.nodeset v(xgm.fbp)={guess_fbp} v(xgm.fbn)={guess_fbn} v(xgm.sp)={guess_sp} v(xgm.sn)={guess_sn}
.nodeset v(xtrim.pt)={guess_pt} v(xtrim.ptc)={guess_ptc} v(xtrim.ud)={guess_ud}
.nodeset v(nb)={guess_nb} v(pb)={guess_pb} v(nc)={guess_nc} v(pc)={guess_pc}
.nodeset v(xbias.ncd)={guess_ncd} v(xbias.ncm)={guess_ncm} v(xbias.pbd)={guess_pbd} v(xbias.pcd)={guess_pcd}

.control
set num_threads=1
setplot const
let vref_set  = vref
let electrode = 1n
let swing     = 0.05
set guessed = ( xgm.nr xgm.pr nt xgm.pf xgm.swg xgm.rs xgm.pcg cms outp outn foldp foldn xgm.fbp xgm.fbn xgm.sp xgm.sn )
set guessed = ( $guessed xtrim.pt xtrim.ptc xtrim.ud nb pb nc pc xbias.ncd xbias.ncm xbias.pbd xbias.pcd )
set guesses = ( nr pr nt pf swg rs pcg cms outp outn foldp foldn fbp fbn sp sn )
set guesses = ( $guesses pt ptc ud nb pb nc pc ncd ncm pbd pcd )

* The tail current of every analysis is the sum of the nMOS and pMOS tails. It
* is printed so that an op resting on the reference's zero-current state shows.
let tail_least = 1e3

* ------------------------------------------------------------------------
* balance, offsets and pair shares
* ------------------------------------------------------------------------
* The ops visit VREF stations in turn: the run's own, where the input offset
* that balances the outputs is found, 1.3 V and 0.3 V, where the pMOS or the
* nMOS pair is off so that the other pair's own offset, fold devices and trim
* included, comes from the run's mismatch draw, then 0.6, 0.85 and 1.1 V for
* the pairs' shares of gm, and back. VREF moves at most 0.25 V an op, and the
* offset is found by secant steps of at most 1 mV, so that every op starts near
* its solution and the outputs stay off the rails.
let stations = vector(7)
let stations[0] = vref_set
let stations[1] = 1.3
let stations[2] = 0.3
let stations[3] = 0.6
let stations[4] = 0.85
let stations[5] = 1.1
let stations[6] = vref_set
let balance      = vector(3)
let balanced     = vector(3)
let station_tail = vector(7)
let share_gmn    = vector(3)
let share_gmp    = vector(3)
let present = vref_set
let input   = 0
let settle  = 0
let station = 0
let stations_run = 7
if mismatch > 0
  let stations_run = 3
end
while station < stations_run
  let level   = stations[station]
  let seeking = station lt 3
  let arrived = 0
  let known   = 0
  let least   = 1e3
  if station > 0
    let input = settle
  end
  let pass = 0
  while pass < 40
    let walk = abs(level - present) gt 1e-6
    if walk
      let move = level - present
      if move > 0.25
        let move = 0.25
      end
      if move < -0.25
        let move = -0.25
      end
      let present = present + move
    else
      if arrived
        if seeking = 0
          break
        end
        if abs(output) < 10e-6
          let balanced[station] = 1
          break
        end
        let step = -output/200
        if known
          if abs(output) < 0.3 and abs(output_last) < 0.3 and output <> output_last
            let slope = (output - output_last)/(input - input_last)
            if slope > 0
              let step = -output/slope
            end
          end
        end
        if step > 1m
          let step = 1m
        end
        if step < -1m
          let step = -1m
        end
        if abs(step) < 10n
          let balanced[station] = 1
          break
        end
        let input_last  = input
        let output_last = output
        let known = 1
        let input = input + step
      end
    end
    alterparam reference=$&present
    alterparam offset=$&input
    reset
    op
    let point_output = v(outp) - v(outn)
    let point_tail   = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    let point_gmn    = @m.xgm.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let point_gmp    = @m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
    set carried_output = "$&point_output"
    set carried_tail   = "$&point_tail"
    set carried_gmn    = "$&point_gmn"
    set carried_gmp    = "$&point_gmp"
    let index = 1
    foreach node $guessed
      let value = v($node)
      set guess = $guesses[$&index]
      alterparam guess_$guess=$&value
      let index = index + 1
    end
    setplot const
    destroy all
    let output = $carried_output
    let tail   = $carried_tail
    let least  = min(least, tail)
    let arrived = abs(level - present) lt 1e-6
    if station > 2
      if station < 6
        let share_gmn[station - 3] = $carried_gmn
        let share_gmp[station - 3] = $carried_gmp
      end
    end
    let pass = pass + 1
  end
  if station = 0
    let settle = input
  end
  if seeking
    let balance[station] = input
  end
  let station_tail[station] = least
  let tail_least = min(tail_least, least)
  let station = station + 1
end

let figure = 0
foreach name offset_mv offset_n_mv offset_p_mv
  if balanced[figure]
    let value = balance[figure]*1e3
    echo "$name = $&value"
  else
    echo "$name = failed"
  end
  let figure = figure + 1
end
let tail_offset_ua   = station_tail[0]
let tail_offset_n_ua = station_tail[1]
let tail_offset_p_ua = station_tail[2]
echo "tail_offset_ua = $&tail_offset_ua"
echo "tail_offset_n_ua = $&tail_offset_n_ua"
echo "tail_offset_p_ua = $&tail_offset_p_ua"

* A mismatch sample serves only the rows on the pairs' own offsets, so it stops
* after the third station.
if mismatch > 0
  echo "tail_least_ua = $&tail_least"
  quit
end

let index = 0
while index < 3
  let level  = stations[3 + index]
  let gmn    = share_gmn[index]
  let gmp    = share_gmp[index]
  let share  = gmn/(gmn + gmp)
  let gmn_us = gmn*1e6
  let gmp_us = gmp*1e6
  let tail   = station_tail[3 + index]
  let milli  = floor(level*100 + 0.5)
  echo "gmn_us_$&milli = $&gmn_us"
  echo "gmp_us_$&milli = $&gmp_us"
  echo "nmos_share_$&milli = $&share"
  echo "tail_share_{$&milli}_ua = $&tail"
  let index = index + 1
end

* ------------------------------------------------------------------------
* gain at balance and over the output range
* ------------------------------------------------------------------------
* The last station left VREF at the run's own and the input at balance.
reset
ac dec 10 10 100meg
let tail_ac_ua = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let gain = mag(v(outp) - v(outn))
meas ac gain_vv find gain at=100
meas ac pole_hz when gain=$&gain_vv/1.4142 fall=1
let pole_khz = pole_hz/1e3
echo "gain_vv = $&gain_vv"
echo "pole_khz = $&pole_khz"
echo "tail_ac_ua = $&tail_ac_ua"

* input capacitance on WE and its pole with the 10 kOhm electrode series resistance
let cin = abs(imag(i(voff)[40]))/(2*pi*frequency[40])
let cin_pf = real(cin)*1e12
let rs_pole_mhz = 1/(2*pi*10e3*real(cin))/1e6
echo "cin_pf = $&cin_pf"
echo "rs_pole_mhz = $&rs_pole_mhz"

* The input is stepped so that the outputs reach +/-50 mV about balance; the
* spread is the largest departure of a step's gain from the gain at balance.
set carried = "$&gain_vv"
set carried_tail = "$&tail_ac_ua"
setplot const
let gain_set   = $carried
let tail_ac_ua = $carried_tail
let tail_least = min(tail_least, tail_ac_ua)
let steps    = 9
let output   = vector(steps)
let input    = vector(steps)
let tail_spread_ua = 1e3
let index = 0
while index < steps
  let input[index] = settle + (index - 4)*swing/gain_set/4
  let point = input[index]
  alterparam offset=$&point
  reset
  op
  let level = v(outp) - v(outn)
  let tail  = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  set carried = "$&level"
  set carried_tail = "$&tail"
  setplot const
  destroy all
  let output[index] = $carried
  let tail_spread_ua = min(tail_spread_ua, $carried_tail)
  let index = index + 1
end
let tail_least = min(tail_least, tail_spread_ua)
let spread = 0
let index = 0
while index < steps - 1
  let local = (output[index + 1] - output[index])/(input[index + 1] - input[index])
  let departure = abs(local/gain_set - 1)
  if departure > spread
    let spread = departure
  end
  let index = index + 1
end
let output_low_mv  = output[0]*1e3
let output_high_mv = output[8]*1e3
let gain_spread_pct = spread*100
echo "output_low_mv = $&output_low_mv"
echo "output_high_mv = $&output_high_mv"
echo "gain_spread_pct = $&gain_spread_pct"
echo "tail_spread_ua = $&tail_spread_ua"
alterparam offset=$&settle

* ------------------------------------------------------------------------
* supply currents and electrode leakage
* ------------------------------------------------------------------------
* The electrode leakage is the DC current of the WE source in conversion and
* with CAL high, whichever is larger.
reset
op
let igm_ua   = i(vgm)*1e6
let itrim_ua = i(vtrim)*1e6
let leak     = abs(i(voff))*1e12
let tail     = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "igm_ua = $&igm_ua"
echo "itrim_ua = $&itrim_ua"
echo "tail_supply_ua = $&tail"
set carried = "$&leak"
set carried_tail = "$&tail"
setplot const
let leak_run   = $carried
let tail_least = min(tail_least, $carried_tail)
alterparam calibrate=1
reset
op
let leak = abs(i(voff))*1e12
let tail = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "tail_cal_ua = $&tail"
set carried = "$&leak"
set carried_tail = "$&tail"
setplot const
let leak_cal   = $carried
let tail_least = min(tail_least, $carried_tail)
let we_leak_pa = leak_run
if leak_cal > leak_run
  let we_leak_pa = leak_cal
end
echo "we_leak_pa = $&we_leak_pa"
alterparam calibrate=0

* ------------------------------------------------------------------------
* input-referred noise and electrode current noise
* ------------------------------------------------------------------------
* The electrode current noise in 1 kHz is the input noise through the double
* layer: the integral of (2 pi f Cdl)^2 vn^2 from 1 Hz to 1 kHz, Cdl 1 nF.
reset
noise v(outp,outn) voff dec 20 1 100k
* The spectra are in the plot made just before the integrated one.
setplot previous
let spectrum = inoise_spectrum
let weight   = (2*pi*frequency*electrode)^2*spectrum^2
let total = 0
let index = 0
while index < 60
  let total = total + 0.5*(weight[index] + weight[index + 1])*(frequency[index + 1] - frequency[index])
  let index = index + 1
end
* twenty points a decade from 1 Hz: index 0 is 1 Hz, 40 is 100 Hz, 60 is 1 kHz
let vn_1hz_uv    = spectrum[0]*1e6
let vn_100hz_nv  = spectrum[40]*1e9
let vn_1khz_nv   = spectrum[60]*1e9
let vn_10khz_nv  = spectrum[80]*1e9
let electrode_noise_pa = sqrt(total)*1e12
echo "vn_1hz_uv = $&vn_1hz_uv"
echo "vn_100hz_nv = $&vn_100hz_nv"
echo "vn_1khz_nv = $&vn_1khz_nv"
echo "vn_10khz_nv = $&vn_10khz_nv"
echo "electrode_noise_pa = $&electrode_noise_pa"
setplot const
let tail_noise_ua = (@m.xgm.xtn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let tail_least = min(tail_least, tail_noise_ua)
echo "tail_noise_ua = $&tail_noise_ua"
echo "tail_least_ua = $&tail_least"
.endc
.end
