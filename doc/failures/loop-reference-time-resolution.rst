Reference edges rounded to 10 ps after 10 µs
============================================

In the whole sign-off with 1,024-cycle holds, the settling run's phase error
jumped by −3.0 ps (tt) and −4.9 ps (ss) in one cycle, at the same cycle of
both corners, with no change of the tracking code. The model, run from the
same start, showed no jump. The loop took the error out again, and both runs
were judged locked, but the jump delayed the first window with eight sign
changes before the step from about 540 to 888 cycles at tt.

Cause
-----

The reference source is a PWL whose times are written with seven significant
digits. Past 10 µs that is a 10 ps grid, so every later reference edge moves
by the same rounding, a phase step of a few picoseconds at the cycle that
crosses 10 µs. Earlier runs never reached 10 µs.

Fix tried
---------

Writing the times with thirteen significant digits removed the rounding, but
in the next whole sign-off the transistor run stopped at every corner with
"Timestep too small" on the enable source near 78 ns. There the manual-mode
release, written at full precision, and the shifted falling reference edge
are the same instant, and the two breakpoints then lay a few 1e-21 s apart
instead of merging. The seven-digit times were restored for that commit.

Fix
---

Every PWL of the loop decks (reference, reset, start, manual release, and the
feedback source of the detector bench) is now written by one function,
``spice.pwl``, as a whole count of a 10 fs grid. Two sources meant to switch
at one instant get the same number, so ngspice merges their breakpoints, and
two that differ lie at least 10 fs apart. Reference edges keep 0.01 ps past
25 µs, which the test that was an expected failure now holds, beside a test
that the manual release falls on a reference edge exactly. With the grid and
the settling run's largest step back at 20 ps, ``signoff sim signoff/pucon.toml
loop --corner tt`` ran through without a step failure: locked 1, model error
2.31%, 0.54 s a settling cycle, 1,260 s for the bench. In the whole sign-off
of fcf5217 the settling run and the model differed by at most 0.67 ps from
one cycle to the next at tt, where the earlier run had the −3.0 ps jump at
cycle 795.
