* ------------------------------------------------------------------------
* dogwood_trim.spice    nine-bit offset trim with switched half step
* ------------------------------------------------------------------------
.subckt dogwood_trim T8 T7 T6 T5 T4 T3 T2 T1 T0 CAL PD NB NT FOLDP FOLDN VDDA VSS

* NB is not used. The units take their current from the transconductor's tail
* line (NT), so that the step follows its gm over corners.

* control complements
* High-threshold, 0.5 um devices keep the inverters' leakage out of the power-down current.
XIT8P   T8B  T8  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT8N   T8B  T8  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT7P   T7B  T7  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT7N   T7B  T7  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT6P   T6B  T6  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT6N   T6B  T6  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT5P   T5B  T5  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT5N   T5B  T5  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT4P   T4B  T4  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT4N   T4B  T4  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3P   T3B  T3  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT3N   T3B  T3  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2P   T2B  T2  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2N   T2B  T2  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1P   T1B  T1  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT1N   T1B  T1  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0P   T0B  T0  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT0N   T0B  T0  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICALP  CALB CAL VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICALN  CALB CAL VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPDP   PDB  PD  VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIPDN   PDB  PD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* unit line
* ------------------------------------------------------------------------
* Four copies of a tail unit (1.0 uA at tt, half the nMOS tail) feed a diode of
* twenty units, so a unit carries 1/40 of the tail (52 nA) and the LSB 1/320 (6.5 nA).
* A unit is two 15 um devices in series at 0.35 V of overdrive, which keeps the
* units' noise well below the pairs'. The line carries about
* 6 pF of gates, and the full micro-amp settles it within 5 us of power-up.
XRT    PT  NT  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ four tail units, one mismatch draw of their sum
XDTa   DM   PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=20 mult=20
XDTb   PT   PT  DM   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=20 mult=20
XCLPT  PT  PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider gate line
* One diode drop below VDDA at a high density puts UD about 0.18 V above the
* fold nodes at tt and leaves the divided unit 0.44 V across its devices. The
* divider's drop comes out of the divided unit's headroom, so it is kept small:
* with 0.25 V the divided unit carried 0.6 % less than a bit unit, and the step
* at every carry into bit 3 or above grew by 13 % of an LSB.
XRC    PTC NT  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail unit
XDC    PTC PTC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, Vsg of a unit plus a divider
XCLPC  PTC PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* binary units, bits 8 to 3
* ------------------------------------------------------------------------
* Every bit is the one unit with m, so all bits share one model bin. The kit's
* mult scales a bit's single mismatch draw to that of its unit count, which is
* what a bit switched as a whole needs, and keeps about 120 devices out of every
* transient. A high bit steers its units to FOLDP, a low bit to FOLDN.
* bit 8, 32 units
XU8a    M8  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XU8b    U8  PT  M8   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
XS8P   FOLDP T8B U8 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS8N   FOLDN T8  U8 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 7, 16 units
XU7a    M7  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XU7b    U7  PT  M7   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XS7P   FOLDP T7B U7 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS7N   FOLDN T7  U7 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 6, 8 units
XU6a    M6  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
XU6b    U6  PT  M6   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
XS6P   FOLDP T6B U6 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS6N   FOLDN T6  U6 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 5, 4 units
XU5a    M5  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XU5b    U5  PT  M5   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XS5P   FOLDP T5B U5 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS5N   FOLDN T5  U5 VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 4, 2 units
XU4a    M4  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XU4b    U4  PT  M4   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XS4P   FOLDP T4B U4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N   FOLDN T4  U4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3, 1 unit
XU3a    M3  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3b    U3  PT  M3   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P   FOLDP T3B U3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N   FOLDN T3  U3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* bits 2 to 0 and the half step
* ------------------------------------------------------------------------
* One more unit is split by sixteen equal devices into sixteenths of itself:
* eight for bit 2, four for bit 1, two for bit 0, one for the half step and one
* fixed on FOLDN, so the total stays constant. The fixed sixteenth once went to
* VSS, where its drain took it 3 % above its share; on FOLDN it sees the same
* drain voltage as the others. The split is exact at nominal, which keeps the
* weights binary where a unit of LSB size would need a 240 um channel. As for
* bits 8 to 3, each group of sixteenths is one device with m, its mismatch that
* of its sum, which keeps eleven devices out of every transient.
XUDa   MD  PT  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUDb   UD  PT  MD   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV2    U2  PTC UD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=8 mult=8 $ eight sixteenths, weak inversion, 4 um2 each against mismatch
XV1    U1  PTC UD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 mult=4 $ four sixteenths
XV0    U0  PTC UD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=2 mult=2 $ two sixteenths
XVH    H   PTC UD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one sixteenth, the half step
XVS    FOLDN PTC UD VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one sixteenth, fixed
XS2P   FOLDP T2B U2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N   FOLDN T2  U2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P   FOLDP T1B U1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N   FOLDN T1  U1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0P   FOLDP T0B U0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0N   FOLDN T0  U0 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half step
* On FOLDN while CAL is high and on FOLDP once it falls, so the truncating search
* ends half a step towards the rejected code.
XSHP   FOLDP CAL  H VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHN   FOLDN CALB H VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
CWPT   PT  VSS 6f
CWPTC  PTC VSS 2f
CWUD   UD  VSS 2f
CWH    H   VSS 1f
CWU0   U0  VSS 1f
CWU1   U1  VSS 1f
CWU2   U2  VSS 1f
CWU3   U3  VSS 1.5f
CWU4   U4  VSS 2f
CWU5   U5  VSS 2.5f
CWU6   U6  VSS 3f
CWU7   U7  VSS 3.5f
CWU8   U8  VSS 4f
.ends dogwood_trim
