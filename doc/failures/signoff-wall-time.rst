Sign-off: the whole CI run over its hour
========================================

Symptom
-------

The whole ``.ci/run`` of d0d6c8e on a clean clone took 77 minutes
(4,622 s) on this machine's 8 cores, over the 60 that CI is kept to. The
sign-off's spec check took 3,120 s and its faults check 1,254 s. The flow
started 17 minutes after the first bench and ended last; the loop bench
started about 15 minutes in. Each settling run held about 4 GB.

Cause
-----

- ``signoff`` starts every corner run of every bench before a bench with no
  corners, at most ``-j`` runs at a time, one a core by default. The six dco
  runs and two model runs took the first eight places, so the loop bench
  and then the flow, the two longest chains, waited for the dco runs.
- The settling deck bridged all 136 bank pins of the controller to analog
  nodes, though its behavioural oscillator reads the 64 tracking pins alone.
  In a 206-cycle run at ff those 72 unread dac bridges took half of the
  run's 88 s.
- The loop decks kept every node and branch of the deck at every time
  point, 4 GB a settling run, while the bench reads four vectors.
- ``pucon/spice.py`` started every ngspice in a session of its own, so
  that a time-out could end it with its process group. This kernel groups
  processes by session for scheduling (autogroup), so each of those ngspice
  got as much of the processor as everything else in the sign-off
  together: the flow, the logic bench, the sign-off's own duty runs and
  the benches' Python. In a later whole run, at 12 minutes, twelve duty runs
  had each had 9 to 11 s of processor in 377 s, while each ngspice of the
  model bench had had 49 s in 194 s. That would explain why the flow took 2,084 s in
  the sign-off against 1,660 s alone, and the logic bench 903 s against
  159 s.
- The model bench ran its five parameter jobs three at a time, and its DCO
  noise estimate ran the noise analysis after a kicked run and the 448 sign
  injections after that, one after another: about 830 s of chain at ff
  alone. The faults check runs that bench again at three corners.

Fix
---

- ``make check`` runs the tests beside both sign-offs, and ``signoff`` with
  ``-j 24``, so that the flow starts once the 48 short duty runs are
  through. A first whole run at ``-j 16`` started the six dco runs and ten
  duty runs at once, then the model runs, and the loop bench, the logic
  bench and the flow only 10.5 minutes in, once the dco runs had ended.
  That run also lost the flow at once: run under ``make -j3``, the stock
  flow's make took the calling make's flags and jobserver and stopped with
  no rule for ``2_1_floorplan.sdc``. The sign-off now runs without them
  (``env -u MAKEFLAGS`` in the ``Makefile``), and ``flow/run.py`` drops
  them from the flow's environment (``tests/test_flow.py``).
- Each ngspice gets a process group of its own inside the caller's
  session, so the time-out still ends it with anything it started, and
  every process of the sign-off shares the processor alike
  (``tests/test_spice.py``).
- The settling deck bridges the tracking pins alone, and every loop deck
  saves only the vectors that it writes (``tests/test_loop.py``).
- The model bench starts its five parameter jobs at once. The noise
  analysis runs beside the two kicked runs, and the sign injections follow
  it in two parts while the kicked runs go on. The model's six ramps run in
  worker processes; on the parameters of one ff run they gave the same
  peaks and slips to the last digit as one after another.
- The oscillator's transients and AC points, and the whole transistor deck,
  run on KLU. On the extracted core it gave the same tank frequency as the
  default solver to 1e-12 and the same AC impedances to ten digits, in a
  fifth less time. The noise analysis stays on the default solver, which
  KLU breaks, and so does the settling deck, where KLU was slower.

Run alone after these changes, the model bench at ff took 324 s (819 s
before), and the dco bench at tt and −40 °C 315 s. The loop bench at tt took
1,016 s, against 1,160 s for the same bench before the settling deck lost
its unread bridges. In that second run the unchanged transistor deck took
28.0 s a cycle against 17.0 s in the first, so the machine was that much
slower, and the settling run's 0.36 s a cycle against 0.49 s is about half
the cost at equal speed. The settling run moved its start error
by 0.03 ps and its recovery by none; the model's recovery moved by two
cycles, so ``model_error_pct`` went from 1.43 to 2.88% at tt.

KLU moved the model's parameters by at most 6e-9 of their value (the ff
model bench against the default solver). On the same model code the two ff
parameter files alone gave bandwidths 0.4% apart and ramp peaks 1.1 ps
apart, because a seeded noisy run of the bang-bang loop meets another
sequence of decisions after any change. Against the whole sign-off of
d0d6c8e, that of bc39cf7 moved the model's bandwidth by at most 0.4% (ff),
its peaking at ff from 2.17 to 2.14 dB, its peak phase error through the
ramp from 7.3 to 7.1 ps at tt, from 24.3 to 19.1 ps at ss and from 31.3 to
32.4 ps at ff, and ``model_error_pct`` from 1.43 to 2.88% at tt and from
3.24 to 3.93% at ff. The figures of the dco, duty, logic and flow benches,
the analog power, and the model's jitter, spur and lock times stayed the
same to the digits that the README prints.

The whole ``.ci/run`` of bc39cf7 on a clean clone then took 55.6 minutes
(3,333 s): the spec check 2,518 s and the faults check 761 s, with the
tests beside them. Every run of the spec check had started 2.5 minutes in,
and the flow ended last, 6 minutes after the last loop bench.
