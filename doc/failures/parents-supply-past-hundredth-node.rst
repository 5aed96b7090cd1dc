Supply lost on the parent subcircuits
=====================================

The first whole-loop deck drew no supply current. Every node inside
``pucon_analog`` sat at 0 V in the operating point, the reference never
reached ``ref_clk`` and the DCO never started.

Cause
-----

``pucon_analog`` and ``dco`` carry the 136 bank pins, so their subcircuit
lines hold more than 100 nodes. The corner header defines ``.param vdd``, and
ngspice replaces a node that lies past about the 100th place of such a line,
and whose name equals a parameter, by that parameter. The supply port
``vdd`` came last and was lost. A deck with the same 101 nodes and no
``vdd`` parameter runs, and so does one with ``vdd`` among the first nodes.

Fix
---

Both parents list ``vdd vss`` first, ahead of the bank pins, and every deck
that instantiates them follows that order. The leaf blocks keep the plan's
order, since none has more than 69 nodes.
