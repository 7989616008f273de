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

Attempt 2: threshold-referenced ceiling, drawn cells
----------------------------------------------------

Tried
~~~~~

* The pair, footer and segment of attempt 1, drawn, with the tank and the
  buffer drawn too. The fixed MIM went back to 17.5 um, because the drawn
  tank's extraction lowers the band by about 2 to 3 %.
* The VDD divider replaced by the ceiling reference of vco_detector
  (ceiling_reference.rst), 0.326 to 0.357 V over the five corners.
* The island's junction capacitance and the SRC path's resistance added in
  hebvco_core.

Figures
~~~~~~~

The sign-off run of the whole configuration on commit 760b89e (the README's
results table) gave the ranges below over all 16 settings, with the drawn
cells extracted and the detector as a schematic.

==========  ============  =============  ============  ===============
Corner      Swing         Drain peak     BODY          Band
            (V p-p)       (V)            (V)           (MHz)
==========  ============  =============  ============  ===============
typical     1.775..2.017  1.239..1.289   0.336..0.355  2240..2609
slow        1.232..1.581  1.015..1.097   0.330..0.338  2211..2600
fast        2.106..2.362  1.407..1.464   0.352..0.375  2275..2623
slow_hot    1.033..1.400  0.968..1.054   0.358..0.362  2196..2595
fast_cold   2.352..2.602  1.476..1.530   0.313..0.346  2275..2622
==========  ============  =============  ============  ===============

The swing row holds at every corner with 0.13 V p-p of margin at the low
end (slow_hot, code 7 at VTUNE 0.1 V) and 0.20 V p-p at the top (fast_cold).
BODY's settled value now stays 25 mV or more under 0.40 V, against 5 mV in
attempt 1, and at slow_hot it sits 35 mV higher than the divider gave. No
third attempt was needed.

Attempt 3: wider footer for the drawn wiring loss
-------------------------------------------------

Seen
~~~~

With the core drawn and its tank wiring in (the re-drawn tank's remaining
loss, the core's trunks and the feed to the coil, 0.95 ohm a side in
series with the coil, and the SRC path's 2.8 ohm), the tune bench at
slow_hot gave 0.681 to 1.106 V p-p, with 11 of the 16 settings under
0.9 V p-p, the lowest at code 3 with VTUNE at 0.1 V (segment off). At
fast_cold it gave 2.101 to 2.374 V p-p. Both runs used the 7 um footer.
The loss lowers Rp by about 15 % at the band's low end, and the pair at
slow_hot sits near its start-up edge, where the swing falls faster than Rp.

Tried
~~~~~

The footer widened, with everything else as drawn. A trial at 9 um, on a
copy of the core's extraction with only the footer's width and junctions
changed, gave 0.921 to 1.343 V p-p at slow_hot and 2.393 to 2.611 V p-p at
fast_cold, so one um moves both ends by about 0.12 V p-p. 9.6 um puts the
two margins close to equal, and was drawn (two fingers of 4.8 um, the
core's ON line to the buffer re-joined where the footer's gate bar moved).

Figures
~~~~~~~

The sign-off run of the whole configuration on commit d805ad5, with the
core drawn and extracted, gave the ranges below over all 16 settings.

==========  ============  =============  ============
Corner      Swing         Drain peak     BODY
            (V p-p)       (V)            (V)
==========  ============  =============  ============
typical     1.800..2.018  1.240..1.289   0.335..0.352
slow        1.207..1.582  1.009..1.093   0.330..0.339
fast        2.019..2.265  1.380..1.437   0.360..0.380
slow_hot    0.983..1.394  0.956..1.050   0.358..0.363
fast_cold   2.499..2.698  1.512..1.553   0.299..0.328
==========  ============  =============  ============

The swing row holds at every corner, with 0.08 V p-p of margin at the low
end (slow_hot) and 0.10 V p-p at the top (fast_cold). The margins are
thinner than in attempt 2, because the drawn wiring loss widens the spread
between the weak and strong corners.
