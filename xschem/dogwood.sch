v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood.sch
* Readout macro with sequencer and interface inverters
* The sequencer's outputs meet the analog blocks through kit inverters, the
* smallest kit cell that gives them VDDD levels and edges (2 devices each).
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=WE}
C {iopin.sym} -800 -170 0 0 {name=p2 lab=VREF}
C {iopin.sym} -800 -140 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -800 -110 0 0 {name=p4 lab=CLK}
C {ipin.sym} -800 -80 0 0 {name=p5 lab=PD}
C {opin.sym} -800 -50 0 0 {name=p6 lab=BIT}
C {opin.sym} -800 -20 0 0 {name=p7 lab=READY}
C {iopin.sym} -800 10 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -800 40 0 0 {name=p9 lab=VDDD}
C {iopin.sym} -800 70 0 0 {name=p10 lab=VSS}
C {dogwood_seq.sym} -400 -100 0 0 {name=aseq}
C {dogwood_core.sym} 300 -100 0 0 {name=xcore}
C {lab_pin.sym} -500 -210 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -500 -190 0 0 {name=l12 sig_type=std_logic lab=PD}
C {lab_pin.sym} -500 -170 0 0 {name=l13 sig_type=std_logic lab=BIT}
C {lab_pin.sym} -300 -210 0 1 {name=l14 sig_type=std_logic lab=t8_n}
C {lab_pin.sym} -300 -190 0 1 {name=l15 sig_type=std_logic lab=t7_n}
C {lab_pin.sym} -300 -170 0 1 {name=l16 sig_type=std_logic lab=t6_n}
C {lab_pin.sym} -300 -150 0 1 {name=l17 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} -300 -130 0 1 {name=l18 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} -300 -110 0 1 {name=l19 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} -300 -90 0 1 {name=l20 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} -300 -70 0 1 {name=l21 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} -300 -50 0 1 {name=l22 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} -300 -30 0 1 {name=l23 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} -300 -10 0 1 {name=l24 sig_type=std_logic lab=dacen_n}
C {lab_pin.sym} -300 10 0 1 {name=l25 sig_type=std_logic lab=ready_n}
C {sky130_stdcells/inv_1.sym} -100 -290 0 0 {name=xinv_t8 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -290 0 0 {name=l26 sig_type=std_logic lab=t8_n}
C {lab_pin.sym} -60 -290 0 1 {name=l27 sig_type=std_logic lab=T8}
C {sky130_stdcells/inv_1.sym} -100 -250 0 0 {name=xinv_t7 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -250 0 0 {name=l28 sig_type=std_logic lab=t7_n}
C {lab_pin.sym} -60 -250 0 1 {name=l29 sig_type=std_logic lab=T7}
C {sky130_stdcells/inv_1.sym} -100 -210 0 0 {name=xinv_t6 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -210 0 0 {name=l30 sig_type=std_logic lab=t6_n}
C {lab_pin.sym} -60 -210 0 1 {name=l31 sig_type=std_logic lab=T6}
C {sky130_stdcells/inv_1.sym} -100 -170 0 0 {name=xinv_t5 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -170 0 0 {name=l32 sig_type=std_logic lab=t5_n}
C {lab_pin.sym} -60 -170 0 1 {name=l33 sig_type=std_logic lab=T5}
C {sky130_stdcells/inv_1.sym} -100 -130 0 0 {name=xinv_t4 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -130 0 0 {name=l34 sig_type=std_logic lab=t4_n}
C {lab_pin.sym} -60 -130 0 1 {name=l35 sig_type=std_logic lab=T4}
C {sky130_stdcells/inv_1.sym} -100 -90 0 0 {name=xinv_t3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -90 0 0 {name=l36 sig_type=std_logic lab=t3_n}
C {lab_pin.sym} -60 -90 0 1 {name=l37 sig_type=std_logic lab=T3}
C {sky130_stdcells/inv_1.sym} -100 -50 0 0 {name=xinv_t2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -50 0 0 {name=l38 sig_type=std_logic lab=t2_n}
C {lab_pin.sym} -60 -50 0 1 {name=l39 sig_type=std_logic lab=T2}
C {sky130_stdcells/inv_1.sym} -100 -10 0 0 {name=xinv_t1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 -10 0 0 {name=l40 sig_type=std_logic lab=t1_n}
C {lab_pin.sym} -60 -10 0 1 {name=l41 sig_type=std_logic lab=T1}
C {sky130_stdcells/inv_1.sym} -100 30 0 0 {name=xinv_t0 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 30 0 0 {name=l42 sig_type=std_logic lab=t0_n}
C {lab_pin.sym} -60 30 0 1 {name=l43 sig_type=std_logic lab=T0}
C {sky130_stdcells/inv_1.sym} -100 70 0 0 {name=xinv_cal VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 70 0 0 {name=l44 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} -60 70 0 1 {name=l45 sig_type=std_logic lab=CAL}
C {sky130_stdcells/inv_1.sym} -100 110 0 0 {name=xinv_dacen VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 110 0 0 {name=l46 sig_type=std_logic lab=dacen_n}
C {lab_pin.sym} -60 110 0 1 {name=l47 sig_type=std_logic lab=DACEN}
C {sky130_stdcells/inv_1.sym} -100 150 0 0 {name=xinv_ready VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 150 0 0 {name=l48 sig_type=std_logic lab=ready_n}
C {lab_pin.sym} -60 150 0 1 {name=l49 sig_type=std_logic lab=READY}
C {lab_pin.sym} 400 -260 0 1 {name=l50 sig_type=std_logic lab=WE}
C {lab_pin.sym} 400 -240 0 1 {name=l51 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 -220 0 1 {name=l52 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 200 -260 0 0 {name=l53 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 200 -240 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 200 -220 0 0 {name=l55 sig_type=std_logic lab=PD}
C {lab_pin.sym} 200 -200 0 0 {name=l56 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 200 -180 0 0 {name=l57 sig_type=std_logic lab=DACEN}
C {lab_pin.sym} 200 -160 0 0 {name=l58 sig_type=std_logic lab=T8}
C {lab_pin.sym} 200 -140 0 0 {name=l59 sig_type=std_logic lab=T7}
C {lab_pin.sym} 200 -120 0 0 {name=l60 sig_type=std_logic lab=T6}
C {lab_pin.sym} 200 -100 0 0 {name=l61 sig_type=std_logic lab=T5}
C {lab_pin.sym} 200 -80 0 0 {name=l62 sig_type=std_logic lab=T4}
C {lab_pin.sym} 200 -60 0 0 {name=l63 sig_type=std_logic lab=T3}
C {lab_pin.sym} 200 -40 0 0 {name=l64 sig_type=std_logic lab=T2}
C {lab_pin.sym} 200 -20 0 0 {name=l65 sig_type=std_logic lab=T1}
C {lab_pin.sym} 200 0 0 0 {name=l66 sig_type=std_logic lab=T0}
C {lab_pin.sym} 200 20 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 40 0 0 {name=l68 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 200 60 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {capa.sym} -300 400 0 0 {name=cw_t8 m=1 value=2f}
C {lab_pin.sym} -300 370 0 0 {name=l70 sig_type=std_logic lab=T8}
C {lab_pin.sym} -300 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {capa.sym} -220 400 0 0 {name=cw_t7 m=1 value=2f}
C {lab_pin.sym} -220 370 0 0 {name=l72 sig_type=std_logic lab=T7}
C {lab_pin.sym} -220 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {capa.sym} -140 400 0 0 {name=cw_t6 m=1 value=2f}
C {lab_pin.sym} -140 370 0 0 {name=l74 sig_type=std_logic lab=T6}
C {lab_pin.sym} -140 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} -60 400 0 0 {name=cw_t5 m=1 value=2f}
C {lab_pin.sym} -60 370 0 0 {name=l76 sig_type=std_logic lab=T5}
C {lab_pin.sym} -60 430 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 20 400 0 0 {name=cw_t4 m=1 value=2f}
C {lab_pin.sym} 20 370 0 0 {name=l78 sig_type=std_logic lab=T4}
C {lab_pin.sym} 20 430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {capa.sym} 100 400 0 0 {name=cw_t3 m=1 value=2f}
C {lab_pin.sym} 100 370 0 0 {name=l80 sig_type=std_logic lab=T3}
C {lab_pin.sym} 100 430 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 180 400 0 0 {name=cw_t2 m=1 value=2f}
C {lab_pin.sym} 180 370 0 0 {name=l82 sig_type=std_logic lab=T2}
C {lab_pin.sym} 180 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {capa.sym} 260 400 0 0 {name=cw_t1 m=1 value=2f}
C {lab_pin.sym} 260 370 0 0 {name=l84 sig_type=std_logic lab=T1}
C {lab_pin.sym} 260 430 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {capa.sym} 340 400 0 0 {name=cw_t0 m=1 value=2f}
C {lab_pin.sym} 340 370 0 0 {name=l86 sig_type=std_logic lab=T0}
C {lab_pin.sym} 340 430 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {capa.sym} 420 400 0 0 {name=cw_cal m=1 value=2f}
C {lab_pin.sym} 420 370 0 0 {name=l88 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 430 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {capa.sym} 500 400 0 0 {name=cw_dacen m=1 value=2f}
C {lab_pin.sym} 500 370 0 0 {name=l90 sig_type=std_logic lab=DACEN}
C {lab_pin.sym} 500 430 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {Wire estimates} -300 300 0 0 0.4 0.4 {}
