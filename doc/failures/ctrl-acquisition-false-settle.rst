pucon_ctrl: acquisition gear settles on a slipping loop
=======================================================

Symptom
-------

In the twin's closed-loop runs, a DCO 25% fast with the PVT code at 79 passed
the acquisition settling test after one window, handed over at acquisition
code 32, and reached ``locked`` in gear 2. The monitor then lost lock, the
relock repeated the same false settle, and the band search restarted without
end instead of asserting ``cal_fail``.

Cause
-----

With a large frequency error the loop slips a cycle every few reference
cycles, and the BBPD output toggles at the beat. The window then holds many
sign changes, and the acquisition integral, pushed both ways in turn, stays
within one code. Those were the only two conditions of the settling test.

Fix
---

The settling test also requires that the difference between the synchronised
feedback count and the reference count moves by at most one over the window
(one for the synchroniser sampling on a feedback edge). A slipping loop fails
it, so the gear times out. The same run now ends in FAIL with ``cal_fail``
after 16,384 cycles, as does a DCO 25% slow at PVT code 0, and the
equivalence test replays that case on the RTL.
