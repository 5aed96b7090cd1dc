Time step too small in the detector offset bench
================================================

The bench that finds the BBPD's decision point drives ``d`` from a PWL source
with a 60 ps edge. With the largest time step capped at 2 ps, ngspice stopped
at the first feedback edge that came 55 ps before the reference edge with
"Timestep too small ... trouble with node vss#branch". The same deck ran with
a cap of 3 ps or 5 ps, with either integration method, and with the detector
removed.

Cause
-----

The step control fails where a PWL corner falls inside a very short capped
step while the sampler's stack is switching. It is a property of the
simulator's step control, not of the circuit, because a larger cap runs the
same waveforms.

Fix
---

The offset bench caps the step at 5 ps, and takes the decision point from the
simulated crossings of ``d`` and ``ck``, not from the step.
