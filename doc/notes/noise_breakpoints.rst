Time steps and breakpoints in long transients
=============================================

Seen
----

The first wake runs at typical took 47 s of CPU for 200 ns, with an average
time step of 2.3 ps, while the oscillator was still at rest. Later runs of
the wake bench at the slow and fast corners stopped at 67.5 ns, and the tune
bench at typical at 83.1 ns and once at 5.38 us, each with "timestep too
small" (1.25e-23 s) on a REF edge.

Cause
-----

The coil's random noise current held each value for 10 ps, and every new
value is a breakpoint, after which ngspice restarts with a short step.

The stops came from the maximum step of exactly 10 ps. Every REF edge lasts
200 ps and starts on a multiple of 10 ps, so a run of maximum steps lands on
the next breakpoint with a rounding residue, and the step that is left is
too small to take. Shortened decks of the slow wake run showed it: the stop
stayed at 67.5 ns with the noise source, the REF receiver and the sequencer
removed in turn, and went away with REF held at DC or with a maximum step of
10.1 ps.

Fix
---

The noise is held for 50 ps, which keeps it white up to 10 GHz, and its grid
starts 0.3461 of a hold late so that it does not fall on the bench's edges
(in the shortened slow deck that took 9959 steps for 100 ns against 16018
with the grid on zero). The transient benches use a maximum step that no
edge length or period is a multiple of (9.9 ps, and 97 ps in the power-down
bench).
