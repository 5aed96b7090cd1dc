PUCON fabric clock
==================

PUCON is a clock multiplier for the switch fabric of a network ASIC on
SKY130. It takes an 80 MHz reference and gives a 1.28 GHz clock from a
bang-bang digital PLL. A varactorless LC DCO runs at 2.56 GHz and tunes only
through switched MIM capacitor banks. A TSPC divide-by-2 gives the output,
and a TSPC divide-by-16 returns 80 MHz to a TSPC flip-flop that serves as
the phase detector. The controller ``pucon_ctrl`` runs on the reference. It
searches the bands at start-up, closes the loop through a PI filter whose
fraction a sigma-delta dithers onto the fine bank, re-centres the fine bank
as temperature drifts, calibrates the ratio of its two banks, detects lock
and monitors the output frequency. The IP is delivered as an analog part in
SPICE with one drawn cell, and a logic part in SystemVerilog that the SoC
synthesises with its own standard cells.

::

    ref_in ─► ref_buffer ─► ref_clk ─────────────┬───────────► clk_ref of pucon_ctrl
                                                 │
                 ┌────────────── bbpd ◄──────────┘
                 │  (d = fb_clk, ck = ref_clk)
                 ▼ early
    ┌───────────────────────────┐  pvt[7:0] acq[63:0] trk[63:0]  ┌────────────────────────────┐
    │ pucon_ctrl                │ ─────────────────────────────► │ DCO 2.56 GHz               │
    │ sequencer, band search,   │  ibias[1:0] dco_en             │ coil (pi model, Q 10)      │
    │ PI filter, re-centring,   │                                │ dco_core (drawn)           │
    │ lock detect, monitor, APB │ ◄── fb_clk ──┐                 │ dco_pvt_bank, dco_acq_bank │
    └───────────────────────────┘              │                 │ dco_bias (res_high_po)     │
                                               │                 └─────────────┬──────────────┘
                                     div16 ◄───┴── div2 ◄── tank_buffer ◄──────┘ outp/outn
                                     80 MHz       1.28 GHz ─► out_buffer ─► clk_out

The DCO has three banks. The PVT bank (4 binary and 4 thermometric cells,
codes 0 to 79) takes out process and passive corners. The acquisition bank
(64 thermometric cells) pulls the frequency in and carries temperature. The
tracking bank (64 cells behind a capacitive divider) makes steps of tens of
kilohertz for the loop. A higher code always adds capacitance and lowers the
frequency.

Pins
----

The analog part is the subcircuit ``pucon_analog`` and the logic part is
``pucon_ctrl``. The SoC joins them at the internal pins in the second table.

.. list-table:: Pins at the SoC
   :header-rows: 1
   :widths: 20 10 70

   * - Pin
     - Direction
     - Function
   * - ``vdda``, ``vss``
     - supply
     - analog supply, 1.8 V, and ground
   * - ``ref_in``
     - in
     - reference clock, 80 MHz, CMOS levels
   * - ``clk_out``
     - out
     - 1.28 GHz fabric clock, rated into 250 fF
   * - ``rst_n``
     - in
     - logic reset, asserted asynchronously and released through two flops
       on the reference clock; released only once ``vdda`` has settled
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[5:0]``, ``pwdata[31:0]``
     - in
     - APB3 requester signals, on the reference clock
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB3 completer signals, no wait states
   * - ``locked``
     - out
     - the lock detector's output
   * - ``cal_fail``
     - out
     - the band search found no usable PVT code
   * - ``mon_flag``
     - out
     - the monitor saw the feedback slip by half a period, or a loss of
       reference, since lock

.. list-table:: Pins between the two parts
   :header-rows: 1
   :widths: 30 30 40

   * - ``pucon_analog``
     - ``pucon_ctrl``
     - Function
   * - ``ref_clk``
     - ``clk_ref``
     - buffered reference, the logic's clock
   * - ``fb_clk``
     - ``fb_clk``
     - divided feedback, 80 MHz in lock
   * - ``early``
     - ``early``
     - phase detector decision, high when the feedback was early, leaving
       the detector's latch after the falling edge of ``ref_clk``
   * - ``pvt0`` to ``pvt7``
     - ``pvt[7:0]``
     - PVT bank cells
   * - ``acq0`` to ``acq63``
     - ``acq[63:0]``
     - acquisition bank cells, thermometric
   * - ``trk0`` to ``trk63``
     - ``trk[63:0]``
     - tracking bank cells, thermometric
   * - ``ibias0``, ``ibias1``
     - ``ibias[1:0]``
     - DCO bias trim, from ``CTRL.IBIAS``. Write only while ENABLE is 0.
   * - ``en``
     - ``dco_en``
     - bias and DCO enable

