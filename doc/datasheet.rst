=================
dogwood datasheet
=================

1. Description
==============

dogwood converts the working-electrode current of an electrochemical sensor,
within +/-10 nA, into a 6 MHz bitstream while it holds the electrode at VREF,
0.6 V to 1.1 V. The electrode's double-layer capacitance integrates the
difference between the sensor current and a 1-bit DAC (24 nA against a 12 nA
sink). A complementary folded-cascode transconductor compares the electrode
with VREF and steers the charging current of a single-comparator relaxation
oscillator, and a two-phase FDC of sky130_fd_sc_hd cells gives one bit per
clock. The converted current is 12 nA - 24 nA * d, where d is the density of
ones. A wake-up sequencer trims the transconductor's offset and the
oscillator's centre frequency in 212 clocks before conversion starts.

The figures in this datasheet are from the schematic (no layout is drawn yet)
and name the run that made them.

2. Ports
========

The macro has the following ports. Digital levels are those of VDDD.

======  =========  ===========================================================
Port    Direction  Description
======  =========  ===========================================================
VDDA    supply     analog supply, 1.62 V to 1.98 V
VDDD    supply     digital supply (FDC, sequencer, interface cells)
VSS     supply     common ground
WE      analog     working electrode
VREF    analog     electrode set point, 0.6 V to 1.1 V, also the DAC dummy node
IBIAS   analog     1.0 uA reference sunk by the macro from a source on VDDA
CLK     input      6 MHz conversion clock
PD      input      power-down, high while off
BIT     output     bitstream, one bit per rising CLK edge
READY   output     high once calibration is done and the loop is closed
======  =========  ===========================================================

CLK must run whenever PD is low. A stopped clock leaves the DAC on its last
bit, which drives the electrode towards its compliance at 12 mV/ms (12 nA into
the 1 nF double layer), so PD must be raised before the clock stops.

3. Operation
============

While PD is high every analog branch is cut, CAL is high (the transconductor's
input is tied to VREF), the DAC is off and TRIM is 256. After PD falls the
sequencer waits 32 clocks, then decides the nine trim bits from the most
significant down, each on a count of BIT over 16 clocks after 4 clocks of
settling; a bit is kept when the count is above 8. A half-step unit of the
trim array sits on the negative fold node during the search and moves to the
positive one when CAL falls, so a search that decides each bit on a settled
output ends within about half a step of the crossing (0.52 step at the worst
carry, design notes 1.21). CAL then falls, DACEN and READY rise, and the loop
slews the electrode to VREF plus the residual before it converts. READY rises
212 clocks after PD falls.

The sequencer's 4 settling clocks (0.67 us) are shorter than the
transconductor's recovery from a large trial change, which saturates its
outputs (its output pole alone, 144 kHz in section 4, has a time constant of
about 1.1 us). Where the crossing lies a few steps past a trial that follows
a large change, the count still reads the sign of the previous trial, the bit
is decided wrongly and the later bits cannot undo it. Such a search misses
the half step and can end several steps from the crossing.

4. Block figures
================

The table below gives the block figures at the typical corner (tt, 1.8 V,
27 C). The transconductor, trim, curvature, DAC and FDC figures come from the
``.ci/run`` of commit 0accc4a (``signoff run signoff/dogwood.toml``, every
corner), the oscillator and sequencer figures from ``signoff sim
signoff/dogwood.toml osc_block seq_block --corner tt`` on the same circuits.
They are the figures of the cells of that commit. Since then the
transconductor, trim array, oscillator, switch driver and DAC have changed
(design notes 1.20 to 1.22, 3.14 and 5.10, with their runs), and the bias
cell, FDC and sequencer have not.
Offset sigmas are over the 10 mismatch seeds of ``gm_block`` in the
``.ci/run`` of commit 3122402, after the trim array's parallel groups became
single devices with ``m`` (design notes 3.13), which changed their draws; the
trim figures at tt did not move (``trim_block`` at tt on that netlist). The curvature
and quantiser gain are given at VREF 0.6 V and 1.1 V.

