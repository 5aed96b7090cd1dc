DCO frequency creeping after start-up
=====================================

In the first whole-loop runs the DCO frequency rose by about 4.7 MHz over the
first 120 ns at fixed codes, almost linearly, while ``tail_gate`` sagged by
9 mV from its operating point. A drift of 40 kHz a nanosecond is two tracking
steps a reference cycle, far more than the loop's correction, so the short
transistor run could not show the sign of the correction.

Cause
-----

``dco_bias`` filtered the tail gate with about 70 kΩ of res_high_po and the
2.2 pF of the tail gate and its MIM, a pole near 1 MHz. Once the tank
oscillates, the tail drain swings at twice the DCO frequency and couples
through the tail's gate-drain capacitance into the gate line. The average gate
voltage moves to a new value, and the filter reaches it with a time constant
of about 160 ns. The DCO shifts by about -29 MHz a milliamp of tail current.

Fix
---

The filter resistor was cut to a fiftieth, which puts the pole near 50 MHz
and settles the bias within one reference cycle. A pole near 10 MHz was tried
first and still left 7.7 MHz of creep over 60 ns. The filter still removes the
content at twice the DCO frequency, and its noise band now lies mostly above
the 40 MHz edge of the jitter integration.

A second, larger part of the start-up transient came from the PVT bank. Every
PVT cell had the same pair of 100 kΩ bias resistors, while its plates and
switch grow with its weight up to 16 units. A 16-unit cell turned on with a
time constant near 50 ns, because its switch has no gate drive until the
plates have discharged through those resistors, so the DCO took about 40 ns
to fall from 2.85 GHz to its preset frequency. The bias resistors are now
shortened in proportion to the cell weight, which gives every cell the time
constant and off-state loss of cell 0. A multiplier ``m`` on the kit's
res_high_po subcircuit was tried first and changed nothing in ngspice, so the
length is scaled instead.
