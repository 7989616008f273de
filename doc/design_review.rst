.. ==============================================================================
.. design_review.rst    Design review findings and their cover
.. ==============================================================================

=====================
hebvco design review
=====================

1 Findings on the plan
======================

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. Every finding below changed the plan, and
no requirement was eased. The table gives each failing case, its severity, the
fix, and the bench or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pair sized for three times the start-up gm at slow settles near a
       zero trough (2.75 V p-p at slow, up to 3.7 V at fast, over 4 mA at
       typical), and 0 to 0.40 V of body moves the swing by under 0.1 V.
     - serious
     - Pair sized near current-limited operation (1.5 to 2 times at slow with
       BODY preset), footer on-resistance as a designed trough floor, pair
       current from that sizing.
     - bracket bench (pair bracket figures), rows swing, power_enabled, drain_peak,
       body_band
   * - R2
     - In power-down the trough sampler conducts from the tank into the
       grounded BODY (tens of uA at fast), and during PRESET it pulls BODY
       towards VDD - Vth against the divider.
     - serious
     - Series switch between sampler and BODY, closed only when ON is high and
       PRESET low.
     - rows power_down and body_voltage
   * - R3
     - d_cosim has no supply pins, so a clocked synchroniser's 1.8 uA at
       1.95 V and 32 MHz never reaches the power-down figure.
     - serious
     - REF gated with EN ahead of every flop; powerdown bench runs the
       synthesised sequencer as kit transistor-level cells on VDDD.
     - row power_down
   * - R4
     - Tank Rp runs from about 575 to 845 ohm across the band, so swing and
       body judged at one code miss the band ends.
     - serious
     - Tune bench prints swing, drain peak and body at all 16 settings.
     - rows swing, drain_peak, body_band
   * - R5
     - 16 tuning points each started from noise need about 29 CPU minutes
       per corner.
     - serious
     - One noise start, then the 16 settings stepped in one transient, about
       300 ns each.
     - CPU times in the README's results table
   * - R6
     - A 0.3 ns EN low pulse resets READY and ON but not the counter, so ON
       returns without a preset.
     - moderate
     - Only the synchroniser takes EN as reset; every other flop is reset from
       its output; ON and READY gated by EN.
     - sequencer testbench (EN glitch cases); row logic_bench (logic bench
       EN glitches before and after READY, EN falling in the preset)
   * - R7
     - Contiguous 20 ns windows quantise settle_ns by 25 to 33 %.
     - moderate
     - The window slides by one carrier period; the model is measured by the
       same code.
     - tests/test_wake.py (known settling time); row model_wake (the model
       bench measures the model's and the transistors' wake-up with
       measure.wake)

2 Cases from the second review
==============================

A second reading of the plan gave three more cases. The table gives the state
of each in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Only leaves are drawn cells, so a BODY open between detector and pair,
       or two deep n-wells too close, in the placed core would pass every row.
     - serious
     - hebvco_core is drawn as a cell of its own (layout/hebvco_core.py),
       with DRC, LVS and extraction, and the binding benches run on its flat
       extraction.
     - signoff/hebvco_core.toml (DRC in KLayout and Magic, LVS, the
       pair_current row at five corners); every binding row of
       signoff/hebvco.toml on the core's extraction; the planted slip
       buffer_enable_on_vddd in the core's schematic, caught by LVS
   * - S2
     - With a plain AND clock gate, EN rising while REF is high passes a runt
       edge that the first synchroniser flop captures, so READY comes at
       edge 47 (46.84 periods).
     - serious
     - A clock-gating latch transparent while REF is low replaces the AND.
     - sequencer testbench with EN in both REF phases (READY at edge 48,
       47.02 to 47.98 periods); wake bench, whose EN rises while REF is high,
       under row ready_time (47.57 periods at every corner)
   * - S3
     - Capacitance-only extraction leaves out the tank routes' resistance,
       about 3.5 ohm in series with 5 nH, which lowers Rp by about 29 %.
     - serious
     - Magic's resistance extraction of the drawn tank gave an Rp 24 to 32 %
       low, mostly in the VSS ring between the fixed MIMs, the varactor
       gates and VTUNE. The tank was re-drawn with met5 straps and gates
       fed from both ends, which left 4 to 10 %. That loss, the core's
       trunks (0.32 ohm a side) and the feed to the coil are lumped in
       series with the coil (vco_feed, 0.95 ohm a side), and the SRC path
       (2.8 ohm) is added to the core's extraction on the pair's side of
       the footer.
     - tune and wake benches on the core's extraction with vco_feed at five
       corners; bench/tank_rc.toml against the tank's own band bench (design
       note "Tank wiring loss in the resistance extraction")

