* ------------------------------------------------------------------------
* dogwood_dac.spice    24 nA steered source and 12 nA sink
* ------------------------------------------------------------------------
.subckt dogwood_dac GW GD DACEN WE VREF NB PB NC PC VDDA VSS

* enable, VDDA level
XIEBP  ENB   DACEN VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, low leakage in power-down
XIEBN  ENB   DACEN VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, low leakage in power-down
XIEAP  ENA   ENB   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, low leakage in power-down
XIEAN  ENA   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, low leakage in power-down

* enable switches
* While DACEN is low both currents flow into VREF, so the long stacks stay settled and WE sees
* only switches with no voltage across them.
XENS   X     ENB   XC    VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as the steering switches
XDMS   VREF  ENA   XC    VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as the steering switches
XENK   YC    ENB   WE    VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pMOS passes 1.1 V at a 1.62 V supply
XDMK   YC    ENA   VREF  VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XENK

* local pMOS line, 24 nA drawn from NB
* The source is referred to NB through its own diode, so its ratio to the sink rests on nMOS
* strings and 1:1 pMOS copies, not on the shared pMOS line. PB is not used. The NB string is
* built of segments of the bias unit length, which holds its ratio to the unit within about
* 1 % over corners, where one long device drifts by 3 to 9 %. The pMOS copies only need to
* match each other, so they are four 20 um segments, all in one model bin.
XMR01  SRM   NB    SR35  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/70.6 in all, 70.6 um2 for matching
XMR02  SR35  NB    SR34  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR03  SR34  NB    SR33  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR04  SR33  NB    SR32  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR05  SR32  NB    SR31  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR06  SR31  NB    SR30  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR07  SR30  NB    SR29  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR08  SR29  NB    SR28  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR09  SR28  NB    SR27  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10  SR27  NB    SR26  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11  SR26  NB    SR25  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12  SR25  NB    SR24  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR13  SR24  NB    SR23  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR14  SR23  NB    SR22  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR15  SR22  NB    SR21  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR16  SR21  NB    SR20  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR17  SR20  NB    SR19  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR18  SR19  NB    SR18  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR19  SR18  NB    SR17  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short segment trims the source to 24 nA
XMR20  SR17  NB    SR16  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR21  SR16  NB    SR15  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR22  SR15  NB    SR14  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR23  SR14  NB    SR13  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR24  SR13  NB    SR12  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR25  SR12  NB    SR11  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR26  SR11  NB    SR10  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR27  SR10  NB    SR09  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR28  SR09  NB    SR08  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR29  SR08  NB    SR07  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR30  SR07  NB    SR06  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR31  SR06  NB    SR05  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR32  SR05  NB    SR04  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR33  SR04  NB    SR03  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR34  SR03  NB    SR02  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR35  SR02  NB    SR01  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR36  SR01  NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC   PBL   NC    SRM   VSS  sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice XMNC for twice the current
XMD1   SD1   PBL   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/80 in all, 80 um2 for matching and flicker
XMD2   SD2   PBL   SD1   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3   SD3   PBL   SD2   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4   SDM   PBL   SD3   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC   PBL   PC    SDM   VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMPC, so all three copies sit at the same drain voltage
XMPU   VDDA  PC    PBL   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off in use, lifts PBL in power-down for a quicker start

* 24 nA source, 1:1 with the local diode
XMP1   SP1   PBL   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/80 in all, 80 um2 for matching and flicker
XMP2   SP2   PBL   SP1   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3   SP3   PBL   SP2   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4   SPM   PBL   SP3   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC   XC    PC    SPM   VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ standard Vt on an LVT line moves headroom from the stack to the cascode

* sink line, a third copy into a cascoded diode
* The diode is two copies of the sink device under two copies of the sink's cascode, so
* both sit at the same drain voltage and the 24:12 ratio rests on identical devices. The
* diode then needs no long string to hide its drain voltage.
XMQ1   SQ1   PBL   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/80 in all, 80 um2 for matching and flicker
XMQ2   SQ2   PBL   SQ1   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3   SQ3   PBL   SQ2   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4   SQM   PBL   SQ3   VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQC   NL    PC    SQM   VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMPC
XMLC1  NL    NC    SLD   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMNC, two for twice its current
XMLC2  NL    NC    SLD   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNL1  SLD   NL    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMN, 32 um2 with XMNL2
XMNL2  SLD   NL    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
* The wells sit at VREF, so WE sees no junction bias and the switches no body effect.
XSWW   WE    GW    X     VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate charge on WE, off leakage at ff 70 C below 0.1 %
XSWD   VREF  GD    X     VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matches XSWW

* 12 nA sink on NL
* Diode and sink hold 48 um2 of gate between them, which sets the ratio's mismatch and
* the sink's flicker.
XMNC   YC    NC    SNM   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W 0.42 at this length fails the ss model check
XMN    SNM   NL    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/16, half the diode

* line decoupling
XCPB   PBL   VDDA  sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF
XCPC   PC    VDDA  sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF
XCNL   NL    VSS   sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 35 fF, nMOS line to VSS

* wire estimates
CWX    X     VSS   1f
CWXC   XC    VSS   0.5f
CWYC   YC    VSS   0.5f
CWSPM  SPM   VSS   0.5f
CWSDM  SDM   VSS   0.5f
CWSQM  SQM   VSS   0.5f
CWSRM  SRM   VSS   0.5f
CWPBL  PBL   VSS   1f
CWNL   NL    VSS   1f
CWSLD  SLD   VSS   0.5f
CWSNM  SNM   VSS   0.5f
CWENA  ENA   VSS   0.5f
CWENB  ENB   VSS   0.5f
.ends dogwood_dac
