Time steps and breakpoints in long transients
=============================================

Seen
----

The first wake runs at typical took 47 s of CPU for 200 ns, with an average
time step of 2.3 ps, while the oscillator was still at rest. Later, the wake
bench stopped at 67.5 ns at the slow and fast corners, and the tune bench
stopped at 5.1 us at all three corners, each with "timestep too small"
(about 1.2e-23 s) on a source corner.

Cause
-----

The coil's random noise current held each value for 10 ps, and the time-step
control followed every jump.

The wake stops came with a maximum step of exactly 10 ps on a bench whose
edges all lie on multiples of 10 ps. With the circuit at rest every step is a
maximum step, and a run of them lands on the next source corner. A
shortened slow wake deck stopped at 67.5 ns with the noise source, the REF
receiver, the co-simulation and each block removed in turn, ran through with
REF held at DC or with a maximum step of 10.1 ps, and a deck of the bench
sources alone ran through.

The tune stop at 5.1 us sat on the last corner of the VTUNE source, which
coincided with a corner of B0. It was the same time at every corner, so it
follows from the source schedule and not from the circuit. A relative
tolerance of 1e-4 did not remove it.

Fix
---

The noise is held for 50 ps, which keeps it white up to 10 GHz, and its grid
starts 0.3461 of a hold late (in the shortened slow deck that took 9959
steps for 100 ns against 16018 with the grid on zero). The transient benches
use a maximum step that is no divisor of the edge grid (9.9 ps, and 97 ps in
the power-down bench). In the tune bench the band bits change 0.5 ns after
VTUNE, and every PWL source carries a final point at the end of the run. A
copy of the tune deck changed in those two ways ran the whole 5.7 us at
typical.
