Drawing the output gate filter
==============================

Seen
----

The first GDS with the filter row failed npc spacing (npc.2, 0.27 um) at
the gate pad of XDR2, next to the gate bar of XDCLR. Its extraction, which
matched the schematic, put 0.74 fF of wiring between PFILT and BYPG.

Cause
-----

Each device's own npc ends 0.1 um beyond its bar and pad, and the npc of
XDCLR's bar ended 0.15 um from that of XDR2's pad. The filter row had no npc strip along its
bars, as the other rows have. XBYP's gate pad, with the gate pin on its
usual left side, lay between the PFILT stripes of XPR and XBYP. BYPG then
rose into channel three 0.6 um from PFILT's link to the capacitors, and
the planner had to put BYPG's track under PFILT's.

Fix
---

The filter row has an npc strip along its bars. XBYP's gate is contacted
on its far side, next to its PGATE stripe, so BYPG leaves the row 2.3 um
from PFILT and shares a track level with it. The coupling fell to 0.29 fF,
and channel three lost one track.
