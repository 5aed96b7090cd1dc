Controller: next-state logic too deep for the slow corner
=========================================================

Symptom
-------

With the adders mapped in gates (``doc/failures/flow-ripple-adders.rst``),
the synthesised ``pucon_ctrl`` still had a worst setup slack of −4.6 ns at
the slow corner on wire loads. The longest paths were the Gray-to-binary
conversion of the feedback count, the hand-over from acquisition to
tracking with its product, the tracking filter with its sigma-delta, the
band search's count errors, and the APB decode of a restart write.

Cause
-----

Every state update of the controller is one cycle of combinational logic,
and several of them chain three to five adders. The Gray conversion was
written as a chain of 15 XOR gates. The hand-over multiplied a 14-bit
fraction whose value never leaves −32 to 31. A restart write, which arrives
with the bus 40% into the cycle, sat at the head of the next-state logic.

Fix
---

``rtl/pucon_ctrl.sv`` was restructured with every register and every
output kept cycle for cycle:

- the Gray conversion takes each bit as the XOR reduction of the bits above
  it, a tree;
- the hand-over multiplies the ratio by the low six bits of the window sum
  taken as signed, which equal the window sum less 64 times its rounded
  code, and picks the ratio by bit 5 of the sum;
- the tracking filter adds the sigma-delta accumulator into the same sum as
  KP, and takes the code and the new accumulator from its upper and lower
  bits;
- the integral updates of both filters are made for both decisions, and
  ``early`` selects one;
- the band search takes the magnitude of each count error from two
  subtractions side by side, and builds both quotients of count B before
  the measured-step test picks one;
- a restart write is applied after the rest of the next state, which it
  replaces with SETTLE and the held values.

The synthesised worst slack at the slow corner went from −4.6 to −1.1 ns on
wire loads. ``make rtl-test rtl-lint rtl-synth`` and
``python3 -m pytest -q tests/test_ctrl_twin.py`` pass on the changed RTL.
A formal comparison with the former RTL (Yosys ``equiv_make``,
``equiv_simple`` and ``equiv_induct`` on the flattened designs, registers
matched by name) proved every register but 85 bits of the integral and the
tracking code. Those differ only when the window sum is 8,160 or more,
where the former RTL's 7-bit rounded code wraps. A window holds 64 codes of
at most 64, so the sum never exceeds 4,096.

The routed layout still missed setup at the slow corner by 0.65 ns
(``doc/flow.rst``), on paths that end in the clock gates, the bank codes
and the measurement's accept tests. Three changes then moved a register
update by one cycle, each mirrored in the controller's twin
(``model/ctrl.py``):

- an acquisition step of re-centring or calibration is decided on one edge
  and taken on the next, where the acquisition code and the tracking
  integral move together, the integral by the ratio in the same sum as KI;
- the means of re-centring and calibration are taken from the sum as it
  stood before the last averaged cycle, so each window of 128 or 256
  cycles ends one cycle earlier;
- the acquisition gear's settling test compares the gap between the
  feedback and reference counts at the edge before the window's end.

Both gears' gains are decoded when GAINS is written, and the bounds of the
accept tests are each the sign of one sum. With these, and the repair
margins of ``doc/flow.rst``, every flow row is met. The logic bench passes
with the RTL and the twin in step over its 40,000 compared cycles, and the
routed netlist's outputs equal the twin's over 4,096 locked cycles in the
flow's own power step.

The changes moved the model's figures. Against the whole sign-off of
e2d7338, that of d0d6c8e gave peak phase errors through the ramp of 7.3,
24.3 and 31.3 ps at tt, ss and ff against 6.8, 27.0 and 31.0 ps, and a peak
through ratio calibration at tt of 17.0 against 14.2 ps, because the
acquisition steps are taken one cycle after their decision, which changes
the noise that each seeded run meets after its first step. The lock times
did not move. In ten more ramps at tt with other seeds, run outside the
sign-off with each controller, the peak lay between 4.2 and 7.4 ps, except
one run of the retimed controller that dropped ``locked`` at ramp cycle
716,284 on the loss test of three quiet windows, went back to the
acquisition gear and peaked at 19.5 ps without a slip. That loss test was
replaced later (the note "pucon_ctrl: the loss test tripped on a locked
loop at ff").
