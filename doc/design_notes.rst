====================
dogwood design notes
====================

Each note gives the symptom that was seen, its cause and the fix. Figures name
the run that made them. Scratch runs were plain ngspice runs of the cells at
the typical corner (tt, 1.8 V, 27 C) with the kit's combined models.

1. Transconductor and trim
==========================

1.1 Binary weights broken at the MSB
------------------------------------

Symptom: in the first trim array the crossing moved by 0.08 mV from code 63
to 64 and by 1.8 mV from 64 to 65 (scratch DC sweep of bias, transconductor
and trim).

Cause: the bits were scaled by width from W = 0.5 um to W = 32 um. The kit
bins its models by width, so the LSB and the MSB used different model bins and
their currents per unit width differed by one LSB in 64.

Fix: every bit repeats one W = 0.42 um, L = 4 um unit with ``m``, so all bits
share one bin. The kit's ``mult`` is set with it, so that the mismatch of a bit
scales with its unit count. The steps at codes 63 and 64 then became 1.55 mV
and 1.62 mV.

1.2 Trim line too heavy to start in time
----------------------------------------

Symptom: 25 nA units on the shared PB line needed about 2,500 um2 of gate
(23 pF), which the 0.5 uA PB diode would charge in about 20 us, longer than
the 32-clock wait before the search.

Cause: the units ran at the current density of the 1 uA bias diode, so each
needed a long channel.

Fix: the trim array has its own line (PT), a diode of 26 units fed by a
0.42 uA copy of the transconductor's nMOS tail. The units are 0.42 um by 4 um,
the line carries about 2 pF and starts in about 3 us, and the step follows the
tail current, which also sets the pairs' gm.

1.3 Sinks in triode under a low cascode bias
---------------------------------------------

Symptom: the bottom fold node sat at 0.10 V, so the self-biased sinks were in
triode (scratch operating point).

Cause: the NC diode (W = 0.42 um, L = 16 um at 0.25 uA) gave only 0.84 V.

Fix: two L = 20 um devices in series lift NC to 1.03 V, and the fold node to
0.26 V.

1.4 Feed-forward capacitors in the self-bias loop
-------------------------------------------------

Symptom: with 200 fF from each output to CMS the self-bias loop crossed unity
at 68 MHz with 99 degrees of margin; without them at 12.8 MHz with 134 degrees
(stability deck in a scratch run with 20 fF standing for the oscillator).

Cause: the capacitors had been added against a slow pole at CMS that the loop
does not have, because the sinks' gates load CMS lightly.

Fix: the capacitors were removed, which also moves the differential output
pole from 64 kHz to 350 kHz.

1.5 Trim step grows towards the ends of the range
-------------------------------------------------

Symptom: the step is 1.55 mV and 1.62 mV at mid-scale but 4.3 mV near code 13
and 4.6 mV near code 114, where the trim corrects about +111 mV and -117 mV
(``trim_block`` at tt).

Cause: the input pairs run in weak inversion, whose transfer is a tanh, so the
input change that balances one unit of trim current grows as the pairs are
unbalanced by a large offset.

Fix: none yet. The steps at the codes nearest +/-60 mV of input are 2.23 mV
and 2.28 mV at tt, 2.46 mV and 2.31 mV at slow and 2.53 mV and 2.56 mV at
fast (``trim_block`` through ``signoff sim`` at each corner), against 2 mV
or less over at least +/-60 mV. The rows ``trim_step_plus60`` and
``trim_step_minus60`` are pending. The pairs must be linearised, by source
degeneration or more tail current, at the cost of noise.

1.6 Transconductor noise over its budget
-----------------------------------------

Symptom: ``gm_block`` at tt gives 16.4 uV/rtHz at 1 Hz, 890 nV/rtHz at 1 kHz
and 347 nV/rtHz at 10 kHz against a budget of 1.4 uV/rtHz at 1 Hz and
50 nV/rtHz white.

