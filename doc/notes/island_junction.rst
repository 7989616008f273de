Island junction on the body node
================================

The pair's p-well to deep n-well junction was first placed in vco_pair as
the PDK's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` (anode BODY,
cathode VDD, at a placeholder area of 300 um2 and perimeter of 70 um).

Seen
----

In the first junction testbench at typical, the mean current of the source
that holds BODY at 0.40 V read about 9 uA, while the pair's own junction
currents (``ibs``, ``ibd`` of the two devices) summed to under 1 nA and the
diode carried 0.4 pA. The readings did not balance at the node. Small decks
with the diode alone then showed:

* BODY fed from 0.30 V through 10 kohm with 2 pF settled at 0.244 V instead
  of 0.300 V over a 3 us transient.
* BODY fed through 100 kohm gave no operating point at all.
* The same decks with a copy of the model card whose ``rs`` was set to zero
  behaved correctly.

Cause
-----

The model card sets ``rs = 900e-12`` and ngspice divides it by the instance
area, which the card takes in um2. The series resistance is therefore
3 pohm for this island, a conductance of about 3e11 S on BODY. Adding the
node's own conductance to that value loses everything below its last bit
(about 3e-5 S), so BODY behaves as if a conductance of that order went to
ground. With the real loop this is a leak of several microamperes on a node
that the detector drives with microamperes, so the body loop cannot be
simulated with the diode in place. The ps2dn junction in the same file has
the same series resistance, but its anode would be VSS, where the lost bits
do not matter.

Fix
---

The pw2dn instance is left out of vco_pair until the project decides how to
model it. At the estimated island of 110 um2 and 42 um its capacitance is
about 0.05 pF at 0.4 V of reverse bias by the card's parameters, small next
to the 2 pF hold capacitor, and it is reverse biased at every instant, so
its DC current is of the order of picoamperes. The island's estimated area
and perimeter are kept in the comments of vco_pair for that decision.
