Body ceiling and the hold pole
==============================

The first detector took BODY straight from the trough sampler. At the slow
corner it settled in about 660 ns (slow_loop.rst), and a faster sampler
(scaled_sample.rst) either kept drifting towards the trough, which lies
above 0.40 V at that corner, or ran the oscillation down. The detector now
combines a weak sampler with a ceiling divider.

Design
------

Nine equal res_high_po units from VDD to VSS hold BODY at 4/9 of VDD
(0.320 V at 0.72 V, 0.391 V at 0.88 V) through about 91 kohm. Two
nfet_01v8 switches next to BODY, gated with the series switch, open the
divider during the preset and in power-down. The sampler devices are
nfet_01v8 at W/L 0.5/2 and pull BODY towards the trough whenever the
differential amplitude exceeds their threshold. The hold capacitor is
1.3 pF (25.5 x 25.5 um of cap_mim_m3_1).

BODY can therefore never rise above the ceiling after the release, and the
preset (0.4 VDD) is below it at every supply. At the slow corner the
sampler stays off, so BODY moves only from the preset to the ceiling with
the divider's pole. At the typical and fast corners it conducts, the
feedback is negative, and the pole is shortened by the sampler's
conductance. L 2 keeps that conductance low enough for a pole of at least
30 ns at the largest swing.

Results
-------

The figures below come from the schematic, from bench/detector.spice with
ON and PRESET rising at 40 ns and PRESET falling at 300 ns. The time
constant is taken from BODY at the release and 59.8 ns later, and the
settled values are the mean over 1.1 to 1.2 us. Lo is code 7 with VTUNE at
0.1 V and hi is code 0 with VTUNE at VDD - 0.1 V. The other runs are at
code 4 with VTUNE at VDD / 2.

=============  =======  =======  ========  ========  ==========  ==========  =========
Corner         BODY at  BODY     BODY      Time      Swing at    Swing       VDD
               release  maximum  settled   constant  700 ns      settled     current
               (V)      (V)      (V)       (ns)      (V p-p)     (V p-p)     (mA)
=============  =======  =======  ========  ========  ==========  ==========  =========
typical        0.322    0.327    0.309     97.7      2.297       2.297       2.82
slow           0.292    0.321    0.321     121.0     1.241       1.246       1.47
fast           0.355    0.361    0.325     47.2      2.758       2.757       3.49
slow, lo       0.292    0.320    0.320     123.5     0.564       0.569       0.86
fast, hi       0.353    0.360    0.293     38.8      3.008       3.008       3.26
=============  =======  =======  ========  ========  ==========  ==========  =========

BODY stays at or below 0.361 V in every run, the largest value being the
switch feedthrough just after the release at the fast corner. The swing
at 700 ns is within 0.5 % of its settled value everywhere, and BODY's
ripple over 1.1 to 1.2 us is at most 5.2 mV p-p. The VDD current includes
the buffer. The swing at the two band ends misses the specification's
0.9 to 2.8 V p-p, which the body cannot correct (swing_window.rst).
