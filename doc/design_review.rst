===========================
dogwood design review table
===========================

The plan of the macro was reviewed against the specification before circuit
work. Each finding below names its failing case, its severity, the fix taken
into the design and the bench or run of this project that covers it. Findings
DR1 to DR11 come from the first review, R2.1 and R2.2 from a second reading
of the plan, R1 to R8 from the review of the first build and R9 to R17 from
the review of the whole loop at every corner. A finding whose bench is not built yet says so, and its part is
listed in ``signoff/pending``.

1. Findings
===========

The table lists every finding, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - At -10 nA and VREF 1.1 V the loop needs a density of 0.94 (2.82 MHz).
       A single-XOR FDC reads 2 - 2 f/f_clk above 3 MHz, so a ceiling below
       3 MHz at any corner lets the electrode drift while the figure stays small.
     - Two-phase FDC (rising and falling toggles, OR, retiming flip-flop),
       density one from 3 MHz to 6 MHz; oscillator ceiling 3.3 MHz to 5.5 MHz.
     - ``fdc_block`` prints the density from 0.3 MHz to 5.5 MHz;
       ``osc_block`` prints the ceiling; ``convert`` at -10 nA and VREF 1.1 V
       (row ``convert``).
   * - DR2
     - serious
     - The search that keeps a bit on a count above half truncates, so the
       residual offset after calibration is up to a full trim step and the loop
       slews for hundreds of microseconds after READY at +10 nA.
     - The half-step unit of the trim array is switched by CAL (see R2.2);
       benches calibrate and settle at 0 nA before stepping the sensor.
     - ``trim_block`` runs a settled search (each bit decided from an
       operating point) at eight offsets spread across one step and prints
       the residual; the sequencer's search is not held to half a step
       (R17); ``convert`` prints the closed-loop offset and the settling time
       after READY.
   * - DR3
     - serious
     - A closed-loop offset bench that averages after a short settle reads the
       slewed electrode, not its offset, so the 8 mV row could not fail.
     - Open-loop ramp of the double-layer node, +/-12 mV at 0.1 mV a clock, up
       and down; the offset is the mean of the two density crossings and a ramp
       without a crossing prints its full span.
     - ``offset`` and ``untrimmed`` benches; ``tests/test_measure.py`` (known
       crossing, both signs, crossing outside the ramp, garbled and missing
       input).
   * - DR4
     - serious
     - A settled conversion within 60 us of power-down release needs a residual
       below 0.3 mV, finer than the specification's trim step.
     - Wake-up is taken from PD release to READY; the settling time after READY
       is printed beside it; the search takes 4 + 16 clocks a bit (172 clocks).
     - ``convert`` prints ``wake_us`` and ``settle_us`` in every run.
   * - DR5
     - serious
     - A noise budget of the transconductor alone misses DAC shot noise, Rs,
       edge charge and the oscillator's curvature, which together reach 49.7 dB.
     - Every term is budgeted: transconductor 50 nV/rtHz and 1.4 uV/rtHz at
       1 Hz, edge charge at most 2 aC, comparator delay at most 20 ns.
     - ``gm_block`` prints the input noise from .noise; ``dac_block`` the edge
       charge; ``osc_block`` the comparator delay and the curvature. The model
       that takes each term is not built yet.
   * - DR6
     - serious
     - At 1.62 V and VREF 1.1 V the pMOS pair drops out, so a trim set at 0.85 V
       no longer cancels its share of the offset.
     - Rail-to-rail folded input stage, each pair and its fold devices sized for
       about 1 mV sigma, both pairs conducting as far as headroom allows.
     - ``offset`` at VREF 0.6 V, 0.85 V and 1.1 V with 3 seeds at every corner;
       ``gm_block`` prints each pair's gm at the three references.
   * - DR7
     - moderate
     - Kg without an upper bound lets the DAC step across Rs, seen two clocks
       later, oscillate the loop above 12.5 GHz/V.
     - Kg held between 4 GHz/V and 8 GHz/V; the transconductor gain is set by
       triode loads, not by output resistance.
     - ``osc_block`` prints the oscillator slope; ``convert`` prints the ripple.
   * - DR8
     - moderate
     - Unequal rise and fall of the switch driver leave tens of aC of
       asymmetric edge charge, 0.43 nA of error at 0 nA.
     - Break-before-make low-swing driver whose swing tracks VREF.
     - ``dac_block`` prints the edge charge at VREF 0.6 V and 1.1 V.
   * - DR9
     - moderate
     - If CLK stops while PD is low, the DAC holds its last bit and drives the
       electrode to its compliance.
     - CLK must run whenever PD is low, and PD is raised first (datasheet).
     - No run; the rule is in the port table of the datasheet.
   * - DR10
     - moderate
     - The first bench plan needed over 126,000 transistor clocks, beyond the
       CI time on two cores.
     - 16-clock counts, open-loop offset ramps, 3 seeds in CI.
     - ``.ci/run`` prints its wall time; the CPU cost of a clock is recorded
       in the design notes.
   * - DR11
     - moderate
     - A trim LSB taken from the fixed IBIAS grows to 2.36 mV where the
       transconductance falls, fast and hot at 1.62 V.
     - The trim line is fed by a copy of the transconductor's tail, so the step
       is a ratio of currents times the thermal voltage.
     - ``trim_block`` prints the step at mid-scale and near both ends.
   * - R2.1
     - serious
     - The curvature of frequency against input voltage (the steering pair's
       sigmoid and the comparator delay) puts a second harmonic of about 24 uV
       on the electrode for the 8 nA sine, 48.6 dB before noise, while a model
       built from Kg and the delay alone would pass.
     - The curvature from 0.5 MHz to 2.5 MHz is budgeted as a whole and
       measured on the schematic; the model must take the simulated curve.
     - ``curvature_block`` measures the electrode voltage at 0.5, 1.5 and
       2.5 MHz through transconductor, trim and oscillator and prints the
       electrode's second harmonic, held to 7.1 uV (6.1 pA rms at 194 Hz) by
       the project's row ``curvature`` at every corner and both ends of VREF.
       The model is not built yet.
   * - R2.2
     - serious
     - A half-step unit present during and after the search is absorbed by the
       search, so the residual still reaches a full step.
     - The half-step unit sits on the negative fold node while CAL is high and
       moves to the positive one when CAL falls.
     - ``trim_block`` prints the residual of a settled search at eight
       offsets across one step, held to half a step by the project's row
       ``trim_residual`` at every corner; the sequencer's search is not
       (R17).
   * - R1
     - serious
     - A whole-macro clock cost 3.2 to 5.7 CPU s, so none of the locked
       whole-macro rows could run in CI.
     - Event view of the FDC in the whole-macro testbenches, KLU, the default
       tolerance with a largest step of 20 ns (device bypass was dropped: it
       failed the tolerance comparison, design notes 3.11), a lean
       netlist (kit inverters at the sequencer's outputs, merged trim
       groups, 358 transistors), 0.2 ns clock edges, a 9-bit trim that
       leaves no slew after READY, and the offset references measured after
       one calibration.
     - The CPU a clock, its attribution and the attempts in the design notes
       (3.6 to 3.8, 3.13); ``.ci/run`` prints its wall and CPU time. The
       target of 0.5 s a clock is not reached under CI's load (0.47 s with
       three runs side by side, 0.66 s with eight, on a 362-clock slice):
       ``convert`` runs in CI, and ``psrr`` and ``power`` through make.
   * - R2
     - serious
     - The transconductor's input noise gives about 118 pA of electrode current
       noise in 1 kHz, an SNDR near 34 dB.
     - Current sources at a low gm/I, input pairs of hundreds of um2, trim
       units at a high overdrive.
     - ``gm_block`` integrates the electrode current noise from .noise; the
       project row ``gm_noise`` holds it to 8.4 pA at every corner and both
       ends of VREF.
   * - R3
     - serious
     - Three time constants leave part of a step on the electrode, and the
       first build missed +10 nA after 3.2 of them.
     - Five time constants of 37 us after the step: the loop's time constant
       is Cdl/G plus Rs Cdl, 10 us more than the budget's 23 us, and the runs
       timed up to 35.7 us (design notes 3.12); Kg held from 0.29 MHz to
       2.82 MHz; drift printed beside each error.
     - ``convert`` and ``psrr`` print ``drift_na``; ``convert`` measures its
       own time constant and the project row ``convert_wait`` holds the wait
       to at least five of them (5.51 to 7.64 in the CI run of commit
       3122402); the rows ``quantiser_gain_min`` and
       ``quantiser_gain_max``.
   * - R4
     - serious
     - With an event-driven FDC and the default tolerance, a numerical flip
       of the oscillator's latch would read as a design result, and the
       event view drops the logic's VDDD current from the power.
     - Integrity counts in every whole-macro run; a tolerance comparison; an
       equivalence testbench of the two FDC views; power from a testbench
       with the FDC as transistors.
     - Project rows ``integrity_*`` on the counts of the convert, offset
       and untrimmed runs in CI; ``fdc_equiv`` and the row
       ``fdc_equivalence``; ``make tolerance`` and scratch runs of the
       shortened convert testbench, in which device bypass failed the
       comparison by 0.9 nA and 1.6 mV (design notes 3.11);
       ``make power`` for the locked row ``power``, which is pending for
       its cost in CI (design notes 3.8). In the CI run of commit 3122402
       every convert, offset and untrimmed run counted no miss.
   * - R5
     - serious
     - A flicker spectrum falling as f^-0.84 makes 1.4 uV/rtHz at 1 Hz worth
       10.4 pA, and the budget left out the steering pair's third harmonic.
     - The transconductor's line is the integral of its own .noise spectrum;
       a third-harmonic line in the budget.
     - The project row ``gm_noise``; the third harmonic waits for the model.
   * - R6
     - moderate
     - Switching spikes and kickback make most of the WE ripple, which
       corners or extraction can push past 2 mV.
     - Spikes on WE budgeted at 1 mV at every corner.
     - ``convert`` prints the double-layer ripple beside the WE ripple at
       every corner and both ends of VREF (row ``ripple``). The spikes come
       at the WE switch's edges; with the driver and DAC switches of R11,
       150-clock slices gave 0.37 mV to 0.95 mV at tt, slow and fast and at
       most 1.08 mV at the crossed corners, and whole convert runs of the
       present cells 0.71 mV and 0.72 mV at tt and 1.1 V (design notes
       3.14).
   * - R7
     - moderate
     - A fixed count of clocks to READY passes the wake-up row even when the
       calibration fails.
     - ``wake_us`` is printed only when the run's calibration residual,
       estimated from its window (R10), is within 0.6 of the array's largest
       step (0.3 mV), and the run's length otherwise.
     - ``convert`` at every corner and both ends of the sweep (row
       ``wakeup``).
   * - R8
     - moderate
     - The trim step grows towards the ends of the range, 2.2 to 2.6 mV near
       +/-60 mV in the first build.
     - 0.4 mV step at tt, at most 0.5 mV over +/-60 mV, 9 bits.
     - ``trim_block`` at every corner (rows ``trim_step_plus60_budget`` and
       ``trim_step_minus60_budget``) and at the crossings.
   * - R9
     - serious
     - CI with only convert, offset and untrimmed among the whole-macro
       testbenches took 4,481 s; the supply testbench, power with the FDC as
       transistors and the agreement's runs would take it past 120 minutes.
     - One loop testbench gives psrr and agreement from the same runs; power
       is the whole macro with the event FDC plus the transistor FDC alone on
       that run's own oscillator and clock; the untrimmed offset comes from
       an open-loop testbench without DAC, driver, FDC and sequencer; a
       cheaper clock (plain inverter for the oscillator's clock, lean DAC sink
       line, reltol 2e-3 held by the tolerance check).
     - ``.ci/run`` prints its wall and CPU time; the budget table of design
       notes section 4 gives every testbench in CI with its runs and measured
       CPU and the projection for the layout and the model.
   * - R10
     - serious
     - Cheaper sequences that skip settling at 0 nA or after the supply
       square, or estimate the residual with the wrong sign, read a right
       calibration as a failure or pass an unsettled window.
     - The sensor steps at READY and every window waits 1,110 clocks, at
       0 nA too; r = mean(Vdl) - VREF - I_net tau / Cdl with the run's own
       tau; ``wake_us`` counts within 0.6 of the largest step.
     - ``convert`` and ``loop`` print ``wait_taus``, ``residual_mv`` and
       ``drift_na`` (rows ``convert_wait``, ``loop_wait``); the three runs
       of ``convert_typical`` share one calibration, so the 0 nA run, whose
       estimate needs almost no correction, checks those at +/-10 nA (design
       notes 3.15).
   * - R11
     - serious
     - Ripple on WE of 2.26 mV at tt and 1.1 V, untraced.
     - Traced to the WE switch's gate charge driven into the input switch,
       whose nMOS is off at 1.1 V; longer pull-up cascodes and 0.15 um
       steering switches, and pull-downs on the delayed interlock taps (two
       attempts taken, a third recorded and not taken).
     - The row ``ripple`` at every corner in CI; slices at the four
       crossings (design notes 3.14).
   * - R12
     - moderate
     - The whole loop with the FDC as transistors is too long to run at
       each change.
     - A slice of calibration and 150 clocks at tt, compared clock by clock
       with the event view's.
     - ``make loop-tr`` and ``benches/bitstream.py`` with its tests; recorded
       in design notes section 7.
   * - R13
     - moderate
     - Four crossing misses were listed, not mended, and Kg at the crossings
       was unknown.
     - The transconductor's reference cascoded against the supply (gain),
       the trim's fixed sixteenth on FOLDN (residual), the sequencer
       testbench's sawtooth off the falling clock edge, longer ceiling
       devices in the oscillator.
     - ``make crossings`` and ``curvature_block`` at each crossing, recorded
       in design notes section 6.
   * - R14
     - minor
     - The datasheet gave 172 clocks and 12 mV/us.
     - 212 clocks; 12 mV/ms.
     - Reading datasheet sections 1 and 2.
   * - R15
     - minor
     - The oscillator's latch capacitors had no circuit reason.
     - Both stay: without them the latch resolves at reltol 1e-4 and 2 ns,
       but at the testbenches' setting a step holds a whole firing (73
       comparator misses at tt without the 102 fF) or the dynamic master
       settles in its other state (oscillator stopped without the 14 fF);
       the cell's comments say so.
     - Scratch runs of the oscillator with the event FDC, recorded in design
       notes 5.9; the integrity rows in every whole-macro run.
   * - R16
     - moderate
     - ``gm_block`` logged 28 to 69 gmin-stepping failures a run.
     - The oscillator load held in power-down, each operating point started
       from the last, VREF moved in steps, secant offset search.
     - ``gm_block``, ``stability`` and ``startup`` at every corner with no
       failure and no transient operating point, each analysis printing its
       tail current (design notes 1.19).
   * - R17
     - moderate
     - A crossing a few steps past a large trial change is read with the
       previous trial's sign, as 4 settling clocks are shorter than the
       saturated transconductor's recovery.
     - None taken yet.
     - No run; datasheet section 3.
