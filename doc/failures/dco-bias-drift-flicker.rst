dco_bias: flat tail current and mirror flicker in the tank
===========================================================

Symptom
-------

After the bank re-plan the settled centre frequency still fell by 38 MHz
(tt), 41 MHz (ss) and 29 MHz (ff) from −40 to 125 °C. At the crossing of ss
transistors with low passives at 1.71 V it fell by 51 MHz, and
``drift_cover`` was 0.97 against a minimum of 1.25. The dco_noise estimate
at tt gave −121.3 dBc/Hz at 1 MHz without flicker and −102.7 dBc/Hz with it,
and almost all of the flicker came from the bias.

Cause
-----

The reference current was (vdd − Vgs)/R into a diode of the same length as
the tail. The gate voltage falls with temperature and the kit's res_high_po
rises by about 9% over the range, so the two cancel and the tail current
stayed flat (2.84 to 2.76 mA at tt). At ss, 1.71 V and low passives it even
rose by 5%, because the cold diode leaves less voltage across the resistor. More tail
current lowers the frequency, so a flat current does nothing against the
drift of the core's large-signal capacitance.

The tail-gate filter had its pole near 50 MHz, so at 1 MHz the diode's noise
reached the tail multiplied by the mirror ratio of 20. In an operating-point
noise run of the bias with the tail held at 0.35 V (tt, 27 °C), the tail
current noise at 1 MHz was 502 pA/√Hz: 423 from the diode's flicker, 214 from
the thermal noise of the 3 kΩ filter resistor, 124 from the diode's thermal
noise and 99 from the tail's own flicker. Pushing (about −25 MHz/mA) turns
this current into frequency noise.

Fix
---

* The diode is now 0.3 µm long against the tail's 0.5 µm (2 × 7.5 µm). Its
  gate voltage falls faster with temperature than the tail needs to hold its
  current, so the tail current falls by 16% from −40 to 125 °C at tt (3.16 to
  2.65 mA in the operating-point run) and by 8 to 18% over the corners and
  crossings. The
  width was chosen so that the hot current stays within 5% of the old value,
  because the amplitude is lowest at ss and 125 °C.
* The filter is a 200 kΩ res_high_po with a 20 pF MIM, a pole near 40 kHz.
  The large capacitor also divides the charge that the start-up kick couples
  through the tail's gate-drain capacitance, so the bench's 13 ns transients
  still settle (``settle_tau_ns`` 0.5 to 3.5). In a run with the tail gate
  saved (ff, 125 °C) it stayed within 0.1 mV of its operating point over the
  13 ns.
* Because the filter alone would need about 20 µs to charge the gate line,
  an nfet bypasses the filter resistor while a NOR of ``en_b`` and a slow
  timer node is high. The timer is a 0.45 pF MIM charged by a 16 µm long pfet,
  and the bypass opens 0.4 to 0.9 µs after ``en`` rises. In a transient of
  the bias and tail alone (tail drain held at 0.35 V), the tail current is
  within 0.4% of its final value 1 µs after ``en`` at tt 27 °C, at ss 1.71 V
  −40 °C and at ff 1.89 V 125 °C.

The same noise run now gives 127 pA/√Hz at 1 MHz: 101 from the tail's own
flicker, 67 from the filter resistor, 32 from the tail's thermal noise and 21
from the diode's flicker. The dco_noise estimate weights the bias's white
noise at the DCO frequency only, so the thermal part of these figures is not
in its totals. The bias draws 0.27 mW at tt, as before.

Results
-------

Figures from the dco bench at the corners and from the crossings script,
with the old design in brackets. The drift and ``drift_cover`` are the same
at both temperatures of a corner.

==================  ======  ===============  ===============  ============  ===============
Case                Temp    fmin (GHz)       fmax (GHz)       Drift (MHz)   ``drift_cover``
==================  ======  ===============  ===============  ============  ===============
tt                  −40     2.3005 (2.2999)  2.9596 (2.9671)  −23.5 (−38.1) 2.26 (1.39)
tt                  125     2.2791 (2.2747)  2.9269 (2.9203)
ss                  −40     2.1751 (2.1729)  2.8807 (2.8794)  −34.9 (−41.1) 1.66 (1.39)
ss                  125     2.1463 (2.1449)  2.8363 (2.8300)
ff                  −40     2.4160 (2.4201)  3.0358 (3.0510)  −11.5 (−28.6) 4.36 (1.76)
ff                  125     2.4062 (2.4005)  3.0185 (3.0129)
ss, 1.71 V, high    −40     2.1751 (2.1729)  2.8808 (2.8794)  −34.9 (−41.1) 1.66 (1.39)
ff, 1.71 V, low     125     2.4158 (2.4104)  3.0338 (3.0276)  −18.9         2.69 (1.39)
ss, 1.71 V, low     −40     2.4675 (2.4645)  3.0996 (3.1014)  −34.6 (−51.1) 1.43 (0.97)
ff, 1.89 V, high    125     2.1311 (2.1283)  2.8124 (2.8061)  −18.1         3.11 (1.84)
==================  ======  ===============  ===============  ============  ===============

Every other row holds at each case (acquisition overlap 59 or 60 codes,
largest tracking step 70 to 84 kHz, tracking span 2.25 to 2.48 steps). The
ss corner of the bench is the ss, 1.71 V, high passives case. At ss and
125 °C the centre amplitude fell from 0.75 to 0.71 V peak differential, and
the oscillator still starts from the bench's kick.

The phase noise at 1 MHz is an estimate from the impulse sensitivity
function and device noise (dco_noise bench), with the old design in
brackets. The ss case of the old design was not run.

======  ===================  ===================  ====================
Corner  Without flicker      With flicker         Tail's own flicker
        (dBc/Hz)             (dBc/Hz)             (dBc/Hz)
======  ===================  ===================  ====================
tt      −121.1 (−121.3)      −113.4 (−102.7)      −114.4 (−115.3)
ss      −119.5               −119.3               −133.0
ff      −121.0               −110.5 (−99.6)       −111.2
======  ===================  ===================  ====================

The remaining flicker is the tail's own. A longer tail at the same aspect
ratio would lower it further, at the cost of more junction capacitance on
the tail node, and was not tried.
