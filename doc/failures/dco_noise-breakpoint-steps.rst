DCO noise: kicks break the fixed time step
==========================================

Symptom
-------

The frequency read from a kicked run failed the dco bench's check that
every step equals 1/200 of a period.

Cause
-----

ngspice cuts the step to a tenth after every corner of a PWL source and
grows it back over several steps, even when the corners lie on the step
grid. Each of the 34 kicks has four corners.

Fix
---

The frequency is read from the kick-free start-up run, in the same window
as the dco bench. The two kicked runs have the same corners and nearly the
same step pattern, so its effect largely cancels in the phase difference
that gives the ISF. The kick charge is not affected, because the trapezoidal rule
integrates a PWL current exactly between its corners.
