dogwood sequencer testbench
* ----------------------------------------------------------------------------
* seq.sp
* Sequencer through d_cosim with a synthetic BIT
* ----------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param tclk={1/6e6}
.param code_expected=309
.param t_release1={12.5*tclk}
.param t_assert={112*tclk + 10n}
.param t_release2={118.5*tclk}
.param t_stop={350*tclk}

* ---------------------------------------------------------------- supplies
vvddd vddd 0 {vddd}
vvss  vss  0 0

* ---------------------------------------------------------------- clock and power-down
* Rising edges at k * tclk. PD is released mid-period and raised 10 ns after
* an edge, 100 clocks into the first search.
vclk  clk_source 0 PULSE(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk  clk_source clk 1k
vpd   pd_source 0 PWL(0 {vddd} {t_release1} {vddd} {t_release1 + 1n} 0
+                     {t_assert} 0 {t_assert + 1n} {vddd}
+                     {t_release2} {vddd} {t_release2 + 1n} 0)
rpd   pd_source pd 1k

* ---------------------------------------------------------------- sequencer
aseq_in  [clk pd bit] [clk_d pd_d bit_d] seq_in
aseq     [bit_d pd_d clk_d] [ready_d dacen_d cal_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] seq
anot_ready ready_d ready_b seq_not
anot_dacen dacen_d dacen_b seq_not
anot_cal   cal_d cal_b seq_not
anot_t8    t8_d t8_b seq_not
anot_t7    t7_d t7_b seq_not
anot_t6    t6_d t6_b seq_not
anot_t5    t5_d t5_b seq_not
anot_t4    t4_d t4_b seq_not
anot_t3    t3_d t3_b seq_not
anot_t2    t2_d t2_b seq_not
anot_t1    t1_d t1_b seq_not
anot_t0    t0_d t0_b seq_not
aseq_out [ready_b dacen_b cal_b t8_b t7_b t6_b t5_b t4_b t3_b t2_b t1_b t0_b]
+        [ready_n dacen_n cal_n t8_n t7_n t6_n t5_n t4_n t3_n t2_n t1_n t0_n] seq_out

* Keep the cosim delay at 1 ns. A shorter one makes d_cosim truncate the
* step after a clock edge, and a rejected retry then runs Icarus backwards.
.model seq     d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/dogwood_seq.vvp"] delay=1n
.model seq_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model seq_not d_inverter rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

* Interface inverters, as in the macro: the sequencer's last gates give the
* complement of each output, and a kit inverter drives the analog side.
xinv_t8    t8_n    vss vss vddd vddd t8    sky130_fd_sc_hd__inv_1
xinv_t7    t7_n    vss vss vddd vddd t7    sky130_fd_sc_hd__inv_1
xinv_t6    t6_n    vss vss vddd vddd t6    sky130_fd_sc_hd__inv_1
xinv_t5    t5_n    vss vss vddd vddd t5    sky130_fd_sc_hd__inv_1
xinv_t4    t4_n    vss vss vddd vddd t4    sky130_fd_sc_hd__inv_1
xinv_t3    t3_n    vss vss vddd vddd t3    sky130_fd_sc_hd__inv_1
xinv_t2    t2_n    vss vss vddd vddd t2    sky130_fd_sc_hd__inv_1
xinv_t1    t1_n    vss vss vddd vddd t1    sky130_fd_sc_hd__inv_1
xinv_t0    t0_n    vss vss vddd vddd t0    sky130_fd_sc_hd__inv_1
xinv_cal   cal_n   vss vss vddd vddd cal   sky130_fd_sc_hd__inv_1
xinv_dacen dacen_n vss vss vddd vddd dacen sky130_fd_sc_hd__inv_1
xinv_ready ready_n vss vss vddd vddd ready sky130_fd_sc_hd__inv_1

* Loads, wire estimates
ct8    t8    0 2f
ct7    t7    0 2f
ct6    t6    0 2f
ct5    t5    0 2f
ct4    t4    0 2f
ct3    t3    0 2f
ct2    t2    0 2f
ct1    t1    0 2f
ct0    t0    0 2f
ccal   cal   0 2f
cdacen dacen 0 2f
cready ready 0 2f

* ---------------------------------------------------------------- synthetic BIT
* Density falls by 1/16 a code step, so the expected code counts 9 of 16 and
* is kept, and the code above it counts 8 and is dropped.
bcode code 0 V = 256*u(v(t8) - vddd/2) + 128*u(v(t7) - vddd/2)
+              + 64*u(v(t6) - vddd/2) + 32*u(v(t5) - vddd/2) + 16*u(v(t4) - vddd/2)
+              + 8*u(v(t3) - vddd/2) + 4*u(v(t2) - vddd/2) + 2*u(v(t1) - vddd/2) + u(v(t0) - vddd/2)
bdensity density 0 V = max(0, min(1, 0.5 + (code_expected + 1 - v(code))/16))

* A sawtooth of 16 clocks, three quarters of a clock late, is sampled at
* (j + 1/4)/16, so a window of 16 clocks counts exactly 16 d. Its crossings then
* fall in the middle of the clock's low half. Half a clock late they fell on the
* falling clock edge, where the kit flip-flop let a falling D through to Q at
* ss, 1.62 V and 0 C, so a window of nine ones counted eight.
vsaw   saw 0 PULSE(0 1 {0.75*tclk} {16*tclk - 1n} 1n 0 {16*tclk})
bcomp  compare 0 V = vddd*(0.5 + 0.5*tanh(200*(v(density) - v(saw))))
rcomp  compare compare_r 1k
xretime clk compare_r vss vss vddd vddd bit sky130_fd_sc_hd__dfxtp_1
cbit   bit 0 2f

* ---------------------------------------------------------------- logic levels
bready_l  ready_l  0 V = u(v(ready) - vddd/2)
bcal_l    cal_l    0 V = u(v(cal) - vddd/2)
bdacen_l  dacen_l  0 V = u(v(dacen) - vddd/2)
bpd_l     pd_l     0 V = u(v(pd) - vddd/2)
vexpected expected 0 {code_expected}

.tran 2n {t_stop} 0 2n

.save v(code) v(ready_l) v(cal_l) v(dacen_l) v(pd_l) v(expected)

.control
set num_threads=1

* One transient only. Icarus cannot restart in the same process, and a
* second run after reset hangs.
run
let tclk = 1/6e6

* Edges
let t_rel1 = -1
let t_as = -1
let t_rel2 = -1
let t_ready = -1
meas tran t_rel1 when v(pd_l)=0.5 fall=1
meas tran t_as when v(pd_l)=0.5 rise=1
meas tran t_rel2 when v(pd_l)=0.5 fall=2
meas tran t_ready when v(ready_l)=0.5 rise=1

* Reset state before the first release
let code_start = -1
let cal_start = -1
let dacen_start = -1
let ready_start = -1
let t_check = t_rel1 - 0.5u
meas tran code_start find v(code) at=$&t_check
meas tran cal_start find v(cal_l) at=$&t_check
meas tran dacen_start find v(dacen_l) at=$&t_check
meas tran ready_start find v(ready_l) at=$&t_check

* PD raised in the middle of the search, checked before the next clock
let code_reset = -1
let cal_reset = -1
let dacen_reset = -1
let ready_reset = -1
let ready_early = -1
let t_check = t_as + 30n
meas tran code_reset find v(code) at=$&t_check
meas tran cal_reset find v(cal_l) at=$&t_check
meas tran dacen_reset find v(dacen_l) at=$&t_check
meas tran ready_reset find v(ready_l) at=$&t_check
meas tran ready_early max v(ready_l) from=0 to=$&t_check

* Search after the second release
let code_end = -1
let cal_end = -1
let dacen_end = -1
let code_ref = -1
let t_end = t_rel2 + 220*tclk
meas tran code_end find v(code) at=$&t_end
meas tran cal_end find v(cal_l) at=$&t_end
meas tran dacen_end find v(dacen_l) at=$&t_end
meas tran code_ref find v(expected) at=$&t_end

* Rising clock edges from the second release up to READY
let ready_clocks = -1
if t_ready > t_rel2
  if t_rel2 > 0
    let ready_clocks = ceil((t_ready - t_rel2)/tclk)
  end
end

* Checks
let failures = 0
if code_start <> 256 | cal_start <> 1 | dacen_start <> 0 | ready_start <> 0
  let failures = failures + 1
end
if code_reset <> 256 | cal_reset <> 1 | dacen_reset <> 0 | ready_reset <> 0
  let failures = failures + 1
end
if ready_early <> 0
  let failures = failures + 1
end
if ready_clocks <> 212
  let failures = failures + 1
end
if code_end <> code_ref
  let failures = failures + 1
end
if cal_end <> 0 | dacen_end <> 1
  let failures = failures + 1
end

echo "trim_code = $&code_end"
echo "trim_expected = $&code_ref"
echo "reset_code = $&code_reset"
echo "ready_clocks = $&ready_clocks"
echo "failures = $&failures"
.endc

.end
