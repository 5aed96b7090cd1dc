pucon_ctrl: acquisition gear hands over up to two codes off
===========================================================

Symptom
-------

In the logic bench's cold-start case, 5 of 64 lanes never locked. The
acquisition gear handed over 2 to 3 codes away from the code that centres the
frequency, with a tracking preset of 18. Gear 1 then drove the tracking code
to a rail, the relock made the same error, and the band search restarted. The
phase-domain model's cold starts at tt and 27 °C showed the same thing. 4 of
64 lanes locked after 123 to 216 µs, against the 100 µs limit, and 2 did not
lock within 225 µs.

Cause
-----

The hand-over rounded the acquisition integral as it stood at the passing
settling test. With KP of one code and KI of 1/4 code the integral dithers by
about one code, and its mean lies about 3/8 code above the centring code,
because the bank code is the floor of the integral plus the decision. In one
slow lane the centring code was 30.75 and the integral ranged from 30.50 to
32.00 in the last window, so 31.50 was rounded to 32 with a remainder of
-1/2. The tracking integral was preset to 18 where about -3 was needed. The
settling test also passed on windows that still held part of the pull-in,
whose mean code is biased toward the side the loop came from.

Fix
---

The bank code is summed over each 64-cycle window of the acquisition gear,
and the hand-over rounds the window mean to the acquisition code and presets
the tracking integral with the remainder times R. The settling test now also
requires the whole part of the integral to stay within one code of the
previous window's value in every cycle of the window, not only at its end. A
relock goes through the same hand-over, so it no longer repeats the error.
The RTL and the twin were changed together and the equivalence test passes.

With the change, the model's 64 cold starts with the tt parameters lock in
31.3 to 44.9 µs at 27 °C, and within 48.1 µs at -40 °C and 46.5 µs at 125 °C,
with ``locked`` held through ratio calibration in every lane. The logic
bench's cold-start case locks all 64 lanes, the slowest in 48.9 µs. On the
cycle model of the equivalence test the frequency left at the hand-over fell
from up to 2.8 acquisition steps to at most 0.14. Averaging alone, without
the stricter settling test, still left 0.72.
