Loop logic
==========

``pucon_dlf`` is the part of ``pucon_ctrl`` built so far: a reset synchroniser,
the PI filter on the tracking bank, tracking gears 1 and 2, manual mode, and
the decoders that drive the banks. It runs on ``clk_ref`` and registers every
output.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_ref``
     - in
     - reference clock, 80 MHz
   * - ``rst_n``
     - in
     - asserted asynchronously, released through two flops on ``clk_ref``
   * - ``early``
     - in
     - BBPD decision, 1 when feedback was early, stable at the rising edge
   * - ``manual``
     - in
     - holds every code at its preset while asserted
   * - ``preset_pvt[6:0]``, ``preset_acq[6:0]``, ``preset_trk[6:0]``
     - in
     - warm-start codes, PVT 0 to 79, acquisition and tracking 0 to 64
   * - ``pvt[7:0]``
     - out
     - ``pvt[3:0]`` binary cells of 1, 2, 4 and 8 LSB, ``pvt[7:4]`` thermometric
       cells of 16 LSB
   * - ``acq[63:0]``, ``trk[63:0]``
     - out
     - thermometric, code n turns on the lowest n cells
   * - ``gear[1:0]``
     - out
     - 0 start or manual, 1 tracking gear 1, 2 tracking gear 2

Operation
---------

Two rising edges after ``rst_n`` is released, the third edge loads the
presets and enters tracking gear 1. The next edge takes the first decision,
so the loop delay is one reference cycle. The integral I has 6 integer and
10 fractional bits and saturates at 0 and 63.999. Each cycle
``I += KI·e`` and the tracking code is ``floor(I) + KP·e``, saturated to 0
to 64, with ``e = +1`` when ``early`` is high. A higher code adds
capacitance, so an early feedback edge slows the DCO.

.. list-table::
   :header-rows: 1

   * - Gear
     - KP
     - KI
     - Length
   * - tracking gear 1
     - 4
     - 2^-3
     - ``GEAR1_CYCLES`` updates (512)
   * - tracking gear 2
     - 1
     - 2^-6
     - until reset or manual mode

While ``manual`` is asserted the presets are loaded on every edge. On its
release the next edge starts tracking gear 1 from the presets, which is the
warm start that the loop bench uses.

Rules for the parts not built yet
---------------------------------

The band search, acquisition gear, re-centring, ratio calibration, lock
detector, monitor and register block follow the plan's logic table, with
these rules added after the cycle-model cases of the design review:

- Acquisition gear ends on its settling test or after 16,384 reference
  cycles. A time-out counts as a miss. It steps the PVT code, restarts the
  band search after a failed relock, and sets ``cal_fail`` after the last
  try.
- Re-centring is suspended during ratio calibration. Calibration steps the
  acquisition code up first when floor(I) is 32 or more, and down first
  otherwise.
- The band search uses its measured PVT step only when the first jump is at
  least 16 codes, and the default step otherwise.
- The PI filter needs proportional gains below one step (the KP = 1
  correction applied in one cycle of every 2 or 4) and a first-order
  sigma-delta on the integral's fraction, so that the loop bandwidth can be
  set near 1 MHz. The model chooses the gains and reports the bandwidth.
