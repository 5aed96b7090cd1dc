Controller: early timed from the wrong edge
===========================================

Symptom
-------

``spice/bbpd.spice`` ends in a latch that is open while the reference is
low, so ``early`` changes after the falling edge, and the controller's
registers take it at the next rising edge. The SDC gave ``early`` an input
delay of 10% of the period from the rising edge (11.25 ns for the logic),
where the silicon leaves about half a period. With ``early`` constrained
from the falling edge plus 0.4 ns, the synthesised netlist of 7b92668 missed
setup at ``ss_100C_1v60`` by 2.5 ns on ideal clocks and no wires, on the
path from ``early`` through the tracking filter to ``trk``. Every part of
the controller that a decision reaches was short: the tracking filter, the
lock detector, the acquisition gear's window and hand-over, and through
them the sequencer and the clock-gate enables.

The latch delay was measured with the loop bench's offset sweep of the
detector alone (ref_buffer and bbpd): ``early`` changed 102 to 135 ps after
the falling edge at ff, 140 to 169 ps at tt and 195 to 218 ps at ss.

Cause
-----

The latch opens on the low half on purpose. The sampler is a dynamic TSPC
stage without regeneration, and in the same sweep a decision within a
fraction of a picosecond of the threshold took up to 4.8 ns at ss to settle.
Opened on the high half, the latch would pass that settling straight to the
logic, and it would put ``early`` about 0.12 ns after the rising edge, a
hold race against the controller's clock tree. So the decision is kept
behind the latch, and the logic must fit in the half period that remains.

Fix
---

The latch stays. In ``rtl/pucon_ctrl.sv``:

- ``early`` is taken into one flop, ``early_held``, at the rising edge. The
  tracking filter and the lock detector act on it, so their loop delay grows
  from one reference cycle to two. Their paths then start at a register.
- The acquisition gear keeps its delay of one cycle, because its
  proportional step is a whole acquisition code: run in the model with two
  cycles, the gear failed its window test and the worst cold start at tt
  took 243 µs, with lanes that never locked. Its sequencer is built twice,
  once for each outcome of ``early`` (a generate loop over the two values),
  and ``early`` picks one next state through a multiplexer at the registers.

The twin (``model/ctrl.py``) and the tracking filter of the model's linear
and time-domain loops (``model/stand_in.py``, ``linear_analysis``) take the
same extra cycle, and the RTL testbench and the logic bench's ``mean_code``
case rebuild the filter from the decision of the edge before.

The SDC launches ``early`` from the falling edge of ``clk_ref`` at the
clock's root, with 0.05 to 0.4 ns for the latch, and the loop and model
benches stop with an error when the detector's measured latch delays leave
that window. The synthesised worst slack from ``early`` at ``ss_100C_1v60``
went from −2.5 ns to +1.75 ns on ideal clocks, for 2% more cell area.

The model at tt and ff, on the parameters that the model bench measured at
b1beb74 and with this change and the mean hand-over of
``doc/failures/loop-settling-gear1-residue.rst`` (``python3 -m model.run``
outside CI): jitter 0.369 to 0.387 ps and 0.722 to 0.759 ps, bandwidth 1.20
to 1.31 MHz and 0.82 to 0.82 MHz, worst cold start 51.3 to 51.3 µs and 60.9
to 60.9 µs, no fall of ``locked`` in the cold starts or the ramps, and the
longest run of equal decisions while locked 184 to 312 and 261 to 322,
against the one-sided test's 640. With the acquisition gear on two cycles
as well, the worst cold start at tt took 243 µs and some lanes never locked.
