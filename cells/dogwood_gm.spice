* ------------------------------------------------------------------------
* dogwood_gm.spice    complementary folded-cascode electrode transconductor
* ------------------------------------------------------------------------
.subckt dogwood_gm WE VREF CAL PD NB PB NC PC OUTP OUTN FOLDP FOLDN CMS CMG NT VDDA VSS

* NB, PB, NC and PC are not used. The transconductor biases itself from its own
* constant-gm reference, so that its gain tracks the poly loads over corners.

* control complements
XCALP  CALB CAL VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCALN  CALB CAL VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDP   PDB  PD  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDN   PDB  PD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input switch, WE side open while CAL is high
XSWN   WE   CALB INP VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, its channel noise below 0.5 pA
XSWP   WE   CAL  INP VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper end of the sweep
XSRN   VREF CAL  INP VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off across WE in conversion
XSRP   VREF CALB INP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* constant-gm reference
* ------------------------------------------------------------------------
* XR1 runs at the current density of the nMOS pair, so the pair's gm is a fixed
* multiple of 1/RB. RB and the loads are the same poly, which holds the gain.
XR1    NR   NR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair density at 0.24 uA
XR2    RX   NR   RS   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ four copies, K = 4
XRC    PR   RG   RX   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ cascode, holds RX near NR
XRB    RS   VSS  VSS       sky130_fd_pr__res_high_po  w=0.35 l=199.7 $ 200 kOhm, 0.24 uA at tt
XRP1   PR   PR   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PR unit, long against drain-voltage error
XRP2   NR   PR   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* SU is high while NR is low and pulls PR down until the reference runs. The pull-up
* draws about 50 nA in operation and is cut by PD.
XSU1   SUA  PD   VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2   SUB  NR   SUA  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5  l=16  ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up, W 0.5 for the ss model check
XSU3   SU   NR   SUB  VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5  l=16  ad=0.15 as=0.15 pd=1.58 ps=1.58
XSU4   SU   NR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins over the pull-up once NR runs
XSU5   SU   PD   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU6   PR   SU   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate, two reference diodes above VSS
* Without XRC the drain of XR2 followed VDDA, and its drain-induced shift of Vgs
* moved the reference current, and the gain with it, by 4 % from 1.62 V to 1.98 V.
XRGS   RG   PR   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2  l=8  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ PR unit
XRG1   RG   RG   RM   VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ XR1's density, so RX sits near NR
XRG2   RM   RM   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ------------------------------------------------------------------------
* bias lines, each one PR unit
* ------------------------------------------------------------------------
* nMOS tail line, also taken by the trim array
XNTS   NT   PR   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTD   NT   NT   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NT unit, weak inversion, low tail headroom

* fold source line
XPFS   PF   NT   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=4  ad=2.32 as=2.32 pd=16.58 ps=16.58
XPFD   PF   PF   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1.4 l=20 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ fold unit, 0.3 V overdrive

* current-switch line
XSWS   SWG  NT   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWD   SWG  SWG  VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SWG one PR drop below VDDA

* top cascode line
* PCG follows the output common mode down by one nMOS drop, which holds the fold
* nodes near 1.0 V at every corner and leaves the trim units their headroom.
XPCF   VDDA CMG  PCG  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPCS   PCG  NT   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps
XCLNR  NR   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLRG  RG   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLPR  PR   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLNT  NT   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLPF  PF   PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLSW  SWG  PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLPC  PCG  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLCM  CMG  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* input pairs
* ------------------------------------------------------------------------
* Both pairs sit in moderate inversion, so that the trim step grows little at
* +/-60 mV, and their 400 um2 gates hold flicker and offset down.
XMN1   FOLDN INP  TN  VSS  sky130_fd_pr__nfet_01v8_lvt w=40  l=10 ad=11.6 as=11.6 pd=80.58  ps=80.58  $ 1 uA, 23 uS, 0.39 mV sigma
XMN2   FOLDP VREF TN  VSS  sky130_fd_pr__nfet_01v8_lvt w=40  l=10 ad=11.6 as=11.6 pd=80.58  ps=80.58
XMP1   FBN   INP  TP  VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=4  ad=29   as=29   pd=200.58 ps=200.58 $ 1 uA, 19 uS, 0.77 mV sigma
XMP2   FBP   VREF TP  VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=4  ad=29   as=29   pd=200.58 ps=200.58

