div2 and out_buffer: output duty moving with temperature
========================================================

Symptom
-------

The first sizing of ``div2`` and ``out_buffer``, driven by ``tank_buffer`` at
2.56 GHz and loaded by ``div16`` and 250 fF, gave these duty cycles at the
output:

======  ==========
Corner  Duty (%)
======  ==========
tt      53.1
ss      55.1
ff      51.8
======  ==========

The slow corner was outside 50 ± 5% before any mismatch.

Cause
-----

Both output edges are launched by rising clock edges, but the path to one of
them is a stage longer, because n3 can only rise after y has fallen. The two
paths also differ in how much of their delay comes from pfet and nfet
transitions, so a balance found at 27 °C moves when the pfet to nfet strength
ratio changes between 125 °C and −40 °C. Slow edges on ``q`` (about 60 ps)
made it worse, because the threshold of the first ``out_buffer`` stage moves
with temperature too. That stage alone went from 9 ps in one direction at ss
to 13 ps in the other at ff.

Fix
---

The ``q`` inverter was widened to 5/2 µm, which brings the ``q`` edges to
about 40 ps. The first ``out_buffer`` stage was made faster (2.5/1.0 µm) and
the second one smaller. ``mn4`` and ``mn5`` in ``div2`` went from 1.0 to
1.5 µm, which makes the n3 asymmetry move with temperature against the
``out_buffer`` asymmetry. The nfet of the second ``out_buffer`` stage
(2.85 µm) then centres the result. ``benches/check_div2.sp`` prints the duty
as ``duty_pct``.

========================  ==========  ================================
Corner                    Duty (%)    16 mismatch samples (%)
========================  ==========  ================================
tt                        49.5        48.9 to 50.2
ss, 125 °C, 1.71 V        50.6        49.8 to 51.7
ff, −40 °C, 1.89 V        49.1        48.7 to 49.6
ss, −40 °C, 1.71 V        48.8        not run
ff, 125 °C, 1.71 V        50.1        not run
========================  ==========  ================================

The mismatch samples use the kit's mismatch switch with seeds 1 to 16 on the
same loads. The duty moves by less than 0.3% when 6 fF of wire is added on
``q`` and 4 fF on the clock.
