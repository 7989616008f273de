Tank resonance above the AC sweep
=================================

Seen
----

The model bench's tank run found no resonance for code 0 above VTUNE
0.25 V and for code 1 above 0.4 V at typical, and its fit stopped.

Cause
-----

The tank run holds the drawn tank and the coil alone. Without the pair,
the detector, the buffer and the core's wiring, about 0.34 pF, the tank
resonates up to about 4 GHz, above the 3.2 GHz end of the sweep that the
tank band bench uses with those loads modelled.

Fix
---

The sweep runs from 1.8 to 4.5 GHz in 1 MHz steps. An empty value from
ngspice's measure now fails the fit with the code and VTUNE point named,
and a test covers it.
