Open-loop copy of the noise testbench
=====================================

The noise testbench holds a second copy of the core whose pair cannot
regenerate, so that .ac and .noise run about a stable operating point.

Seen
----

In the first version each tank node had one vco_pair instance with the other
port tied to VDD, and each instance had its own footer. At typical the
differential impedance at 2.47 to 2.49 GHz read 1.4 to 1.7 kohm, about twice
the tank's Rp from the tank testbench, and it still rose with frequency.

Cause
-----

The device whose gate is on the tank drives the shared SRC node as a source
follower, and the device whose drain is on the tank then acts as a
common-gate stage from SRC. Together they are a differential pair with its
output on the non-inverting side, so the loop was not broken and the copy
had a negative conductance.

Fix
---

Each SRC of the open-loop copy carries 100 pF to ground. That holds SRC at
the AC ground that it is for differential signals in the closed pair, and
the open-loop tank then read Rp = 684 ohm and Q = 8.6 at 2.495 GHz.

Two further failures were met while the deck was written, both in the
control section:

* A ``.save`` of the tank nodes for the transient also removed every other
  vector from the AC run, so the AC and noise steps failed. The saves are
  now a ``save`` command placed just before the transient.
* The integrated per-device totals that ngspice gives in the noise2 plot did
  not add up to the spectra of the noise1 plot, and did not list the pair.
  The estimate uses only the noise1 densities, which ngspice keeps for each
  device when the summary count of the noise command is given.