3 Findings on the first circuit
===============================

The first circuit was read against its own sign-off run, and the plan was
changed after these findings and reviewed again (cases V1 to V7 below). The
table gives each case, its severity, the fix and the row or run that now
covers it. Figures named "final run" come from the sign-off run of the whole
configuration that the README's results table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Swing out of its window at the band ends: 0.536 V p-p at slow with
       code 7 and VTUNE 0.1 V, 2.994 V p-p at fast with code 0 and VTUNE
       VDD - 0.1 V.
     - serious
     - Pair at 2 x 80 um and L 0.5, a footer sized as a trough floor, a
       2 x 20 um segment switched on for codes 4 to 7, fixed MIM re-centred
       (notes "Swing window at five corners" and "Ceiling reference"). The
       drawn core's wiring loss took the low end back under 0.9 V p-p, and
       the third attempt widened the footer from 7 to 9.6 um (note "Swing
       window attempts").
     - row swing at five corners, all 16 settings; the plot
       doc/tune_swing_body.png
   * - F2
     - The corners do not bracket the swing: ss hot and ff cold lie beyond
       the slow and fast corners (0.40 and 3.28 V p-p in the detector bench).
     - serious
     - The limits hold five corners, slow_hot and fast_cold added.
     - every row at five corners
   * - F3
     - BODY rests on a ceiling that falls with VDD at slow whatever the
       swing, and sits near 0.33 V at fast while the swing is over its limit.
     - serious
     - Threshold-referenced ceiling from a supply-independent PTAT current
       and resistor ratios, flat in temperature, higher at ss; the sampler
       still pulls BODY down as the trough nears ground.
     - rows body_voltage and body_band at five corners; the plot
       doc/tune_swing_body.png
   * - F4
     - The island's p-well to deep n-well junction is missing from the
       schematic and from Magic's extraction.
     - moderate
     - The drawn island (573.7 um2, 108.4 um) is 216 fF by the kit's card at
       0.45 V of reverse bias. Magic extracts 79 fF of it in the core, and
       the rest (137 fF) is added to BODY in the core's extraction
       (layout/hebvco_core.wiring.toml). Its leakage is about 0.5 pA at
       70 C.
     - detector bench and row body_voltage on the core's extraction
   * - V1
     - The ceiling's highest point (ss, 0 C, VDDD 1.95 V, resistors low, with
       mismatch) is reached by no corner.
     - serious
     - The tap is fed from a current that VDDD does not set, and its level
       is a resistor ratio, so the resistor corner moves it by a few mV.
     - row body_ceiling_mismatch (slow, VDDD 1.95 V, 8 samples, at most
       0.333 V in the final run); the crossings in doc/crossings.rst,
       whose highest BODY is 0.395 V at ss, 0.88 V, 70 C with res and cap
       high (code 7, VTUNE 0.1 V)
   * - V2
     - A ceiling that falls with temperature takes body away from slow_hot,
       which sets the swing's low end.
     - moderate
     - PTAT term against the lvt diode's Vgs, flat within a few mV over
       0 to 70 C. The reference's start-up from ON is shown by the ceiling
       bench.
     - tune at slow_hot (row swing); ceiling bench at five corners
   * - V3
     - A single B2 step was said to leave code 3 at VTUNE 0.1 V unrun.
     - wrong
     - None. The bounding settings of each strength were run, and the
       swing near the start-up edge is not proportional to Rp.
     - row swing, all 16 settings at five corners
   * - V4
     - The preset could end before the oscillation has grown at the weakest
       setting (359 ns after EN on the first circuit).
     - moderate
     - The long pair starts within about 60 ns of ON at slow_hot with code 7
       and VTUNE 0.1 V (start_ns 156.2 after EN on the drawn core in the
       final run, against the preset's end at 298.8 ns).
     - rows wake_weakest_start and wake_weakest of the project's own
   * - V5
     - The CPU budget was counted on schematics, and a coarse time step
       lowers the frequency.
     - moderate
     - Every bench's time-out set to about twice its time on the drawn
       core's extraction (README, section 1), with every device's fingers
       merged back into one device, which halved the run time.
       The time step's error is -0.18 % (-1790 ppm) at the 9.9 ps maximum
       step against a 1 ps step, from bench/timestep.spice at typical on the
       extracted tank, which matches (wh)^2/12. The tune bench's
       frequencies therefore read about 4.5 MHz low, well inside the band's
       margins.
     - bench/timestep.spice (outside sign-off); CI wall time
   * - V6
     - The junction row held the pair alone.
     - moderate
     - The junction bench holds the pair, the segment and their footers in
       both B2 states, each with its own body source, and prints both.
     - row body_current
   * - V7
     - At crossings of passives against transistors the band's two shifts
       add, and the oscillating core missed 12 to 38 MHz at four.
     - serious
     - Larger bank unit and varactor, smaller fixed MIM.
     - row band_crossings at six crossings

4 Cases on the model, the logic and the flow
============================================

The model, its benches, the logic benches and the flow changed the plan in
the cases below. The table gives each case, its severity, the fix and the
row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At code 3 and mid VTUNE the preset leaves the carrier within 15 % of
       the 0.1 % settling band at typical, fast and fast_cold, so the
       settling time jumps between about 130 and 330 ns on a few ppm and a
       model compared there misses the 15 % limit on any small error.
     - serious
     - The model bench compares the model's and the transistors' wake-up at
       code 4 with VTUNE at VDD - 0.1 V, where the preset's offset is clear
       of the band at every corner (note "Settling time that jumps on a few
       ppm").
     - row model_wake at five corners
   * - M2
     - The model bench runs a wake-up of its own on the drawn core, and with
       it the whole CI took 36.6 minutes on a clean clone, against the 30
       minutes that it aims at.
     - moderate
     - The wake and detector benches hold the coil's noise for 1 ns instead
       of 50 ps, as the tune bench already did, which cut the wake-up from
       467 to 297 s at typical. The start then comes later by about 4 ns at
       slow. The logic bench steps the model at 20 ps (note "CI time with
       the model benches").
     - CI wall time in the README's results; rows startup and
       wake_weakest_start
   * - M3
     - A slip in a drawn cell's schematic is caught by that cell's LVS
       before any row sees it, so a planted fault in the tank (a bank unit
       dropped) can never show that the model tracks the circuit.
     - moderate
     - The model-moving fault is planted in the coil model, which is not
       drawn: both halves written as half of 5 nH without the coupling. It
       lowers the band by a fifth, and the model band bench (about 1.5
       minutes a corner) catches it through the model's own band, ahead of
       the tune bench (about 10 minutes a corner).
     - fault coil_halves_uncoupled on row model_coverage of the project's
       own
   * - M4
     - The model's swing at settings other than the core run's scales with
       the tank's Rp, while the body loop holds the transistors' swing
       flatter across the band.
     - minor
     - None in the model. Only the frequency is compared with the
       transistors at every setting, in make model-sweep.
     - doc/model_sweep.rst (outside sign-off)
   * - L1
     - In the model the swing and frequency settle long before READY, so
       the logic bench's checks of them at READY pass with a wide margin
       and would not see a slower loop.
     - minor
     - None in the logic bench. The transistors' settling at READY is held
       by rows ready_swing and ready_frequency on the wake bench.
     - rows ready_swing and ready_frequency
   * - L2
     - EN reaches the sequencer asynchronously to REF, so no input delay
       describes it, and an unconstrained input would leave its paths
       untimed in the flow without saying so.
     - moderate
     - EN is a false path in the flow's constraints, with the reason (the
       clock-gating latch and the reset synchroniser take it). The READY
       edge for EN in either REF phase is shown by the logic bench and the
       sequencer testbench.
     - rows logic_bench, flow_setup and flow_hold
   * - L3
     - EN tied high at power-up resets no flop, so READY can start high
       before any carrier.
     - moderate
     - EN must be low until VDDD is in range (datasheet, sequencer ports).
     - none, as a transistor run starts every latch at 0 V

5 Cases on the plan after the specification
============================================

Once every binding row was met at five corners on the extracted core, the
result was reviewed again with the plan. The review found the body path's
phase noise (B1, from runs of the landed design) and five cases (P1 to P5)
in the plan that answers it, whose three steps are given in the plan's
section 8 (Plan after the specification). No requirement was eased. The
table gives each case, its severity, the fix and the row that covers it, or
the step of the plan that takes it up. The figures of the rows named
here are in the README's results table and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - BODY is a second tuning input with a noisy source. Forcing BODY
       from 0.36 to 0.30 V at typical (bracket bench, code 4, mid VTUNE)
       moved the carrier by 5.5 MHz, about 92 MHz/V. .noise of the
       detector's extraction at typical gives 139 nV/√Hz at BODY at 1 MHz,
       nearly all the ceiling's res_high_po noise raised by the reference's
       gain, which puts the body path near -101 dBc/Hz at 1 MHz against
       the -118.6 dBc/Hz Leeson figure that leaves it out.
     - serious
     - The phase-noise figure gains the body-path term, a row of the
       project's own bounds the total, and the detector is redesigned to
       the plan's noise budget.
     - rows phase_noise_total at typical (at most -112 dBc/Hz) and
       phase_noise_total_hot at slow_hot (stretch, -112 dBc/Hz) on the
       noise bench, figure pn_total_1mhz_dbc, which also prints K_body and
       BODY's noise density; K_body at five corners in the
       characterisation (make characterise). The detector's redesign is
       recorded in the design note "Body path in the phase noise".
   * - P1
     - The noise budget needs a body loop of 1 to 1.7 us with today's
       ceiling. The wake rows judge against the mean of 2.0 to 2.2 us, so
       they would read a settled carrier at slow_hot while a 3.5 us loop
       still leaves it about 1700 ppm off in that window. A resistance in
       series with the ceiling moves BODY by tens of mV at fast_cold.
     - serious
     - The wake loop's time constant stays at or under about 1.1 us, the
       noise is lowered at its source or by a QUIET mode that leaves BODY's
       DC level unchanged, and a row of the project's own bounds the
       carrier's drift inside the settled window.
     - row wake_settled_drift on the wake bench at slow, slow_hot and
       fast_cold (figure settled_drift_ppm), the carrier's drift between
       the first and last 20 ns windows of 2.0 to 2.2 us. QUIET was not
       chosen. The noise was lowered at its source, by a quieter reference
       core and a filter at the output device's gate.
   * - P2
     - A divider on the buffer's outputs can't toggle at the slow corner.
       On VDD at ss, 0 C it has 0.72 V of gate drive against thresholds of
       0.65 to 0.79 V, on VDDD its inputs never reach its switching point,
       and a
       standard-cell counter of the carrier over 4 can't meet its setup at
       ss, 100 C, 1.60 V with a 5 % derate.
     - serious
     - The divider sits on VDDD behind AC coupling and a self-biased input
       stage that loads each output with at most 20 fF, standard cells
       count no faster than the carrier over 8, and its power is booked
       against the 3.0 mW row.
     - none yet. Step 3 of the plan takes it up, with the divider's own
       bench at five corners and row flow_setup.
   * - P3
     - With a QUIET loop of several us after READY, 14 of the tune bench's
       16 settings would be read at the previous setting's BODY, and
       letting each settle would take about 18 us of simulated time a
       corner.
     - serious
     - The benches that step settings after READY (tune, model, noise)
       hold QUIET low with the reason, and QUIET is judged by one row from
       a long run of its own, counted in the CPU budget.
     - none needed. The detector's redesign did not choose QUIET, so no
       bench holds a QUIET input.
   * - P4
     - Every sequencer flop but the synchroniser is reset while EN is low,
       so a duty-cycled wake would lose a calibrated band code, and
       calibrating in every wake needs 60 to 120 REF periods against READY
       at 48.
     - serious
     - Calibration is a mode on its own input, with READY low throughout
       and never inside the 48-edge wake. The band register is not cleared
       by EN and has a defined value from power-up.
     - none yet. Step 3 of the plan takes it up, with the logic bench
       toggling EN after a calibration and the reset bench.
   * - P5
     - The routed sequencer holds about six times the core's transistors,
       and a transistor divider adds full-swing 2.4 GHz edges to every
       bench that holds it, which would push the benches past the CPU
       budget.
     - moderate
     - The analog benches keep the core's extraction and the co-simulated
       sequencer, the drawn macro is judged by DRC, LVS and the power-down
       bench, and the divider runs in its own short bench and in the wake
       bench only.
     - the CPU minutes of the bench runs in the README (make cpu-minutes,
       at most 200). The clean-clone sign-off run of commit 8443e3c took
       227.8, over the budget, which stands in signoff/pending; steps 2
       and 3 keep to the fix

Step 1 also adds rows that answer none of these cases. The band_margin row
(30 MHz) on the tune bench and the swing rows on mismatch samples of the
detector bench belong to the finer band plan, which this review found
sound. Kvco per code, supply pushing, temperature drift and the VTUNE
capacitance in the characterisation are figures for the loop designer.
