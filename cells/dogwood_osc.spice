* ------------------------------------------------------------------------
* dogwood_osc.spice    relaxation oscillator steered by the transconductor
* ------------------------------------------------------------------------
.subckt dogwood_osc CTRLP CTRLN PD NB PB OSC VDDA VSS

* power-down complement
* Logic pMOS are hvt: a minimum-length pfet_01v8 leaks 20 nA off at the fast corner.
XIRP   run   PD  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum-size logic
XIRN   run   PD  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XISP   reset run VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XISN   reset run VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering doublet, two 0.45 uA tails
* Each pair is offset by its 4:1 width ratio, so their sum holds its slope within
* 3 % over the 90 mV of control that 0.29 MHz to 2.82 MHz takes. A single pair
* loses 15 % at the ends.
*
* Each tail is two devices of the NB diode's own size in series. A single W 0.5 um copy
* tracks the diode poorly: with 0.25 V on its drain it carries 7 % less than at tt at
* the slow corner and 4 % more at the fast one, and the loop's slope follows it.
XTA1   tail_a  NB stack_a VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.45 uA within 0.5 % at every corner
XTA2   stack_a NB VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB1   tail_b  NB stack_b VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB2   stack_b NB VSS     VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAL   steer CTRLN tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ weak inversion, 7.5 um2 on each control node
XSAS   VDDA  CTRLP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=3  l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ 4:1 sets the pair offset
XSBS   steer CTRLN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=3  l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58
XSBL   VDDA  CTRLP tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* offset source I0, 0.24 uA into the steer node
* I0 moves the loop's range onto the flat middle of the doublet. Its line runs in weak
* inversion because the PB line would leave XOF in triode at the fast corner,
* where the mirror diode drops under 0.4 V.
XOR1   offset_ref NB         offset_s VSS sky130_fd_pr__nfet_01v8 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same stack as the tails
XOR2   offset_s   NB         VSS  VSS     sky130_fd_pr__nfet_01v8 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XOD    offset_ref offset_ref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6    l=2.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, low overdrive
XOF    steer      offset_ref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=11.4 l=7   ad=3.31 as=3.31 pd=23.38 ps=23.38 $ long, flat while the steer node moves

* capacitor current mirror with a ceiling
* Both legs start with the same PB device, so the mirror stays 1:1 while they are in
* triode. At about 0.45 uA they saturate and hold the ceiling near 4.4 MHz, which
* the doublet alone would put above 6 MHz at the fast corner. The threshold follows
* VDDA but the ceiling current does not, so the ceiling is highest with fast devices
* at 1.62 V, where L 2.7 um gave 5.94 MHz against the FDC's fold-back at 6 MHz.
XLD    limit_d PB    VDDA    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2.95 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ ceiling current
XLO    limit_o PB    VDDA    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2.95 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ matched to XLD
XMD    steer   steer limit_d VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4   ad=0.15 as=0.15 pd=1.58 ps=1.58 $ narrow, keeps XOF out of triode
XMO    ramp    steer limit_o VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4   ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matched to XMD

* timing capacitors
XCA    cap_a VSS sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85 $ 128 fF, 31 MHz/V with the doublet
XCB    cap_b VSS sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85 $ matched to XCA

* capacitor switches
* The switches follow the slave latch and its complement directly. Their brief
* overlap only dumps the capacitor that is about to be reset.
XWA    ramp  data    cap_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries only the ramp current
XWB    ramp  slave_b cap_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZA    cap_a slave_b VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets 128 fF in under 1 ns
XZB    cap_b data    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZR    ramp  reset   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ramp held at VSS in power-down

