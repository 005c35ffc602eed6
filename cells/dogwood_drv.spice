* ------------------------------------------------------------------------
* dogwood_drv.spice    low-swing break-before-make DAC switch driver
* ------------------------------------------------------------------------
.subckt dogwood_drv BIT PD NB VREF GW GD VDDA VSS

* power-down complement
XIPDP  PDB   PD    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage in power-down
XIPDN  PDB   PD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, low leakage in power-down

* on level, about 0.8 V below VREF
* Below a VREF of about 0.85 V the on level rests near VSS, which still gives the switches 0.6 V of drive.
XMF    VDDA  VREF  VON  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak follower, 0.82 V shift at 0.5 uA
XMFS   VON   NB    VFS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the unit, 0.54 uA
XMFP   VFS   PDB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ power-down switch, small drop
XCON   VON   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 53 fF, settles within 100 ns of an edge

* input split
XIBP   BITB  BIT   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2:1 puts the threshold near mid-supply
XIBN   BITB  BIT   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XITP   BITT  BITB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XIBP
XITN   BITT  BITB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage

* break before make, WE side
XNWP1  NW1   BITB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, slow rise on purpose
XNWP2  SW    SDF   NW1  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XNWP1
XNWN1  SW    BITB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage, fast fall
XNWN2  SW    SDF   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage

* break before make, dummy side
XNDP1  ND1   BITT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ mirrors the WE side
XNDP2  SD    SWF   ND1  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ mirrors the WE side
XNDN1  SD    BITT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirrors the WE side
XNDN2  SD    SWF   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ mirrors the WE side

* interlock delay
* Each side waits two inverters after the other side has dropped, so the off-going gate is already
* rising when the on-going gate starts to fall.
XFW1P  SWI   SW    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, stretches the interlock to 0.3 ns or more
XFW1N  SWI   SW    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, stretches the interlock to 0.3 ns or more
XFW2P  SWF   SWI   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XFW2N  SWF   SWI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XFD1P  SDI   SD    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, stretches the interlock to 0.3 ns or more
XFD1N  SDI   SD    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, stretches the interlock to 0.3 ns or more
XFD2P  SDF   SDI   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XFD2N  SDF   SDI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage

* low-swing outputs between VON and VREF
* Cascodes gated by VON and VREF keep the full-swing edges of SW and SD off GW and GD. The pMOS
* wells sit at VREF, so that a VREF of 0.6 V still turns the pull-ups on hard.
* The pull-up cascodes also set the slope of the break edge. At 1.1 V the input switch leaves
* about 4 kOhm behind WE, and a 0.4 ns edge there put 1.6 mV spikes on the electrode.
* The pull-downs take the delayed SWF and SDF, so that their channel charge reaches GW and GD
* only once the WE switch is nearly off, not as a dip on its gate.
XGWP   GWU   SW    VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong pull-up, the edge that breaks
XGWPC  GW    VON   GWU  VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, limits the break edge to about 1 ns at 1.1 V
XGWNC  GW    VREF  GWL  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT, 0.6 V of drive at the low VREF
XGWN   GWL   SWF   VON  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the edge that makes
XGDP   GDU   SD    VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XGWP
XGDPC  GD    VON   GDU  VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XGWPC
XGDNC  GD    VREF  GDL  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XGWNC
XGDN   GDL   SDF   VON  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches XGWN

* wire estimates
CWBB   BITB  VSS   1f
CWBT   BITT  VSS   1f
CWSW   SW    VSS   1f
CWSD   SD    VSS   1f
CWGW   GW    VSS   2f
CWGD   GD    VSS   2f
CWVON  VON   VSS   1f
.ends dogwood_drv
