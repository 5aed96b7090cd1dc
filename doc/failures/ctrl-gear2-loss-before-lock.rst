pucon_ctrl: gear 2 loses a warm start before it locks
=====================================================

Symptom
-------

The behavioural loop, warm-started in tracking gear 2 with the feedback
20 ps late, pulled the error to 9 ps and then froze there with ``early`` held
low. The tracking code sat at 32 and the run failed its lock windows.

Cause
-----

The loss tests ran in gear 2 whether or not ``locked`` was asserted. With
KP 2^-3 and KI 2^-8 the loop needs about 300 cycles to remove a 20 ps
error, all on one side of the detector, so three windows without a sign
change passed first. The loss sent the controller to the acquisition gear,
which holds the tracking code at 32 and moves only the acquisition bank,
which the behavioural oscillator does not model.

Fix
---

The window and monitor tests now lose lock only while ``locked`` is asserted.
A tracking code at a rail still counts at any time, and 16,384 cycles in
gear 2 without lock count as a loss, so a warm start from wrong presets still
returns to the acquisition gear.
