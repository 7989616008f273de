Body of the core without the detector
=====================================

Seen
----

Before the detector was placed, the core's bias bench gave 0.620 mA at
slow_hot on the extraction against 0.722 mA on the schematic, and BODY
read 0.17 V against 0.36 V. At typical the two agreed within 0.3 %.

Cause
-----

BODY is driven only by the detector. Without it the island's p-well
floats, and the operating point sets it where the junction leakage of the
pair's drains and sources balances, which moves with the corner.

Fix
---

The detector was placed in its slot, with BODY on the hold capacitor's top
plate. The extracted current is then 0.700 (slow) to 1.987 mA (fast_cold),
within 1 % of the schematic at every corner.
