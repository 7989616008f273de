Logic bench running without end
===============================

Seen
----

The first run of the logic bench under ``signoff sim``, made before the
testbench was written, fitted the model's parameters and then never
finished. Its vvp process had used five minutes of CPU time when it was
stopped by hand.

Cause
-----

iverilog takes every module that nothing instantiates as a top. With an
empty testbench file that was hebvco_model itself, whose ``always #(STEP_NS)``
loop has no end, so vvp ran until the bench's time-out. A testbench whose
module name was wrong would do the same.

Fix
---

The command bench passes ``-s`` with the testbench's module name to iverilog,
so a missing or misnamed testbench is a compile error. Each testbench also
ends itself with an error line, and without its summary line, after a fixed
simulated time (40 us for the logic bench, 5 us for the reset bench).
