Gear 2 needs more than 512 cycles to settle a 20 ps start
=========================================================

The settling run warm-starts in tracking gear 2 (KP 2^-3, KI 2^-8) with the
feedback 20 ps late. On the noiseless model with the twin, at 60 kHz a
tracking step, the phase error 448 to 512 cycles after such a start still
swung by 8.9 ps with no change of sign in the window, and 4.1 ps with one
change 448 to 512 cycles after the 20 ps step. The lock test of the loop bench
needs at least 8 sign changes in each window. A 0.3 ps rms jitter on the
reference edges did not change this. The first settling run on the bench at
tt passed with 512 cycles, with 11 sign changes before the step.

Cause
-----

With a sub-step proportional gain the correction slews by only about
0.04 ps a cycle, so a 20 ps error is taken out mostly by the integral, which
winds up and overshoots. The overshoot decays over several swings before the
loop falls into its fast limit cycle, 450 to 700 cycles after the start
depending on the residual frequency error. With LOSS_CHANGES at its default
the lock detector also drops the loop to acquisition gear during the long
one-sided recovery after the step.

Fix
---

The settling run holds 1,024 cycles on each side of the step, and its
controller starts with the loss test off (LOSS_CHANGES 0), as the model's step
response does. The gains stay those that the bandwidth row needs, because
KP 2^-2 settles within 512 cycles but puts the bandwidth above 2 MHz once the
detector sees about 0.5 ps of jitter.
