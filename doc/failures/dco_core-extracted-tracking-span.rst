DCO core: tracking span short of two acquisition steps once extracted
=====================================================================

Symptom
-------

The first extraction of the drawn core, put back into the dco bench at tt,
lowered the largest tracking step from 78.8 / 72.8 kHz (schematic, −40 /
125 °C) to 59.0 / 53.7 kHz, and the tracking span from 2.42 / 2.30 to
1.89 / 1.76 acquisition steps, under the row's 2. The centre at the middle
codes fell from about 2.56 GHz to 2.509 GHz at 125 °C.

Cause
-----

The schematic carried 5 fF of estimated wiring on each tap and nothing on
the units' plate nodes. The extraction gives each plate node about 1.75 fF
to ground (its metal2 run past the vss sheet and rail to the switch and the
bias resistor's head, the metal4 strap to the leg capacitor and the lower
plate's metal3), which sits beside the leg capacitor in the off state and
shrinks each unit's step by about a quarter. Each tap carries about 21 fF
more (tap bus, the series capacitor's lower plate, the bias resistor's
riser), which lowers the divider's ratio. The tank nets gained about 54 fF
between them and 40 fF each to the supplies. Magic counts metal4 over
metal3 inside a MIM as 84 aF/µm² of wiring beside the device, which is part
of the 54 fF.

Fix
---

The series capacitors grew from 9.9 to 11.0 µm, which raises the divider's
ratio, and the acquisition plates shrank from 2.5 to 2.4 µm, which lowers
the acquisition step by about 9%. Together they bring the span back over two
acquisition steps with the largest step held under the core's 150 aF at ss
−40 °C (143 aF on the extracted core). The centring capacitor shrank from
20.81 to 20.06 µm, which put the middle codes at 2.566 GHz at tt and 27 °C,
but the slow-transistor, low-passive crossing then reached only 2.4767 GHz
with every bank on, above the 2.475 GHz that keeps 1% under the range's
2.5 GHz. At 20.35 µm both hold. The plate-node
wiring itself was left as drawn: the unit's column is set by the 1.34 µm
spacing of a MIM to unrelated metal3, and shortening the run would mean
moving the switch between the two capacitors.

The loop followed the core through these changes. At tt, the schematic (the
whole sign-off of fcf5217), the first extraction before the fix (``signoff
sim signoff/pucon.toml dco --corner tt`` only) and the core as built (the
``.ci/run`` of e2d7338) gave:

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - Schematic
     - Extracted, first
     - Extracted, as built
   * - Largest tracking step, −40 / 125 °C (kHz)
     - 78.8 / 72.8
     - 59.0 / 53.7
     - 66.9 / 60.3
   * - Tracking span in acquisition steps, −40 / 125 °C
     - 2.42 / 2.30
     - 1.89 / 1.76
     - 2.42 / 2.23
   * - Centre at the middle codes, −40 / 125 °C (GHz)
     - not printed
     - 2.531 / 2.509
     - 2.562 / 2.540
   * - Loop bandwidth in gear 2 (MHz)
     - 1.46
     - not run
     - 1.22
   * - Integrated jitter (ps, estimate)
     - 0.345
     - not run
     - 0.358
   * - Model against transistors
     - 5.39%
     - not run
     - 1.43%
   * - Analog power in lock (mW)
     - 8.03
     - not run
     - 8.04
