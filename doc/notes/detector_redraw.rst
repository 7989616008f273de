Redrawing the detector for the larger ceiling core
==================================================

Seen
----

With the beta multiplier at four times its width and XPA and XPB split into
units of the output's size, the detector no longer fitted its slot. The
beta row grew from 7 to 20 um in height, and the pfet row, with five mirror
units of 8.9 um beside XKUP, XPOFF, XPC and the release pfets, would have
been 72 um wide in a slot 60 um wide right of the island. The first plan of
the new rows stopped with a constraint cycle in channel two among CASBIAS,
NGATE and PGATE. The first GDS then failed met1 spacing (met1.2) in channel
two, and the first core failed psdm spacing (psdm.1) between the
detector's lower rail and the tank's ring.

Cause
-----

The pfet row cannot be split into two rows that both reach channel two.
With XPC at the left end of the mirror, its CASBIAS drain stood over
XKICK's NGATE and PGATE stripes, while XPA1's NGATE drain stood over
XKUP's CASBIAS gate, so each net had to lie below the other. A pin that
shared the stack of a nearby pin of its net was joined to it by a met1
strip 0.26 um high, which left a 0.005 um notch beside the 0.32 um pad. The
detector was first placed 0.13 um above the tank's psdm, where 0.38 um is
the rule.

Fix
---

The pfets of the start-up and of the release logic moved into an n-well
island in the small nfet row, which leaves the pfet row to the mirror, and
XPC moved to the right end of that row. The detector, now 56.1 x 64.3 um,
sits just above the tank's ring, 0.38 um of psdm spacing apart. The
joining strip is now as high as the met1 pad.
