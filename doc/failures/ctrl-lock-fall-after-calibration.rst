pucon_ctrl: locked fell after ratio calibration
===============================================

Symptom
-------

The model's cold start at ff, run on the controller before this fix at the
corner's temperature and at both ends of the range on a grid of start
phases and DCO offsets shifted by half a step from the bench's, dropped
``locked`` in 1, 3 and 3 of 64 lanes at −40, 27 and 125 °C. Each fall came
three lock windows after calibration handed back to tracking gear 2, with
the phase error under 12 ps. The loop returned to the acquisition gear and
locked again.

Cause
-----

Calibration runs in gear 1 (KP of 4 codes, KI 2^-3), whose integral dithers
by about half a code around its mean. At the hand-over gear 2 takes that
integral as it stands, and with KI 2^-8 it needs 100 to 250 cycles to remove
the residual, all on one side of the detector. Unlike a re-centring, the end
of calibration gave gear 2 no time with the loss test held, so the three
quiet windows of the old loss test passed first. With the loss test off,
the longest runs after lock in the same lanes were 123 to 162 equal
decisions at tt and up to 252 at ff, at 100 to 800 cycles after the end of
calibration.

Fix
---

The loss test is now a count of equal decisions in a row, 640 by default,
as the note "pucon_ctrl: the loss test tripped on a locked loop at ff"
describes, and longer than any of those runs. It stays live through both calibration steps and needs no
settling time after them, so a detector that sticks during calibration is
caught as quickly as one that sticks in gear 2 (the ``stuck_detector`` case
sticks lanes early and late in the first step and in the second). The model
follows every cold-start lane through calibration and 2,048 cycles after it
at the corner's temperature and at both ends of the range, and counts the
lanes in which ``locked`` falls (``model.lock_drops``).
