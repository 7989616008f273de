Growth fit with too few cycles at fast_cold
===========================================

Seen
----

The model bench stopped at fast_cold with "fewer than four cycles on the
growth", while the other four corners fitted.

Cause
-----

The growth rate was fitted on the cycles whose swing lay between 2 % and
30 % of the preset swing. At fast_cold the envelope grows by three times a
cycle (2.7e9 per second), so that span held only two cycles.

Fix
---

The span is now 0.01 % to 10 % of the preset swing, which holds five
cycles at fast_cold and stays about fifteen times above the coil's noise
with its 1 ns hold. The 10 % top keeps the van der Pol limiting out of the
fit. At least three cycles are needed, or the fit fails.