Cause: flicker noise of the small fold sources, self-biased sinks and trim
units, whose gm is comparable to that of the input pairs, dominates up to
beyond 10 kHz.

Fix: none yet. The fold and sink devices must be made long and run at a high
overdrive, and the trim units larger, before the model takes this figure.

1.7 Bias cascode line fails the slow models
-------------------------------------------

Symptom: every testbench at the slow corner failed its operating point.

Cause: nfet_01v8 at W = 0.42 um and L >= 19 um fails the ss model's parameter
check (Pclm < 0); the NC diodes of the bias cell were W = 0.42 um, L = 20 um.

Fix: the NC diodes are W = 0.5 um.

1.8 DAC currents
----------------

Symptom: single long mirror devices against the L = 2 um unit drifted 3 to
9% across corners, and the PB line itself gave 1.079 uA for its 1 uA unit at
tt and moved 2.6 nA/V with VDDA (``dac_block`` runs at tt, slow and fast).

Cause: the long devices sit in other model bins than the unit, and the PB
feeder runs at a higher drain voltage than the reference diode.

Fix: both DAC currents are stacks of unit-length segments on NB; the source
copies its 24 nA through a local pMOS diode, so the DAC no longer takes PB
(the pin stays for the symbol). The 24:12 ratio is then within 0.3% at every
corner and both ends of VREF.

1.9 DAC enable and switch edges
-------------------------------

Symptom: gating the cascode gates from DACEN pulled NC down by 0.24 V for
about 5 us; LVT steering switches leaked 0.5% at fast and 70 C; full-swing
edges kicked the switch gates by 0.3 V.

Cause: the cascode gates are shared bias lines; LVT devices leak at the fast
corner; the gates were driven without a cascode in the driver.

Fix: enable switches sit at the drains and dump into VREF; the steering
switches are standard-Vt with standard-Vt cascodes; the driver's output stage
is cascoded. The asymmetric edge charge is then at most 0.54 aC at every
corner and both ends of VREF.

1.10 Quantiser gain below its budget
------------------------------------

Symptom: measured from the electrode through transconductor, trim and
oscillator, Kg is 3.98 GHz/V to 4.17 GHz/V at tt, 3.13 GHz/V to 3.40 GHz/V at
slow and 2.81 GHz/V to 2.88 GHz/V at fast (``curvature_block`` at VREF 0.6 V,
0.85 V and 1.1 V), against 4 GHz/V to 8 GHz/V. The product of the block
figures gave 5.5 GHz/V.

Cause: near its balance point, with the trim at mid-scale, the transconductor
gives about 150 V/V, not the 185 V/V of its own testbench, and its gain falls
further at the corners.

Fix: the oscillator's slope now holds over the whole range (5.1), and the
rows ``quantiser_gain_min`` and ``quantiser_gain_max`` hold Kg within
5.5 GHz/V to 8 GHz/V over six segments from 0.29 MHz to 2.82 MHz. With this
transconductor ``curvature_block`` gives the figures below, so both rows stay
pending until the transconductor gives 205 V/V to 235 V/V, which with the
oscillator's 28.3 MHz/V to 30.6 MHz/V (``osc_block``) puts Kg at 5.8 GHz/V to
7.2 GHz/V.

The table below gives ``curvature_block`` at each corner (``signoff sim
signoff/dogwood.toml curvature_block --corner C --at vref=0.6,1.1``).

======  ======  ===========  ===========  ===============
Corner  VREF    Kg smallest  Kg largest   WE 2nd harmonic
======  ======  ===========  ===========  ===============
tt      0.6 V   4.14 GHz/V   4.41 GHz/V   2.63 uV
tt      1.1 V   4.07 GHz/V   4.32 GHz/V   2.58 uV
slow    0.6 V   3.04 GHz/V   3.27 GHz/V   3.48 uV
slow    1.1 V   2.99 GHz/V   3.23 GHz/V   3.66 uV
fast    0.6 V   2.92 GHz/V   3.07 GHz/V   2.96 uV
fast    1.1 V   2.95 GHz/V   3.14 GHz/V   2.21 uV
======  ======  ===========  ===========  ===============

