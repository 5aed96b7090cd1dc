Flow: setup lost to the routed wires, and pins shorted to the grid's edge stripe
===============================================================================

Symptom
-------

With the restructured controller, the flow's repair after the clock tree
left a worst setup slack of +0.12 ns at the slow corner, and the routed
layout missed by 0.48 ns (run with a 1 µm core margin) and 0.57 ns (3 µm).
The worst paths ran from APB inputs into the clock gates' enables and
through the bank-code logic. In the same runs the detailed router held three
met3 spacing violations between input pins on the die's right edge and VDD
for 16 stubborn passes.

Cause
-----

The repairs work on estimated parasitics, and the routed wires cost about
0.6 ns more on the worst path. The flow skipped the repair on the global
routes, so nothing took that back. The power grid's last met4 stripe fell on
the core's edge, and its met3 via pads lay within spacing of the pins that
the I/O placer put on met3 at the die's edge, 1 µm away.

Fix
---

``flow/config.mk`` repairs setup with a margin of 0.8 ns after the tree and
again on the global routes (``SETUP_SLACK_MARGIN = 0.8``,
``SKIP_INCREMENTAL_REPAIR = 0``), and keeps a 3 µm margin between core and
die (``CORE_MARGIN = 3``). The routed slack at the slow corner is then
+0.783 ns with no router or antenna violation (``doc/flow.rst``, attempts
table). With the margin alone and no repair on the global routes, the global
router stopped in the stock antenna repair (GRT-0183) on that placement.
The margin does not keep every met3 wire clear of the grid's pads inside
the core: with it, one placement held one met3 spacing violation against VSS
through several of the router's passes before it was cleared, which costs
minutes of routing.
