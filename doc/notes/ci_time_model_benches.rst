CI time with the model benches
==============================

Seen
----

With the model, model band, logic and flow benches added, the whole of
``.ci/run`` took 36.6 minutes on a clean clone of commit aa73f1b (the spec
check 1935 s, the faults 208 s), against the 30 minutes that CI aims at.
Every row was met. The eight cores were busy to the end of the spec check,
and every run was slower than in the earlier run of d805ad5 (tune 728 to
1007 s against 533 to 698 s, detector about 200 s against 125 s).

Cause
-----

The new benches added about 45 CPU minutes, most of it the model bench's
own transistor wake-up at five corners. The wake bench held the coil's
noise for 50 ps, and each new noise value is a breakpoint: the same
wake-up ran in 467 s with the 50 ps hold and in 297 s with a 1 ns hold, in
the model bench at typical. The logic bench stepped the model at 10 ps for
about 25 us of simulated time.

Fix
---

The wake and detector benches hold the coil's noise for 1 ns, as the tune
bench already did. The oscillator still starts from the noise alone. The
noise density at the carrier is 18 dB lower, so the start comes later by
about ln(8) growth time constants (under 5 ns at slow), which errs on the
late side for the start-up rows. The detector bench judges the body's level
only. The logic and reset benches step the model at 20 ps instead of 10 ps.
