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
with the run that made it. "CI run" is the `.ci/run` of commit 3122402 on a
clean clone with an empty HOME on 8 cores, whose `signoff run
signoff/dogwood.toml` ran every corner (tt, slow, fast) and reports the
worst, with no device bypass in any whole-macro testbench. Its figures are
those of the cells of commit 3122402. Since then the transconductor, trim
array, oscillator, switch driver and DAC have changed (design notes 1.20 to
1.22, 3.14 and 5.10), and the bias cell, FDC and sequencer have not. The
ripple row is from later runs, named in it. The specification's limits are in
`signoff/dogwood.limits.toml`; what is not met yet is listed in
`signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| converted current minus input, tt, 0.85 V, -10/0/+10 nA | 0.025 / 0.024 / 0.025 nA | 0.5 nA | CI run, `convert` |
| converted current minus input, +/-10 nA, VREF 0.6 V and 1.1 V, every corner, worst | 0.125 nA (fast, 1.1 V, -10 nA) | 0.5 nA | CI run, `convert` |
| wake-up, PD release to READY, worst | 35.25 us | 60 us | CI run, `convert` |
| wait after the sensor step, in the run's own time constants, least | 5.51 (slow, 1.1 V, +10 nA) | 5 | CI run, `convert` |
| electrode ripple on WE, full scale | 0.71 / 0.72 mV at tt, 1.1 V, -10 / +10 nA; at most 0.95 mV at tt, slow and fast, both ends of VREF, in 150-clock slices | 2 mV | `convert` at tt and 1.1 V on commit 1dadbd2; slices with the present driver and DAC switches (design notes 3.14) |
| offset after calibration, three VREF, worst of the 3 mismatch seeds run at each corner | 0.41 mV | 8 mV (4 mV stretch) | CI run, `offset` |
| offset with the trim at mid-scale, worst of 3 seeds | 4.04 mV | reported | CI run, `untrimmed` |
| offset sigma of each input pair alone, tt, 10 seeds | 0.33 / 1.10 mV | 1.5 mV | CI run, `gm_block` |
| active power at 0 nA, tt, FDC as transistors | 34.7 uW (met) | 60 uW | `make power` at commit 3122402 (design notes 3.8) |
| start-up of the transconductor, worst corner | 4.4 us | 5 us | CI run |
| phase margin of the self-bias loop, worst corner | 85 deg | 45 deg min | CI run |
| power-down VDDA current, fast, 70 C | 2.8 nA | 100 nA | CI run |
| transconductor electrode noise in 1 kHz, worst | 6.1 pA | 8.4 pA | CI run, `gm_block` |
| quantiser gain at WE, 0.29 to 2.82 MHz, every corner | 6.28 to 7.56 GHz/V | 5.5 to 8 GHz/V | CI run, `curvature_block` |
| trim step near +/-60 mV, worst | 0.46 mV | 0.5 mV | CI run, `trim_block` |
| DAC ratio error, nominal devices, worst (with mismatch it fails the 1 % target, datasheet section 4) | 0.55 % | 1 % | CI run, `dac_block` |
| supply rejection, SNDR, model agreement | not run | | `psrr` through `make`; model not built |

Every convert, offset and untrimmed run of the CI run counted one comparator
firing and one FDC toggle for each oscillator edge. The 15 convert runs
(about 2,250 clocks each) cost 856 s to 2,106 s of CPU each beside the rest
of CI; the supply testbench (6 runs of about 3,840 clocks) and the power
testbench (the FDC as transistors at the tight setting) run through `make`,
as CI cannot hold them as well (design notes 3.13, 4).

## Set-up and use

The project needs the tools of this machine kind on PATH: ngspice 45 with its
XSPICE code models and `ivlng` (d_cosim), Icarus Verilog, xschem, GNU make,
Python 3 with pytest, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off tool that judges the project. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failed item is on the pending list.

| command     | what it does |
|-------------|--------------|
| `make`      | builds the xschem netlists and the sequencer, then converts -10, 0 and +10 nA at the typical corner and VREF 0.85 V and prints the converted current against the input (in the CI run the same three runs took 877 s to 1,714 s of CPU each, beside the rest of CI) |
| `make test` | runs the measurement tests and the block testbenches at the typical corner (the transistor FDC's only under its row in `signoff run`) |
| `make long` | the runs kept out of CI: `convert` (every point of the convert rows, 15 runs), `tolerance`, `loop-tr`, `offset-seeds`, `psrr` and `power`, each also a target of its own |
| `make crossings` | each block's shortest testbench at the four crossed corners of `benches/crossings.toml` |
| `make fdc-delays` | rewrites the corner delays of the event-driven FDC (`cells/dogwood_fdc_event.spice`) from the kit's Liberty |
| `bash .ci/run` | installs what CI needs, builds, runs `make test` and then `signoff run` on every configuration |

`make` installs pytest when it is missing, so both commands work on a fresh
machine of this kind. The `.ci/run` of commit 3122402, which made the CI run
figures above, took 4,833 s of wall time and 584 CPU minutes on 8 cores, with
a 1,030-clock scratch run and the `make power` run beside it at lower
priority, and ended in `SIGNOFF FAIL` on the ripple row alone, whose switch
driver and DAC switches have since been changed (design notes 3.14, 4). The
`.ci/run` of commit 2541337, with that row pending and nothing else on the
machine, ended in `SIGNOFF OPEN` after 4,481 s of wall time and 561 CPU
minutes, with the same figures. A machine with 2 cores cannot hold the 15
convert runs in CI's time.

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
