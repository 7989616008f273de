Start-up of the drawn ceiling reference
=======================================

Seen
----

With the first drawn detector, bench/ceiling.spice at slow left the
ceiling tap 21.6 mV above its level 250 ns after ON, 10 ns before the
release, against 1.0 mV on the schematic. The tap was still falling by
47 mV over the last 50 ns. Its level and its value at typical were
unchanged.

Cause
-----

The extracted wiring was added to the schematic's devices one net at a
time. The start-up is sensitive to the load of PGATE, CASBIAS and KICK,
which had 18, 17 and 10 fF of wiring against the schematic's estimates of
3, 1 and 1 fF. KICK is charged by the long XKUP alone, and the first
floorplan ran KICK and CASBIAS across channel two from the start-up nfets
at the left to XKUP, which lay right of the pfet mirror. DIODE, behind RA, carried
36 fF, because RA ended at the right of the array and XMD1 sat at the
right of its row while the riser was at the left.

Fix
---

XKUP, XKSENSE, XKICK and XKOFF now sit at the left end of their rows, and
RA and RB are numbered from the right, so DIODE ends beside XMD1 at the
left. The wiring is now 4 fF on KICK, 14 fF on CASBIAS and 20 fF on DIODE,
and the tap is 10.0 mV above its level at the release at slow (2.0 mV at
slow_hot). PGATE keeps 18 fF, because its track must span the pfet mirror,
whose L 4 units make the row 25 um long. The remaining difference is
listed in section 8 of the hebvco core layout.
