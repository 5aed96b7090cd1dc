Reference edges rounded to 10 ps after 10 µs
============================================

In the first whole sign-off with 1,024-cycle holds, the settling run's phase
error jumped by −3.0 ps (tt) and −4.9 ps (ss) in one cycle, at the same cycle
of both corners, with no change of the tracking code. The model, run from the
same start, showed no jump. The loop took the error out again, and both runs
were judged locked, but the jump delayed the first window with eight sign
changes before the step from about 540 to 888 cycles at tt.

Cause
-----

The reference source is a PWL whose times were written with seven
significant digits. Past 10 µs that is a 10 ps grid, so every later reference
edge moved by the same rounding, a phase step of a few picoseconds at the
cycle that crosses 10 µs. Earlier runs never reached 10 µs.

Fix
---

The PWL times of the reference and of the detector's offset bench are
written with thirteen significant digits, and a test holds the edges of a
2,100-cycle reference to 0.01 ps.
