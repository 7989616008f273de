# hebvco

hebvco is a 2.4 GHz LC-VCO hard macro on SKY130 for the radio of a low-power
wireless sensor chip. A tail-less cross-coupled pair of nfet_01v8_lvt sits in
an isolated p-well over deep n-well, and an adaptive body-bias loop drives
that p-well. A symmetric NMOS detector samples the lower swing peak of the
tank onto a MIM hold capacitor, so the body falls as the trough nears ground
and rises as the swing shrinks. A sequencer clocked by the 32 MHz reference
presets the body to 0.4 VDD, hands it to the loop and raises READY on the
48th reference edge after EN, 1.5 us after wake-up. The carrier covers 2.38
to 2.50 GHz with a 3-bit MIM bank and a MOS varactor on VTUNE.

```
 VDD ── vco_coil centre tap (5 nH diff, Q 12, model, outside the core)
          │ TANKP / TANKN
          ├── vco_pair (M1, M2 lvt, body = BODY) ── SRC ── vco_bias (footer, 0.4 VDD divider) ── VSS
          ├── vco_tank (varactor on VTUNE, 3-bit MIM bank on B[2:0])
          ├── vco_detector (M3, M4 trough sampler, C1 hold) ── BODY
          └── vco_buffer ── OUTP / OUTN (20 fF each)
 REF, EN ── hebvco_sequencer (VDDD) ── ON, PRESET ──► vco_bias, vco_detector, vco_buffer
                                   └── READY
```

## 1 Results

Every figure below comes from the schematic, with every block as
transistors and no layout yet. The sequencer runs in ngspice's d_cosim with Icarus in the
wake and tune benches, and as synthesised kit cells in the power-down bench.
The phase noise is a Leeson estimate from .noise and the tank Q.

The table below gives each row of the specification with its limit and the
figure at each corner, from the sign-off run of the whole configuration
(`make test`) on a clean clone. A dash marks a row that the specification
states at one corner only, and a figure in parentheses is from a `signoff
sim` run of that bench at a corner that the row does not judge. The swing row is not met, and signoff/pending
lists it with every row whose bench is not built yet.

| Row | Figure | Limit | typical | slow | fast |
|---|---|---|---|---|---|
| wake_typical, wake_corners | wake.settle_ns | at most 1500 ns | 80.4 | 133.9 | 74.1 |
| wake_mismatch (8 samples) | wake.settle_ns | at most 1500 ns | 76.1 to 78.7 | - | - |
| startup | wake.start_ns | at most 1500 ns | 63.3 | 119.4 | 57.2 |
| startup_mismatch (8 samples) | wake.start_ns | at most 1500 ns | 58.3 to 61.2 | - | - |
| ready_time | wake.ready_cycles | 47 to 48.1 REF periods | 47.573 | 47.575 | 47.572 |
| ready_swing | wake.ready_swing_error_pct | at most 10 % | 0.003 | 0.024 | 0.003 |
| ready_frequency | wake.ready_freq_error_ppm | at most 1000 ppm | 4.1 | 4.7 | 5.8 |
| loop_stability | wake.ripple_pct | at most 2 % | 0.037 | 0.093 | 0.047 |
| drain_peak_wake | wake.drain_peak_v | at most 1.8 V | 1.363 | 1.050 | 1.563 |
| body_voltage | wake.body_max_v | at most 0.40 V | 0.327 | 0.321 | 0.361 |
| power_enabled | wake.power_mw | at most 3.0 mW | 2.211 | - | - |
| tuning_coverage | tune.uncovered_mhz | at most 0 MHz | 0 | 0 | 0 |
| swing (16 settings) | tune.swing_vpp | 0.9 to 2.8 V p-p | 2.12 to 2.59 | **0.54** to 1.89 | 2.62 to **2.99** |
| drain_peak (16 settings) | tune.drain_peak_v | at most 1.8 V | 1.43 | 1.18 | 1.62 |
| body_band (16 settings) | tune.body_v | at most 0.40 V | 0.329 | 0.321 | 0.343 |
| body_current | junction.body_ua | at most 1 uA | -0.002 | -0.004 | 0.003 |
| power_down | powerdown.idd_ua | at most 5 uA | (0.236) | (0.188) | 0.414 |
| phase_noise (stretch, estimate) | noise.pn_1mhz_dbc | at most -112 dBc/Hz | -121.1 | (-119.1) | (-120.9) |
| band_overlap (stretch) | tune.overlap_pct | at least 20 % | 48.5 | 35.0 | 57.4 |

The band runs from 2244 to 2626 MHz at typical, 2141 to 2510 MHz at slow and
2356 to 2746 MHz at fast. The junction current is numerical residue of the
junctions' charging current, well under 0.01 uA at every corner. The model,
logic and flow rows have no bench yet.

Each bench's time for one run at typical is listed below, on an 8-core
machine.

| Bench | Wall time of one run at typical | Budget |
|---|---|---|
| wake (2.26 us) | 4.1 and 4.4 min | 4 min, missed by up to 0.4 min |
| tune (5.7 us) | 12.8 and 11.9 min | 12 min, missed by up to 0.8 min |
| powerdown (0.63 us, fast) | 1.0 min | 1 min |
| noise | 0.4 min | 1 min |
| junction | under 0.1 min | 1 min |

These times come from two sign-off runs of the whole configuration on clean
clones, in which eight ngspice runs of one thread each shared the machine.
The spec check of each took 17 to 18 minutes.

## 2 Sign-off

`signoff` is a tool the project needs: it judges every row of the
specification on the benches, and its last line is the verdict. Only
`SIGNOFF PASS` is signed off. Until every part is built the verdict is
`SIGNOFF OPEN`, and signoff/pending lists, row by row, what is not met or not
built, with its best figure.

## 3 Build and test

The test command is `make test`. It builds the sequencer's Icarus image and
gate netlist from the RTL and the drawn cells' GDS from the layout script, runs the sequencer's self-checking Icarus
testbench and the measurement tests (pytest), then runs
`signoff run` on every configuration in signoff/. CI calls it from `.ci/run`,
which installs what it uses first.

| Command | What it does |
|---|---|
| `make test` | build, sequencer testbench, measurement tests, `signoff run` on each configuration |
| `make wake` | the main job: the wake-up bench at typical, with its figures |
| `make bench-NAME CORNER=slow` | one bench at one corner (wake, tune, junction, powerdown, noise, detector, bracket, tank, ceiling) |
| `make rtl` | the Icarus image and the gate netlist of the sequencer |
| `make layout` | the drawn cells, build/gds/CELL.gds, from layout/hebvco_core.py |
| `make pictures` | the PNG of each drawn cell in doc/ |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings.rst (outside sign-off) |
| `make plots` | doc/tune_swing_body.png from the last sign-off run's tune bench |

The tools used are ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys,
KLayout (the klayout module in `$PYTHON_EXE`), Magic and netgen, the sky130A
PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and signoff. The
plots need matplotlib, which CI does not install.

## 4 Contents

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the core and macro levels, the coil model, the co-simulated sequencer |
| rtl/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| layout/ | the klayout.db script that draws the core's cells, and the cell picture writer |
| bench/ | ngspice decks, one a bench |
| measure/ | the post scripts that take frequency, swing and settling from the transients |
| scripts/ | the sequencer's synthesis script, its SPICE netlist writer, the crossings runner and the tune plot |
| tests/ | tests of the measurement code, their cases, and the planted faults (tests/faults/) |
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the five corners they share, the specification's limits and the pending list |
| doc/ | block datasheets, the layout, the crossings, the design review table, design notes and plots |
