View of the datasheet's figures
===============================

Seen
----

The first tables that scripts/datasheet_tables.py wrote from the
clean-clone sign-off run of commit d805ad5 gave every row the view
"schematic", although each run's netlist holds the core's extraction.

Cause
-----

The script took a run to be extracted only when the run's report listed
every extracted netlist of the configuration among its inputs. The report
lists only those that a bench reaches, and the detector's own extraction is
reached only inside the core's, so it was missing.

Fix
---

A run counts as extracted when its inputs hold any of the configuration's
extracted netlists. A run made with ``--schematic`` holds none and is still
labelled schematic, which the script's tests check.
