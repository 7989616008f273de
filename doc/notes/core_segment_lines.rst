Band bit line at the segment
============================

Seen
----

The first GDS of hebvco_core failed met3.2 in both DRC decks beside the
segment's logic, where the B2 and VDDD lines of the core run in met3 to
the segment's pads.

Cause
-----

The VDDD line was placed 0.6 um above the middle of the segment's VDDD
rail, which left it 65 nm from the B2 line.

Fix
---

The VDDD line now runs 0.5 um below the top of the rail, 0.77 um clear of
the B2 line.
