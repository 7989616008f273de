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
commit 8443e3c, whose verdict was SIGNOFF OPEN: all 33 rows met, and the
one uncaught planted fault open, listed in signoff/pending. signoff's tables label
the wake, tune and power-down figures "schematic" because those benches
also hold kit standard cells (sky130_fd_sc_hd__buf_1 and buf_2 as the READY
load and the co-simulated sequencer's input and output stages, and the
synthesised sequencer in the power-down bench). signoff simulates these from
the kit's SPICE netlists with no layout extracted, as a note in its report
says. The core in those runs is still its extraction, as each run's netlist
(cells.spice in its folder) shows. The schematic rows come from `make
schematic-view` on a clean clone of commit fdad8d4, which has the same
circuits and benches as 8443e3c. It runs every bench with a row on the
schematics at the five corners, without mismatch, and its 25 runs share the
eight cores. The tune bench on the schematics stopped at 5.1 us with
"timestep too small" at fast and fast_cold, so signoff kept no figure of
that bench and the table has no schematic tune rows. At typical, slow and
slow_hot it ran to the end and covered the band, with the bottom of the
band 44 to 70 MHz below 2.38 GHz, because the schematics carry none of the
extraction's wiring capacitance. The power-down run timed out at fast with
the cores shared and was rerun alone. The stretch row
phase_noise_total_hot is missed on the schematic (-111.5 dBc/Hz). Ranges
run over the 16 tune settings, the two B2 states of the junction bench, or
the mismatch samples, and a dash marks a corner that a row does not reach.

<!-- Table written by scripts/results_table.py (make results) from signoff's values.csv. -->

