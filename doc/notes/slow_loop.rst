Body loop time constant at the slow corner
==========================================

Seen
----

bench/detector.spice with the first detector (nfet_01v8 sampler at W/L
0.5/0.5 straight onto a 2 pF hold capacitor) released the preset at 0.324 V
at typical and settled BODY at 0.273 V with a time constant of 49 ns. At the
slow corner the same testbench moved BODY from 0.292 V at the release to
0.303 V at 1.2 us with a time constant of about 660 ns, and BODY was still
rising (0.301 V at 1.0 us). Both runs are from the schematic at code 4 with
VTUNE at VDD / 2.

Cause
-----

A sampler device can pull its source down to the trough only while the
opposite node exceeds the trough by a threshold, that is while the
differential amplitude 2A is above Vth. At the slow corner 2A is about
0.6 V, while a DC run of W/L 4/0.15 devices at the ss models and 0 C gave a
threshold (100 nA per square at 50 mV) of 0.65 to 0.70 V for nfet_01v8_lvt
and 0.72 to 0.79 V for nfet_01v8 over 0 to 0.4 V of source bias. The
sampler therefore only charges the hold node up to about VDD + A - Vth
through a device in weak inversion. That level rises with the swing, and
the swing rises with BODY, so the loop at this corner has positive feedback
with a gain just below one. Its pole is the open pole divided by one minus
that gain, hence the long and slow drift.

Fix
---

The detector now has a ceiling divider from VDD to VSS with BODY at its
4/9 tap, closed only when the sampler is released. At the slow corner the
sampler stays off and BODY settles on the divider with the divider's own
pole. At the typical and fast corners the sampler conducts and pulls BODY
below the ceiling, towards the trough, so the feedback there is negative.
The settling figures of the new detector are in body_ceiling.rst.
