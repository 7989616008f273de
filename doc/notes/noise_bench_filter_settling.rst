Noise testbench at typical with the output gate filter drawn
============================================================

Seen
----

On the core's extraction with the output gate filter drawn, the noise
testbench at typical gives no figure. measure.leeson stops it because
BODY's mean over 660 to 700 ns, 0.3545 V, lies 15.6 mV above the ceiling
held at DC (0.3389 V), where 5 mV is allowed. The mean over 600 to 640 ns
was 0.3555 V. On the schematic the same run gives 0.3408 V and
-114.17 dBc/Hz in all, and at slow_hot the extraction gives -113.43 dBc/Hz.

Cause
-----

The testbench releases the preset 150 ns after ON and takes BODY 510 to
550 ns after the release. The filter's capacitors hang on PGATE through
the bypass until about 0.7 us after the release, so the ceiling is still
coming down in that window. The extracted core swings less at typical
than the schematic (1.99 against 2.14 V p-p in the detector testbench),
so the sampler holds BODY less far below the ceiling, and BODY follows it
down. Without the filter the ceiling had settled by then.

Fix
---