The detector's last stage is a latch open while the reference is low, so
``early`` changes 0.10 to 0.22 ns after the falling edge of ``ref_clk`` at
the three corners, and ``pucon_ctrl`` takes it at the next rising edge. The
SDC launches ``early`` from the falling edge of ``clk_ref`` at the clock's
root with 0.05 to 0.4 ns, so the wire from the analog part to the logic and
the SoC's clock tree are timed as the silicon launches the decision. The
tracking gears act on it through one more flop, two reference cycles after
the sample.

The logic part gates the clocks of its register groups through one module,
``pucon_clock_gate``. Synthesised with ``PUCON_CLOCK_GATE_CELL`` defined, as
the logic's flow does, it is the kit's integrated clock gate
``sky130_fd_sc_hd__dlclkp_1``. Without the define it is a latch open while
the clock is low and an AND gate, the same function for simulation, which a
SoC flow maps to its own gate cell.

Registers
---------

The registers are 32-bit words on APB3 at the byte addresses below. The
field map, reset values and the behaviour behind each field are given in the
register map of the controller logic document.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 66

   * - Address
     - Register
     - Access
     - Contents
   * - 0x00
     - CTRL
     - RW
     - enable, start mode (cold, warm, manual), calibration and re-centring
       enables, bias trim (write only while ENABLE is 0), restart
   * - 0x04
     - GAINS
     - RW
     - KP and KI of tracking gears 1 and 2, length of gear 1
   * - 0x08
     - PRESET
     - RW
     - PVT, acquisition and tracking codes of a warm start or manual mode
   * - 0x0C
     - RECENTRE
     - RW
     - ratio of an acquisition step to tracking steps, up and down, set by
       ratio calibration
   * - 0x10
     - LOCKCFG
     - RW
     - sign changes and windows of the lock test, length of the one-sided
       loss test, rail margin
   * - 0x14
     - SEARCH
     - RW
     - default PVT step of the band search
   * - 0x18
     - STATUS
     - RO
     - sequencer state, ``locked``, ``cal_fail``, ``mon_flag``, calibration
       done, loss of reference, relock, retries and loss count
   * - 0x1C
     - CODES
     - RO
     - the three bank codes
   * - 0x20
     - FREQ_ERR
     - RO
     - feedback edges over 2^14 reference cycles less 2^14, 61 ppm a count
   * - 0x24
     - MONITOR
     - RO
     - slip count since the last rising edge of ``locked``
   * - 0x28
     - INTEGRAL
     - RO
     - tracking and acquisition integrals

Operation
---------

After ``rst_n`` is released the controller waits 2 µs for the bias and then,
by default, makes a cold start. Release ``rst_n`` only once ``vdda`` has
settled within its operating range. The bias's gate filter follows a later
change of ``vdda`` with a time constant of about 32 µs, which the 2 µs wait
does not cover. It counts the feedback against the reference to choose the
PVT code, pulls the frequency in on the acquisition bank, hands over to
tracking gear 1 and then to gear 2, the gear that ships, and asserts
``locked`` after four good windows of 64 reference cycles. It then
calibrates the ratio of the two banks once, in gear 1, with ``locked`` held.
In lock the tracking integral stays near code 32, and when it leaves a
window around it the acquisition code moves one step and the integral moves
back by the calibrated ratio, so temperature is followed without a slip. A
warm start loads preset codes and enters tracking directly, and manual mode
holds the preset codes with the loop open.

In the model's 192 cold starts and six ramps at each corner (whole
sign-off of e65e9ab), ``locked`` stayed up once asserted through ratio
calibration, re-centring and the specified temperature drift. It falls on
640 decisions of the detector in a row with one sign (a detector stuck high
or low, within 8.0 µs), a tracking code at a rail outside calibration, or a
monitor flag. A locked loop can also make such a run on noise alone: held in
lock in the model, the longest runs were 634 decisions at ff, 368 at tt and
45 at ss, and the estimated mean time between such falls at ff is far under
the 10 years that the specification asks (row ``false_loss``, not met). The
monitor counts the feedback against the reference on the
reference's falling edge, half a period from the lock point, and flags a
slip of one count, so a frequency error that the loop can't follow lowers
``locked`` within 10 µs down to 0.1% (6.3 µs at 0.1% and 1.3 µs at 0.5% in
the logic bench of the whole sign-off of e65e9ab, RTL against the model's
typical plant). A loss returns to the acquisition gear from the current
codes, and a second loss without a lock between restarts the band search. At power-up without a reference the reset
is never released, because it is released on the reference clock, so the
DCO stays off and ``locked`` stays low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply ``vdda``
     - 1.71 to 1.89 V
   * - Temperature
     - −40 to 125 °C
   * - Reference
     - 80 MHz, phase noise no worse than −135 dBc/Hz at 10 kHz and a
       −155 dBc/Hz floor
   * - Load on ``clk_out``
     - 250 fF
   * - Logic
     - ``sky130_fd_sc_hd``, timed at ``ss_100C_1v60`` and ``ff_n40C_1v95``

