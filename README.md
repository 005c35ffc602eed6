# dogwood

dogwood is a current-to-digital readout macro for the working electrode of a
wearable sweat or interstitial-fluid sensor, on SKY130 1.8 V devices. It
converts +/-10 nA into a 6 MHz bitstream while it holds the electrode at a
reference (VREF) swept from 0.6 V to 1.1 V. The electrode's double-layer
capacitance is the integrator of a continuous-time delta-sigma loop whose
quantiser is a current-steered relaxation oscillator read by a two-phase
frequency-to-digital converter (FDC) of sky130_fd_sc_hd cells. A wake-up
sequencer in SystemVerilog trims the transconductor's offset and the
oscillator's centre frequency before conversion starts.

```
            VREF ------------------------+--------------------+
                                         |                    | (DAC dummy)
 WE --+--[ input switch ]--> transconductor --> oscillator --> FDC --+--> BIT
      |        ^ CAL         (folded, triode  ^ fold nodes   ^CLK    |
      |        |              loads)          | TRIM[8:0]            |
      |     sequencer <-------------- trim array <------- BIT -------+
      |        | READY, DACEN                                        |
      +---- DAC 0/24 nA <-- break-before-make driver <---------------+
      +---- sink 12 nA
                     bias mirror (IBIAS, PD) feeds every block
```

The converted current is 12 nA - 24 nA * d, where d is the density of ones in
BIT. It depends on the DAC and sink currents alone.

## Results

The table below gives schematic figures (no layout is extracted yet), each
with the run that made it. "CI run" is one `.ci/run` on a clean clone with an
empty HOME on 8 cores, whose `signoff run signoff/dogwood.toml` ran every
corner (tt, slow, fast) and reports the worst. The specification's limits are
in `signoff/dogwood.limits.toml`; what is not met yet is listed in
`signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| converted current minus input, tt, 0.85 V, -10/0/+10 nA | +10 nA: 0.025 nA (met); -10 and 0 nA: not finished | 0.5 nA | `make` (design notes 3.11, 3.12) |
| converted current minus input, +/-10 nA, VREF 0.6 V and 1.1 V, worst | 1.30 nA (missed, with device bypass) | 0.5 nA | CI run, `convert` (design notes 3.9) |
| wake-up, PD release to READY, worst | 35.25 us | 60 us | CI run, `convert` |
| electrode ripple on WE, tt, 0.85 V | 0.74 mV at +10 nA | 2 mV | `make` |
| electrode ripple on WE, every corner, worst | 3.18 mV (missed, with device bypass) | 2 mV | CI run, `convert` |
| offset after calibration, three VREF, worst of 3 seeds | 0.41 mV | 8 mV (4 mV stretch) | CI run, `offset` |
| offset with the trim at mid-scale, worst of 3 seeds | 2.14 mV | reported | CI run, `untrimmed` |
| offset sigma of each input pair alone, tt, 10 seeds | 0.36 / 1.08 mV | 1.5 mV | CI run, `gm_block` |
| active power at 0 nA, tt, FDC as transistors | 34.8 uW | 60 uW | `make power`, oscillator before design note 5.7 |
| start-up of the transconductor, worst corner | 4.0 us | 5 us | CI run |
| phase margin of the self-bias loop, worst corner | 85 deg | 45 deg min | CI run |
| power-down VDDA current, fast, 70 C | 2.8 nA | 100 nA | CI run |
| transconductor electrode noise in 1 kHz, worst | 6.1 pA | 8.4 pA | CI run, `gm_block` |
| quantiser gain at WE, 0.29 to 2.82 MHz, every corner | 6.25 to 7.58 GHz/V | 5.5 to 8 GHz/V | `curvature_block` (design notes 5.8) |
| trim step near +/-60 mV, worst | 0.46 mV | 0.5 mV | CI run, `trim_block` |
| DAC ratio error, worst | 0.55 % | 1 % | CI run, `dac_block` |

The CI run's conversion figures were made with device bypass, which does not
conserve the charge at WE: the transconductor's input appeared to carry
0.65 nA and the loop balanced it (design notes 3.11). No testbench sets it
now. The loop's time constant includes the electrode's own Rs Cdl (10 us),
so the wait after the sensor step is 5 x 37 us (design notes 3.12). The
convert runs cost 1 s to 2 s of CPU a clock under load, so the 15 of them
run through `make` and not in CI (design notes 3.8); the corners and the ends
of the sweep have not been run again without bypass.

## Set-up and use

The project needs the tools of this machine kind on PATH: ngspice 45 with its
XSPICE code models and `ivlng` (d_cosim), Icarus Verilog, xschem, GNU make,
Python 3 with pytest, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off tool that judges the project. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failed item is on the pending list.

| command     | what it does |
|-------------|--------------|
| `make`      | builds the xschem netlists and the sequencer, then converts -10, 0 and +10 nA at the typical corner and VREF 0.85 V and prints the converted current against the input (the +10 nA run took 5,492 CPU s, 2.4 s a clock, beside a `.ci/run`, the three inputs side by side) |
| `make test` | runs the measurement tests and the block testbenches at the typical corner (the transistor FDC's only under its row in `signoff run`) |
| `make long` | the runs kept out of CI: `convert` (every point of the convert rows, 15 runs), `tolerance`, `loop-tr`, `offset-seeds`, `psrr` and `power`, each also a target of its own |
| `make crossings` | each block's shortest testbench at the four crossed corners of `benches/crossings.toml` |
| `make fdc-delays` | rewrites the corner delays of the event-driven FDC (`cells/dogwood_fdc_event.spice`) from the kit's Liberty |
| `bash .ci/run` | installs what CI needs, builds, runs `make test` and then `signoff run` on every configuration |

`make` installs pytest when it is missing, so both commands work on a fresh
machine of this kind. "CI run" in the table is the `.ci/run` of commit
0accc4a, with the convert runs still in CI and device bypass set, which took
8,717 s on 8 cores and ended in `SIGNOFF FAIL` on the rows now listed in
`signoff/pending`. The `.ci/run` of commit 934d761 (no device bypass, convert
runs in `make`) ended in `SIGNOFF OPEN` with every failed item pending and
took 5,834 s of wall time and 585 CPU minutes, with the three `make` convert
runs sharing the 8 cores for all of it (design notes 3.8, 3.11).

## Layout of the repository

| folder | content |
|--------|---------|
| `cells/` | one hand-written SPICE subcircuit for each leaf block |
| `xschem/` | the two xschem levels, `dogwood_core` and `dogwood`, and the leaf symbols |
| `rtl/` | the wake-up sequencer |
| `benches/` | whole-macro testbenches; `benches/blocks/` the block testbenches |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
| `tests/` | tests of the measurement scripts |
