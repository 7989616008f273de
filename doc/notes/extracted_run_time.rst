Run time on the extracted cells
===============================

Seen
----

With the drawn tank in the main configuration, the wake bench took 8.3
minutes a run against about 4 on the schematic, and the tune bench did not
finish in its 24 minute time-out when four corners ran together. The noise
bench gave no phase-noise estimate, because ngspice had no vector
onoise.m.xpairp2.xm1.

Cause
-----

Magic's extraction makes every finger of a drawn device a device of its
own, so the tank went from about 30 devices to 114 and the pair from 2 to
32. The noise bench picks the pair's noise by device name, and the
extracted devices are numbered finger by finger.

Fix
---

The tune bench holds the coil's noise for 1 ns instead of 50 ps, since it
judges settled figures only, which made it 1.4 times faster. The detector
bench lost a second noise source held for 10 ps. The time-outs were set from
the sign-off run (tune 15.6 to 19.5 minutes, wake 8.5 to 8.8). The whole CI
still takes 41 minutes, over its 30 minute aim, and the noise bench's device
names are not mended yet. Both stand in signoff/pending.