The ratio of these Kg to the oscillator's slope puts the transconductor's
gain near balance at about 140 V/V at tt, 110 V/V at slow and 100 V/V at fast.

1.11 DAC strings
----------------

Symptom: the DAC held 144 unit devices in series strings, a third of the
device-evaluation time of a whole-macro run, for currents that only hold a
DC level.

Cause: every copy was built of segments that match a bias unit, including the
pMOS diode and source, which only need to match each other, and the 12 nA sink
was a string of 71 segments on NB.

Fix: the three pMOS copies (diode, source and a new copy for the sink) are
four 20 um segments each, all in one model bin. The third copy feeds an
8-segment nMOS diode string (NL), and the sink is a 16-segment string on NL,
so 72 string devices are left. Two leaner versions failed at the corners
(scratch runs of the ``dac_block`` deck): a 6-segment NB string into a
single pMOS diode with a 7-segment source gave 19.4 nA at slow and 24.5 nA
at fast, because the diode at 143 nA sat near triode; an NL of one segment
with a sink of two gave a ratio error of -1.8 % at tt, +1.5 % at slow and
-4.1 % at fast, because the two top drains sit at different voltages in weak
inversion. ``dac_block`` gives the figures below (``signoff sim
signoff/dogwood.toml dac_block --corner C --at vref=0.6,1.1``).

======  ======  ==========  ==========  ===========  ====================
Corner  VREF    Source      Sink        Ratio error  Asymmetric edge charge
======  ======  ==========  ==========  ===========  ====================
tt      0.6 V   23.93 nA    11.96 nA    +0.08 %      0.22 aC
tt      1.1 V   23.91 nA    11.96 nA    -0.03 %      0.28 aC
slow    0.6 V   23.92 nA    11.90 nA    +0.55 %      0.03 aC
slow    1.1 V   23.91 nA    11.90 nA    +0.50 %      0.25 aC
fast    0.6 V   23.89 nA    11.97 nA    -0.18 %      0.44 aC
fast    1.1 V   23.85 nA    11.97 nA    -0.35 %      0.39 aC
======  ======  ==========  ==========  ===========  ====================

2. Mixed-signal simulation
==========================

2.1 Time reversal in d_cosim
----------------------------

Symptom: ngspice printed "time reversal ... in Icarus Shim VPI" at each trim
change, which voids the run.

Cause: d_cosim shortens the time step when an output changes; when ngspice
then rejects that step it backs up to a time that Icarus has already passed.

Fix: the d_cosim delay is 1 ns, so the outputs change after the step is
accepted.

2.2 FDC miscount at the default trtol
-------------------------------------

Symptom: the FDC testbench read a density of 0.75 at 4.5 MHz instead of one.

Cause: the kit's logic cells carry no junction capacitance, so the solver
takes a clock edge in one step; a toggle flip-flop then toggles twice or a
sampler captures on the falling clock edge.

Fix: every run uses ``trtol=1`` (``[spice]`` in the configurations); see also 3.2.

2.3 One Icarus run a process
----------------------------

Symptom: a second ``tran`` after ``reset`` in a deck that holds the sequencer
prints "This VVP simulation has already run" and hangs.

Cause: the Icarus engine behind d_cosim can be started once per process.

Fix: every deck that holds the sequencer runs one transient and loops no
analyses.

2.4 Trim testbench stalls under signoff
---------------------------------------

Symptom: ``signoff sim signoff/dogwood.toml trim_block`` did not finish in
5 minutes; its log holds thousands of gmin-stepping notes. The same deck run
by plain ngspice in the same folder finished in 17 s (step 1.63 mV at code 64,
worst search residual 0.477 step).

Cause: with ``ngbehavior=hsa``, which signoff sets for the kit, ngspice solves
each point of a ``dc`` sweep from scratch rather than from the previous point,
and here nearly every point then needs gmin stepping. The deck's 36,000 sweep
points cost about 0.05 s each, whether the code had been changed or not (one
151-point sweep took 1 s in a plain scratch run and 8 s with ``hs`` set).