| Row | Limit | View | typical | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| wake_typical | at most 1500 ns | extracted | 333.2 | - | - | - | - |
| wake_typical | at most 1500 ns | schematic | 219.6 | - | - | - | - |
| wake_corners | at most 1500 ns | extracted | 333.2 | 559.8 | 308.5 | 602.4 | 316.9 |
| wake_corners | at most 1500 ns | schematic | 219.6 | 640.7 | 177 | 751.2 | 395.1 |
| wake_mismatch | at most 1500 ns | extracted | 315.7 to 351.1 | - | - | - | - |
| ready_time | 47 to 48.1 REF periods | extracted | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_time | 47 to 48.1 REF periods | schematic | 47.57 | 47.58 | 47.57 | 47.58 | 47.57 |
| ready_swing | at most 10 % | extracted | 0.001458 | 0.01614 | 0.003329 | 0.1413 | 0.001338 |
| ready_swing | at most 10 % | schematic | 0.003962 | 0.03058 | 0.002149 | 0.07455 | 0.005027 |
| ready_frequency | at most 1000 ppm | extracted | 6.05 | 21.66 | 16.12 | 111.1 | 4.153 |
| ready_frequency | at most 1000 ppm | schematic | 18.32 | 78.24 | 10.82 | 138.1 | 4.68 |
| startup | at most 1500 ns | extracted | 58.81 | 86.86 | 56.69 | 116.4 | 54.72 |
| startup | at most 1500 ns | schematic | 58.5 | 70.84 | 56.53 | 77.1 | 54.73 |
| startup_mismatch | at most 1500 ns | extracted | 58.06 to 58.75 | - | - | - | - |
| loop_stability | at most 2 % | extracted | 0.02524 | 0.03434 | 0.0334 | 0.03971 | 0.02571 |
| loop_stability | at most 2 % | schematic | 0.039 | 0.03863 | 0.03357 | 0.0324 | 0.04473 |
| tuning_coverage | at most 0 MHz | extracted | 0 | 0 | 0 | 0 | 0 |
| swing | 0.9 to 2.8 V | extracted | 1.781 to 2.064 | 1.199 to 1.647 | 1.996 to 2.299 | 0.996 to 1.463 | 2.477 to 2.728 |
| drain_peak | at most 1.8 V | extracted | 1.244 to 1.303 | 1.009 to 1.11 | 1.38 to 1.448 | 0.9624 to 1.067 | 1.519 to 1.563 |
| drain_peak_wake | at most 1.8 V | extracted | 1.266 | 1.051 | 1.409 | 0.9995 | 1.541 |
| drain_peak_wake | at most 1.8 V | schematic | 1.318 | 1.101 | 1.467 | 1.051 | 1.604 |
| body_voltage | at most 0.4 V | extracted | 0.3567 | 0.3377 | 0.3883 | 0.3597 | 0.3612 |
| body_voltage | at most 0.4 V | schematic | 0.3454 | 0.3356 | 0.3768 | 0.3629 | 0.3628 |
| body_band | at most 0.4 V | extracted | 0.3335 to 0.3522 | 0.3281 to 0.3339 | 0.3627 to 0.3808 | 0.3496 to 0.3588 | 0.2994 to 0.3277 |
| body_current | at most 1 uA | extracted | -0.03836 to -0.03483 | -0.06302 to -0.05809 | -0.02184 to -0.01901 | 0.01223 to 0.0126 | -0.0373 to -0.03332 |
| body_current | at most 1 uA | schematic | -0.04532 to -0.04241 | -0.09358 to -0.08878 | -0.02555 to -0.02338 | 0.002671 to 0.004144 | -0.04253 to -0.03947 |
| power_enabled | at most 3 mW | extracted | 2.138 | - | - | - | - |
| power_enabled | at most 3 mW | schematic | 2.138 | - | - | - | - |
| power_down | at most 5 uA | extracted | - | - | 0.4447 | - | - |
| power_down | at most 5 uA | schematic | - | - | 0.4442 | - | - |
| model_wake | at most 15 % | model | 0.3843 | 13.88 | 1.562 | 7.876 | 3.721 |
| logic_bench | at most 0 | model | 0 | - | - | - | - |
| logic_reset | at most 0 | model | 0 | - | - | - | - |
| flow_routing | at most 0 | flow | 0 | - | - | - | - |
| flow_setup | at least 0 ns | flow | 0.284 | - | - | - | - |
| flow_hold | at least 0 ns | flow | 0.109 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | extracted | -117.6 | - | - | - | - |
| phase_noise | at most -112 dBc/Hz (stretch) | schematic | -117.4 | - | - | - | - |
| band_overlap | at least 20 % (stretch) | extracted | 60.94 | 50.11 | 68.95 | 56.67 | 71.29 |
| wake_weakest_start | at most 290 ns | extracted | - | - | - | 156.2 | - |
| wake_weakest_start | at most 290 ns | schematic | - | - | - | 110.6 | - |
| wake_weakest | at most 1500 ns | extracted | - | - | - | 166.2 | - |
| wake_weakest | at most 1500 ns | schematic | - | - | - | 450 | - |
| wake_settled_drift | at most 100 ppm | extracted | - | 6.447 | - | 17.15 | 2.461 |
| wake_settled_drift | at most 100 ppm | schematic | - | 8.795 | - | 16.03 | 5.515 |
| phase_noise_total | at most -112 dBc/Hz | extracted | -114.4 | - | - | - | - |
| phase_noise_total | at most -112 dBc/Hz | schematic | -113.4 | - | - | - | - |
| phase_noise_total_hot | at most -112 dBc/Hz (stretch) | extracted | - | - | - | -112.8 | - |
| phase_noise_total_hot | at most -112 dBc/Hz (stretch) | schematic | - | - | - | -111.5 | - |
| swing_weakest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | 0.9855 to 1.001 | - |
| swing_largest_mismatch | 0.9 to 2.8 V | extracted | - | - | - | - | 2.728 to 2.737 |
| model_coverage | at most 0 MHz | model | 0 | 0 | 0 | 0 | 0 |
| band_margin | at least 30 MHz | extracted | 134.5 | 145.4 | 139 | 140.8 | 118.9 |
| body_ceiling_mismatch | at most 0.4 V | extracted | - | 0.3196 to 0.3326 | - | - | - |

