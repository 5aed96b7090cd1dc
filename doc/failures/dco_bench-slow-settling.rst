DCO bench: frequency still settling after start-up
==================================================

Symptom
-------

At the slow corner and -40 °C the centre codes read 2.4697 GHz from 3 to
5 ns after the start-up kick, but 2.4797 GHz after 40 ns. At the typical
corner and 125 °C the same window read 2.6 MHz low. Every bank off and
every bank on settled by different amounts, which bent the anchored map
(``map_curvature_ppm`` up to 3,500 ppm at the slow corner).

Cause
-----

Several high-impedance bias nodes move after the oscillation starts and
return with time constants of 2 to 7 ns: the bottom plates of the PVT
cells, the tracking divider taps, the tank common mode and the tail bias.
The frequency follows them, so a short window sees the operating point
and not the steady state.

Fix
---

Codes are still compared in pairs run to 5 ns with the same kick, because
the settling cancels between two codes that differ by a tracking group or
by one PVT step. The centre codes are run to 13 ns, and their settled
frequency is taken from ``f_inf + B exp(-t / tau)`` fitted to the frequency
of each period from 5 to 13 ns. Against 40 ns runs the fit is within
0.1 MHz at both corners above. The map through the short anchors is scaled
to the settled centre, and ``drift_mhz`` and ``f_centre_ghz`` use the
settled values. The size of the step is printed as ``settle_mhz`` and its
time constant as ``settle_tau_ns``.

The extremes ``fmin_ghz`` and ``fmax_ghz`` are still read from 3 to 5 ns.
At the slow corner and -40 °C every bank on settles 0.05% higher than that
reading and every bank off 0.62% higher. ``fmax_ghz`` therefore errs on
the safe side of its row, and ``fmin_ghz`` by 0.05% on the other side,
far inside its row. The map between the anchors carries the same
differences, up to about 0.3% at its ends once it is scaled to the centre,
which is why the preset codes for the loop are run to their own settled
frequency.
