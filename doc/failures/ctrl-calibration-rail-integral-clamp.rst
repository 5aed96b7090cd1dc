pucon_ctrl: ratio calibration clamped the integral at an acquisition rail
=========================================================================

Symptom
-------

In the cycle model of ``tests/test_ctrl_twin.py`` (27.5 tracking steps an
acquisition step, lock with the feedback edges half a cycle from the
reference), the twin before this fix was warm-started at acquisition code 64
with I at 48.5. Calibration began on the edge after lock and stepped down to
code 63, where the loop needed I of 76. I clamped at 64, the phase error
grew to 0.22 reference cycles (2.8 ns) during the step, RATIO_DOWN was
written as 15.5, and ``locked`` fell 3,600 cycles after lock. At code 0 with
I at 14.5 the step up gave 3.0 ns, RATIO_UP of 14.5 and a fall of
``locked`` 1,500 cycles after lock. With the plant of the logic bench, I of
44 or more at code 64 lies beyond the tracking bank after the step down.

Cause
-----

At an acquisition rail the first step went away from the rail whatever I
held (the note "pucon_ctrl: ratio calibration stepped into an acquisition
rail"). Moving I by the ratio of that step can take it past its own range of
0 to 64, where gear 1 cannot reach the frequency that the new code needs.

Fix
---

A calibration step is taken only in a direction in which I, moved by the
ratio register of that direction, stays within 0 to 64, tested on I before
the deciding edge. Up first from ``floor(I)`` of 32 or more, down otherwise,
unless only the other direction fits. While both ratios are at most 32 one
direction always fits away from the rails, so a start with ``floor(I)``
between 29 and 35 still calibrates at once. At a rail where the one step
left does not fit, the controller stays in gear 2, locked and with
re-centring live, and calibrates once drift has brought I to where the step
fits.

The first version of this fix let the step away from a rail leave I just
inside 0 to 64. In the logic bench's ``calibration_rail`` case the four
lanes at code 0 then drifted until I reached 28.0, the reset ratio, and
stepped up. The plant's ratio there is 29.2 tracking codes, so I clamped at
0, the detector stayed late, and ``locked`` fell on the one-sided test 643
or 644 cycles after calibration began in every one of them. A step away
from a rail now leaves I four codes inside its range as well, which covers
a ratio register still at its reset value. RTL and twin change alike.

In the cycle model the fixed controller waited in gear 2 while the drift
moved I, calibrated at the rail, stored a ratio within one code of 27.5 and
kept ``locked`` throughout, with the RTL equal to the twin in the replay. In
the logic bench run of 70f8271, the ten lanes of ``calibration_rail``
waited 262 to 9,917 cycles, and they and the nine lanes of
``calibration_middle`` passed all their checks, with ``locked`` held and
every ratio within -1.2% to +3.4% of the plant's.
