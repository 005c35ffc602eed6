v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_seq.sym
* Sequencer through d_cosim, with its bridges
* The inverters stand for the sequencer's last gates, which drive the
* complement of each output into a kit inverter.
* ----------------------------------------------------------------------------
}
G {}
K {type=primitive
format="@name\\\\_in [ @@CLK @@PD @@BIT ] [ seq_clk_d seq_pd_d seq_bit_d ] dogwood_seq_in
@name [ seq_bit_d seq_pd_d seq_clk_d ]
+ [ seq_ready_d seq_dacen_d seq_cal_d seq_t8_d seq_t7_d seq_t6_d seq_t5_d seq_t4_d seq_t3_d seq_t2_d seq_t1_d seq_t0_d ] dogwood_seq
@name\\\\_nready seq_ready_d seq_ready_b dogwood_seq_not
@name\\\\_ndacen seq_dacen_d seq_dacen_b dogwood_seq_not
@name\\\\_ncal seq_cal_d seq_cal_b dogwood_seq_not
@name\\\\_nt8 seq_t8_d seq_t8_b dogwood_seq_not
@name\\\\_nt7 seq_t7_d seq_t7_b dogwood_seq_not
@name\\\\_nt6 seq_t6_d seq_t6_b dogwood_seq_not
@name\\\\_nt5 seq_t5_d seq_t5_b dogwood_seq_not
@name\\\\_nt4 seq_t4_d seq_t4_b dogwood_seq_not
@name\\\\_nt3 seq_t3_d seq_t3_b dogwood_seq_not
@name\\\\_nt2 seq_t2_d seq_t2_b dogwood_seq_not
@name\\\\_nt1 seq_t1_d seq_t1_b dogwood_seq_not
@name\\\\_nt0 seq_t0_d seq_t0_b dogwood_seq_not
@name\\\\_out [ seq_ready_b seq_dacen_b seq_cal_b seq_t8_b seq_t7_b seq_t6_b seq_t5_b seq_t4_b seq_t3_b seq_t2_b seq_t1_b seq_t0_b ]
+ [ @@READY @@DACEN @@CAL @@T8 @@T7 @@T6 @@T5 @@T4 @@T3 @@T2 @@T1 @@T0 ] dogwood_seq_out
.model dogwood_seq     d_cosim    simulation=\\"ivlng\\" sim_args=[\\"$ROOT/build/rtl/dogwood_seq.vvp\\"] delay=1n
.model dogwood_seq_in  adc_bridge in_low=\{vddd/2\} in_high=\{vddd/2\} rise_delay=0.1n fall_delay=0.1n
.model dogwood_seq_not d_inverter rise_delay=1p fall_delay=1p
.model dogwood_seq_out dac_bridge out_low=0 out_high=\{vddd\} out_undef=\{vddd/2\} t_rise=0.1n t_fall=0.1n"
template="name=aseq"}
V {}
S {}
E {}
B 4 -80 -130 80 130 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=CLK dir=in sim_pinnumber=1}
T {CLK} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PD dir=in sim_pinnumber=2}
T {PD} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=BIT dir=in sim_pinnumber=3}
T {BIT} -75 -76 0 0 0.2 0.2 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=T8 dir=out sim_pinnumber=4}
T {T8} 75 -116 0 1 0.2 0.2 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=T7 dir=out sim_pinnumber=5}
T {T7} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=T6 dir=out sim_pinnumber=6}
T {T6} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=T5 dir=out sim_pinnumber=7}
T {T5} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=T4 dir=out sim_pinnumber=8}
T {T4} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=T3 dir=out sim_pinnumber=9}
T {T3} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=T2 dir=out sim_pinnumber=10}
T {T2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=T1 dir=out sim_pinnumber=11}
T {T1} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=T0 dir=out sim_pinnumber=12}
T {T0} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=CAL dir=out sim_pinnumber=13}
T {CAL} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=DACEN dir=out sim_pinnumber=14}
T {DACEN} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=READY dir=out sim_pinnumber=15}
T {READY} 75 104 0 1 0.2 0.2 {}
T {@symname} -80 135 0 0 0.3 0.3 {}
T {@name} -80 -150 0 0 0.2 0.2 {}
