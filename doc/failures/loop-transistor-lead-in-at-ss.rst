Loop bench: a shorter lead-in before the judged cycles at ss
============================================================

Symptom
-------

To cut the loop bench's processor time, both runs were judged from the
third reference cycle in place of the fifth, so that the transistor run
simulated two lead-in cycles fewer (about 13 s of processor a cycle). At tt
and ff the figures held. At ss the transistor run started 1.5 tracking steps
slow: the centred preset went from code 33 to 35, ``f_dco_ghz`` read
2.55991 GHz, and the first judged cycles drifted by about 30 kHz a cycle.

Cause
-----

At ss the DCO has not settled by the third cycle. The tank frequency fell
by 130 kHz, more than two tracking steps, between cycles 2.5 and 4.5 after
the start, while the bias and the tail node settle. The alignment run read
the frequency that centres the codes over that stretch, so the codes were
centred on a frequency that the DCO then left.

Fix
---

Both runs are judged from the fifth cycle again (``ALIGN_CYCLE`` 5 in
``pucon/loop.py``). The cuts that stayed are the ones that do not shorten
the DCO's settling: the alignment run ends an eighth of a cycle after the
first judged edge and its feedback edges are carried on at the centred
frequency, and the centring frequency is read over the one cycle before the
first judged edge. At ss the transistor run then gave the same codes,
errors and power as before the cut (codes 33 to 28, 6.20386 mW).