==============================  ==============  ============  ================
Figure                          Value           Target        Testbench
==============================  ==============  ============  ================
transconductor gain             222 V/V         205 to 235    gm_block
gain spread over +/-50 mV out   0.05 %          5 %           gm_block
output pole                     144 kHz                       gm_block
input noise at 1 Hz             0.88 uV/rtHz                  gm_block
input noise at 1 kHz            47 nV/rtHz                    gm_block
electrode current noise, 1 kHz  5.9 pA          8.4 pA        gm_block
capacitance on WE               1.9 pF                        gm_block
nMOS share of gm, VREF 1.1 V    0.65                          gm_block
offset sigma, nMOS pair alone   0.33 mV         1.5 mV        gm_block
offset sigma, pMOS pair alone   1.10 mV         1.5 mV        gm_block
transconductor supply current   5.87 uA         10 uA         gm_block
trim array supply current       4.72 uA         6 uA          gm_block
trim step at mid-scale          0.32 mV         0.4 mV        trim_block
trim step near +60 mV           0.43 mV         0.5 mV        trim_block
trim step near -60 mV           0.44 mV         0.5 mV        trim_block
trim range                      +110/-111 mV    +/-60 mV      trim_block
settled search residual, worst  0.48 step       0.5 step      trim_block
oscillator ceiling              4.71 MHz        3.3 to 5.5    osc_block
oscillator slope at 0.29 MHz    31.6 MHz/V      27 to 33      osc_block
oscillator slope at 1.5 MHz     32.2 MHz/V      27 to 33      osc_block
oscillator slope at 2.82 MHz    30.7 MHz/V      27 to 33      osc_block
second harmonic, 0.5-2.5 MHz    1.20 %                        osc_block
comparator delay                11.9 ns         20 ns         osc_block
oscillator supply current       5.50 uA         5 uA          osc_block
quantiser gain at WE, smallest  6.82 GHz/V      5.5 to 8      curvature_block
quantiser gain at WE, largest   7.58 GHz/V      5.5 to 8      curvature_block
electrode 2nd harmonic, worst   1.71 uV         7.1 uV        curvature_block
DAC source                      23.93 nA        24 nA         dac_block
DAC sink                        11.96 nA        12 nA         dac_block
asymmetric edge charge          0.28 aC         2 aC          dac_block
FDC density at 2.8 MHz          0.930           0.933         fdc_block
FDC density at 4.5 MHz          1               1             fdc_block
sequencer search, known code    309 (309 set)                 seq_block
==============================  ==============  ============  ================

The DAC figures are for nominal devices, since ``dac_block`` runs no
mismatch samples. With mismatch (``signoff sim signoff/dogwood.toml dac_block
--corner tt --samples 8 --at vref=0.85`` on commit 1dadbd2) the source spans
23.40 nA to 25.71 nA, the ratio error -2.96 % to +5.77 % and the asymmetric
edge charge 0.73 aC to 4.90 aC, so the ratio error fails its 1 % target, the
source its 2.5 % and the edge charge its 2 aC.

The oscillator draws 5.5 uA against its 5 uA share: its threshold string
carries 1 uA (design notes 5.8). At every corner and both ends of the sweep,
Kg over six segments of 0.29 MHz to 2.82 MHz is 6.25 GHz/V to 7.58 GHz/V
(``curvature_block`` in that CI run, rows ``quantiser_gain_min`` and
``quantiser_gain_max``).

5. Macro figures
================

The rows below come from ``signoff run signoff/dogwood.toml`` in the
``.ci/run`` of commit 3122402 on a clean clone with an empty HOME (worst of
tt, slow and fast, and of the mismatch seeds where a row takes them), except
the ripple. They are schematic figures of the cells of commit 3122402, with
no device bypass in any whole-macro testbench. Since then the
transconductor, trim array, oscillator, switch driver and DAC have changed
(section 4). The ripple is from whole convert runs of the present cells at
tt and VREF 1.1 V and from 150-clock slices at tt, slow and fast with the
present driver and DAC switches (design notes 3.14).

