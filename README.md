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

Every cell of the core is drawn: the tank, buffer, pair, segment, bias and
detector as leaves, and hebvco_core, which places them and carries the
wiring between them. Each binding bench simulates the core's flat
extraction. Magic's extraction is capacitance only, so two steps follow it
(`make extracted`). The fingers of each device are merged back into one
device with the schematic's width and finger count, which halves the run
time, and the wiring that the extraction leaves out is added from the drawn
geometry: the SRC path from the pair's sources through the footer (2.8 ohm)
and the island's p-well to deep n-well junction on BODY (137 fF beyond
Magic's share). The tank's wiring resistance, from Magic's resistance
extraction of the drawn tank, and the core's trunks to the coil pins are
lumped in series with the coil above the core (vco_feed, 0.95 ohm a side).
The sequencer runs in ngspice's d_cosim with Icarus in the wake and tune
benches, and as synthesised kit cells in the power-down bench. The junction
bench holds the leaves' own extractions, and the noise bench the core's
for its closed loop and the leaves' for its open-loop copy.

The real-number SystemVerilog model (doc/model.rst) takes its parameters at
each corner from short runs of the drawn tank and core that its own bench
makes, and is compared there with the transistors' wake-up through the
same measurement. The logic benches run the sequencer's RTL inside the
model in Icarus, and the flow bench takes the sequencer through the stock
OpenROAD flow on sky130hd at the slow and fast corners with a 5 % derate
(doc/sequencer.rst). The datasheet is doc/datasheet.rst.

The table gives each row of the specification and each row of the
project's own with its limit at the five corners. The extracted, model and
flow figures come from the sign-off run of the whole configuration
(`make test` through `.ci/run`, empty HOME, CI=true) on a clean clone of
commit 27306b2, whose verdict was SIGNOFF OPEN with every row met (28 of
28) and the one uncaught planted fault below open. signoff's tables label
the wake, tune and power-down figures "schematic" because those benches
also hold kit standard cells (sky130_fd_sc_hd__buf_1 and buf_2 as the READY
load and the co-simulated sequencer's input and output stages, and the
synthesised sequencer in the power-down bench). signoff simulates these from
the kit's SPICE netlists with no layout extracted, as a note in its report
says. The core in those runs is still its extraction, as each run's netlist
(cells.spice in its folder) shows. The schematic
figures come from `make schematic-view`: the wake and noise benches on
commit 4f4fb4c, and the tune, junction and power-down benches on commit
f9d4d98, whose circuits and benches are the same for those three. Every
cell is its schematic there and no mismatch is run. The core's schematic
carries none of the drawn wiring capacitance or the SRC path (the coil
feed above the core is the same in both views), so there the band sits
higher, 2.7 MHz at the bottom of the band is uncovered at fast, and six
settings at fast_cold lie over 2.8 V p-p. The design is centred on the
extracted core. Ranges run over the 16 tune settings, the two B2 states of
the junction bench, or the mismatch samples, and a dash marks a corner
that a row does not reach.

