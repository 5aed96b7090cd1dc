Flow: global router stops on a clock net
========================================

Symptom
-------

With the acquisition sequencer built once for each outcome of ``early``
(``doc/failures/ctrl-early-half-period.rst``), the flow stopped in its
global-route stage. The timing repair on the global routes reroutes the
nets that it changes, and one of those reroutes ended with
``[ERROR GRT-0183] Net ...: heap underflow during 3D maze routing``, on a
delay net of the ``clk_ref`` tree at 45% core utilisation, and on
``clknet_0_clk_gains`` at 45% and at 43%. The congestion report before the
repair showed no overflow. With a placement density of 0.62 instead of 0.60
the stage ended with GRT-0116 (congestion) instead.

Cause
-----

GRT-0183 is raised by the installed OpenROAD's FastRoute when its 3D maze
router empties its search heap without reaching the target. The design is
legal and uncongested before the repair, and the same flow routes the
controller without the duplicated sequencer. Later OpenROAD recovers the
edge instead of stopping, which this machine's release does not.

Fix
---

The core utilisation is 40% (``flow/config.mk``), which leaves the repair
room around the clock nets. The routes complete, and the slack rows are met
(``doc/flow.rst``). The die grows with the core. Runs: the flow bench of
``signoff sim signoff/pucon.toml flow`` and ORFS runs at 43%, 40% and a
density of 0.62 on the same RTL, outside CI.