================================  ===========  ===========  =======
Row                               Value        Limit        Status
================================  ===========  ===========  =======
converted minus input, tt,        0.025 nA     0.5 nA       met
0.85 V, -10/0/+10 nA
converted minus input, +/-10 nA,  0.125 nA     0.5 nA       met
0.6 V and 1.1 V, every corner
wake-up, PD release to READY      35.25 us     60 us        met
ripple on WE, full scale          0.95 mV      2 mV         met
wait after the sensor step        5.51 tau     5 tau        met
offset after calibration,         0.41 mV      8 mV         met
3 seeds a corner
offset, trim at mid-scale         4.04 mV      reported
start-up time                     4.4 us       5 us         met
self-bias phase margin            85 deg       45 deg       met
power-down VDDA current           2.8 nA       100 nA       met
trim search residual, settled     0.48 step    0.5 step     met
trim step near +/-60 mV           0.46 mV      0.5 mV       met
electrode 2nd harmonic            2.5 uV       7.1 uV       met
quantiser gain                    6.28-7.56    5.5 to 8     met
                                  GHz/V
transconductor gain               209-229 V/V  205 to 235   met
electrode current noise, 1 kHz    6.1 pA       8.4 pA       met
DAC ratio error, nominal devices  0.55 %       1 %          met
FDC views, count difference       1            1            met
integrity counts, every run       0            0            met
================================  ===========  ===========  =======

The table below gives each convert run of that CI run, on the cells of
commit 3122402: the 480-clock mean converted current minus the input less its
leak through Rct, the loop's own time constant after the sensor step and the
number of them in the wait, and the peak-to-peak ripple on WE and on the
double-layer node over the window.
Every run woke in 35.25 us and counted no integrity miss.

======  =======  ======  ========  =======  =====  ========  =======  =========
Corner  VREF     Input   Error     Tau      Wait   WE pp     DL pp    CPU
======  =======  ======  ========  =======  =====  ========  =======  =========
tt      0.85 V   -10 nA  0.025 nA  25.0 us  7.40   0.67 mV   4.1 uV   1,714 s
tt      0.85 V   0 nA    0.024 nA                  0.80 mV   3.8 uV   1,572 s
tt      0.85 V   +10 nA  0.025 nA  31.1 us  5.95   0.66 mV   4.6 uV   877 s
tt      0.6 V    -10 nA  0.000 nA  25.8 us  7.16   0.36 mV   4.2 uV   1,752 s
tt      0.6 V    +10 nA  0.050 nA  30.7 us  6.02   0.35 mV   4.5 uV   873 s
tt      1.1 V    -10 nA  0.050 nA  24.6 us  7.53   2.26 mV   4.1 uV   2,106 s
tt      1.1 V    +10 nA  0.000 nA  29.7 us  6.23   2.23 mV   4.4 uV   1,114 s
slow    0.6 V    -10 nA  0.025 nA  27.7 us  6.69   0.37 mV   4.5 uV   1,561 s
slow    0.6 V    +10 nA  0.100 nA  31.4 us  5.90   0.40 mV   4.3 uV   856 s
slow    1.1 V    -10 nA  0.000 nA  27.2 us  6.79   1.68 mV   4.1 uV   1,883 s
slow    1.1 V    +10 nA  0.050 nA  33.6 us  5.51   1.72 mV   4.9 uV   1,133 s
fast    0.6 V    -10 nA  0.050 nA  25.1 us  7.37   0.40 mV   4.3 uV   2,012 s
fast    0.6 V    +10 nA  0.000 nA  31.9 us  5.80   0.39 mV   4.5 uV   1,109 s
fast    1.1 V    -10 nA  0.125 nA  24.2 us  7.64   1.45 mV   4.1 uV   2,000 s
fast    1.1 V    +10 nA  0.000 nA  32.8 us  5.65   1.46 mV   4.6 uV   1,095 s
======  =======  ======  ========  =======  =====  ========  =======  =========

The window of 480 clocks resolves 0.05 nA of converted current (one bit in
480 of 24 nA), so errors of 0.000 nA to 0.125 nA are within three bits of
the input. The WE column is the ripple of the switch driver and DAC of that
commit; with the present cells the runs at tt and 1.1 V give 0.71 mV and
0.72 mV (design notes 3.14). The CPU column is each run's analysis time with
the other runs of CI beside it.

Active power at 0 nA and tt, with the FDC as kit-cell transistors, is
34.7 uW (33.4 uW from VDDA, 1.3 uW from VDDD) against 60 uW, from the power
testbench run through ``make power`` at commit 3122402; it does not run in
CI (design notes 3.8).
