Model wake-up with the filtered detector
========================================

Seen
----

In the clean-clone sign-off run of commit 59039d8 the row model_wake was
missed at typical (32.3 %, model 236.6 ns against the transistors'
178.8 ns) and at slow (16.4 %), and the planted fault coil_halves_uncoupled
ended in a fit error instead of a failed row.

Cause
-----

The model's core run released the preset at 210 ns and ended at 560 ns.
With the filter at the ceiling's output gate, BODY rises quickly after the
release and then falls 4 to 5 mV over about a microsecond while the
reference settles behind the filter. The fit took its settled BODY from
the 350 ns it saw (0.339 V at typical, against 0.325 V in the transistors'
wake), so the model's frequency during the preset lay near the edge of the
0.1 % band and its wake-up ran late. In the fault's run the free fit ran to
the end of its time-constant search.

Attempt 1
---------

The core run now releases the preset at 310 ns, as the sequencer does, and
runs to 1.6 us. The settled BODY is the mean of the last 100 ns before ON
falls, and only the time constant is fitted towards it. With signoff sim
at typical the row reads 0.7 % (180.1 against 178.8 ns), and the fault's
core run now fits. At slow it reads 16.3 % (488.6 against 420.2 ns). There
the model and the transistors' BODY agree within 1 mV up to 1 us, but the
model settles to 0.3303 V and the transistors to 0.3276 V over 2.0 to
2.2 us, and the 0.1 % band spans only 23 mV of BODY, so the model crosses
it later. The row stays open at slow in signoff/pending. A second pole for
the ceiling's creep in the model is the next step.

Row met with the redrawn tank
-----------------------------

With the tank of the design note "Band at the crossings of passives
against transistors" (71 fF unit, 18 x 5.8 um varactor, 14.85 um fixed
MIM) and the model unchanged, signoff sim model at each corner gave
13.9 % at slow (model 495.2 ns, transistors 434.9 ns), 0.4 % at typical,
1.6 % at fast, 7.9 % at slow_hot and 3.7 % at fast_cold. The row is met,
with 1.1 % to spare at slow, and the second pole is still the step that
would widen that margin.