<!-- Table written by scripts/results_table.py (make results) from signoff's values.csv. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 314.4 | - | - | - | - |
| wake_typical | at most 1500 ns | schematic | 125.3 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 314.4 | 510.6 | 139.5 | 523.7 | 312.4 |
| wake_corners | at most 1500 ns | schematic | 125.3 | 514.4 | 107.7 | 554.2 | 335.3 |
| wake_mismatch | at most 1500 ns | extracted | 135.2 to 340.2 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_time | 47 to 48.1 REF periods | schematic | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.002129 | 0.03902 | 0.003389 | 0.03975 | 0.001919 |
| ready_swing | at most 10 % | schematic | 0.002287 | 0.01176 | 0.009376 | 0.005731 | 0.003007 |
| ready_frequency | at most 1000 ppm | extracted | 6.202 | 39.05 | 10.23 | 23.18 | 6.165 |
| ready_frequency | at most 1000 ppm | schematic | 5.86 | 24.19 | 11.44 | 11.41 | 8.597 |
| startup | at most 1500 ns | extracted | 59.46 | 78.09 | 56.83 | 89.45 | 54.84 |
| startup | at most 1500 ns | schematic | 58.76 | 69.45 | 56.66 | 73.82 | 54.45 |
| startup_mismatch | at most 1500 ns | extracted | 58.54 to 59.37 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.03054 | 0.03561 | 0.03352 | 0.02323 | 0.0255 |
| loop_stability | at most 2 % | schematic | 0.02794 | 0.03952 | 0.02822 | 0.03126 | 0.03891 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| tuning_coverage | at most 0 MHz | schematic | 0 | 0 | 2.688 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.8 to 2.018 | 1.207 to 1.582 | 2.019 to 2.265 | 0.9834 to 1.394 | 2.499 to 2.698 |
| swing | 0.9 to 2.8 V | schematic | 1.974 to 2.199 | 1.412 to 1.762 | 2.203 to 2.437 | 1.188 to 1.584 | 2.692 to 2.869 |
| drain_peak | at most 1.8 V | extracted | 1.24 to 1.289 | 1.009 to 1.093 | 1.38 to 1.437 | 0.9562 to 1.05 | 1.512 to 1.553 |
| drain_peak | at most 1.8 V | schematic | 1.292 to 1.342 | 1.065 to 1.142 | 1.433 to 1.485 | 1.008 to 1.099 | 1.57 to 1.61 |
| drain_peak_wake | at most 1.8 V | extracted | 1.253 | 1.034 | 1.398 | 0.9835 | 1.527 |
| drain_peak_wake | at most 1.8 V | schematic | 1.304 | 1.085 | 1.454 | 1.037 | 1.588 |
| body_voltage | at most 0.4 V | extracted | 0.3579 | 0.3419 | 0.3878 | 0.365 | 0.3689 |
| body_voltage | at most 0.4 V | schematic | 0.3483 | 0.3416 | 0.3795 | 0.3665 | 0.3745 |
| body_band | at most 0.4 V | extracted | 0.3347 to 0.3516 | 0.3304 to 0.3391 | 0.36 to 0.38 | 0.3584 to 0.3633 | 0.2992 to 0.3275 |
| body_band | at most 0.4 V | schematic | 0.3172 to 0.3419 | 0.3168 to 0.3374 | 0.3461 to 0.3696 | 0.3523 to 0.3628 | 0.2787 to 0.3078 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| body_current | at most 1 uA | schematic | -0.04532 to -0.04241 | -0.09358 to -0.08878 | -0.02555 to -0.02338 | 0.002671 to 0.004144 | -0.04253 to -0.03947 |
| power_enabled | at most 3 mW | extracted | 2.124 | - | - | - | - |
| power_enabled | at most 3 mW | schematic | 2.126 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.4437 | - | - |
| power_down | at most 5 uA | schematic | - | - | 0.4428 | - | - |
| model_wake | at most 15 % | model | 2.353 | 4.063 | 1.289 | 1.017 | 0.5236 |
| logic_bench | at most 0 | model | 0 | - | - | - | - |
| logic_reset | at most 0 | model | 0 | - | - | - | - |
| flow_routing | at most 0 | flow | 0 | - | - | - | - |
| flow_setup | at least 0 ns | flow | 0.284 | - | - | - | - |
| flow_hold | at least 0 ns | flow | 0.109 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -118.6 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | schematic | -118.2 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 33.93 | 14.93 | 46.69 | 25.81 | 51.29 |
| band_overlap | at least 20 % (stretch) | schematic | 36.82 | 13.35 | 49.16 | 20.97 | 53.2 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 105.9 | - |
| wake_weakest_start | at most 290 ns | schematic | - | - | - | 83.87 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 115.8 | - |
| wake_weakest | at most 1500 ns | schematic | - | - | - | 412.4 | - |
| model_coverage | at most 0 MHz | model | 0 | 0 | 0 | 0 | 0 |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.3188 to 0.3539 | - | - | - |

