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
      |        |              loads)          | TRIM[6:0]            |
      |     sequencer <-------------- trim array <------- BIT -------+
      |        | READY, DACEN                                        |
      +---- DAC 0/24 nA <-- break-before-make driver <---------------+
      +---- sink 12 nA
                     bias mirror (IBIAS, PD) feeds every block
```

The converted current is 12 nA - 24 nA * d, where d is the density of ones in
BIT. It depends on the DAC and sink currents alone.

## Results

The table below gives the figures of the schematic at the typical corner
(tt, 1.8 V, 27 C) unless a row names another, each with the run that made it. The specification's limits
are in `signoff/dogwood.limits.toml`; what is not met yet is listed in
`signoff/pending`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| start-up time of the transconductor, worst corner | 1.0 us | 5 us | `signoff run signoff/dogwood.toml` |
| phase margin of the self-bias loop, worst corner (slow) | 77 deg | 45 deg min | `signoff sim signoff/dogwood.toml stability --corner slow` |
| power-down VDDA current, fast corner, 70 C | 10.5 nA | 100 nA | `signoff run signoff/dogwood.toml` |
| converted current minus input, -10 nA | 0.275 nA | 0.5 nA | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| converted current minus input, 0 nA | 0.023 nA | 0.5 nA | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| converted current minus input, +10 nA | 0.574 nA (missed) | 0.5 nA | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| wake-up, PD release to READY | 28.6 us | 60 us | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| active power at 0 nA | 26.3 uW | 60 uW | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| electrode ripple on WE, +/-10 nA | 1.75 mV | 2 mV | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| closed-loop electrode offset | 0.34 mV | | `signoff sim benches/long.toml convert --corner tt` (design notes 3.1) |
| trim step at mid-scale | 1.63 mV | 1.5 mV | `signoff sim signoff/dogwood.toml trim_block --corner tt` |
| trim step at the codes nearest +60 mV and -60 mV, worst corner | 2.56 mV | 2 mV | `signoff run signoff/dogwood.toml` |
| search residual, eight offsets across one step, worst corner | 0.48 step | 0.5 step | `signoff run signoff/dogwood.toml` |
| electrode second harmonic, 0.5 to 2.5 MHz sweep, worst corner and VREF end | 3.7 uV | 7.1 uV | `signoff sim signoff/dogwood.toml curvature_block --corner slow --at vref=0.6,1.1` |
| oscillator slope, 0.29 to 2.82 MHz, every corner | 28.3 to 30.6 MHz/V | 27 to 33 MHz/V | `signoff sim signoff/dogwood.toml osc_block --corner C` |
| quantiser gain at the electrode over 0.29 to 2.82 MHz, tt, VREF 0.6 V and 1.1 V | 4.07 to 4.41 GHz/V | 5.5 to 8 GHz/V | `signoff sim signoff/dogwood.toml curvature_block --corner tt --at vref=0.6,1.1` |
| quantiser gain at the electrode over 0.29 to 2.82 MHz, worst corner (fast) | 2.92 GHz/V | 5.5 to 8 GHz/V | `signoff sim signoff/dogwood.toml curvature_block --corner fast --at vref=0.6,1.1` |

No row of the conversion is signed off yet. The whole-macro testbenches cost
3.2 s to 4.5 s of CPU a clock with the tolerance that the FDC needs, so a
convert run of 1,859 clocks takes about two hours and the three runs of the
typical row alone exceed what CI can spend. They run through `make` and not in
CI. At +10 nA the electrode was still moving during the window, so that input
misses its limit. The design notes (`doc/design_notes.rst`, sections 3.1 and
3.5) give both problems, and `signoff/pending` lists every open row.

## Set-up and use

The project needs the tools of this machine kind on PATH: ngspice 45 with its
XSPICE code models and `ivlng` (d_cosim), Icarus Verilog, xschem, GNU make,
Python 3 with pytest, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off tool that judges the project. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failed item is on the pending list.

| command     | what it does |
|-------------|--------------|
| `make`      | builds the xschem netlists and the sequencer, then converts -10, 0 and +10 nA at the typical corner and prints the converted current against the input (about two and a half hours, the three inputs side by side) |
| `make test` | runs the measurement tests and every block testbench at the typical corner |
| `make fdc-delays` | rewrites the corner delays of the event-driven FDC (`cells/dogwood_fdc_event.spice`) from the kit's Liberty |
| `bash .ci/run` | installs what CI needs, builds, runs `make test` and then `signoff run` on every configuration |

`make` installs pytest when it is missing, so both commands work on a fresh
machine of this kind. `.ci/run` took 803 s on 8 cores (clean clone, empty
HOME); its last line is `SIGNOFF OPEN`, because the rows listed in
`signoff/pending` are open.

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
