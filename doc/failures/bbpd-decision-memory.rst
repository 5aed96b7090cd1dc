BBPD: decision memory
=====================

Symptom
-------

The first ``bbpd`` remembered its last decision. In a skew sweep (fb edge
less the ``ref_clk`` edge at the pins, with the reference through
``ref_buffer`` and fb from a 60 ps edge through 1 kΩ into 10 fF), the decision
flipped at a larger skew going up than going down. The gap was 3 to 4 ps at
every corner and did not change between 1 ps and 5 ps time steps. In the loop
the detector held one decision for many cycles, which thinned the sign
changes that lock detection counts.

Cause
-----

The deciding node ``y`` drove the gates of the hold stage (``mp4`` and
``mn4``), whose output ``s`` keeps the last decision through the low half of
``ck``. While ``ck`` was low, ``mn4`` tied the stack node ``c`` to ``s``, so
``c`` sat near vss after an early decision and near 1.25 V after a late one.
At the rising ``ck``, ``mn5`` pulled ``c`` to vss and ``mn4`` inverted, taking
its channel charge from ``y`` only in the second case. At the same 17 ps skew
at tt, ``y`` settled at 0.97 V after an early decision and at 0.78 V after a
late one, which is about 3.5 ps worth of ``y`` discharge. The kick always
pushed ``y`` toward the previous outcome, so the threshold followed the last
decision.

Fix
---

``y`` now drives only an inverter pair (``mp10`` and ``mn9`` to ``yb``,
``mp11`` and ``mn10`` to ``z``), and the hold stage takes ``z``. Because ``y``
is precharged while ``ck`` is low, the pair is in the same state before every
rising edge, and the charge moved when ``s`` changes lands on the driven node
``z`` instead of ``y``. The clock device ``mn5`` was moved next to ``s``, so
``c`` rests at vss before every edge. This cut what is left of the effect on
``y`` from about 0.06 ps to 0.02 ps at tt. The hold stage uses 0.84 µm devices, since ``s`` has the
whole high half to settle. The cell has 21 MOSFETs instead of 17, and its
ports, function and latch are unchanged.

The same sweep gives the following skews, in ps. The threshold is the
mid-point of the up and down flips. Values before the fix come from 1 ps
steps of skew, and values after it from 0.1 ps steps.

======================  ==========  ==========  ==========  ==========
Corner                  Hysteresis  Hysteresis  Threshold   Threshold
                        before      after       before      after
======================  ==========  ==========  ==========  ==========
tt                      3.0         below 0.1   17.0        14.5
ss, 125 °C, 1.71 V      4.0         below 0.1   25.9        22.1
ff, −40 °C, 1.89 V      3.0         below 0.1   11.0        9.3
======================  ==========  ==========  ==========  ==========

``benches/check_bbpd.sp`` prints the hysteresis from its own sweep, up then
down in one transient with 50 ps edges, as ``hysteresis_ps``. It gave 2.2,
2.2 and 1.6 ps at tt, ss and ff before the fix and 0.0 after it, with 0.1 ps
steps around the flips.
