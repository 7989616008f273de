# hebvco

hebvco is a 2.4 GHz LC-VCO hard macro on SKY130 for the radio of a low-power
wireless sensor chip. A tail-less cross-coupled pair of nfet_01v8_lvt sits in
an isolated p-well over deep n-well, and an adaptive body-bias loop drives
that p-well. A symmetric NMOS detector samples the lower swing peak of the
tank onto a MIM hold capacitor, so the body falls as the trough nears ground
and rises towards a threshold-referenced ceiling as the swing shrinks. The
pair is long-channel (2 x 80 um at L 0.5) on a 9.6 um footer whose drop sets
the trough floor, and a quarter-size segment joins it at band codes 4 to 7.
A sequencer clocked by the 32 MHz reference
presets the body to 0.4 VDD, hands it to the loop and raises READY on the
48th reference edge after EN, 1.5 us after wake-up. The carrier covers 2.38
to 2.50 GHz with a 3-bit MIM bank and a MOS varactor on VTUNE.

```
 VDD ── vco_coil centre tap (5 nH diff, Q 12, model, outside the core)
          │ TANKP / TANKN
          ├── vco_pair (M1, M2 lvt, body = BODY) ── SRC ── vco_bias (footer, 0.4 VDD divider) ── VSS
          ├── vco_segment (M5, M6 lvt on BODY, own footer on ON and B2)
          ├── vco_tank (varactor on VTUNE, 3-bit MIM bank on B[2:0])
          ├── vco_detector (M3, M4 trough sampler, C1 hold, ceiling reference) ── BODY
          └── vco_buffer ── OUTP / OUTN (20 fF each)
 REF, EN ── hebvco_sequencer (VDDD) ── ON, PRESET ──► vco_bias, vco_detector, vco_buffer
                                   └── READY
```

## 1 Results

The tank, buffer, pair, segment and bias are drawn cells, and every
binding bench simulates their flat extraction (capacitance only). The
detector and the wiring between the leaves (hebvco_core) are still
schematics, with estimated wire capacitance, the drawn SRC path's
resistance and the island's junction capacitance added in hebvco_core. Each
figure below therefore comes from that mixed view, which signoff labels "on
the schematic", except the junction current, which holds only drawn cells.
The sequencer runs in ngspice's d_cosim with Icarus in the wake and tune
benches, and as synthesised kit cells in the power-down bench.

The table gives each row of the specification and each row of the
project's own with its limit and the figure at each of the five corners,
from the sign-off run of the whole configuration (`make test` through
`.ci/run`, empty HOME, CI=true) on a clean clone of commit 760b89e. A dash
marks a row that is judged at fewer corners. Every binding row is met. The
model, logic and flow rows have no bench yet and stand in signoff/pending.

| Row | Limit | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| wake_typical, wake_corners (wake.settle_ns) | at most 1500 ns | 331.9 | 508.0 | 121.4 | 517.8 | 95.6 |
| wake_mismatch (8 samples) | at most 1500 ns | 145.2 to 363.9 | - | - | - | - |
| startup (wake.start_ns) | at most 1500 ns | 60.2 | 75.5 | 56.9 | 83.9 | 55.3 |
| startup_mismatch (8 samples) | at most 1500 ns | 58.2 to 59.8 | - | - | - | - |
| ready_time (wake.ready_cycles) | 47 to 48.1 REF periods | 47.573 | 47.575 | 47.572 | 47.575 | 47.572 |
| ready_swing (%) | at most 10 % | 0.005 | 0.036 | 0.004 | 0.027 | 0.004 |
| ready_frequency (ppm) | at most 1000 ppm | 6.0 | 41.0 | 6.6 | 18.7 | 8.1 |
| loop_stability (wake.ripple_pct) | at most 2 % | 0.069 | 0.061 | 0.096 | 0.094 | 0.104 |
| drain_peak_wake (V) | at most 1.8 V | 1.251 | 1.038 | 1.425 | 0.988 | 1.491 |
| body_voltage (wake.body_max_v) | at most 0.40 V | 0.362 | 0.341 | 0.384 | 0.364 | 0.369 |
| power_enabled (mW) | at most 3.0 mW | 1.778 | - | - | - | - |
| tuning_coverage (MHz uncovered) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| swing, 16 settings (V p-p) | 0.9 to 2.8 | 1.775 to 2.017 | 1.232 to 1.581 | 2.106 to 2.362 | 1.033 to 1.400 | 2.352 to 2.602 |
| drain_peak, 16 settings (V) | at most 1.8 V | 1.289 | 1.097 | 1.464 | 1.054 | 1.530 |
| body_band, 16 settings (V) | at most 0.40 V | 0.336 to 0.355 | 0.330 to 0.338 | 0.352 to 0.375 | 0.358 to 0.362 | 0.313 to 0.346 |
| body_current, both B2 states (uA) | at most 1 uA | -0.030 | -0.037 | -0.018 | 0.027 | -0.032 |
| power_down (uA) | at most 5 uA | - | - | 0.443 | - | - |
| phase_noise (stretch, dBc/Hz) | at most -112 | not measured | - | - | - | - |
| band_overlap (stretch, %) | at least 20 % | 29.4 | **9.5** | 45.4 | 22.6 | 46.2 |
| wake_weakest_start, code 7 at VTUNE 0.1 V (ns) | at most 290 ns | - | - | - | 94.1 | - |
| wake_weakest, code 7 at VTUNE 0.1 V (ns) | at most 1500 ns | - | - | - | 144.5 | - |
| body_ceiling_mismatch, VDDD 1.95 V, 8 samples (V) | at most 0.40 V | - | 0.319 to 0.351 | - | - | - |

