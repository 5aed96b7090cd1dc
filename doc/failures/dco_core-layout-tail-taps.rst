DCO core layout: tail fingers too far from a substrate tap
==========================================================

Symptom
-------

Magic reported "N-diff distance to P-tap must be < 15.0um" (LU.2) on the
middle fingers of the tail, and "poly contact spacing to P-diffusion" on
the gate bars of both pmos pair devices.

Cause
-----

The tail is one 40-finger row 31.9 um wide, and its only taps were the two
columns at its ends, 16 um from the middle fingers. The gate bars' poly
contacts kept 0.19 um from the diffusion, which is enough beside n+
diffusion but not beside p+, where the implant rule asks 0.235 um.

Fix
---

A tap strip now runs under the tail's gate bar, joined to the end columns,
so no finger is more than 11 um from a tap. A pmos gate bar is drawn
0.045 um further from its diffusion than an nmos one.
