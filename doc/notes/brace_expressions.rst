Brace expressions in behavioural sources
========================================

Seen
----

The first run of the tune sweep bench at typical (codes 2 and 3) wrote a
phase count of 10 at time zero instead of 0, VTUNE at -0.40 V and B0 at
-5.4 V, so its post found no setting 0. The schedule's edge times and the
band bits were brace expressions such as {settle + 1*step} and
{code_down - 2*floor(code_down/2)} inside B-source lines.

Cause
-----

In a B-source line ngspice puts the text of a brace expression into the
behavioural expression without parentheses, and evaluates it there. So
(time - {settle + 1*step}) became time - settle + step, and a difference
of two braces lost the grouping of the second. A one-line deck with
V = ({code_down - 2*floor(code_down/2)} - {code_up - 2*floor(code_up/2)})
at codes 3 and 2 gave -3 instead of 1. Brace expressions in the values of
V and I sources, and single names such as {vddd}, are not affected.

Fix
---

Every brace expression with an operator in the B-source lines of the
characterisation benches is written as {(...)}. A source-only copy of the
tune sweep then gave phase 0, 3, 7 and 13 and VTUNE 0, 0.40, 0.80 and 0 V
at 0.1, 1.3, 2.3 and 3.9 us, and the bits of codes 2 and 5 on either side
of the turn.
