Tune post lost two settings at fast_cold
========================================

Seen
----

The first tune run of the long pair at fast_cold stopped in its post script
with "found 15 settings of constant code and VTUNE, expected 16". Code 4 and
code 5 at VTUNE 0.1 V were missing.

Cause
-----

The carrier put 5.4 mV p-p on the VTUNE pin through the varactors at those
codes. The post split each code's stretch into runs that stay within 5 mV of
their first sample, so the ripple cut the settled stretch into pieces
shorter than the 100 ns that a setting is judged over. A run measured from
its first sample also split again and again on the pin's settling tail.

Fix
---

VTUNE is averaged over 2 ns before it is split, and each run is measured
back from its settled end. tests/test_tune.py holds a case with 8 mV p-p of
second harmonic on the pin.
