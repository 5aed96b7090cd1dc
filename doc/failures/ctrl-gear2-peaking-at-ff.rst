Controller: gear 2 peaked above 3 dB at ff
==========================================

Symptom
-------

Once the DCO noise estimate counted the bias mirror's white noise near dc
(``doc/failures/dco_noise-bias-white-near-dc.rst``), ``python3 -m model.run
--choose`` over the parameter files of the whole sign-off of commit c7c300a
found no usable gear 2 gains. KP 2^-3 with KI 2^-8, which shipped, peaked
3.16 dB at ff on the linearised loop, against the plan's 3 dB; KI 2^-9 slews
only 3.3 times the temperature ramp, against the chooser's 4; every other
power-of-two pair left the bandwidth range.

Cause
-----

A bang-bang detector's gain falls as the jitter at the detector rises. The
added noise lowered it most at ff, where the DCO is noisiest, and the
proportional path, fixed at 2^-3 of a code, then damped the integral path
too little. Powers of two are a factor of two apart, too coarse to find a
pair between.

Fix
---

KP has a quarter bit in GAINS (``[3]`` for gear 2, ``[11]`` for gear 1):
KP is then 1.25 · 2^KP codes, one shift and one add in the filter, held bit
for bit by the twin. The chooser runs over both forms and takes KP 1.25 ·
2^-3 (5/32 code) with KI 2^-8: 1.12 to 1.61 MHz, 1.56 to 2.06 dB of peaking
and 0.550 ps at its worst corner on the linearised loop, from the same
parameter files (``doc/gear2_gains.txt``). ``signoff sim signoff/pucon.toml
model --corner ff`` with it gave jitter 0.550 ps, bandwidth 0.90 MHz and
1.81 dB of peaking on the model's time-domain loop, against 0.701 ps,
0.74 MHz and 2.60 dB before. Jitter figures are estimates from simulated
sensitivities and device noise.

The logic bench then missed one check: re-centring with R preset 40% low
stepped back and forth (``doc/failures/ctrl-recentre-window-low-ratio.rst``).
