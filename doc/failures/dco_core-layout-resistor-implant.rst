DCO core layout: p+ implant gap at the bias resistors' ends
==========================================================

Symptom
-------

With Magic's DRC clean, the kit's KLayout deck reported 132 psdm.1
violations (0.38 um minimum psdm spacing), two for each of the 66 poly
resistors.

Cause
-----

Each resistor's p+ implant ended 0.11 um beyond its poly, as the kit's own
resistor cell draws it, and stopped 0.36 um short of the p+ implant of the
substrate tap row above and below it. Magic's rule set does not hold that
spacing between a resistor's implant and a tap's.

Fix
---

The resistor's implant now runs 0.6 um beyond each end of its poly into the
tap rows' implant, so the two merge and no gap is left. The resistor keeps
0.49 um or more from every diffusion.