Fix: the testbench finds each crossing by bisecting ``op`` points on VWE, with
18 halvings over +/-250 mV and the last bracket interpolated, and sets the code
bits from plain sources. ``signoff sim`` then takes 22 s at tt, 17 s at slow
and 17 s at fast. The window was widened from +/-150 mV, which the crossing at
code 13 leaves at slow (157 mV) and those at codes 13 and 115 leave at fast
(151 mV and -165 mV). There the sweep's measure would have failed and kept its
last value.

2.5 Electrode voltage rounded by alter
--------------------------------------

Symptom: the first curvature testbench failed at VREF 1.1 V, where two
different electrode voltages gave the same oscillator frequency.

Cause: ``alter`` passes a source's value with six significant digits, so an
electrode source near 1.1 V moved in steps of 10 uV, while the whole range
from 0.5 MHz to 2.5 MHz is about 0.5 mV of WE.

Fix: the testbench drives WE as a small offset source in series with VREF and
alters only the offset.

3. Whole loop
=============

3.1 CPU cost of a transistor clock
----------------------------------

Symptom: a convert run did not finish within 40 minutes.

Cause: with every block as transistors, the FDC and the sequencer's buffers
as kit cells and the sequencer in Icarus, one clock costs about 130 accepted
time points at 8 to 9 Newton iterations each. A scratch run of the convert
deck shortened to 100 us (600 clocks) took 29 minutes of CPU at tt, about
2.9 s a clock, and a 40 us run 395 s (1.65 s a clock, during calibration).
The plan assumed 0.1 s a clock. The locked rows then need about 17 runs of
convert (about 1,900 clocks each, at twice the cost a clock with the
tolerance of 3.2), 27 of offset, 27 of untrimmed and 6 of psrr,
roughly 66,000 clocks or about 110 CPU hours at 6 s a clock.

A later scratch run of the convert testbench cut to 233 clocks (calibration
and 58 clocks of conversion, tt, ``reltol=1e-4``, 2 ns largest step) took
1,330 s, 5.7 s a clock, with 465 accepted time points a clock and a quarter of
all steps rejected. In a run of the same deck at the default tolerance, each clock edge
cost about 46 time points, each oscillator edge about 74, and the 2 ns step
limit about 53 a clock between edges, at about 1.5 ms of CPU for each Newton
iteration of the roughly 700 devices.

The full convert runs of 3.5 (1,859 clocks each, tt) took 6,030 s at +10 nA,
7,680 s at 0 nA and 8,360 s at -10 nA, 3.2 s to 4.5 s a clock, more where the
oscillator runs faster. These runs were started with ``signoff sim`` on
``benches/long.toml``, whose time limit of 150 minutes for the bench was too
short, so the three signoff processes were stopped after 75 minutes and the
ngspice runs that they had started, each with the deck and cells that signoff
had written, ran on to their ends. The limit is now 240 minutes.

Fix: none that fits CI. The three runs of ``convert_typical`` alone need
about 22,000 s, over 6 CPU hours, against about 3 CPU hours for the whole of
CI on two cores. The convert, offset, untrimmed and psrr
testbenches run through ``make`` from ``benches/long.toml`` and their rows are
pending.

3.2 FDC drops events inside the loop
------------------------------------

Symptom: in the shortened convert run at tt the oscillator ran at 2.2 MHz to
3.2 MHz after READY while the density of BIT was 0.55 to 0.77, not 0.73 to
1.0. Compared clock by clock, BIT agreed with the oscillator's edges two
clocks earlier in 84% of the clocks, and every disagreement was a missing one.
The converted current at 0 nA was -2.8 nA. A scratch deck of bias, oscillator,
FDC and driver alone repeated it: 1.68 MHz read as 0.497 against 0.560.

