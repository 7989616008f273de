Noise bench DC state after the transient
========================================

Two faults in the noise bench put its DC runs in a state that the settled
oscillator never reaches.

Coil voltage kept after the transient
-------------------------------------

An operating point taken after a transient, with the coil halves coupled
by K, kept a voltage across them. The tank nodes of both copies then read
1.03 V with VDD at 0.795 V, and the open-loop copy's pair was biased there
for its .noise. The deck now calls ``reset`` after the transient and
before the first operating point. On the schematic at typical the Leeson
figure moved from -118.45 to -117.69 dBc/Hz.

Sampler conductance returned to VSS
-----------------------------------

The sampler's conduction at the settled swing is represented in the DC
runs by a noiseless resistor from BODY, sized from the forced levels. At
first it returned to VSS, so in the noise run BODY sat at 0.156 V instead
of its settled 0.334 V (schematic, typical), with the sampler's gates at
VDD 0.64 V above it. The resistor now returns to a source that holds BODY
at its settled value, and the post checks that the noise run sees BODY
within 1 mV of it.
