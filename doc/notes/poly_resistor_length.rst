Length of the drawn poly resistors
==================================

Seen
----

LVS of the first vco_buffer gave the res_high_po loads a length of 3.32 um
against 3 um in the schematic, and after a first correction 3.16 um. The
tank's 25 um segments passed at 25.16 um only because they were within the
1 % tolerance.

Cause
-----

The script drew the resistor marker (66/13) 0.08 um into each head, up to
the contact slot, as Magic writes it for its own resistors. Magic reads the
marker's whole length as the drawn length when it extracts a GDS.

Fix
---

The marker now covers exactly the body of length l, and the contact slot
starts 0.08 um beyond it, so each head is 2.16 um long outside the marker.
Both cells now extract l as drawn.
