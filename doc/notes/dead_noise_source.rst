Start-up noise source with a delay
==================================

Seen
----

The noise bench at typical printed a carrier of 2.5e-15 V p-p at 30.7 GHz
and a phase-noise estimate of +200 dBc/Hz. The coil alone across 0.851 pF
then gave 0 V rms in a 20 ns transient, against 59 uV rms (kT/C is 70 uV)
before the change.

Cause
-----

The coil's trrandom source had been given a start delay of 0.3461 of its
hold time. ngspice 45 gives no output at all from trrandom with a non-zero
delay, so the noise bench's oscillator copy never started. The wake and
tune runs made with that coil started from numerical noise alone, and their
figures were discarded. Some detector bench runs of the same period started
the same way. Their settled figures stand, because the settled state does not
depend on what started it, but their start-up times do not. The noise post script printed an estimate from
the zero crossings of numerical noise instead of failing.

Fix
---

The delay is back at zero. The noise, wake and tune post scripts now fail
when the settled carrier lies far from the tank (outside 10 % of the tank's
resonance in the noise bench, and outside 1 to 5 GHz in the wake and tune
benches), and each has a test with a stopped tank.