The band runs from 2240 to 2609 MHz at typical, 2211 to 2600 at slow, 2275
to 2623 at fast, 2196 to 2595 at slow_hot and 2275 to 2622 at fast_cold.
The tune bench reads frequencies about 0.18 % low because of its 9.9 ps
maximum time step (bench/timestep.spice). The junction current is the
numerical residue of the junctions' charging current. The phase-noise
estimate was not measured, because the noise bench names the pair's
devices as in the schematic and the extraction numbers them finger by
finger. Each drawn cell's own configuration (signoff/vco_*.toml) ended in
SIGNOFF PASS in the same run, with zero DRC errors in KLayout's and Magic's
decks, an LVS match and its row at five corners on the extraction.

Each bench's time for one run in that sign-off run is listed below. Eight
ngspice runs of one thread each shared the 8-core machine.

| Bench | Time of one run | Time-out (minutes) |
|---|---|---|
| tune (5.7 us) | 15.6 to 19.5 min | 45 |
| wake (2.26 us) | 8.5 to 8.8 min | 25 |
| detector (1.2 us) | 4.2 min | 30 |
| noise | 1.5 min | 2 |
| powerdown (0.63 us, fast) | 0.8 min | 4 |
| junction | under 0.2 min | 1 |

The whole of `.ci/run` took 41 minutes, of which the macro's configuration
took 38. That is over the 30 minute aim, because the extraction makes every
finger of a drawn device a device of its own (tune took about 14 minutes a
run on the schematic).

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
| `make bench-NAME CORNER=slow` | one bench at one corner (wake, tune, junction, powerdown, noise, detector, bracket, ceiling) |
| `make rtl` | the Icarus image and the gate netlist of the sequencer |
| `make layout` | the drawn cells, build/gds/CELL.gds, from layout/hebvco_core.py |
| `make extracted` | each drawn cell's extraction as the benches simulate it: Magic's, fingers merged, computed wiring added |
| `make pictures` | the PNG of each drawn cell in doc/ |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings.rst (outside sign-off) |
| `make plots` | doc/tune_swing_body.png from the last sign-off run's tune bench |
| `make schematic-view` | every bench with a row, on the schematics at five corners, without mismatch (outside sign-off) |
| `make results RUN=...` | doc/results_table.md from a sign-off run and the schematic view |

The tools used are ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys,
KLayout (the klayout module in `$PYTHON_EXE`), Magic and netgen, the sky130A
PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and signoff. The
plots need matplotlib, which CI does not install.

## 4 Contents

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the core and macro levels, the coil model, the co-simulated sequencer |
| rtl/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| layout/ | the klayout.db script that draws the core's cells, the cell picture writer, and the core's wiring that the extraction leaves out |
| bench/ | ngspice decks, one a bench |
| measure/ | the post scripts that take frequency, swing and settling from the transients |
| scripts/ | the sequencer's synthesis script, its SPICE netlist writer, the finger merge and wiring steps of the extraction, the crossings runner, the results table and the tune plot |
| tests/ | tests of the measurement code, their cases, and the planted faults (tests/faults/) |
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the five corners they share, the specification's limits and the pending list |
| doc/ | block datasheets, the layout, the crossings, the design review table, design notes and plots |