The band runs from 2281 to 2581 MHz at typical, 2268 to 2579 at slow, 2312
to 2601 at fast, 2253 to 2575 at slow_hot and 2302 to 2579 at fast_cold
(extracted, code 7 at VTUNE 0.1 V to code 0 at VDD - 0.1 V), at least
67.7 MHz beyond 2.38 and 2.50 GHz at every corner, and adjacent codes
overlap by at least 39.4 % (slow). The tune bench reads frequencies about
0.18 % low because of its 9.9 ps maximum time step (bench/timestep.spice).
The junction current is the numerical residue of the junctions' charging
current. The phase-noise figures are estimates, not a periodic noise
analysis. phase_noise is the Leeson term from .noise with BODY held at the
closed loop's settled value, and phase_noise_total adds BODY's own noise
times K_body from forced BODY levels (datasheet section 4): -114.7 dBc/Hz
at typical and -113.1 at slow_hot, against the goal of -115.

The model's wake-up lies within 0.5 to 4.1 % of the transistors' at code 4
and VTUNE VDD - 0.1 V (model 124.8, 402.6, 107.9, 503.5 and 341.8 ns
against 121.9, 419.6, 106.5, 508.7 and 340.0 ns at typical, slow, fast,
slow_hot and fast_cold). The model's band covers 2.38 to 2.50 GHz at every
corner. Against the tune bench's 16 settings its frequency is within
0.1 % at the fit point and up to 1.42 % low at VTUNE 0.1 V (doc/model_sweep.rst,
17 of 80 settings over 1 %). The logic bench made 46 checks with no
failure and the reset bench found no unknown output. The routed sequencer
has no routing violation, 0.284 ns of setup slack (slow) and 0.109 ns of
hold slack (fast), and draws 19.2 uW at 32 MHz by the flow's power report,
which the enabled power above leaves out.

Each drawn cell's own configuration (signoff/vco_*.toml and
signoff/hebvco_core.toml) ended in SIGNOFF PASS in the same run, with zero
DRC errors in KLayout's and Magic's decks, an LVS match and its row at five
corners on the extraction. Of the planted faults, the layout fault
(vco_bias) and the core's schematic slip (hebvco_core) were caught by LVS,
the uncoupled coil halves by row model_coverage, and the early READY count
by row logic_bench. The reversed deep n-well diode was not: it makes the
power-down transient time out, and it stands in signoff/pending.

Each bench's time for one run in that sign-off run is listed below, with
eight configurations running side by side on the 8-core machine, one
thread an ngspice run.

| Bench | Time of one run | Time-out (minutes) |
|---|---|---|
| tune (5.7 us) | 9.1 to 11.6 min | 26 |
| wake (2.26 us) | 3.4 to 6.5 min | 16 |
| model (fit, model and transistor wake-up) | 4.7 to 5.6 min | 12 |
| detector (1.2 us) | 1.4 to 1.6 min | 5 |
| logic (fit and two Icarus benches) | 1.6 min | 4 |
| flow | 1.3 min | 4 |
| model_band (fit and model band) | 0.7 to 0.9 min | 3 |
| noise | 0.8 min | 2 |
| powerdown (0.63 us, fast) | 0.8 min | 2 |
| junction | under 0.1 min | 1 |

The whole of `.ci/run` took 25.1 minutes on that clean clone: the
macro's spec check 1299 s and its faults 156 s.

The bench runs of a sign-off run, planted faults' reruns included, must
take at most 200 CPU minutes in all, so that CI fits its 120 minutes on a
2-core machine. `make cpu-minutes RUN=...` sums them from the run's folders.
signoff keeps no processor time of a bench run, so each run's time is taken
from its log's creation to the log's last write. That is its CPU time
because each run is one single-threaded process on a core of its own, which
`make test` keeps true (section 3).

<!-- CPU minutes: filled from make cpu-minutes on the final sign-off run. -->
CPU minutes of the bench runs: **not yet measured on the final sign-off run**

## 2 Sign-off

