Controller: re-centring chattered with R preset 40% low
=======================================================

Symptom
-------

With gear 2 at KP 1.25 · 2^-3, the logic bench's ``recentre`` case missed
"no back-and-forth step within the hold" on the lane whose ratios were
preset to 16.4 against a true 27.3 tracking codes per acquisition step: the
acquisition code stepped down, up and down again 257 cycles apart. With the
earlier KP 2^-3 the same lane passed, but a trace of its integral showed why
only just: after each step I settled at 19.10 or 45.90 codes, 0.10 inside
the window edges 19 and 46.

Cause
-----

The half width came from the ratio of each direction, W = (floor(R) + 10) /
2, so with both ratios at 16.4 the window was 19 to 45, narrower than the
true step of 27.3 plus its margin. The measured change of I after each step
(26.9) was 1.64 times the register, outside the accepted 1/2 to 3/2, so the
register kept 16.4 and the window never widened. Whether I crossed the far
edge after the hold then depended on a tenth of a code of gear 2 dither.
The rule 2W ≥ R + 8 per direction also leaves a step up landing short when
RATIO_UP is larger than RATIO_DOWN by more than 4.

Fix
---

One half width for both edges from the larger of the two ratios, so that a
step either way lands at least 8 codes inside the far edge, and a measured
ratio accepted within 1/2 to 2 times the register, so that a ratio preset
40% low is corrected at its first step as one preset 40% high already was.
The twin and the RTL change alike, and the replay tests hold them equal.
