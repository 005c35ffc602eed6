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
oscillator's centre frequency in 172 clocks before conversion starts.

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
bit, which drives the electrode to its compliance at 12 mV/us, so PD must be
raised before the clock stops.

3. Operation
============

While PD is high every analog branch is cut, CAL is high (the transconductor's
input is tied to VREF), the DAC is off and TRIM is 256. After PD falls the
sequencer waits 32 clocks, then decides the nine trim bits from the most
significant down, each on a count of BIT over 16 clocks after 4 clocks of
settling; a bit is kept when the count is above 8. A half-step unit of the
trim array sits on the negative fold node during the search and moves to the
positive one when CAL falls, so the residual is within half a step. CAL then
falls, DACEN and READY rise, and the loop slews the electrode to VREF plus the
residual before it converts. READY rises 212 clocks after PD falls.

4. Block figures
================

The table below gives the block figures at the typical corner (tt, 1.8 V,
27 C). The transconductor, trim, curvature, DAC and FDC figures come from the
``.ci/run`` of commit 0accc4a (``signoff run signoff/dogwood.toml``, every
corner), the oscillator and sequencer figures from ``signoff sim
signoff/dogwood.toml osc_block seq_block --corner tt`` on the same circuits.
Offset sigmas are over the 10 mismatch seeds of ``gm_block``. The curvature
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
offset sigma, nMOS pair alone   0.36 mV         1.5 mV        gm_block
offset sigma, pMOS pair alone   1.08 mV         1.5 mV        gm_block
transconductor supply current   5.87 uA         10 uA         gm_block
trim array supply current       4.72 uA         6 uA          gm_block
trim step at mid-scale          0.32 mV         0.4 mV        trim_block
trim step near +60 mV           0.43 mV         0.5 mV        trim_block
trim step near -60 mV           0.44 mV         0.5 mV        trim_block
trim range                      +110/-111 mV    +/-60 mV      trim_block
search residual, worst          0.48 step       0.5 step      trim_block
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

The oscillator draws 5.5 uA against its 5 uA share: its threshold string
carries 1 uA (design notes 5.8). At every corner and both ends of the sweep,
Kg over six segments of 0.29 MHz to 2.82 MHz is 6.25 GHz/V to 7.58 GHz/V
(``curvature_block`` in that CI run, rows ``quantiser_gain_min`` and
``quantiser_gain_max``).

5. Macro figures
================

The rows below come from ``signoff run signoff/dogwood.toml`` in the
``.ci/run`` of commit 0accc4a (worst of tt, slow and fast, and of the
mismatch seeds where a row takes them). They are schematic figures. That run
still set device bypass in the whole-macro testbenches; the offset figures
are the ones it affects least, since the offset testbench drives the
electrode through its 10 kOhm without the double-layer capacitance (design
notes 3.11).

================================  ===========  ===========  =======
Row                               Value        Limit        Status
================================  ===========  ===========  =======
offset after calibration          0.41 mV      8 mV         met
offset, trim at mid-scale         2.14 mV      reported
start-up time                     4.4 us       5 us         met
self-bias phase margin            85 deg       45 deg       met
power-down VDDA current           2.8 nA       100 nA       met
trim search residual              0.48 step    0.5 step     met
trim step near +/-60 mV           0.46 mV      0.5 mV       met
electrode 2nd harmonic            2.5 uV       7.1 uV       met
quantiser gain                    6.25-7.58    5.5 to 8     met
                                  GHz/V
transconductor gain               209-229 V/V  205 to 235   met
electrode current noise, 1 kHz    6.1 pA       8.4 pA       met
DAC ratio error                   0.55 %       1 %          met
FDC views, count difference       1            1            met
================================  ===========  ===========  =======

The conversion rows run through ``make`` (the convert testbench from
``benches/long.toml``) and are not signed off; ``signoff/pending`` lists them
with their figures. The table below gives the three runs of ``make`` at tt and
VREF 0.85 V, without device bypass and with the wait of design note 3.12.

===========================  ==============  ==============  ===========  ==========
Figure                       -10 nA          0 nA            +10 nA       Limit
===========================  ==============  ==============  ===========  ==========
converted minus input        not finished    not finished    0.025 nA     0.5 nA
loop time constant                                           31.1 us
wait after the step                                          5.95 tau     5 tau
ripple on WE                                                 0.74 mV      2 mV
wake-up, PD to READY                                         35.25 us     60 us
closed-loop offset                                           -0.17 mV
===========================  ==============  ==============  ===========  ==========

The runs at -10 nA and 0 nA had not finished when this table was written
(more than 63 CPU minutes each, beside a ``.ci/run``).
