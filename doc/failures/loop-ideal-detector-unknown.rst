Ideal detector went unknown in the behavioural loop
===================================================

The first all-behavioural loop built its detector from XSPICE ``d_dff`` and
``d_dlatch`` models. It settled from 20 ps to about -1 ps in 35 cycles and then
froze. Every tracking pin sat at the undefined level of its ``dac_bridge``
(code 32.000 in the trace), so the phase stopped moving and the reference step
was never corrected.

Cause
-----

The latch output went unknown on the first decision that flipped. The latch
closed on the same event that brought it the new sample, and XSPICE resolves
that tie as unknown. The unknown ``early`` then entered the loop filter through
d_cosim, and every register of the integral became unknown.

Fix
---

The ideal detector is written in Verilog (``benches/cosim/loop_behavioural_cosim.v``)
and runs in the same Icarus simulation as the loop filter, where the sampler and
the latch are ordinary always blocks with no unknown state. The transistor BBPD
replaces it in every other run.
