dco_bias: mirror flicker below the gate filter's pole
=====================================================

Symptom
-------

The model bench at ff (``signoff sim signoff/pucon.toml model --corner ff``)
gave 0.773 ps of jitter, a cold-start lock of 60.1 µs and a ramp peak of
9.8 ps, with ``locked`` never falling. Yet the tail current noise that
``.noise`` gives for ``dco_bias`` with the tail of ``dco_core`` as its load
(the table under Results) was 2.4 to 3.3 times a 1/f extension of its 1 MHz
density from 1 kHz to 100 kHz.

Cause
-----

The mirror's diode (2 × 7.5/0.3 µm) has the flicker of a small gate, and the
mirror multiplies it by about 20 into the tail. The 200 kΩ and 20 pF gate
filter removed it only above its 40 kHz pole. Below the pole it moved the
tail current, and through the DCO's dependence on the tail current it made a
frequency wander that gear 2's integral (about 230 Hz a reference cycle)
can't follow.

The DCO noise estimate read each device's noise at the oscillation frequency
and at 1 MHz only, and the model extended every group below 1 MHz as 1/f³
from its 1 MHz level. At 1 MHz the filter takes the diode's flicker down by
about 28 dB, so on the same ff parameter files the bias group's phase noise
came out 22 to 24 dB low from 1 kHz to 30 kHz, and the whole DCO 9 to 12 dB
low from 1 kHz to 100 kHz.

Fix
---

The estimate now reads every device's flicker and thermal density from a
second ``.noise`` sweep at four points a decade from 1 kHz to 1 MHz, at each
of the 32 operating points, and the model reads each group's band
(``doc/model.rst``). With it, on the circuit above, the model bench at ff
gave 63.6 ps of linearised jitter (12.5 ps in the time-domain loop), a
bandwidth of 0.054 MHz, two of 192 cold starts not locked, a ramp peak of
166.5 ps with one slip, and ``locked`` falling in 8 cold starts and 235 times
over the six ramps. The bias group read −39.1 dBc/Hz at 10 kHz, 15 dB over
the tail's own flicker.

The detector's jitter in the linearised loop then sat at a fixed point
where the map's slope is near one, and 300 damped iterations did not settle
it, so the fixed point is now bisected after them.

The circuit was mended in three attempts, each run with the model bench at
all three corners and the dco bench at both temperatures of each corner.

1. A diode of four 0.29 µm channels in series by eight (20 times the gate
   area) and a 60 kΩ, 40 pF filter (66 kHz). The flicker fell, but the filter
   resistor's thermal noise above its pole, 4kT/(R (2πfC)²), now led near the
   loop's bandwidth: at ff 1.69 ps of jitter, a bandwidth of 0.43 MHz against
   0.5, and a longest run of 553 decisions against the loss test's 640.
2. Eight channels by sixteen (82 times the gate area) and an 800 kΩ, 40 pF
   filter (4.7 kHz), so that the resistor's noise is small from 10 kHz up.
   Every model, DCO and loop row was met at the corners, but at the crossing
   of slow transistors with low passives ``drift_cover`` fell from 1.271 to
   1.217 against 1.25 (drift −35.1 against −33.5 MHz on the same bench code).
   The larger capacitor halves the kick that the starting oscillation gives
   the tail gate within the bench's 10 ns transients, which had lowered the
   cold frequency more than the hot one. That model run also stopped in the
   false-loss fit, whose quadratic wanted to turn up at the longest run
   (``doc/model.rst``, False loss of lock).
3. The same stack with 0.28 µm channels (10.11 µm wide, 2.90 mA in the tail
   at tt and 27 °C), so that the tail current falls by 18.3% from −40 to
   125 °C at tt (16.4% before), 14.4% at ss and 10.0% at that crossing. This
   is the design.

The bypass switch is 8 µm wide, twice the old one, so that it charges the
40 pF line within its 0.4 to 0.9 µs pulse. In a transient of the bias and
tail alone (tail drain at 0.35 V), the tail current is within 0.55% of its
final value 1 µs after ``en`` rises at ss, 1.71 V and −40 °C (0.54% before),
and within 0.2% at tt 27 °C and at ff 1.89 V at both ends of the range.
Above the pole the 800 kΩ resistor settles the rest with a time constant of
about 32 µs.

Results
-------

Tail current noise of ``dco_bias`` with the tail of ``dco_core`` as its load
(tail drain held at 0.3 V, trim code 2), from ``.noise`` at ff, 1.89 V and
−40 °C, in nA/√Hz, with the tail's own noise included:

==========  =====  =====  ======  ======  =====
Circuit     1 kHz  10 kHz 32 kHz  100 kHz 1 MHz
==========  =====  =====  ======  ======  =====
before      14.08  5.55   3.23    1.28    0.171
after       4.86   2.36   0.98    0.43    0.139
==========  =====  =====  ======  ======  =====

Below 10 kHz the rest is mostly the tail's own flicker and the filter
resistor's thermal noise. The tail current at trim code 2 is within 1.5% of
the old design at every corner and temperature (2.90 mA at tt and 27 °C), the
trim steps are unchanged (2.43, 2.67, 2.90 and 3.12 mA at tt), and the bias
draws the same 0.27 mW.

The whole sign-off of the mended circuit is in the README. In the per-bench
runs made while mending it (``signoff sim signoff/pucon.toml model``, ``dco``
and ``loop`` at every corner, and ``python3 benches/crossings.py``), every
row was met at every corner and crossing. At ff the model gave 0.563 ps of
jitter, 0.93 MHz of bandwidth, a cold-start lock of 60.1 µs and a ramp peak
of 14.0 ps, with no fall of ``locked`` and a longest run of 333 decisions in
the cold starts and ramps. The held lock of the false-loss estimate still
reached 634 decisions at ff in 5 s, so row ``false_loss`` stays open. The
least ``drift_cover`` was 1.499 at the ss corner and 1.279 at the crossing of
slow transistors with low passives. All noise figures are estimates from
simulated sensitivities and device noise.
