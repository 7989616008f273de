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
bench lost a second noise source held for 10 ps. That left the whole CI at
41 minutes (commit 760b89e).

The benches now simulate Magic's netlist with the fingers of each device
merged back into one device of the schematic's width and finger count, with
the junction areas and perimeters summed (scripts/merge_fingers.py, run by
make extracted). BSIM4 bins on the width of one finger, so the device is
the schematic's, and the pair's drain current in its own bench is the same
to four digits. On the detector bench at typical with eight mismatch samples
the merge cut the CPU time from 48.6 to 21.3 minutes. The tune bench at
slow_hot took 10.8 minutes of CPU, against 19.5 minutes of wall time in the
sign-off run before.

The noise post now picks the open-loop pair's devices from every device's
contribution by pattern (measure.leeson), so the extraction's numbering no
longer matters.

With the whole core drawn and the configurations running side by side, the
whole of .ci/run took 28 minutes on a clean clone of commit d805ad5 (tune
8.9 to 11.6 minutes a run, wake 5.1 to 7.9).
