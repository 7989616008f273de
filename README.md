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

The figures below come from the schematic (every block as transistors, no
layout yet), each from one run of the named bench through `signoff sim` at
the named corner. The sequencer runs in ngspice's d_cosim with Icarus in the
wake and tune benches, and as synthesised kit cells in the power-down bench.
The phase noise is a Leeson estimate from .noise and the tank Q.

RESULTS_TABLE

Each bench's CPU time for one run at typical is listed below, measured on
this project's 8-core build machine with other runs sharing it.

CPU_TABLE

## 2 Sign-off

`signoff` is a tool the project needs: it judges every row of the
specification on the benches, and its last line is the verdict. Only
`SIGNOFF PASS` is signed off. Until every part is built the verdict is
`SIGNOFF OPEN`, and signoff/pending lists, row by row, what is not met or not
built, with its best figure.

## 3 Build and test

The test command is `make test`. It builds the sequencer's Icarus image and
gate netlist from the RTL, runs the measurement tests (pytest), then runs
`signoff run` on every configuration in signoff/. CI calls it from `.ci/run`,
which installs what it uses first.

| Command | What it does |
|---|---|
| `make test` | build, measurement tests, `signoff run` on each configuration |
| `make wake` | the main job: the wake-up bench at typical, with its figures |
| `make bench-NAME CORNER=slow` | one bench at one corner (wake, tune, junction, powerdown, noise, bracket, tank, detector) |
| `make rtl` | the Icarus image and the gate netlist of the sequencer |

The tools used are ngspice 45 (with d_cosim), Icarus Verilog 13, Yosys, the
sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and signoff.

## 4 Contents

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the core and macro levels, the coil model, the co-simulated sequencer |
| rtl/ | the sequencer in SystemVerilog and its self-checking Icarus testbench |
| bench/ | ngspice decks, one a bench |
| measure/ | the post scripts that take frequency, swing and settling from the transients |
| scripts/ | the sequencer's synthesis script and its SPICE netlist writer |
| tests/ | tests of the measurement code, and their cases |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | block datasheets, the design review table and design notes |
