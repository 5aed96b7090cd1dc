pucon_lock_detect: the one-sided test missed a saturated run
============================================================

Symptom
-------

A replay against the twin held the detector at one level through manual
mode for 1,400 cycles and then warm-started the controller with
LOCK_CHANGES of 0, set through ``LOCKCFG_RESET``. Four windows without a sign
change counted as good, and ``locked`` rose. The twin dropped it on the next
edge through the one-sided test, while the RTL kept it (the replay stopped
at cycle 1,659 with ``locked`` high in the RTL and low in the twin).

Cause
-----

The count of equal decisions saturates at 1,023, and the test compared
``10'(run) + 10'd1`` with its length. At saturation the sum wrapped to 0, so
the test stayed false until the detector toggled, where the twin's sum does
not wrap. A stuck detector can only reach that count before lock is
asserted, and only LOCK_CHANGES of 0 lets it lock, which the register then
accepted.

Fix
---

The sum is formed in 11 bits and keeps its carry, and a LOCKCFG write with
LOCK_CHANGES of 0 is refused with ``pslverr`` and changes nothing. The replay
(``tests/test_ctrl_twin.py``) now runs RTL and twin equal through the
saturated run and the loss that follows, and the twin's own test holds the
test true from the 640th decision to past the saturation.
