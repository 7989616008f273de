Finer bank and the band at the corner crossings
===============================================

The bank unit came down from 5.83 um (71 fF) so that adjacent codes overlap
by at least 30 % at every corner. The first choice was a 4.7 um unit (47 fF)
with the 16-finger varactor and a 17.1 um fixed MIM.

Seen
----

In the tune bench on the extracted core (`signoff sim signoff/hebvco.toml
tune`, working tree before the 5.0 um unit was committed) the 4.7 um unit
met its own aim. The overlap was 38.0 % at slow and 67.4 % at fast_cold, and
the band margin was 59 MHz at slow and 57 MHz at fast_cold.

The tank band bench did not. With cpair at 575 fF the drawn tank's band
reached 2.365 GHz at fast_cold and 2.515 GHz at slow_hot, but at the
crossing slow_passives_low (ss, 0.72 V, 0 C, MIM capacitance low) its
bottom was 2.400 GHz. Over the five corners and the four crossings the
lowest top edge lay only 115 MHz above the highest bottom edge, so no value
of cpair covers 2.38 to 2.50 GHz at all nine. The first GDS of that tank
also failed capm.11, because bit 0's met3 tab came within 1.2 um of bit 1's
capm.

Cause
-----

The band bench stands for the rest of the core with fixed capacitors. A
MIM capacitor moves by about 11 % either side of typical with the
capacitance corner, so the bench's band moves by about 5 % between the
slow and fast corners. In the oscillating core the larger swing at the fast
corners pulls the carrier down and makes up most of that, so the tune
bench's band ends moved by under 60 MHz over the five corners. The
crossing slow_passives_low joins slow transistors, which give a small
swing, with low MIM capacitance, so both push the band up. The bench then
needs a wider band than the five corners of the tune bench do.

Fix
---

The unit is 5.0 um (53 fF) and the varactor has 18 fingers of 4 um instead
of 16. Both widen the band, and the larger varactor also widens each code,
which keeps the overlap at slow well above 30 %. With the fixed MIM at
16.6 um the tune bench's band reaches at least 69 MHz past both ends at
every corner (extracted, table below). The band bench's lowest top edge
now lies 154 MHz above its highest bottom edge, and cpair went from 515 to
595 fF, which puts the bench's band 16 MHz below 2.38 GHz at
slow_passives_low and 18 MHz above 2.50 GHz at slow_hot. At 5.0 um bit 0's
tab keeps 1.5 um from bit 1's capm.

The tune bench on the extracted core, with the tank of commit 483aebd, gave
the figures below (`signoff sim signoff/hebvco.toml tune --corner C`, one
corner at a time).

=========  ============  ===========  ==========  ===========
Corner     Band (MHz)    Overlap (%)  Low margin  High margin
                                      (MHz)       (MHz)
=========  ============  ===========  ==========  ===========
typical    2280..2579    54.2         100.2       79.1
slow       2266..2577    39.8         114.2       77.0
fast       2311..2599    63.2         69.1        98.8
slow_hot   2252..2572    47.1         128.4       71.9
fast_cold  2301..2577    67.7         79.1        76.7
=========  ============  ===========  ==========  ===========
