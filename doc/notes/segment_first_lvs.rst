First LVS of the drawn segment
==============================

Seen
----

The first GDS of vco_segment passed DRC, but `signoff extract` found 12
nets in the layout against 11 in the schematic. SEGON was split in two: the
inverter's drains on one net and the segment footer's gate on another.

Cause
-----

The met2 line from the footer's gate bar was drawn from 0.525 um up, and
the via1 stack on the inverter's output has a met2 pad of 0.32 um that
ends at 0.51 um. The line passed 15 nm above the pad without touching it.

Fix
---

The SEGON line now reaches down to the bottom of the output pad and over
its right edge, and the segment extracts with SEGON whole.
