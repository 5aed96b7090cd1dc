DCO noise: tank capacitance read at resonance
=============================================

Symptom
-------

The first run gave a differential tank capacitance of 5.5 fF and an ISF rms
of 0.0024, against about 1.9 pF and 0.7 expected.

Cause
-----

The capacitance was taken as Im(Y)/ω of the tank at 2.56 GHz. That figure
includes the coil's −1/(ω²L), which nearly cancels the capacitance at
resonance. The dco bench uses it only for differences between codes, where
the coil term drops out.

Fix
---

The start-up run sweeps the tank impedance at five frequencies from 0.8 to
1.25 times 2.56 GHz and fits the capacitance and the inductance together.
The capacitance is 1.90 pF at tt and the ISF rms 0.81. The phase noise
itself does not depend on this capacitance, because the ISF is applied per
coulomb of injected charge.
