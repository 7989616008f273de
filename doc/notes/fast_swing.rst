Fast-corner swing with BODY at 0 V
==================================

Seen
----

bench/bracket.spice at the fast corner, with 20 um pair devices and the
20 um footer, settled at 2.70 V p-p with BODY at 0 V, against the 2.6 V
p-p that the pair's sizing allows at mid-band. The same testbench at the
slow corner gave 1.43 V p-p with BODY at 0.40 V, so the slow bound holds.

Cause
-----

At the fast corner the trough device enters triode and the swing is held
by the trough floor, not by the pair's current. The body then moves the
swing by only 0.06 V p-p over 0 to 0.40 V. Narrower devices (16 and 18 um)
lowered the fast swing to 2.57 and 2.66 V p-p but took the slow swing
below 1.2 V p-p (0.82 and 1.15 V p-p). A 12 um footer took the fast swing
to 2.34 V p-p with 18 um devices but halved the slow swing, and a 40 um
footer raised both.

Fix
---

Not yet made. The pair stays at 20 um, which keeps the slow corner at code 4
and the typical current (2.13 to 2.35 mA) inside their bounds. At code 4 the
fast corner misses the sizing bound by 0.10 V p-p, and at code 0 with VTUNE
at VDD - 0.1 V it reaches 3.00 V p-p even with BODY at 0 V, over the
specification's 2.8 V p-p. The band ends are followed up in
swing_window.rst.