`signoff` is a tool the project needs: it judges every row of the
specification on the benches, and its last line is the verdict. Only
`SIGNOFF PASS` is signed off. Until every part is built the verdict is
`SIGNOFF OPEN`, and signoff/pending lists, row by row, what is not met or not
built, with its best figure.

## 3 Build and test

The test command is `make test`. It builds the sequencer's Icarus image and
its gate netlist (synthesised with the OpenROAD flow's own settings), the
drawn cells' GDS and their extractions, runs the sequencer's self-checking
Icarus testbench and the tests of the measurement, fit and flow code
(pytest), then runs `signoff run` on every configuration in signoff/. CI
calls it from `.ci/run`, which installs what it uses first.

signoff runs as many simulations at once as it is given cores, and every
time-out is wall-clock, so `make test` never lets two configurations share
a core. The macro's configuration runs first on every core the process may
use, and the drawn cells' configurations follow it. From 16 cores up
(`BESIDE_CORES`) the cells run one after another on a core of their own
beside the macro, which takes the rest. `CORES=N` sets the count.

| Command | What it does |
|---|---|
| `make test` | build, sequencer testbench, pytest, `signoff run` on each configuration |
| `make cpu-minutes RUN=...` | the CPU minutes of every bench run in a sign-off run and the drawn cells' runs beside it, against 200 |
| `make wake` | the main job: the wake-up bench at typical, with its figures |
| `make bench-NAME CORNER=slow` | one bench at one corner (wake, tune, junction, powerdown, noise, detector, model, model_band, logic, flow, bracket, ceiling) |
| `make rtl` | the Icarus image and the gate netlist of the sequencer |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd into build/flow |
| `make layout` | the drawn cells, build/gds/CELL.gds, from layout/hebvco_core.py |
| `make extracted` | each drawn cell's extraction as the benches simulate it: Magic's, fingers merged, computed wiring added |
| `make pictures` | the PNG of each drawn cell in doc/ |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings.rst (outside sign-off) |
| `make characterise` | tuning curves, Kvco, K_body, pushing, drift and VTUNE capacitance of the extracted core, written to doc/characterisation.rst and its plots (outside sign-off, `JOBS=2`) |
| `make model-sweep RUN=...` | the model's band at five corners against the tune bench of a sign-off run, written to doc/model_sweep.rst (outside sign-off) |
| `make plots RUN=...` | the datasheet's plots from a sign-off run, named by its commit (`COMMIT=...` if the run's work tree has moved on) |
| `make datasheet RUN=...` | the datasheet's tables from a sign-off run, named by its commit as above |
| `make schematic-view` | every bench with a row, on the schematics at five corners, without mismatch (outside sign-off) |
| `make results RUN=...` | doc/results_table.md from a sign-off run and the schematic view |

The tools used are ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (the
klayout module in `$PYTHON_EXE`), Magic and netgen, the sky130A PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and signoff. The plots need
matplotlib, which CI does not install.

## 4 Contents

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the core and macro levels, the coil model, the co-simulated sequencer |
| rtl/ | the sequencer, the real-number model of the macro, and their Icarus testbenches |
| model/ | the model's fit from the block runs, the model, model band and logic benches |
| flow/ | the sequencer's OpenROAD flow settings and constraints |
| layout/ | the klayout.db script that draws the core's cells, the cell picture writer, and the core's wiring that the extraction leaves out |
| bench/ | ngspice decks, one a bench, and the model's block runs |
| measure/ | the post scripts that take frequency, swing and settling from the transients, and the flow's report reader |
| scripts/ | the flow script, the gate netlist writer, the finger merge and wiring steps of the extraction, the crossings runner, the results and datasheet tables, the run's commit, the model sweep, the plots and the CPU minutes |
| tests/ | tests of the measurement, fit and flow code, their cases, and the planted faults (tests/faults/) |
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the five corners they share, the specification's limits and the pending list |
| doc/ | the datasheet, the model, block datasheets, the layout, the crossings, the design review table, design notes and plots |
