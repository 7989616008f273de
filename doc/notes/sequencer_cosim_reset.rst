Sequencer flops unknown in co-simulation
========================================

Seen
----

In the first plain ngspice run of the co-simulated sequencer (tt, 1.80 V,
27 C), ON and READY went to the dac_bridge's undefined level as soon as EN
rose, and READY never settled high. The second wake-up in the same run was
correct.

Cause
-----

The ivlng bridge sets EN low before time 0. The flops reset on the falling
edge of EN, so with EN low from the start they saw no edge and stayed X. The
synchroniser then shifted ones in, but the counter's reset comes from the
synchroniser's output, which went from X to 1 without a falling edge.

Fix
---

EN now reaches the synchroniser resets through ``always_comb``, which is
evaluated once at time 0 and gives the resets their first falling edge. The
synthesised netlist is unchanged. The Icarus testbench starts with EN low
and no edge, as the bridge does, and checks that no output is X or Z from
time 0.
