Body loop time constant at the slow corner
==========================================

Seen
----

bench/detector.spice at typical released the preset at 0.324 V and settled
BODY at 0.273 V with a time constant of 49 ns. The same deck run with the
slow corner's models moved BODY from 0.292 V at the release to 0.303 V at
1.2 us with a time constant of about 660 ns, and BODY was still rising
(0.301 V at 1.0 us).

Cause
-----

The sampler devices (nfet_01v8, W/L 0.5/0.5, body on VSS) conduct only
while the opposite tank node is above SAMPLE by a threshold. At the slow
corner the swing is 1.2 V p-p, VDD is 0.72 V and the threshold is higher,
so their mean conductance onto the 2 pF hold capacitor is about 13 times
lower than at typical.

Fix
---

Not yet made. The loop's pole must stay within 30 to 140 ns at every
corner, so the sampler needs a conductance that varies less with the
corner, for example lvt devices or a wider sampler on a larger C1, and the
fast corner then needs a run of its own.