Electrical characteristics
--------------------------

Every figure below comes from one whole sign-off, ``.ci/run`` on a clean
clone of commit e65e9ab with an empty HOME, held to two cores, which also drew the plots. The Source column says whether a figure comes
from benches that simulate the extracted ``dco_core`` (extracted), from
schematics only (schematic), from the phase-domain model (model), from RTL
simulation against the model's plant (RTL) or from the routed logic
(routed). The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high
resistors and capacitors) and ff (1.89 V, −40 °C, low resistors and
capacitors), and the DCO rows hold at −40 and 125 °C of each corner.

.. list-table:: Analog part and loop
   :header-rows: 1
   :widths: 30 12 12 13 13 13 7

   * - Characteristic (bench)
     - Limit
     - Source
     - tt
     - ss
     - ff
     - Unit
   * - DCO lowest frequency, −40 / 125 °C (``dco``)
     - ≤ 2.50
     - extracted
     - 2.301 / 2.281
     - 2.180 / 2.152
     - 2.410 / 2.403
     - GHz
   * - DCO highest frequency, −40 / 125 °C (``dco``)
     - ≥ 2.62
     - extracted
     - 2.938 / 2.909
     - 2.869 / 2.828
     - 3.002 / 2.990
     - GHz
   * - DCO frequency at the middle codes, −40 / 125 °C (``dco``)
     -
     - extracted
     - 2.562 / 2.541
     - 2.463 / 2.429
     - 2.656 / 2.648
     - GHz
   * - Acquisition overlap across a PVT step, −40 / 125 °C (``dco``)
     - ≥ 1
     - extracted
     - 60 / 59
     - 60 / 60
     - 59 / 59
     - codes
   * - Largest tracking step, −40 / 125 °C (``dco``)
     - 10 to 100
     - extracted
     - 66.8 / 60.6
     - 72.3 / 65.2
     - 63.5 / 59.6
     - kHz
   * - Tracking span, −40 / 125 °C (``dco``)
     - ≥ 2
     - extracted
     - 2.42 / 2.24
     - 2.41 / 2.27
     - 2.47 / 2.34
     - acquisition steps
   * - Acquisition half range over the drift from −40 to 125 °C (``dco``)
     - ≥ 1.25
     - extracted
     - 2.18
     - 1.50
     - 5.10
     -
   * - Loop locks on transistors (``loop``)
     - 1
     - extracted
     - 1
     - 1
     - 1
     -
   * - Model against the settling run (``loop``)
     - ≤ 20
     - extracted, model
     - 1.72
     - 2.04
     - 3.43
     - %
   * - Analog power in lock, ``clk_out`` into 250 fF (``loop``)
     - ≤ 45 at tt
     - extracted
     - 8.01
     - 6.06
     - 10.52
     - mW
   * - Output duty cycle, 16 mismatch samples (``duty``)
     - 45 to 55
     - schematic
     - 48.89 to 50.34
     - 49.62 to 51.81
     - 48.68 to 49.70
     - %
   * - Integrated jitter, 10 kHz to 40 MHz, estimate, the larger of the two
       below (``model``)
     - ≤ 2.0 (stretch 1.5)
     - model
     - 0.340
     - 0.259
     - 0.563
     - ps rms
   * - Integrated jitter of the loop linearised about its bang-bang gain,
       estimate (``model``)
     -
     - model
     - 0.333
     - 0.259
     - 0.495
     - ps rms
   * - Integrated jitter of the noisy time-domain loop with the output's own
       edges, estimate (``model``)
     -
     - model
     - 0.340
     - 0.259
     - 0.563
     - ps rms
   * - Reference spur, estimate (``model``)
     - ≤ −40
     - model
     - −147.2
     - −148.1
     - −145.5
     - dBc
   * - Loop bandwidth in gear 2, estimate (``model``)
     - 0.5 to 2.0
     - model
     - 1.54
     - 1.35
     - 0.93
     - MHz
   * - Jitter peaking in gear 2, estimate (``model``)
     -
     - model
     - 1.99
     - 2.06
     - 1.94
     - dB
   * - Cold-start lock time, band search included, 192 lanes at the corner's
       temperature and at −40 and 125 °C (``model``)
     - ≤ 100
     - model
     - 51.3
     - 47.3
     - 60.1
     - µs
   * - Cold-start lanes in which ``locked`` falls once asserted, through
       calibration and 2,048 cycles after (``model``)
     - 0
     - model
     - 0
     - 0
     - 0
     - lanes
   * - Cycle slips through the temperature ramp (``model``)
     - 0
     - model
     - 0
     - 0
     - 0
     -
   * - Peak phase error through the ramp (``model``)
     - ≤ 100
     - model
     - 8.5
     - 27.1
     - 14.0
     - ps
   * - Falls of ``locked`` over the six ramps (``model``)
     - 0
     - model
     - 0
     - 0
     - 0
     -
   * - Longest run of equal decisions while locked, ramps and cold starts
       (``model``)
     -
     - model
     - 201
     - 220
     - 333
     - decisions
   * - Mean time between falls of ``locked`` on a held lock, 95% lower
       bound, estimate (``model``, not met)
     - ≥ 10
     - model
     - 4.9e-7
     - 9.7e-9
     - 8.0e-8
     - years
   * - Longest run of equal decisions in 5.0 s of held lock at the corner's
       temperature and both ends (``model``)
     -
     - model
     - 368
     - 45
     - 634
     - decisions