* nMOS tail, eight NT units
XTN    TN   NT   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8

* pMOS tail, eight PR units
XTP    TP   PR   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8

* current switch
* As the pMOS tail runs out of headroom (VREF high, VDDA low) XSW takes its current
* and 5/4 of it joins the nMOS tail, which keeps the total gm within a few percent.
XSW    SWM  SWG  TP   VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, sharp hand-over
XSWM   SWM  SWM  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ NT units, four in
XSWO   TN   SWM  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5 $ five out

* ------------------------------------------------------------------------
* folded cascode
* ------------------------------------------------------------------------
* fold sources, four PF units a side
* Long standard-Vt devices at 0.3 V overdrive keep their gm, and so their noise,
* a fifth of the pairs'. The trim array adds its mid-scale current here too.
XFP    FOLDP PF  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=20 ad=0.41 as=0.41 pd=3.38 ps=3.38 m=4 mult=4
XFN    FOLDN PF  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.4 l=20 ad=0.41 as=0.41 pd=3.38 ps=3.38 m=4 mult=4

* cascodes
XMCPP  OUTP  PCG FOLDP VDDA sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 2 for output resistance
XMCPN  OUTN  PCG FOLDN VDDA sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCNP  OUTP  CMG FBP   VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT and wide, so FB sits above the sinks' saturation
XMCNN  OUTN  CMG FBN   VSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* self-biased sinks
* The sinks and the bottom cascodes take their gate (CMG) from the output common
* mode (CMS), joined by the level above so that a bench can break the loop there.
* Each sink drops 0.3 V on its poly resistor, which cuts its gm and flicker.
XMSP   FBP   CMG SP    VSS  sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ standard Vt, one Vt step above the cascode
XMSN   FBN   CMG SN    VSS  sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRSP   SP    VSS VSS        sky130_fd_pr__res_high_po w=0.35 l=129.5 $ 130 kOhm
XRSN   SN    VSS VSS        sky130_fd_pr__res_high_po w=0.35 l=129.5

* loads
* Poly, like RB, so that the gain (gm times load) holds over corners. XCMI lifts
* CMS 0.15 V above the outputs for the sinks' gate drive.
XRLP   OUTP  CMS VSS        sky130_fd_pr__res_high_po w=0.35 l=5870 $ 5.9 MOhm, gain 220
XRLN   OUTN  CMS VSS        sky130_fd_pr__res_high_po w=0.35 l=5870
XCMI   CMS   PR  VDDA VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 55 nA

* common-mode feed-forward
* CMG carries about 1.5 pF of gates, which with the 2.7 MOhm behind CMS puts a
* pole near 40 kHz in the self-bias loop. These capacitors carry the outputs'
* common mode past the loads and lift the loop's margin from 41 to 81 degrees.
XCFP   OUTP  CMS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
XCFN   OUTN  CMS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire estimates
CWINP  INP   VSS 2f
CWOP   OUTP  VSS 2f
CWON   OUTN  VSS 2f
CWFP   FOLDP VSS 2f
CWFN   FOLDN VSS 2f
CWCM   CMS   VSS 1f
CWCG   CMG   VSS 1f
CWNR   NR    VSS 1f
CWRG   RG    VSS 1f
CWPR   PR    VSS 2f
CWNT   NT    VSS 2f
CWTN   TN    VSS 1f
CWTP   TP    VSS 1f
.ends dogwood_gm