Cause: the toggle flip-flops changed state between their clock edges (31
oscillator edges gave 21 and 22 toggles). One toggle output fell from 1.8 V
to 0 V within a single 0.76 ns time step while its clock stayed at 0 V. The
kit cells carry no junction capacitance, so within one step Newton's method
can settle a latch in its other stable state. ``trtol=1`` alone and Gear
integration did not cure it, nor did ``cshunt=1f``.

Fix: every deck with the FDC runs at ``reltol=1e-4`` with ``trtol=1``; the same scratch deck
then gave 16 and 15 toggles for 31 edges and a density of 0.566 against 0.574.
It doubles the time points of a transient. The tolerance is set in those
decks and not for every run, because it stalls the DC sweeps of the trim
testbench in gmin stepping.

Further runs looked for a cheaper setting. Each was compared clock by clock
with the oscillator's edges (one clock of delay, every disagreement counted).
The FDC alone, fed by a 1.73 MHz source for 360 clocks, read every edge at
``trtol=1`` with the default ``reltol`` and a largest step of 2 ns or 20 ns,
and missed one at 50 ns. At ``trtol=7`` it missed 5 and added 1, and it still
failed with Gear integration, ``xmu=0.2``, ``chgtol=1e-16``, ``itl4=100``,
without ``ngbehavior=hsa``, with junction areas added to a copy of the kit
cells, and with the toggles built from ``dfxbp_2``, ``dfrbp_1`` or
``dfxtp_1`` and an inverter. In the failing step the whole flip-flop changed
state within 0.36 ns while its clock was still low. In the whole loop (the
convert testbench cut to 233 clocks, calibration and 58 clocks of
conversion, scratch runs at tt) only ``reltol=1e-4`` with a largest step of
2 ns missed nothing. ``reltol=1e-4`` with 20 ns missed 3 edges,
``reltol=3e-4`` with 2 ns missed 8, the default ``reltol`` with 2 ns
missed 7, and ``chgtol=1e-15`` with 20 ns missed 5. ``reltol=1e-4`` with
``chgtol=1e-15`` and 20 ns missed nothing but took 2,110 s against 1,330 s.
The convert, offset, untrimmed and psrr testbenches therefore keep
``reltol=1e-4`` and the 2 ns step of ``tran 2n``.

3.3 Electrode ripple
--------------------

Symptom: 4.6 mV peak to peak on WE in the first shortened convert run, against
2 mV.

Cause: the same latch flips as in 3.2; the rerun at ``reltol=1e-4`` gave
1.75 mV.

Fix: as 3.2.

3.4 Slow settling after READY
-----------------------------

Symptom: in the shortened convert run at ``reltol=1e-4`` the oscillator came
out of calibration at 3.3 MHz (density 0.90) and the double-layer node rose by
0.25 mV over the next 60 us, approaching its final value with a time constant
of about 35 us; the converted current in a 20 us window 50 us after READY was
-2.2 nA at 0 nA.

Cause: the calibration residual (about 0.3 mV) is larger than the loop's
linear range, so the loop slews first, and the loop time constant is above the
16 us to 31 us of the plan.

Fix: the convert and psrr testbenches wait 100 us after READY and 100 us
after the sensor step before their 480-clock windows. The convert runs of 3.5
show the electrode within 0.1 mV of its final value 37 us after READY at 0 nA.

3.5 Converted current at +10 nA
-------------------------------

Symptom: ``make`` (the convert testbench from ``benches/long.toml`` at tt, the
three inputs side by side) converted 9.000 nA at +10 nA against a target of
9.575 nA (10 nA less 0.425 nA of leakage through Rct), an error of 0.574 nA
against 0.5 nA. At 0 nA the error was 0.023 nA. The density over the window
was 60 ones in 480 clocks where 48.5 balance the input.