The band runs from 2217 to 2635 MHz at typical, 2205 to 2645 at slow, 2241
to 2642 at fast, 2186 to 2641 at slow_hot and 2233 to 2619 at fast_cold
(extracted, code 7 at VTUNE 0.1 V to code 0 at VDD - 0.1 V), at least
118.9 MHz beyond 2.38 and 2.50 GHz at every corner, and adjacent codes
overlap by at least 50.1 % (slow). The crossings' configuration
(signoff/hebvco_crossings.toml) runs the band ends at the six crossings of
passives against transistors and of supply that the five corners leave out,
where the MIM corner and the transistor corner move the band the same way.
Its row band_crossings (at most 0 MHz uncovered) was met in the same run,
with the band reaching at least 22.2 MHz above 2.50 GHz
(fast_passives_high_cold) and 27.9 MHz below 2.38 GHz (slow_passives_low),
and the configuration ended in SIGNOFF PASS (datasheet section 6). The tune bench reads frequencies about
0.18 % low because of its 9.9 ps maximum time step (bench/timestep.spice).
The junction current is the numerical residue of the junctions' charging
current. The phase-noise figures are estimates, not a periodic noise
analysis. phase_noise is the Leeson term from .noise with BODY held at the
closed loop's settled value, and phase_noise_total adds BODY's own noise
times K_body from forced BODY levels (datasheet section 4): -114.4 dBc/Hz
at typical and -112.8 at slow_hot, against the goal of -115.

The model's wake-up lies within 0.4 to 13.9 % of the transistors' at code
4 and VTUNE VDD - 0.1 V (model 183.9, 495.2, 154.9, 614.2 and 398.2 ns
against 184.6, 434.9, 157.4, 569.4 and 413.6 ns at typical, slow, fast,
slow_hot and fast_cold), so the row model_wake is met, with 1.1 % to spare
at slow (design note "Model wake-up with the filtered detector"). The model's band covers
2.38 to 2.50 GHz at every corner, and doc/model_sweep.rst compares it with
the tune bench's 16 settings. The logic bench and the reset bench found no
failure and no unknown output. The routed sequencer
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
the macro's configuration on all eight cores of the machine, one thread an
ngspice run.

| Bench | Time of one run | Time-out (minutes) |
|---|---|---|
| tune (5.7 us) | 9.4 to 12.9 min | 26 |
| model (fit, model and transistor wake-up) | 5.8 to 7.4 min | 12 |
| wake (2.26 us) | 3.6 to 6.2 min | 16 |
| logic (fit and two Icarus benches) | 3.1 min | 4 |
| model_band (fit and model band) | 1.9 to 2.1 min | 3 |
| noise (1.6 us) | 2.0 min | 5 |
| band_ends (1.45 us, crossings' configuration) | 1.6 to 1.7 min | 6 |
| detector (1.2 us) | 1.3 to 1.5 min | 5 |
| flow | 1.3 min | 4 |
| powerdown (0.63 us, fast) | 0.9 min | 2 |
| junction | under 0.1 min | 1 |

The whole of `.ci/run` took 36.3 minutes on that clean clone: the
macro's spec check 1579 s and its faults 361 s, and the crossings'
configuration 106 s.

The bench runs of a sign-off run, planted faults' reruns included, must
take at most 200 CPU minutes in all, so that CI fits its 120 minutes on a
2-core machine. `make cpu-minutes RUN=...` sums them from the run's folders.
signoff keeps no processor time of a bench run, so each run's time is taken
from its log's creation to the log's last write. That is its CPU time
because each run is one single-threaded process on a core of its own, which
`make test` keeps true (section 3).

<!-- CPU minutes: filled from make cpu-minutes on the final sign-off run. -->
CPU minutes of the bench runs: **227.8** in the clean-clone sign-off run of
commit 8443e3c (make cpu-minutes), 27.8 over the budget. The wake bench's
14 runs (65.0), the tune bench (54.1), the detector bench's 24 mismatch
runs (34.0) and the model bench (31.8) are the largest, and the six
band_ends runs of the crossings' configuration add 10.2. It is listed in
signoff/pending.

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
use, and the drawn cells' configurations and the crossings' configuration
follow it. From 16 cores up (`BESIDE_CORES`) these run one after another on
a core of their own beside the macro, which takes the rest. `CORES=N` sets the count.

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
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the five corners they share, the band ends at the corner crossings with their corners, the cells and bench that the macro's two configurations share, the specification's limits and the pending list |
| doc/ | the datasheet, the model, block datasheets, the layout, the crossings, the design review table, design notes and plots |
