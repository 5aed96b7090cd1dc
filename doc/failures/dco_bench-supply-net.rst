DCO bench: supply net named like a parameter
=============================================

Symptom
-------

The first DCO deck found an operating point with both tank nodes and the
bias at 0 V, drawing only the tank buffers' current. The node list held a
top-level node called ``{vdd}``.

Cause
-----

ngspice 45 rewrites a node whose name equals a ``.param`` (here ``vdd`` from
the corner header) into a brace expression when it stands on an instance
line with more than about 100 nodes. The ``dco`` instance has 143 nodes with
the supply near the end, so its supply pin was connected to a new, floating
node. Lines of fewer than about 100 nodes are not affected, and continuation
lines or a call from inside another subcircuit do not help.

Fix
---

The bench names its supply net ``vdd_dco`` and drives it from the ``vdd``
parameter, so no long instance line carries a node named like a parameter.
Any deck that instantiates ``dco`` or ``pucon_analog`` with a node called
``vdd`` on that line has the same fault.

The parent ``pucon_analog`` names its supply port ``vdda`` for the same
reason, because its own ``dco`` instance line carries the supply past the
100th node. Decks put ``vdd`` first on the ``pucon_analog`` instance line,
where it is not rewritten.
