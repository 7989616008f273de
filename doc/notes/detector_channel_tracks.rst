Track assignment in the detector's channels
===========================================

Seen
----

The first plan of the detector stopped with a constraint cycle in channel
two among CASBIAS, CEILING, NGATE and PGATE. Later, two runs of the layout
script from the same source gave GDS files whose channel two differed in
the order of its tracks.

Cause
-----

A pin from the nfet row below and a pin of another net from the pfet row
above, less than 0.6 um apart, both reach their tracks in met1, so the
lower pin's net must lie on the lower track. With both rows starting at
the same x, four nets required each other to lie lower. Nets whose spans
started at the same x were taken in the order of a Python set, which
changes from run to run with the string hash.

Fix
---

The pfet row starts 0.2 um further right than the nfet rows, which leaves
no cycle. Nets with equal starts are now taken in the order of their
names, so the GDS is the same on every run.
