Band at the crossings of passives against transistors
=====================================================

Seen
----

The band_ends bench on the oscillating extracted core (code 7 at VTUNE
0.1 V, then code 0 at VDD - 0.1 V, 9.9 ps maximum step) left part of 2.38
to 2.50 GHz unreached at four crossings of the MIM corner against the
transistor corner. The tank had the 53 fF unit, the 18 x 4 um varactor and
the 16.6 um fixed MIM (commit 9a36a80), and the runs were ``signoff sim
bench/crossings.toml band_ends --corner C``.

=======================  ======================  ==========  ===========
Crossing                 Band (MHz)              Low margin  High margin
                                                 (MHz)       (MHz)
=======================  ======================  ==========  ===========
fast_passives_high       2177.8 to 2487.7        202.2       -12.3
fast_passives_high_cold  2167.6 to 2466.3        212.4       -33.7
slow_passives_low        2418.2 to 2697.0        -38.2       197.0
slow_passives_low_hot    2405.2 to 2696.4        -25.2       196.4
fast_low_hot             2371.3 to 2661.2        8.7         161.2
slow_high_hot            2201.8 to 2515.0        178.2       15.0
=======================  ======================  ==========  ===========

The corner crossings had been judged on the tank band bench, which showed
no gap there.

Cause
-----

The MIM corner moves every MIM capacitor by about 13 % either way, and the
fixed MIM and the bank were over a third of each tank node's capacitance,
so the band moved by about 4.5 % from low to high passives. Slow
transistors give a smaller swing and less device capacitance, which moves
the band by a similar amount the other way. The five corners pair slow
transistors with high MIM capacitance, so the shifts cancel there and the
tune bench's band ends moved by under 60 MHz. At the crossings they add,
and the 300 MHz of band from code 7 at 0.1 V to code 0 at VDD - 0.1 V could
not hold both. The tank band bench holds the rest of the core as fixed
capacitors, which follow neither the transistor corner nor the swing, so
its band moved with the passives alone.

Fix
---

The bank unit went from 5.0 to 5.8 um (71 fF), the varactor's fingers from
4 to 5.8 um wide (18 x 5.8 um), and the fixed MIM from 16.6 to 14.85 um.
The smaller fixed MIM raises the top and lowers the MIM share of the tank,
and the larger bank and varactor widen the band by about 40 % while each
code keeps its overlap with the next. The switches keep their widths,
because a 30 % wider set cost 14 MHz at the top in off capacitance for
1.5 % of Rp (tank band bench on the schematic). The sizes were chosen on
the tank band bench on the schematic, with each crossing's shift from
that bench added to the band_ends figures above as a change of
capacitance, and the drawn tank was then extracted and run.

The band_ends bench on the redrawn core gave the figures below.

=======================  ======================  ==========  ===========
Crossing                 Band (MHz)              Low margin  High margin
                                                 (MHz)       (MHz)
=======================  ======================  ==========  ===========
fast_passives_high       2115.1 to 2545.0        264.9       45.0
fast_passives_high_cold  2106.3 to 2522.2        273.7       22.2
slow_passives_low        2352.1 to 2745.6        27.9        245.6
slow_passives_low_hot    2334.8 to 2745.3        45.2        245.3
fast_low_hot             2303.0 to 2706.8        77.0        206.8
slow_high_hot            2138.7 to 2575.4        241.3       75.4
=======================  ======================  ==========  ===========

The tune bench at the five corners (``signoff sim signoff/hebvco.toml tune
--corner C``, one corner a run) gave band margins of at least 118.9 MHz
and an overlap of adjacent codes of at least 50.1 % (slow), against 67.7
MHz and 39.4 % before. The largest swing fell from 2.750 to 2.728 V p-p
(fast_cold). The weakest setting lost swing: code 7 at VTUNE 0.1 V at
slow_hot now runs at 2186 MHz instead of 2253 MHz, where the coil's Rp is lower and the
larger varactor's loss counts for more, so the smallest swing went from
1.114 to 0.996 V p-p against the specification's 0.9 V. Its start-up in
the wake bench went from 122.3 to 156.2 ns, against the 290 ns row.

The row band_crossings of signoff/hebvco_crossings.toml holds the
uncovered part of 2.38 to 2.50 GHz to 0 MHz at the six crossings above.
