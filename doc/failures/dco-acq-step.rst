dco_acq_bank: unit step 22% below target
=========================================

Symptom
-------

The first acquisition unit (a 1.3 µm coupling plate over a 1 µm leg plate,
with a 1 µm switch) gave 0.468 fF differential a unit at tt in an AC sweep of
the bank, where 0.6 fF (400 kHz) was intended.

Cause
-----

The plate node carries more than the leg and the switch drain. The 100 kΩ
``res_high_po`` bias resistor is 100 µm long, and the kit models its
capacitance to the substrate at both ends. About 2 fF of it lands on the
plate node, so the off-state node is near 5 fF rather than 3 fF and the
coupling plate is divided further than planned.

Fix
---

The coupling plate was enlarged to 1.43 µm (about 5 fF). The AC sweep then
gives 0.607 fF a unit (402 kHz) at tt, equal over the 64 codes. The tracking
unit has the same resistor, and its divider was sized with the measured
off-state node rather than the plate and switch alone. The sizing script takes
the node capacitance from a small AC run of the switch and resistor for the
same reason.