* threshold VDDA/5
* The string runs from run, so it is off in power-down and its tap follows VDDA at DC.
* The MIM divider has the same ratio and the same time constant in each arm, so the tap
* stays at a fifth of VDDA through a supply step and holds still at each firing. The
* string carries 1 uA because the poly's own capacitance to the substrate spoils the
* divider's ratio at release. A 100 nA string held the tap 28 % low from 2 us to 6 us
* after release, longer than a frequency point of the block testbenches.
XR1    run        string_a  VSS sky130_fd_pr__res_high_po w=0.35 l=359.7  $ 360 kOhm, 1 uA in the string at tt
XR2    string_a   string_b  VSS sky130_fd_pr__res_high_po w=0.35 l=359.7  $ five equal units, ratio 1/5
XR3    string_b   string_c  VSS sky130_fd_pr__res_high_po w=0.35 l=359.7
XR4    string_c   threshold VSS sky130_fd_pr__res_high_po w=0.35 l=359.7
XR5    threshold  VSS       VSS sky130_fd_pr__res_high_po w=0.35 l=359.7
XD1    run        threshold sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ one 76 fF unit up
XD2    threshold  VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ four units down
XD3    threshold  VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD4    threshold  VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XD5    threshold  VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* comparator, first stage
* The pair's wells are tied to VDDA. The body effect lifts comp_tail by about 0.15 V, and
* without it the pair runs out of drain voltage at the fast corner.
XC0    comp_tail   PB          VDDA      VDDA sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, 15 ns delay at the slow corner
XC1    comp_mirror ramp        comp_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, small gate charge
XC2    comp_first  threshold   comp_tail VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3    comp_mirror comp_mirror VSS       VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small and low Vt, fast node with headroom
XC4    comp_first  comp_mirror VSS       VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC7    comp_first  reset       VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, power-down clamp

* comparator, second stage
XC5    comp_out comp_first VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XC3
XC6    comp_out PB         VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA pull-up
XC8    comp_out run        VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, power-down clamp

* clock, Schmitt trigger
* comp_out can hang near mid-rail for several ns. The hysteresis gives clock one clean
* rise per firing: a plain inverter here gave runt and double clock pulses at every
* corner in whole-macro runs (design notes 5.9).
XHP1   schmitt_p comp_out VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum-size logic
XHP2   clock     comp_out schmitt_p VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN2   clock     comp_out schmitt_n VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN1   schmitt_n comp_out VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on the slow fall
XHFP   VSS       clock    schmitt_p VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHFN   VDDA      clock    schmitt_n VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKCP   clock_n   clock    VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKCN   clock_n   clock    VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* toggle flip-flop, master, open while clock is low
* The master is dynamic. It holds only for the few ns that clock is high, and with no
* feedback it has one solution at the end of any time step, so Newton cannot settle
* it in a flipped state when a step spans the clock edge.
XM1N   data       clock_n master VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM1P   data       clock   master VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5P   master_out master  VDDA   VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ buffer, the slave never writes back into the master
XM5N   master_out master  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* toggle flip-flop, slave, open while clock is high
XS1N   master_out clock   slave     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XS1P   master_out clock_n slave     VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A   slave_nor  slave   VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair as strong as the nMOS
XS2B   slave_b    reset   slave_nor VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS2C   slave_b    slave   VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2D   slave_b    reset   VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P   slave_fb   slave_b VDDA      VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, holds through a stopped oscillator
XS3N   slave_fb   slave_b VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N   slave_fb   clock_n slave     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P   slave_fb   clock   slave     VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5P   data       slave_b VDDA      VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XS5N   data       slave_b VSS       VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
XOP    OSC   data VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the FDC's two inverters
XON    OSC   data VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch hold capacitors
* Both are there for the solver, not for the circuit. At reltol 1e-4 and a 2 ns step
* the latch toggles correctly without them. With a 20 ns step, a slave without XHS
* could change state inside a step that held a whole firing, leaving no clock pulse
* in the record, and a master without XHM could be left in its other state by the
* closing gate's charge, which stopped the oscillator.
XHM    master VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF
XHS    slave  VSS sky130_fd_pr__cap_mim_m3_1 w=7   l=7   $ 102 fF

* wire estimates
CW1    ramp        VSS 2f
CW2    steer       VSS 1f
CW3    tail_a      VSS 1f
CW4    tail_b      VSS 1f
CW5    threshold   VSS 1f
CW6    comp_first  VSS 1f
CW7    comp_out    VSS 1f
CW8    offset_ref  VSS 1f
CW9    clock       VSS 1f
CW10   clock_n     VSS 1f
CW11   limit_d     VSS 0.5f
CW12   limit_o     VSS 0.5f
CW13   master      VSS 1f
CW14   master_out  VSS 1f
CW15   slave       VSS 1f
CW16   slave_b     VSS 2f
CW17   slave_fb    VSS 1f
CW18   data        VSS 2f
CW19   string_a    VSS 1f
CW20   string_b    VSS 1f
CW21   string_c    VSS 1f
CW22   stack_a     VSS 0.5f
CW23   stack_b     VSS 0.5f
CW24   offset_s    VSS 0.5f
.ends dogwood_osc
