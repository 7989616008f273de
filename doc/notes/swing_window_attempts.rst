Swing window at five corners
============================

The first circuit (2 x 20 um pair at L 0.15, 20 um footer) missed the
specification's 0.9 to 2.8 V p-p at the band ends (swing_window.rst), and the
two added corners slow_hot and fast_cold lie beyond the three it was run at.
Each attempt below is kept with what was tried, the figures and why it
stopped or went on.

Attempt 1: long pair, footer floor and a B2 segment
---------------------------------------------------

Tried
~~~~~

* vco_pair at 2 x 80 um, L 0.5, nfet_01v8_lvt. The longer channel cuts the
  pair's fast-to-slow current ratio, so the strong corners no longer run
  away from the weak ones.
* Footer in vco_bias cut from 20 um to 7 um, so its drop sets the trough
  floor at the strong corners.
* vco_segment, a 2 x 20 um lvt pair at L 0.5 on BODY with its own 1.2 um
  footer, switched on by ON and B2 for codes 4 to 7, where the bank lowers
  the tank's Rp.
* Fixed MIM re-centred for the pair's larger gate capacitance.
* BODY's ceiling left as the first circuit's 4/9 VDD divider.

Figures
~~~~~~~

bench/bracket.spice with BODY forced (schematic, fixed MIM 17.5 um) gave the
swings below at the two extreme settings of each strength.

==========  ======================  =====  ===========  ============
Corner      Setting                 BODY   Swing        Pair current
                                    (V)    (V p-p)      (mA)
==========  ======================  =====  ===========  ============
slow_hot    code 7, VTUNE 0.1 V     0.37   1.147        1.20
slow_hot    code 3, VTUNE 0.1 V     0.37   1.153        1.02
fast_cold   code 0, VTUNE 0.78 V    0      2.613        2.26
fast_cold   code 4, VTUNE 0.78 V    0      2.683        2.63
==========  ======================  =====  ===========  ============

bench/tune.spice with the loop closed (schematic, fixed MIM 19 um, run with
``signoff sim signoff/hebvco.toml tune`` at the five corners) gave the ranges
below over all 16 settings.

==========  ============  =============  ============  ===============
Corner      Swing         Drain peak     BODY          Band
            (V p-p)       (V)            (V)           (MHz)
==========  ============  =============  ============  ===============
typical     1.795..2.038  1.243..1.296   0.342..0.362  2247..2626
slow        1.226..1.576  1.010..1.100   0.321..0.326  2212..2608
fast        2.146..2.401  1.419..1.478   0.369..0.395  2290..2650
slow_hot    1.016..1.388  0.962..1.053   0.324..0.328  2199..2607
fast_cold   2.399..2.644  1.491..1.545   0.333..0.367  2290..2649
==========  ============  =============  ============  ===============

The swing, drain peak, body and coverage rows are met at every corner.
The smallest swing is at slow_hot with code 7 and VTUNE 0.1 V, and the
largest at fast_cold with code 4 and VTUNE VDD - 0.1 V. The band overlap
(a stretch row) falls to 10.5 % at slow. BODY reaches 0.395 V at fast,
because the divider's ceiling rises with VDD, which leaves 5 mV to the
specification's 0.40 V.

Why it went on
~~~~~~~~~~~~~~

The window holds, but BODY's ceiling still follows VDD, rests on its
ceiling at the slow corners whatever the swing, and leaves no margin at
fast. The next attempt keeps the pair, footer and segment and replaces the
ceiling by a threshold-referenced one (body_ceiling.rst).
