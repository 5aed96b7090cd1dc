Two d_cosim Icarus instances in one deck
========================================

A second d_cosim instance running Icarus (an ideal detector beside the loop
filter) made ngspice stop with a segmentation fault before the first time
point, after the warning ``Duplicate value 1 in cm_irreversible()``.

Cause
-----

The Icarus shim of d_cosim loads one simulation into the ngspice process, and
a second instance shares its global state.

Fix
---

Each deck holds exactly one d_cosim instance. Where a bench needs more logic
around the loop filter, a bench wrapper instantiates both in one Verilog top
(``loop_behavioural_cosim``).