Cause: the electrode was still moving. The mean converted current can differ
from the input only while the electrode moves, and 0.574 nA over the 80 us
window is a drift of 46 uV (the mean of the double-layer node over the window
was 0.46 mV above its value before the step). The likely reason, not yet
measured, is the loop gain at this end. At +10 nA the oscillator runs at
about 0.3 MHz, near the point where its capacitor current reaches zero (about
55 mV of control), where its slope is lowest, so the loop settles more slowly
than its 31 us time constant at mid-scale and 100 us after the step is not
enough.

Fix: none yet (first attempt at this row). The oscillator's slope at the low
end must be raised, by a larger offset sink or a steeper steering pair, or the
wait after the sensor step lengthened to three time constants measured at
+10 nA.

The first convert runs also showed that the settling-time measure failed when
the electrode approached its final value from one side only, because one band
edge was never crossed. The testbench now measures the last time at which the
distance to the final value exceeds 0.1 mV. The new measure was checked in a
scratch deck on an approach from below, one from above, a signal that stays
inside the band and a ramp that never settles, and has not yet run inside a
convert run.

3.6 CPU cost of a clock with the event FDC
------------------------------------------

Symptom: with the event FDC, the lean oscillator and DAC, and the settings
that the first build could not use, a clock still costs 1.3 s to 2.0 s of CPU,
against 0.5 s.

The table below gives scratch runs of the convert testbench cut to 300 clocks
(calibration, READY at 29.6 us, and 127 clocks of conversion) at tt, 0 nA and
VREF 0.85 V, each with the integrity counts of the run: comparator firings
against OSC toggles, and OSC edges against the FDC's toggles. CPU, accepted
and rejected time points and Newton iterations are per clock. Every run keeps
``trtol=1`` from the configuration. The last column gives the largest
difference of the running count of ones after READY from the first run, the
tightest one.

==========  ===========  =====  ======  ========  ========  ======  ================
FDC         Options      TMAX   CPU     Accepted  Rejected  Newton  Count difference
==========  ===========  =====  ======  ========  ========  ======  ================
transistor  reltol 1e-4  2 ns   6.35 s  396       135       2,072   reference
transistor  KLU, bypass  20 ns  2.73 s  179       69        1,742   FDC miscounts
event       default      2 ns   1.72 s  195       46        1,140   1
event       default      20 ns  1.99 s  142       50        1,248   1
event       KLU          20 ns  1.62 s  141       50        1,231   1
event       KLU          50 ns  1.63 s  140       50        1,249   1
event       KLU, bypass  20 ns  1.43 s  142       50        1,261   2
event       KLU, bypass  50 ns  1.27 s  141       50        1,270   2
==========  ===========  =====  ======  ========  ========  ======  ================

The transistor FDC at the default tolerance toggled 333 and 317 times for
198 rising and 197 falling OSC edges, as in 3.2, so only the event view may
run at the default tolerance. Every other run counted one toggle for every
firing and every OSC edge. Without bypass the event runs agree with the tight
run to within one count, the one-clock shift of an edge near a sampling edge
that the FDC equivalence row allows, and the double-layer node at the end
agrees to 0.1 uV. Device bypass moves the oscillator by about 0.2 % (a scratch
run of the oscillator alone), which shifts later edges by a clock.

Cause: most time points come from edges, not from the largest step. In the
run with KLU and bypass at 20 ns, 48 accepted points a clock fall within 30 ns
after the rising CLK edge, 42 after the falling one and 46 around each firing
of the oscillator, and only 3 elsewhere, so a larger TMAX saves little. The
falling CLK edge costs as much as the rising one although the event FDC
ignores it: the breakpoints of the bench's clock source and the kit clock
buffer on CLK set the steps. By block, the DAC takes 0.45 s a clock: with its
88 devices replaced by two behavioural sources (attribution only) the run took
0.98 s a clock. Its 72 string devices carry 12 nA to 24 nA, so their current
changes exceed the absolute tolerance and bypass rarely skips them. The
remaining devices (bias 18, transconductor 25, trim 46, oscillator 58, driver
33, the FDC's kit cells 16 and the sequencer's 10 kit buffers 60) share about
0.6 s of device time and 0.2 s of matrix work. The same run with the first
build's oscillator and DAC (388 devices against 268) took 1.59 s a clock, and
its comparator count read 181 firings for 307 toggles, because its firings
fit inside one time step (5.4).

