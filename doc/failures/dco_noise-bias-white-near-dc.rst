DCO noise: bias white noise near dc left out
============================================

Symptom
-------

The DCO noise estimate put the bias mirror's share of the jitter at tt at
0.051 ps and the whole DCO at −113.4 dBc/Hz at 1 MHz. A separate estimate
outside the model of the mirror's thermal noise at 1 MHz, carried through the
gate filter to the tail current, came to about −119 dBc/Hz on its own, which
the figure did not contain.

Cause
-----

The 1/f² level of each device was mean(Γ² · i²) with i² its thermal density
at the tank at the oscillation frequency, standing for the noise near dc and
near every harmonic alike. Only the flicker part of the noise at 1 MHz was
read. The bias devices sit behind the mirror's 36 kHz gate filter, so at
2.56 GHz almost none of their noise reaches the tank, while near dc the
filter passes a part of it into the tail current, which the pair converts
into phase. Their dc band was therefore taken at far too low a density. The
kit's resistors and the plain resistors had no flicker and got no sign run,
so nothing of theirs near dc could be counted either.

Fix
---

``source_levels`` now takes the thermal density at 1 MHz as well. For each
device with a sign of its transfer at 1 MHz, the band near dc, (mean(Γ · sign
· √i²))², is taken out of the level at the oscillation frequency and put back
from the density at 1 MHz. A device gets a sign run when its whole noise at
1 MHz, flicker and thermal, reaches 10⁻⁴ of the largest, and plain resistors
(the coil's loss) are found in the hierarchy for it. Tests hold the exchange
to a known answer: the same density changes nothing, 100 times the density
near dc adds 99 times the dc band, none leaves only the harmonics, and a
device without a sign keeps the old level.

``signoff sim signoff/pucon.toml model --corner tt`` with the fix: the bias
devices' white level −118.2 dBc/Hz at 1 MHz (was −184.5), the tail −121.9
(was −123.6), the whole DCO −112.0 dBc/Hz (was −113.4), jitter 0.386 ps (was
0.336), with the bias devices' share 0.167 ps. All are estimates from
simulated sensitivities and device noise.
