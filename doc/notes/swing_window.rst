Swing at the band ends
======================

Seen
----

The band ends were run from the schematic with the 20 um pair and the 20 um
footer. bench/detector.spice at the slow corner with code 7 and VTUNE at
0.1 V settled at 0.57 V p-p with BODY at 0.320 V. The same setting in
bench/bracket.spice gave 0.79 V p-p with BODY forced to 0.40 V. At the fast
corner with code 0 and VTUNE at VDD - 0.1 V, bench/detector.spice settled at
3.01 V p-p, and bench/bracket.spice gave 3.00 V p-p with BODY at 0 V. Both
ends miss the specification's 0.9 to 2.8 V p-p, at every body voltage that
the loop may use.

The bracket testbench at the same two settings with other pair and footer
widths gave the swings below, in V p-p. BODY was stepped to 0.32 V (the
ceiling at the slow corner) and 0.40 V at the slow end, and to 0 and
0.31 V (0.33 V in the runs with a narrower footer) at the fast end.

======  ======  ===============  ===============  ===============  ===============
Pair W  Footer  slow, code 7 lo  slow, code 7 lo  fast, code 0 hi  fast, code 0 hi
(um)    W (um)  BODY 0.32 V      BODY 0.40 V      BODY 0           BODY 0.31 V
======  ======  ===============  ===============  ===============  ===============
20      20      0.569 (1)        0.795            2.997            3.022
24      20      1.046            1.286            3.093            3.117
28      20      1.481            1.593            3.164            3.186
28      14      0.823            1.008            2.955            2.976
28      12      0.631            0.778            2.847            2.868
======  ======  ===============  ===============  ===============  ===============

(1) From bench/detector.spice, where the loop holds BODY at 0.320 V.

Cause
-----

Tank Rp runs from 623 ohm (slow, code 7, VTUNE 0.1 V) to 1038 ohm (fast,
code 0, VTUNE VDD - 0.1 V). At the slow end the pair is current limited and
close to its start-up edge, so the swing follows BODY and the pair width
steeply. At the fast end the trough device is in triode and the swing is
held by the trough floor, where the body moves it by under 0.03 V p-p and
the pair width by about 0.1 V p-p for 4 um. A narrower footer lowers the
fast end by 0.21 to 0.32 V p-p but costs the slow end 0.66 to 0.85 V p-p,
a worse trade than the pair width. No combination of pair and footer width
meets both ends, and the body cannot close the gap.

Fix
---

Not yet made. A pair of about 24 um covers the slow end with BODY at its
ceiling. The fast end then needs about 0.4 V p-p less swing, which calls
for a control with authority at that corner, for example a loop that acts
on the footer's gate instead of the body, or a smaller spread of the tank's
Rp over the band.
