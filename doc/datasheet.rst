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
27 C). Each comes from ``signoff sim signoff/dogwood.toml BENCH --corner tt``,
which ``make test`` runs for every block testbench except ``curvature_block``.
The curvature and quantiser gain are given at VREF 0.6 V and 1.1 V.

==============================  ==============  ============  ================
Figure                          Value           Target        Testbench
==============================  ==============  ============  ================
transconductor gain             222 V/V         205 to 235    gm_block
gain spread over +/-50 mV out   0.05 %          5 %           gm_block
output pole                     155 kHz                       gm_block
input noise at 1 Hz             0.83 uV/rtHz                  gm_block
input noise at 1 kHz            44 nV/rtHz                    gm_block
electrode current noise, 1 kHz  5.9 pA          8.4 pA        gm_block
capacitance on WE               1.9 pF                        gm_block
nMOS share of gm, VREF 1.1 V    0.65                          gm_block
offset sigma, nMOS pair alone   0.46 mV         1.5 mV        gm_block
offset sigma, pMOS pair alone   0.66 mV         1.5 mV        gm_block
transconductor supply current   5.87 uA         10 uA         gm_block
trim array supply current       4.72 uA         6 uA          gm_block
trim step at mid-scale          0.32 mV         0.4 mV        trim_block
trim step near +60 mV           0.43 mV         0.5 mV        trim_block
trim step near -60 mV           0.44 mV         0.5 mV        trim_block
trim range                      +/-110 mV       +/-60 mV      trim_block
search residual, worst          0.48 step       0.5 step      trim_block
oscillator ceiling              4.76 MHz        3.3 to 5.5    osc_block
oscillator slope at 0.29 MHz    30.3 MHz/V      27 to 33      osc_block
oscillator slope at 1.5 MHz     30.5 MHz/V      27 to 33      osc_block
oscillator slope at 2.82 MHz    29.8 MHz/V      27 to 33      osc_block
second harmonic, 0.5-2.5 MHz    0.93 %                        osc_block
comparator delay                12.0 ns         20 ns         osc_block
oscillator supply current       4.70 uA         5 uA          osc_block
quantiser gain at WE, smallest  4.07 GHz/V      5.5 to 8      curvature_block
quantiser gain at WE, largest   4.41 GHz/V      5.5 to 8      curvature_block
electrode 2nd harmonic, worst   2.63 uV         7.1 uV        curvature_block
DAC source                      23.91 nA        24 nA         dac_block
DAC sink                        11.96 nA        12 nA         dac_block
asymmetric edge charge          0.28 aC         2 aC          dac_block
FDC density at 2.8 MHz          0.930           0.933         fdc_block
FDC density at 4.5 MHz          1               1             fdc_block
sequencer search, known code    77 of 77                      seq_block
==============================  ==============  ============  ================

The oscillator's slope stays within 27 MHz/V to 33 MHz/V over the loop's
whole range, 0.29 MHz to 2.82 MHz, at every corner: 28.3 MHz/V to 29.2 MHz/V
at slow and 28.7 MHz/V to 30.6 MHz/V at fast (``osc_block`` at each corner).
Measured from the electrode through the trim and oscillator, Kg over six
segments of that range is 4.07 GHz/V to 4.41 GHz/V at tt, 2.99 GHz/V to
3.27 GHz/V at slow and 2.92 GHz/V to 3.14 GHz/V at fast (``curvature_block``
at each corner), because this transconductor gives about 140 V/V near its
balance point at tt and 100 V/V to 110 V/V at the other corners. With 205 V/V
to 235 V/V the same oscillator puts Kg at 5.8 GHz/V to 7.2 GHz/V. The
electrode's second harmonic for a sine that sweeps the oscillator from
0.5 MHz to 2.5 MHz is at most 3.7 uV (slow, VREF 1.1 V), against 7.1 uV,
which is 6.1 pA rms of harmonic current through 1 nF at 194 Hz.

5. Macro figures
================

The rows that CI runs are given below, from ``signoff run
signoff/dogwood.toml`` (worst of the three corners). The last four are the
project's own rows, taken from the trim requirement and the loop budget.

===========================  ==========  ===========  =======
Row                          Value       Limit        Status
===========================  ==========  ===========  =======
start-up time                1.0 us      5 us         met
self-bias phase margin       77 deg      45 deg       met
power-down VDDA current      10.5 nA     100 nA       met
trim search residual         0.48 step   0.5 step     met
trim step near +/-60 mV      2.56 mV     2 mV         open
electrode 2nd harmonic       3.7 uV      7.1 uV       met
quantiser gain, smallest     2.92 GHz/V  5.5 to 8     open
quantiser gain, largest      3.14 GHz/V  5.5 to 8     open
===========================  ==========  ===========  =======

The conversion rows run through ``make`` (the convert testbench from
``benches/long.toml`` at tt and VREF 0.85 V) and are not signed off. The table
below gives the three runs of that testbench started with ``signoff sim
benches/long.toml convert --corner tt``, one for each input (design notes 3.1).

===========================  ==========  ==========  ===========  ==========
Figure                       -10 nA      0 nA        +10 nA       Limit
===========================  ==========  ==========  ===========  ==========
converted minus input        0.275 nA    0.023 nA    0.574 nA     0.5 nA
wake-up, PD to READY         28.6 us     28.6 us     28.6 us      60 us
ripple on WE                 1.74 mV     1.74 mV     1.75 mV      2 mV
active power                 26.9 uW     26.3 uW     24.6 uW      60 uW
closed-loop offset           0.34 mV     0.34 mV     0.34 mV
===========================  ==========  ==========  ===========  ==========

At +10 nA the electrode was still moving during the window, so that input
misses its limit. The design notes give the details and the pending list
gives every open row.
