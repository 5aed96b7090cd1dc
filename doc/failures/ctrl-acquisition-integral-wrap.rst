pucon_ctrl: acquisition integral wraps at the top rail
======================================================

Symptom
-------

The equivalence test on random traffic stopped at its first difference: the
RTL's acquisition integral read 0 where the twin held 0xffff, and the
acquisition code dropped from 64 to 1.

Cause
-----

The integral's next value was formed in 17 signed bits. The largest integral
(0xffff) plus the acquisition KI of 256 needs 18, so the sum wrapped negative
and the saturation logic chose zero.

Fix
---

The sum is formed in 18 signed bits, as the tracking integral's is. The test
passes on the same stimulus.
