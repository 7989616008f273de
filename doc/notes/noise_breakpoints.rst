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
coincided with a corner of B0. Once that was moved, the tune bench stopped at
5.3802 us, the end of a REF edge, at every corner. Both stops came at the same
time at every corner, so they follow from the source schedule and not from
the circuit. A relative tolerance of 1e-4 did not remove the first one.

Fix
---

The noise is held for 50 ps, which keeps it white up to 10 GHz. A start
delay on the noise grid was tried and dropped, because trrandom then gives
no output (design note "Start-up noise source with a delay"). The transient benches
use a maximum step that is no divisor of the edge grid (9.9 ps, and 97 ps in
the power-down bench). In the tune bench the band bits change 0.5 ns after
VTUNE, and every PWL source carries a final point at the end of the run. REF
and EN are smooth tanh edges from behavioural sources in every transient
bench, with the same 200 ps from 10 % to 90 %, so they set no breakpoints.
The tune bench then ran the whole 5.7 us at all three corners, and the wake
bench at typical gave the same figures as with PULSE and PWL sources.
