BODY of the noise testbench
===========================

Seen
----

The noise testbench held the open-loop copy's BODY at a fixed 0.31 V, taken
once from the detector testbench on the schematic at typical. With BODY
taken from the extracted core's closed loop at code 3 and mid VTUNE, it
settles at 0.349 V at typical, and the estimate moves from -118.0 to -118.6
dBc/Hz. The fixed value also held at every other corner, where the loop
settles elsewhere.

Cause
-----

The noise testbench had no detector, so BODY could not come from the loop.

Fix
---

The testbench now runs the core closed loop from noise first, with ON and
PRESET in the sequencer's order and the preset released at 152 ns, and
takes BODY as its mean over 660 to 700 ns. The open-loop copy's BODY source
is then altered to that value before AC and .noise. A 20 ps maximum step
serves the transient, so the whole testbench took 56 s at typical against
about 30 s before. At slow_hot, where the bench is not a sign-off row, BODY
still drifted by 2 mV in the last 60 ns and read 0.353 V, about 10 mV short
of the wake testbench's settled value there.

Two hazards were met while the deck was changed. The closed-loop copy's ON
and PRESET are smooth sources of time, which read 0 at the operating point
of AC and .noise, so the open-loop copy keeps its own constant ON and
PRESET. The post script checks the handover itself: it fails when BODY moved
by more than 5 mV over the last 60 ns or when the operating point after the
change does not hold the open-loop BODY within 1 mV of the settled value.
