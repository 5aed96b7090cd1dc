Corners and crossings
=====================

The sign-off runs its analog benches and the model at three corners: tt at
1.8 V and 27 °C, ss at 1.71 V and 125 °C with high resistors and capacitors,
and ff at 1.89 V and −40 °C with low resistors and capacitors. The DCO rows
are also held at −40 and 125 °C of each corner, so the dco bench's ss run at
−40 °C is the slow-and-cold crossing below. The logic bench and the logic's
flow run at no analog corner: the logic bench steps the RTL against the
model's typical plant, and the flow times the logic at its own slow and fast
library corners. The specification's ranges allow the further crossings
below, which CI does not hold. Each block's shortest bench was run once at
each of them, outside CI. The DCO runs hold the drawn core as signoff extracts it
(``signoff extract signoff/dco_core.toml dco_core``) and every other block as
its schematic. The clock path runs are on the schematic. Estimated wire loads
outside the core follow the passives (``wire`` 1.1 with high and 0.9 with low
resistors and capacitors).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow and cold
     - ss
     - 1.71 V
     - −40 °C
     - high
   * - fast and hot at low supply
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - slow transistors, low passives
     - ss
     - 1.71 V
     - −40 and 125 °C
     - low
   * - fast transistors, high passives
     - ff
     - 1.89 V
     - −40 and 125 °C
     - high

DCO
---

Made by ``python3 benches/crossings.py``, which runs the dco bench's own code
at each crossing and holds the range ends with 1% of margin (``fmin`` at most
2.475 GHz and ``fmax`` at least 2.646 GHz). The last two crossings were run at
their worse temperature for the range. The runs are those of commit dcf7c94.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - fmin (GHz)
     - fmax (GHz)
     - Drift (MHz)
     - drift_cover
     - Result
   * - slow and cold
     - −40 °C
     - 2.1802
     - 2.8690
     - −34.1
     - 1.50
     - met
   * - fast and hot at low supply
     - 125 °C
     - 2.4123
     - 3.0051
     - −15.0
     - 2.91
     - met
   * - slow transistors, low passives
     - −40 °C
     - 2.4660
     - 3.0738
     - −33.4
     - 1.28
     - met
   * - fast transistors, high passives
     - 125 °C
     - 2.1355
     - 2.7985
     - −14.9
     - 3.32
     - met

Every crossing kept 59 or 60 codes of acquisition overlap, a largest tracking
step of 56 to 75 kHz and a tracking span of 2.16 to 2.55 acquisition steps.
The slow-transistor, low-passive crossing keeps the least margin: ``fmin``
9.0 MHz below the 2.475 GHz bound and ``drift_cover`` 1.28 against 1.25.
With the centring capacitor at 20.06 µm the same crossing reached only
2.4767 GHz, which is why it is now 20.35 µm
(``doc/failures/dco_core-extracted-tracking-span.rst``). On the schematic,
before the core was drawn and the acquisition plates shrank from 2.5 to
2.35 µm, its ``drift_cover`` was 1.43.

With the first bias, whose tail current was flat over temperature, the same
crossing drifted by −51.1 MHz and ``drift_cover`` was 0.97, because the bank
steps follow the MIM corner and the drift comes from the core transistors. A
mirror diode shorter than the tail now makes the tail current fall by about
18% from −40 to 125 °C at tt and 10% at this crossing
(``doc/failures/dco-bias-drift-flicker.rst``). Its channels are 0.28 µm
rather than 0.29 µm because the 40 pF gate filter of the quieter bias halves
the start-up kick that the bench's transients see in the cold, which with
0.29 µm left this crossing at 1.217
(``doc/failures/dco_bias-flicker-below-filter-pole.rst``).

Clock path
----------

Made by ``python3 benches/block_crossings.py``, one nominal sample at each
crossing, on the schematics and bench code of commit 9ddf7a8. The duty row is
that of the duty bench (45 to 55%). The other blocks have no row of their own,
so their result says that the block works (div16 divides by 16). Jitter and aperture are estimates from simulated
sensitivities and device noise.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty (%)
     - div16 delay / jitter (ps)
     - ref_buffer delay / jitter (ps)
     - bbpd decision / aperture (ps)
     - Result
   * - slow and cold
     - 49.47
     - 530 / 0.148
     - 161 / 0.037
     - 25.4 / 0.051
     - met
   * - fast and hot at low supply
     - 50.26
     - 369 / 0.275
     - 117 / 0.083
     - 14.2 / 0.072
     - met
   * - slow transistors, low passives, 125 °C
     - 50.73
     - 528 / 0.430
     - 153 / 0.088
     - 20.8 / 0.090
     - met
   * - fast transistors, high passives, −40 °C
     - 49.33
     - 315 / 0.145
     - 106 / 0.058
     - 10.6 / 0.053
     - met
