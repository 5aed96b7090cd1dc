dco_bias: trim codes 1 and 2 giving the same current
=====================================================

Symptom
-------

The first ``dco_bias`` put the two trim segments in series with the main
reference resistor, just above the diode, and shorted each one with an nfet
driven by its ``ibias`` pin. At tt the reference current read 155, 171, 174
and 214 µA for codes 0 to 3, so codes 1 and 2 were almost equal and the steps
were far from binary.

Cause
-----

The segments sat between 0.8 V and 1.1 V, so the shorting nfets had well under
1 V of gate drive and a raised threshold from the body effect. Their
resistance was a large part of the 0.8 and 1.6 kΩ segments they were meant to
short, and it moves with process and temperature.

Fix
---

The trim now adds current instead of removing resistance. A main resistor of
8.2 kΩ carries 0.8 of the code 2 current, and legs of 33 kΩ (``ibias1``) and
65 kΩ (``ibias0``) are switched in at their diode end. Each switch is then in
series with tens of kΩ, and its resistance no longer matters.

====  ========================  =====================
Code  Reference current (µA)    Tail, no swing (mA)
====  ========================  =====================
0     124.6                     2.37
1     138.5                     2.62
2     152.0                     2.86
3     165.5                     3.10
====  ========================  =====================

These are operating-point values at tt with the DCO at its centre codes.
