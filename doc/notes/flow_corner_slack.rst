Slack by corner in the flow
===========================

Seen
----

The flow's final report gives one worst setup slack over both corners and
no worst hold slack in its text. Asking OpenROAD for
``report_worst_slack -corner slow`` on the routed sequencer stopped with
STA-0562 (-corner is not a known keyword).

Cause
-----

The OpenSTA in this OpenROAD names corners scenes. report_worst_slack takes
no corner at all, and report_checks takes ``-scenes``.

Fix
---

``flow/corner_slack.tcl`` runs after the final report
(POST_FINAL_REPORT_TCL) and writes ``6_corner_slack.rpt`` with
``report_checks -path_delay max|min -scenes CORNER -format slack_only``, one
table a corner and a check. ``measure/flow.py`` keeps the worst path group
of the worse corner, and fails when a corner or a check is missing.