Fix: none within 0.5 s. The whole-macro decks should run the event FDC with
``.option klu`` at the default tolerance and a largest step of 20 ns, which
agreed with the tight run and costs 1.62 s a clock on the slice. Bypass and a
50 ns step save another 22 % but move the bit sequence, so they wait for the
comparison of one whole convert run against the tight settings. Further
savings need fewer CLK breakpoints and buffer edges in the benches, or a
DAC reference with fewer devices at the same tracking (1.11).

4. CI time
==========

CI runs the rows that fit (startup, stability, power-down, the trim residual
and step, the curvature and quantiser gain, and the planted fault) and the
block testbenches through ``make test``. ``.ci/run`` on a clean clone with an
empty HOME took 803 s of wall time on 8 cores (840 s while three convert runs
used three of them). The FDC block testbench is the longest part of ``make test``,
and ``curvature_block`` (six runs of about 2 minutes) the longest part of
``signoff run``. The whole-macro testbenches at the locked corners and seeds
would need tens of CPU hours at the cost given in 3.1.

The first ``.ci/run`` after the trim rows were added failed in ``make test``.
``signoff sim`` exits non-zero when a row is missed, and the trim testbench
misses the pending rows on the steps near +/-60 mV, so the loop counted a
missed row as a crash. ``make test`` now fails a block testbench when it
prints no figures, prints an error or exits non-zero without a missed row, and
leaves missed rows to ``signoff run`` and the pending list.

5. Oscillator
=============

The oscillator steers two 0.5 uA tails through an nMOS doublet (two pairs
offset by a 4:1 width ratio) into a mirror that charges one of two 149 fF
capacitors. An offset source I0 takes 0.28 uA from the mirror's input, so the
loop's range lies on the flat middle of the doublet, and PB-gated devices at
the top of both mirror legs set the ceiling. The capacitor is compared with a
fifth of VDDA held on a capacitive divider, and a toggle flip-flop swaps the
capacitors at each firing. Scratch sweeps below are plain ngspice runs of the
bias cell and the oscillator with the control driven through 5 MOhm on each
side, at the default tolerance with a 5 ns largest step.

5.1 Slope sags at the ends of the range
---------------------------------------

Symptom: the first build's slope was 30.1 MHz/V near 1.5 MHz but 23.8 MHz/V
at 2.8 MHz and 26.6 MHz/V at 0.24 MHz at tt, and 22.9 MHz/V and 23.8 MHz/V at
slow (scratch sweeps), against 27 MHz/V to 33 MHz/V over 0.29 MHz to
2.82 MHz.

Cause: the range takes about 90 mV of control, over which a single
weak-inversion pair loses 15 % of its slope, and the comparator delay takes
another 5 % at the top. The pMOS LVT pair reaches only 18 /V to 20 /V of gm/I,
so with the ceiling held under 5.5 MHz no slope was left to spend on
linearising it.

Fix: an nMOS LVT doublet (gm/I about 26 /V), which the offset source places
on the range, and a ceiling set by the clamp devices instead of by the pair.
The table below gives ``osc_block`` (``signoff sim signoff/dogwood.toml
osc_block --corner C``).

======  ========  ==========  ==========  ==========  ========  ==========
Corner  Ceiling   0.29 MHz    1.5 MHz     2.82 MHz    Delay     Current
======  ========  ==========  ==========  ==========  ========  ==========
tt      4.76 MHz  30.3 MHz/V  30.5 MHz/V  29.8 MHz/V  12.0 ns   4.70 uA
slow    4.31 MHz  29.2 MHz/V  28.3 MHz/V  28.3 MHz/V  15.0 ns   4.48 uA
fast    5.20 MHz  29.2 MHz/V  30.6 MHz/V  28.7 MHz/V  10.8 ns   5.04 uA
======  ========  ==========  ==========  ==========  ========  ==========

