dco_acq_bank: acquisition range smaller than the temperature drift
===================================================================

Symptom
-------

The settled centre frequency (pvt 40, acq 32, trk 32) moved by −38.4 MHz
(tt), −41.9 MHz (ss) and −28.1 MHz (ff) from −40 to 125 °C, while each half
of the acquisition range about code 32 held only 12.5 to 13 MHz. Temperature
is carried by the acquisition bank alone, so a ramp from either end of the
range would rail the bank about a third of the way through. The dco bench
gives ``drift_cover`` = 0.30 for that design at ss.

Cause
-----

The acquisition unit had been sized for 0.4 MHz steps before the drift was
known. The kit's MIM model has no temperature coefficient, and the tank
capacitance at the operating point changes by only about 13 fF (8 MHz) over
the range at tt. The rest of the drift comes from the large-signal
capacitance of the core devices, so re-sizing the banks leaves it almost
unchanged. More tail current lowers the frequency at both temperatures
(about −8 MHz a trim code at −40 °C and −6 MHz at 125 °C), so a bias that
rises with temperature would make the drift worse rather than cancel it.

Fix
---

The banks were re-sized around the measured drift.

* Acquisition unit: a 2.5 µm coupling plate (14 fF) directly over a 3 µm
  switch. The leg plate was removed because the unit no longer has to be
  divided below the smallest MIM. A step is about 2.8 fF differential, the
  largest step is 1.73 to 2.04 MHz over the corners, and the unit Q is near 17
  when on.
* Tracking divider: 9.9 µm series plates (200 fF) and no tap capacitor, for
  steps of 60 to 83 kHz with the largest under 1.3 times the smallest, and a
  span of 2.2 to 2.5 of the largest acquisition steps.
* Centring capacitor: 20.81 µm, down from 21.38 µm, to offset the larger
  banks at the centre codes.

The PVT bank is unchanged. Its LSB of 5.8 to 6.5 MHz is about 3.3
acquisition steps.

=====  ===========  ===================  ===============
Corner Drift (MHz)  Smallest half (MHz)  ``drift_cover``
=====  ===========  ===================  ===============
tt     −38.1        52.8                 1.39
ss     −41.1        57.2                 1.39
ff     −28.6        50.3                 1.76
=====  ===========  ===================  ===============

Both runs of a corner give the same ``drift_cover``, because each run
measures the acquisition ends and the settled centre at both temperatures.

The larger bank costs amplitude where the tail current is lowest. At ss and
125 °C the centre amplitude fell from 0.78 to 0.75 V peak differential.

At the crossing of ss transistors with low passives at 1.71 V the drift
reaches −51.1 MHz and ``drift_cover`` is 0.97, so that case is still open.
