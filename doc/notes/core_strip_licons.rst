Island strips in the first core
===============================

Seen
----

The first GDS of hebvco_core failed licon.2 at 46 places in both DRC
decks, all on the BODY tap strips in the segment's bay of the island. The
pair and the segment each passed DRC alone.

Cause
-----

In the bay the segment's strips lie on top of the pair's. Each strip
centres its own licon array in its own length, so the two arrays were
offset by 30 nm and their cuts stood 0.14 um apart.

Fix
---

The ends of the segment's strips were moved by 30 nm, so that its cuts
fall exactly on those of the pair's strips. Both cells still pass their own
configurations.
