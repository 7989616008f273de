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
     - sequencer testbench (EN glitch cases); row logic_bench when its bench
       lands
   * - R7
     - Contiguous 20 ns windows quantise settle_ns by 25 to 33 %.
     - moderate
     - The window slides by one carrier period; the model is measured by the
       same code.
     - tests/test_wake.py (known settling time); row model_wake when the
       model lands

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
     - hebvco_core is to be drawn as a cell of its own with DRC, LVS and
       extraction, and the binding benches are to run on its extracted
       netlist.
     - not built yet; listed in signoff/pending (core_cell)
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
     - The schematic carries estimated series resistance for the routes to
       the coil; the drawn routes will get resistors from their geometry.
     - rows swing and startup on the schematic; drawn routes not built
       yet, listed in signoff/pending (route_resistance)