.. list-table:: Logic part
   :header-rows: 1
   :widths: 50 15 15 20

   * - Characteristic (bench)
     - Limit
     - Source
     - Value
   * - Failed checks of the logic bench (``logic``)
     - 0
     - RTL
     - 0
   * - Time from a 0.5% frequency error to ``mon_flag`` (``logic``)
     - ≤ 10 µs
     - RTL
     - 1.28 µs
   * - Time from a stuck detector to the fall of ``locked``, 9 lanes in gear 2,
       in calibration and before a re-centring (``logic``)
     -
     - RTL
     - 8.04 µs
   * - Time from a sudden frequency error of 0.1, 0.2 and 0.3% to the fall of
       ``locked`` (``logic``)
     -
     - RTL
     - 6.30, 3.16 and 2.13 µs
   * - ``mon_flag`` rises on a locked loop (``logic``)
     - 0
     - RTL
     - 0
   * - Outputs unknown after reset, Icarus (``logic``)
     - 0
     - RTL
     - 0
   * - Worst setup slack, ``ss_100C_1v60``, 5% derate (``flow``)
     - ≥ 0
     - routed
     - 0.786 ns
   * - Worst hold slack, ``ss_100C_1v60``, 5% derate (``flow``)
     - ≥ 0
     - routed
     - 0.276 ns
   * - Worst setup slack, ``ff_n40C_1v95``, 5% derate (``flow``)
     - ≥ 0
     - routed
     - 4.467 ns
   * - Worst hold slack, ``ff_n40C_1v95``, 5% derate (``flow``)
     - ≥ 0
     - routed
     - 0.090 ns
   * - Router and antenna violations (``flow``)
     - 0
     - routed
     - 0
   * - Logic power in lock, ``tt_025C_1v80``, simulated activity (``flow``)
     - ≤ 5 mW
     - routed
     - 3.32 mW
   * - Logic power under OpenSTA's default activity (``flow``, no row)
     -
     - routed
     - 6.55 mW
   * - Logic cell area without fill and tap cells (``flow``)
     -
     - routed
     - 82,691 µm²
   * - Logic die area, and its instances with fill and taps (``flow``)
     -
     - routed
     - 176,845 µm², 14,519 instances

The analog power and the logic power add to 11.32 mW at the
typical corner, against the 50 mW of the specification. The jitter, spur,
bandwidth and peaking are estimates of the model from simulated
sensitivities and device noise. The jitter row takes the larger of the
linearised loop and the noisy time-domain loop with the output's own edges,
which at ff is the time-domain figure, 14% above the linearised one. At tt
the largest shares of the linearised jitter are the DCO tail (0.26 ps), the
limit cycle (0.10 ps), the sigma-delta (0.10 ps), the reference (0.10 ps)
and the bias mirror's noise near dc through its gate filter (0.07 ps). The
model's estimate of the free-running DCO's phase noise is −46.4, −81.0 and
−110.5 dBc/Hz at 10 kHz, 100 kHz and 1 MHz from the carrier at ff, −49.8,
−84.3 and −113.1 at tt, and −68.2, −98.6 and −119.3 at ss. At ff the bias
group alone gives −47.2, −85.9 and −125.9, and the tail −54.3, −82.7 and
−110.8.

