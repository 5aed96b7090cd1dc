pucon_ctrl: ratio calibration stepped into an acquisition rail
==============================================================

Symptom
-------

Warm-started at the typical corner's model parameters with the acquisition
code at 64 and ``floor(I)`` at 32, the controller before this fix calibrated
with a phase error of 759 ps, and at code 0 with ``floor(I)`` at 31, 811 ps,
with ``locked`` held through both. Each time one ratio register was written
with a wrong value, 4.7 and 4.5 codes against true ratios near 22.6 and
21.6.

Cause
-----

Calibration chose its first step from ``floor(I)`` alone, up from 32 and
down below it. At code 64 a step up cannot move the bank, yet I dropped by
RATIO_UP in the same cycle, a frequency step of about 1.7 MHz that gear 1
took about 224 cycles to slew back. The averaged change of I that followed
(4.7 codes) lay inside the accepted 4 to 60 codes, so it was stored.

Fix
---

The first calibration step goes away from an acquisition rail whatever
``floor(I)``, and I moves by the ratio only in a cycle in which the bank code
moves, for re-centring as well as calibration. In the model the same starts
now peak at 7.3 and 12.8 ps and store ratios of 22.6 and 21.6 codes. The
logic bench's ``calibration_rail`` case enters calibration at each rail and
holds the order of the steps, ``locked`` and both ratios within 10% of the
plant's (0.3% at code 64 and 6.0% at code 0 in its first run).
