Faster and scaled trough samplers
=================================

Two detectors were tried before the ceiling divider. Both are from the
schematic, in bench/detector.spice at the slow corner, code 4 and VTUNE at
VDD / 2.

Seen
----

The results are given below. Each had nfet_01v8_lvt sampler devices of
W/L 1/0.15 and a 1 pF hold capacitor.

=========================  ============  ===========  ============  ==============
Detector                   BODY at       BODY at      Time          Swing at
                           release (V)   1.2 us (V)   constant (ns) 1.2 us (V p-p)
=========================  ============  ===========  ============  ==============
Sampler onto BODY          0.292         0.351        437           1.346
Sampler, 1:3 divider       0.292         0.120        273           0.442
=========================  ============  ===========  ============  ==============

The first one was still rising at 1.2 us (0.346 V at 1.0 us). In the second
one the divider from the sampler output (about 93 kohm above BODY and 280
kohm below) was meant to scale the trough by 0.75 and keep BODY under
0.40 V. Instead BODY fell away after the release, the oscillation shrank
with it and the pair current fell from about 1.4 mA to 0.61 mA.

Cause
-----

At this corner the sampler cannot reach the trough (see slow_loop.rst), so
its output is about VDD + A - Vth, which rises with the swing. The lvt
devices only made that positive feedback faster. With the divider drawing
current from the sampler output, the level that the sampler could hold fell
with every drop of swing, and the loop ran down to a small, stable
oscillation with BODY near 0.12 V.

Fix
---

The sampler goes back to nfet_01v8, whose higher threshold keeps it off at
the slow corner, and BODY gets its upper value from a ceiling divider on
VDD instead of from the sampler (body_ceiling.rst).
