v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dogwood_core.sch
* Analog core and FDC of the readout
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=WE}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VREF}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -700 -210 0 0 {name=p4 lab=CLK}
C {ipin.sym} -700 -180 0 0 {name=p5 lab=PD}
C {ipin.sym} -700 -150 0 0 {name=p6 lab=CAL}
C {ipin.sym} -700 -120 0 0 {name=p7 lab=DACEN}
C {ipin.sym} -700 -90 0 0 {name=p8 lab=T6}
C {ipin.sym} -700 -60 0 0 {name=p9 lab=T5}
C {ipin.sym} -700 -30 0 0 {name=p10 lab=T4}
C {ipin.sym} -700 0 0 0 {name=p11 lab=T3}
C {ipin.sym} -700 30 0 0 {name=p12 lab=T2}
C {ipin.sym} -700 60 0 0 {name=p13 lab=T1}
C {ipin.sym} -700 90 0 0 {name=p14 lab=T0}
C {opin.sym} -700 120 0 0 {name=p15 lab=BIT}
C {iopin.sym} -700 150 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -700 180 0 0 {name=p17 lab=VDDD}
C {iopin.sym} -700 210 0 0 {name=p18 lab=VSS}
C {dogwood_bias.sym} -300 -300 0 0 {name=xbias}
C {lab_pin.sym} -400 -330 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -400 -310 0 0 {name=l20 sig_type=std_logic lab=PD}
C {lab_pin.sym} -200 -330 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} -200 -310 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} -200 -290 0 1 {name=l23 sig_type=std_logic lab=NC}
C {lab_pin.sym} -200 -270 0 1 {name=l24 sig_type=std_logic lab=PC}
C {lab_pin.sym} -400 -290 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -400 -270 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {dogwood_gm.sym} 100 -300 0 0 {name=xgm}
C {lab_pin.sym} 0 -400 0 0 {name=l1000 sig_type=std_logic lab=WE}
C {lab_pin.sym} 0 -380 0 0 {name=l1001 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 -360 0 0 {name=l1002 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 0 -340 0 0 {name=l1003 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 -320 0 0 {name=l1004 sig_type=std_logic lab=NB}
C {lab_pin.sym} 0 -300 0 0 {name=l1005 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 -280 0 0 {name=l1006 sig_type=std_logic lab=NC}
C {lab_pin.sym} 0 -260 0 0 {name=l1007 sig_type=std_logic lab=PC}
C {lab_pin.sym} 0 -240 0 0 {name=l1008 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -220 0 0 {name=l1009 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -400 0 1 {name=l1010 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 200 -380 0 1 {name=l1011 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 -360 0 1 {name=l1012 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 200 -340 0 1 {name=l1013 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 200 -320 0 1 {name=l1014 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 200 -300 0 1 {name=l1015 sig_type=std_logic lab=CMS}
C {dogwood_trim.sym} 100 100 0 0 {name=xtrim}
C {lab_pin.sym} 0 -20 0 0 {name=l1016 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 0 0 0 {name=l1017 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 20 0 0 {name=l1018 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 40 0 0 {name=l1019 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 60 0 0 {name=l1020 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 80 0 0 {name=l1021 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 100 0 0 {name=l1022 sig_type=std_logic lab=T0}
C {lab_pin.sym} 0 120 0 0 {name=l1023 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 0 140 0 0 {name=l1024 sig_type=std_logic lab=PD}
C {lab_pin.sym} 0 160 0 0 {name=l1025 sig_type=std_logic lab=NB}
C {lab_pin.sym} 0 180 0 0 {name=l1026 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 200 0 0 {name=l1027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -20 0 1 {name=l1028 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 200 0 0 1 {name=l1029 sig_type=std_logic lab=FOLDN}
C {dogwood_osc.sym} 500 -300 0 0 {name=xosc}
C {lab_pin.sym} 400 -360 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 -340 0 0 {name=l52 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 -320 0 0 {name=l53 sig_type=std_logic lab=PD}
C {lab_pin.sym} 400 -300 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 -280 0 0 {name=l55 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 -360 0 1 {name=l56 sig_type=std_logic lab=OSC}
C {lab_pin.sym} 400 -260 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 -240 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {dogwood_fdc_event.sym} 900 -300 0 0 {name=xfdc}
C {lab_pin.sym} 800 -330 0 0 {name=l59 sig_type=std_logic lab=OSC}
C {lab_pin.sym} 800 -310 0 0 {name=l60 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1000 -330 0 1 {name=l61 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 800 -290 0 0 {name=l62 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 800 -270 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {dogwood_drv.sym} 900 100 0 0 {name=xdrv}
C {lab_pin.sym} 800 50 0 0 {name=l64 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 800 70 0 0 {name=l65 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 90 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 800 110 0 0 {name=l67 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1000 50 0 1 {name=l68 sig_type=std_logic lab=GW}
C {lab_pin.sym} 1000 70 0 1 {name=l69 sig_type=std_logic lab=GD}
C {lab_pin.sym} 800 130 0 0 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 150 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {dogwood_dac.sym} 500 100 0 0 {name=xdac}
C {lab_pin.sym} 400 20 0 0 {name=l72 sig_type=std_logic lab=GW}
C {lab_pin.sym} 400 40 0 0 {name=l73 sig_type=std_logic lab=GD}
C {lab_pin.sym} 400 60 0 0 {name=l74 sig_type=std_logic lab=DACEN}
C {lab_pin.sym} 600 20 0 1 {name=l75 sig_type=std_logic lab=WE}
C {lab_pin.sym} 600 40 0 1 {name=l76 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 400 80 0 0 {name=l77 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 100 0 0 {name=l78 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400 120 0 0 {name=l79 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 140 0 0 {name=l80 sig_type=std_logic lab=PC}
C {lab_pin.sym} 400 160 0 0 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 180 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} -300 500 0 0 {name=cw_outp m=1 value=1f}
C {lab_pin.sym} -300 470 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -300 530 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} -180 500 0 0 {name=cw_outn m=1 value=1f}
C {lab_pin.sym} -180 470 0 0 {name=l85 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -180 530 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} -60 500 0 0 {name=cw_fold m=1 value=1f}
C {lab_pin.sym} -60 470 0 0 {name=l87 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -60 530 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {capa.sym} 60 500 0 0 {name=cw_osc m=1 value=2f}
C {lab_pin.sym} 60 470 0 0 {name=l89 sig_type=std_logic lab=OSC}
C {lab_pin.sym} 60 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {capa.sym} 180 500 0 0 {name=cw_bit m=1 value=2f}
C {lab_pin.sym} 180 470 0 0 {name=l91 sig_type=std_logic lab=BIT}
C {lab_pin.sym} 180 530 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {capa.sym} 300 500 0 0 {name=cw_gw m=1 value=1f}
C {lab_pin.sym} 300 470 0 0 {name=l93 sig_type=std_logic lab=GW}
C {lab_pin.sym} 300 530 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {capa.sym} 420 500 0 0 {name=cw_gd m=1 value=1f}
C {lab_pin.sym} 420 470 0 0 {name=l95 sig_type=std_logic lab=GD}
C {lab_pin.sym} 420 530 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {capa.sym} 540 500 0 0 {name=cw_nb m=1 value=2f}
C {lab_pin.sym} 540 470 0 0 {name=l97 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 530 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {capa.sym} 660 500 0 0 {name=cw_pb m=1 value=2f}
C {lab_pin.sym} 660 470 0 0 {name=l99 sig_type=std_logic lab=PB}
C {lab_pin.sym} 660 530 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {capa.sym} 780 500 0 0 {name=cw_nc m=1 value=2f}
C {lab_pin.sym} 780 470 0 0 {name=l101 sig_type=std_logic lab=NC}
C {lab_pin.sym} 780 530 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {capa.sym} 900 500 0 0 {name=cw_pc m=1 value=2f}
C {lab_pin.sym} 900 470 0 0 {name=l103 sig_type=std_logic lab=PC}
C {lab_pin.sym} 900 530 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Wire estimates} -300 400 0 0 0.4 0.4 {}
