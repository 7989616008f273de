First DRC of the drawn tank
===========================

Seen
----

The first GDS of vco_tank failed four kinds of rule: overlapping licons at
the corners of the VSS ring, via2 closer than 0.2 um where a resistor head
stack met a switch bus stack on the same tab, a met4 notch between the
straps of the bit 2 columns (met4.5a), and Magic's latch-up rule (LU.2) at
the varactors, whose diffusion lay more than 15 um from any substrate tap.

Cause
-----

Each ring side placed its own licons over the shared corners, the two via
stacks on the bit 0 tab were placed without regard to each other, and the
varactors under the fixed MIMs had only the ring nearby.

Fix
---

The side strips of the ring stop at the corners, the resistor stack sits
0.3 um higher on its head, the bit 2 straps are one met4 rectangle, and a
substrate tap strip runs under each varactor.
