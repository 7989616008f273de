Body of the core without the detector
=====================================

Seen
----

Until the detector is placed, the core's bias bench gives 0.620 mA at
slow_hot on the extraction against 0.722 mA on the schematic, and BODY
reads 0.17 V against 0.36 V. At typical the two agree within 0.3 %.

Cause
-----

BODY is driven only by the detector. Without it the island's p-well
floats, and the operating point sets it where the junction leakage of the
pair's drains and sources balances, which moves with the corner.

Fix
---

None in the core. The pair_current row is wide enough for either case,
and the row is judged with the detector in place once it is drawn.
