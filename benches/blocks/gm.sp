dogwood transconductor block testbench
* ------------------------------------------------------------------------
* gm.sp    transconductor gain, noise, offsets and pair shares
* ------------------------------------------------------------------------
.param vdd=1.8 vddd=1.8 vref=0.85
.csparam vdd={vdd} vddd={vddd} vref={vref}

* supplies and bias
* The transconductor and the trim array have their own VDDA sources, so that each
* supply current can be read.
VVDDA  vdda  0 {vdd}
VGM    vdda  vdda_gm   0
VTRIM  vdda  vdda_trim 0
IBIAS  vdda  ibias 1u
VVREF  vref  0 {vref}
VPD    pd    0 0
VCAL   cal   0 0

* electrode as an offset on VREF
* WE is driven through a small source in series with VREF, so that alter sets the
* offset to full precision and a change of VREF carries WE with it.
VOFF   we    vref dc 0 ac 1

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
Xosc   outp outn pd nb pb osc vdda 0 dogwood_osc

* initial guesses
* Every op point starts from scratch under ngbehavior=hsa. Without these guesses
* each one needs gmin stepping.
.nodeset v(xgm.nr)=0.42 v(xgm.pr)={vdd-0.67} v(nt)=0.40 v(xgm.pf)={vdd-1.32} v(xgm.swg)={vdd-0.68}
.nodeset v(xgm.tn)={vref-0.49} v(xgm.tp)={vref+0.52} v(xgm.rs)=0.05 v(xgm.pcg)=0.35
.nodeset v(cms)=0.93 v(outp)=0.78 v(outn)=0.78 v(foldp)=1.04 v(foldn)=1.04
.nodeset v(xgm.fbp)=0.39 v(xgm.fbn)=0.39 v(xgm.sp)=0.29 v(xgm.sn)=0.29
.nodeset v(xtrim.pt)={vdd-1.24} v(xtrim.ptc)={vdd-1.33} v(xtrim.ud)={vdd-0.37}

.control
set num_threads=1
setplot const
let vref_set  = vref
let electrode = 1n
let swing     = 0.05

* ------------------------------------------------------------------------
* balance and offsets
* ------------------------------------------------------------------------
* The input offset that balances the outputs is found by bisecting op points. At
* VREF 0.3 V the nMOS pair is off and at 1.3 V the pMOS pair is, so each pair's
* own offset, fold devices and trim included, comes from one run's mismatch draw.
let levels  = vector(3)
let levels[0] = vref_set
let levels[1] = 0.3
let levels[2] = 1.3
let balance = vector(3)
let index = 0
while index < 3
  let level = levels[index]
  alter vvref dc=$&level
  let low  = -0.02
  let high = 0.02
  let pass = 0
  while pass < 20
    let middle = (low + high)/2
    alter voff dc=$&middle
    op
    let output = v(outp) - v(outn)
    set carried = "$&output"
    setplot const
    destroy all
    let output = $carried
    if output > 0
      let high = middle
    else
      let low = middle
    end
    let pass = pass + 1
  end
  let balance[index] = (low + high)/2
  let index = index + 1
end
let offset_mv   = balance[0]*1e3
let offset_p_mv = balance[1]*1e3
let offset_n_mv = balance[2]*1e3
echo "offset_mv = $&offset_mv"
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"
alter vvref dc=$&vref_set
let settle = balance[0]
alter voff dc=$&settle

* ------------------------------------------------------------------------
* gain at balance and over the output range
* ------------------------------------------------------------------------
ac dec 10 10 100meg
let gain = mag(v(outp) - v(outn))
meas ac gain_vv find gain at=100
meas ac pole_hz when gain=$&gain_vv/1.4142 fall=1
let pole_khz = pole_hz/1e3
echo "gain_vv = $&gain_vv"
echo "pole_khz = $&pole_khz"

* input capacitance on WE and its pole with the 10 kOhm electrode series resistance
let cin = abs(imag(i(voff)[40]))/(2*pi*frequency[40])
let cin_pf = real(cin)*1e12
let rs_pole_mhz = 1/(2*pi*10e3*real(cin))/1e6
echo "cin_pf = $&cin_pf"
echo "rs_pole_mhz = $&rs_pole_mhz"

* The input is stepped so that the outputs reach +/-50 mV about balance; the
* spread is the largest departure of a step's gain from the gain at balance.
set carried = "$&gain_vv"
setplot const
let gain_set = $carried
let steps    = 9
let output   = vector(steps)
let input    = vector(steps)
let index = 0
while index < steps
  let input[index] = settle + (index - 4)*swing/gain_set/4
  let point = input[index]
  alter voff dc=$&point
  op
  let level = v(outp) - v(outn)
  set carried = "$&level"
  setplot const
  destroy all
  let output[index] = $carried
  let index = index + 1
end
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
alter voff dc=$&settle

* ------------------------------------------------------------------------
* supply currents and electrode leakage
* ------------------------------------------------------------------------
* The electrode leakage is the DC current of the WE source in conversion and
* with CAL high, whichever is larger.
op
let igm_ua   = i(vgm)*1e6
let itrim_ua = i(vtrim)*1e6
let leak     = abs(i(voff))*1e12
echo "igm_ua = $&igm_ua"
echo "itrim_ua = $&itrim_ua"
set carried = "$&leak"
setplot const
let leak_run = $carried
alter vcal dc=$&vddd
op
let leak = abs(i(voff))*1e12
set carried = "$&leak"
setplot const
let leak_cal = $carried
let we_leak_pa = leak_run
if leak_cal > leak_run
  let we_leak_pa = leak_cal
end
echo "we_leak_pa = $&we_leak_pa"
alter vcal dc=0

* ------------------------------------------------------------------------
* input-referred noise and electrode current noise
* ------------------------------------------------------------------------
* The electrode current noise in 1 kHz is the input noise through the double
* layer: the integral of (2 pi f Cdl)^2 vn^2 from 1 Hz to 1 kHz, Cdl 1 nF.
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

* ------------------------------------------------------------------------
* pair shares of gm across the reference sweep
* ------------------------------------------------------------------------
setplot const
let points = vector(3)
let points[0] = 0.6
let points[1] = 0.85
let points[2] = 1.1
let index = 0
while index < 3
  setplot const
  let level = points[index]
  alter vvref dc=$&level
  op
  let gmn = @m.xgm.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp = @m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let share = gmn/(gmn + gmp)
  let gmn_us = gmn*1e6
  let gmp_us = gmp*1e6
  let milli = floor(level*100 + 0.5)
  echo "gmn_us_$&milli = $&gmn_us"
  echo "gmp_us_$&milli = $&gmp_us"
  echo "nmos_share_$&milli = $&share"
  setplot const
  let index = index + 1
end
.endc
.end
