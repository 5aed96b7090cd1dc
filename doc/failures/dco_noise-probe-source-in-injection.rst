DCO noise: probe source left on in the injection runs
=====================================================

Symptom
-------

The flicker transfers of the tail and of both pair halves came out positive
at every bias point, with an offset near 3.2 V/A, although a tail current
must reach the tank with opposite signs on the two halves of the cycle.

Cause
-----

The DCO deck carries ``iprobe`` across the tank with an AC magnitude of 1 A
for the noise analysis. Each injection run added that current to its own
1 A, so every transfer held the coil's 3.2 Ω at 1 MHz as well.

Fix
---

The injection session sets ``@iprobe[acmag]`` to 0 before its first AC run.
The tail transfer now changes sign with the tank voltage (+3.1 V/A at the
positive peak, −3.1 V/A at the negative peak) and the diode transfer
follows it twenty times larger.
