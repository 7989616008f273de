Reversed deep n-well diode not caught
=====================================

Seen
----

The planted slip dnw_diode_reversed writes the island's deep n-well diode
anode to VDD. Its row, power_down, gives no value: the power-down
transient at fast had not finished after its 2 minute time-out, in every
sign-off run since the fault was planted. The operating point before it
converges, with 0.16 A through the diode and VDD at 0.72 V. A 1 ns
transient of the same deck had not finished after 2 minutes either.

Cause
-----

The kit's ps2dn card scales its series resistance (900e-12) and its knee
current (2.08e-9/1e-12) by the instance's area as if that were in square
metres. Given in square micrometres, as the extraction and this design give
it, the series resistance reaches ngspice as about a picoohm. Writing that
resistance out did not cure the run (below), so the knee current, scaled
the same way, is the likely remaining cause. It was not traced further.

Fix
---

None yet. Writing the card's series resistance out as 1.27 ohm beside the
diode (900 ohm um2 over 709.6 um2) was tried on a copy: the healthy
power-down bench gave the same 0.443 uA, but the faulty transient still did
not finish in 2 minutes. The time-out is an error and not a failed row, so
the slip stays a listed miss in the pending list. In the healthy design the
diode is reverse biased by VDD and none of this is reached.