The slope is 6 % lower at slow than at fast because the tails, copies of the
bias cell's PB feeder (W 0.5 um), sit at 0.25 V against the 0.7 V of the NB
diode and carry 7 % less current at slow. Tails of the diode's own size
(W 1 um) hold within 0.4 % but double the current.

5.2 Offset source in triode at the fast corner
----------------------------------------------

Symptom: with I0 mirrored from PB, the slope at 0.29 MHz was 20.7 MHz/V at
fast, 26.1 MHz/V at 0.5 MHz (scratch sweep).

Cause: the PB devices run at about 0.3 V of overdrive, and at low current the
mirror diode above the steer node drops under 0.4 V at fast, so XOF left
saturation and I0 fell with the capacitor current.

Fix: I0 has its own line in weak inversion (XOR, XOD) and a long source (XOF,
L 7 um). The slope at 0.29 MHz is 29.2 MHz/V at fast.

5.3 Toggle settled in its other state within one time step
----------------------------------------------------------

Symptom: in the first versions of the new toggle, at fast with the control at
-15 mV and at -22 mV, the oscillator stopped after two to four firings with
its ramp at VDDA (scratch runs). The master latch went from 1.98 V to 0 V
within one accepted step of 1.5 ns that held the whole clock edge.

Cause: both latches of those versions were static, and at first the slave was
written from the master's own storage node. When one step spans the clock
edge, Newton solves for both latches at once and can settle them in the other
stable state.

Fix: the slave is written through a buffer (master_out), the master is
dynamic, so it has one solution at the end of any step, and the slave's keeper
is weak (L 4 um). Scratch integrity runs of 15 us each at -60, -20 and +20 mV
(and +38 mV or +45 mV), at slow and at fast, with 20 ns and with 50 ns of
largest step, counted one OSC edge for every rise of clock. The version with
a static master, run the same way at 5 ns, missed two edges in six.

5.4 Whole firings inside one time step
--------------------------------------

Symptom: with a 50 ns largest step at fast, clock rose 47 times against 93 OSC
edges (scratch integrity run), and at 40 ns the frequency read 2.5 % high at
2.7 MHz (scratch run at tt).

Cause: a firing takes about 10 ns, and the charge that swings on its small
nodes is below what trapezoidal truncation checks (about twelve times
chgtol), so a step could hold a whole firing and place the swap at its end.

Fix: a 102 fF MIM capacitor holds the slave node. Its 200 fC swing makes the
truncation check reject any step that spans a toggle. Clock then matched every
OSC edge at 50 ns at slow and fast, and the frequency at tt agreed within
0.15 % for largest steps of 1 ns to 40 ns (scratch runs at -52, -10 and
+30 mV).

5.5 Self-bias loop margin lost to the doublet's gate area
---------------------------------------------------------

Symptom: with L 1.5 um pairs (22.5 um2 of gate on each control node) the
stability testbench gave 42 degrees at tt; with L 1 um (15 um2), 54 degrees
at slow (scratch runs of ``benches/stability.sp``).

Cause: in common mode the pairs act as source followers into their tail
capacitance, and their gate capacitance loads the transconductor's self-bias
loop.

Fix: W 12 um and 3 um at L 0.5 um, 7.5 um2 on each control node. The margin
is 136 degrees at tt, 77 degrees at slow and 132 degrees at fast, and the
doublet keeps its flatness through the longer offset source (5.2).

5.6 Slope read from short runs biased by settling
-------------------------------------------------

Symptom: a 3 us transient read 3.07 MHz at -46 mV (fast) where a 21 us run
read 3.32 MHz, and slopes from short runs moved by several percent (scratch
runs).

Cause: released together from power-down, the tails pull the control gates
down, which then settle through 5 MOhm and about 60 fF for several us.

Fix: ``osc_block`` starts the bias and the control at their operating point
and holds only the oscillator in power-down for 50 ns, as
``curvature_block`` does.
