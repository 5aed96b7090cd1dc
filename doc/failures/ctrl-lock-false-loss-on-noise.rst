pucon_ctrl: the loss test tripped on a locked loop at ff
========================================================

Symptom
-------

The model bench at ff (``signoff sim signoff/pucon.toml model --corner ff``
on the controller before this fix, with the block figures of the tree it
was fixed in) printed 0 slips and 7 to 11 losses of lock for each of the
six temperature ramps, and ramp peaks of 20.4 to 32.4 ps. At tt and ss the
same ramps lost no lock and peaked at 4.6 to 19.1 ps. The datasheet said
that the ramp keeps lock at the specified rate.

Cause
-----

Lock was lost on three consecutive 64-cycle windows with fewer than two
sign changes of ``early``, a test that a one-sided run of about 130 to 190
cycles passes. At ff the tail's flicker is largest and the gear 2
bandwidth lowest (0.82 MHz), so a locked loop makes runs of equal decisions
of 200 cycles and more on noise and drift alone while the phase error stays
within about ±6 ps. The same ramps run with the window test off gave runs
of up to 261 equal decisions at ff, 165 at tt and 122 at ss (three seeds
each way, six ramps a corner). Each false loss sent the loop to the
acquisition gear with the tracking code reset to 32, a frequency step of up
to half the tracking span, and the recoveries made the ff ramp's peaks.

Fix
---

The window test is gone. The lock detector (``pucon_lock_detect``) counts
equal decisions in a row in every state, and ``locked`` falls once that
count reaches LOSS_RUN × 16 while locked, 640 by default, 2.45 times the
longest run of the ramps and cold starts at ff. A stuck detector still
deasserts ``locked`` within 642 cycles (8.0 µs), which the logic bench's
``stuck_detector`` case holds. A longer test would have let frequency
errors between about 0.1% and 0.3% beat the detector in runs shorter than
the test and escape the monitor's old threshold of two counts for more than
10 µs, so the monitor now samples the feedback count on the falling edge of
the reference, half a period from the lock point, where a count of one is a
real slip. The ``frequency_loss`` case prints the time to the fall of
``locked`` at 0.1, 0.2 and 0.3%.