Plots
-----

Each plot is drawn by a committed script from the run folders of the
sign-off run named in its caption.

.. figure:: dco_tuning.png
   :width: 100%

   DCO tuning at the typical corner, 1.8 V, at −40 and 125 °C: frequency
   over the PVT codes, over the acquisition codes and over the tracking
   codes, each with the other banks at fixed codes, and with every bank off
   and on. ``dco_core`` extracted, the other blocks their schematics. Drawn
   by ``doc/tuning_plot.py`` from the ``dco`` runs of the whole sign-off of e65e9ab.

.. figure:: lock_transient.png
   :width: 100%

   Loop bench at the typical corner. Left: the settling run (transistor
   reference buffer and detector, behavioural oscillator and dividers, the
   RTL through d_cosim), started 20 ps late in tracking gear 1, in gear 2
   from its window test, and stepped by 20 ps at cycle 473, with the model's
   noiseless run of the same sequence.
   Right: the whole transistor deck in tracking gear 1 over ten reference
   cycles, started 20 ps late, its skew at the detector's pins and the DCO's
   offset. Drawn by ``doc/plots.py`` from the ``loop`` run of the whole sign-off of e65e9ab.

.. figure:: phase_noise.png
   :width: 100%

   Output phase noise at 1.28 GHz by source at the typical corner, an
   estimate of the model from simulated sensitivities and device noise.
   Drawn by ``doc/phase_noise_plot.py`` from the model parameters that the
   ``model`` bench of the whole sign-off of e65e9ab wrote.

.. figure:: dco_core_layout.png
   :width: 70%

   The drawn ``dco_core``, 184.1 × 180.0 µm, drawn by ``doc/layout_plot.py``
   from ``build/dco_core.gds`` (``make layout``).

Integration views
-----------------

``make views`` writes into ``build/views`` what the SoC needs to place the
IP. Each view is checked before it is written, as the integration views
document describes.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``pucon_ctrl.sdc``
     - timing constraints of the logic, the same file that the logic's flow
       uses
   * - ``pucon_analog.spice``
     - every subcircuit of the analog part in one include file, ``dco_core``
       as its schematic
   * - ``pucon_ctrl.sv``
     - the controller's SystemVerilog in one file
   * - ``dco_core.lef``
     - abstract of the drawn core, written by Magic from its GDS

Estimates and what is not verified
----------------------------------

The figures of the electrical characteristics and the plots come from
simulation, and the following is not verified:

- Integrated jitter, reference spur, loop bandwidth and peaking, and the
  phase noise plot are estimates of the phase-domain model from simulated
  sensitivities and device noise: the DCO's impulse sensitivity and its
  devices' noise from kicked transients and noise analyses of the extracted
  core, and the buffers', dividers' and detector's delay sensitivities. They
  are not simulated random jitter, because ngspice has no periodic noise
  analysis and its devices are silent in transient, and they are not
  measurements.
- The spur figure counts the pattern of code updates alone. The model holds
  no supply or substrate coupling.
- Only ``dco_core`` is drawn and extracted, with capacitance only. The PVT
  and acquisition banks, the bias, the buffers, dividers and detector are
  schematics with estimated wire loads, and the coil is a pi model with a Q
  of 10, not an electromagnetic simulation of a drawn coil.
- Cold start, band search, calibration, re-centring through a temperature
  ramp and the lock detector run in the model and in RTL simulation against
  the model's plant. On transistors the closed loop runs ten reference
  cycles from lock; the settling run holds the transistor buffer and
  detector with a behavioural oscillator and dividers.
- The DCO follows its supply, mostly through the bias: at the typical
  corner about −97 MHz/V at −40 °C and −59 MHz/V at 125 °C (the dco bench at
  1.71, 1.80 and 1.89 V, run outside the sign-off on the bias before its
  diode was stacked and its gate filter enlarged, and not run again since). The model holds no supply
  path, so a supply step while locked is not covered by any row of this
  sheet.
- The one-sided loss test's margin over the runs of a locked loop (1.92 at
  ff in the cold starts and ramps) comes from the model's noise estimates, 192 cold starts and six ramps
  a corner. A supply step is not in those runs, and the runs that it makes
  are not known (see the bullet on the supply).
- The logic is timed after routing at two library corners with a 5% derate,
  and its power is OpenSTA's estimate at the typical library corner from the
  simulated activity of the routed netlist in lock, with a vectorless figure
  beside it. No gate-level simulation with back-annotated delays was run.
- The 640 MHz output and loss of reference are not built.
