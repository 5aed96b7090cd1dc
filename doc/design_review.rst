Design review
=============

The plan was broken by working concrete cases through it before any design
work. Each finding below names its failing case, the specification row that
it breaks, the fix taken into the plan and the test or run that covers it.
Findings DR1 to DR8 come from the first reading. Cases C1 to C4 come from a
second reading and were each shown on a cycle model of the plan's own
equations (``model/plan_cases.py``, checked by ``tests/test_plan_cases.py``).
A part that is not built yet has its test named and listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 32-cycle count resolves 80 MHz, so a target 24 MHz past a threshold
       takes the wrong branch from most start phases, and successive
       approximation keeps the error (12% to 60% of cold starts fail).
     - lock_time
     - Counts are used as numbers: 256 and 512 cycles give the frequency and
       the PVT step, 1,024 cycles check the neighbour (1,792 cycles).
     - Not built yet. The model's cold start from 64 start phases at each
       corner, and a logic-bench case with an unlucky start phase.
   * - DR2
     - The search ends up to a PVT step plus a count error off, so the
       acquisition gear settles at code 56 to 61, and an 8 MHz drift rails
       both banks early in the temperature ramp.
     - ramp_slips, ramp_phase
     - The acquisition code is held at 32 during the search, and a gear that
       settles outside codes 20 to 44 moves the PVT code one step to the
       centre. The acquisition half range must hold the drift over 165 °C.
     - Not built yet. The model's ramp from a cold start at each end and
       each corner. The dco bench prints the drift (``dco.drift_mhz``).
   * - DR3
     - With R wrong by 20%, gear 2 lets the phase run 37 ps after a
       re-centring, lock is lost, and the third loss restarts the search.
     - ramp_slips, ramp_phase
     - Re-centring runs 256 cycles in gear 1 with the sign-change test held,
       R is kept per direction, and a loss relocks from the current codes.
     - Not built yet. The model's ramp with R preset ±40% wrong, and a
       logic-bench case of re-centring both ways.
   * - DR4
     - Ratio calibration in gear 2 steps the acquisition code without moving
       I, costing about 290 µs and a 1.2 ns phase peak.
     - lock_time
     - Calibration runs after ``locked`` in gear 1, moves I by the default R
       in the same cycle, and takes 512 settling and 256 averaging cycles
       each way.
     - Not built yet. The model's cold start continues through calibration
       with ``locked`` held and the peak phase printed.
   * - DR5
     - D0 taken only at the first lock leaves dozens of counts in D after a
       restart, so ``mon_flag`` rises on a locked loop.
     - monitor_false
     - D0 is taken, and the flag cleared, at every rising edge of ``locked``.
     - Not built yet. A logic-bench case of relock after a forced loss.
   * - DR6
     - A 20 kHz step is 8 ppm, trap integration at 50 points a cycle reads
       the tank 1,300 ppm low, and 225 transient frequencies a temperature
       do not fit in CI.
     - dco rows, CI time
     - Bank steps are capacitances at the tank from an operating point and an
       AC analysis, anchored by transients at 200 fixed points a cycle.
     - The dco bench (``benches/dco.py``) and the known-LC-tank test
       (``tests/test_lc_tank.py``). The bench's wall time is printed as
       ``dco.seconds``.
   * - DR7
     - The closed loop on transistors needs 30 to 77 minutes a corner, and
       the RTL's lock flag needs 21 µs from a warm start.
     - lock rows, CI time
     - ``loop.locked`` is judged from the phase error at the BBPD and the
       counts, with a 20 ps start and a 20 ps step, and the two-run form
       takes over where one run would exceed 25 minutes.
     - The loop bench (``benches/loop.py``), which prints
       ``seconds_per_cycle``. It runs in the two-run form, as the README
       explains.
   * - DR8
     - Acquisition gear handed over at a fixed 10 µs freezes the acquisition
       code 2 MHz off, beyond the tracking half range.
     - lock_time
     - The gear ends on a settling test and hands over ``floor`` of its
       integral.
     - Not built yet. The model's cold start at the worst start phase, and a
       logic-bench case where the settling test must wait.
   * - C1
     - Lock is lost at acquisition code 60 with the DCO needing 68. The
       integral clamps, the phase slips at about 237 kHz, the settling test
       never passes, and neither a failed relock nor ``cal_fail`` is ever
       reached. A cold start beyond the bank hangs the same way.
     - lock_time
     - Acquisition gear ends on its settling test or after 16,384 reference
       cycles, longer than the worst in-range pull-in (9,344 cycles). A
       time-out counts as a miss: it steps the PVT code, restarts the search
       after a relock, or sets ``cal_fail`` after the last try.
     - Shown by ``plan_cases.case_acquisition_exit``. Not built yet: a
       logic-bench case where calibration cannot succeed.
   * - C2
     - Locked at I = 18 with 15 kHz steps, the first calibration step needs
       a tracking code near -9. The code rails, the phase slides 470 ps with
       ``locked`` asserted, and R is stored as 19 instead of 27. With
       re-centring active the step is undone at once and R is near zero.
     - ramp_phase, ramp_slips
     - Re-centring is suspended during calibration, which steps up first
       when floor(I) is 32 or more and down first otherwise.
     - Shown by ``plan_cases.case_ratio_calibration``. Not built yet: the
       model's cold start through calibration at I from 8 to 56.
   * - C3
     - Counts of 256 and 512 cycles resolve 10 MHz, so a small first jump
       gives a PVT step of zero (a division by zero) or one wrong by several
       times, depending on the start phase.
     - lock_time
     - The measured PVT step is used only when the first jump is at least
       16 codes, and the default step otherwise.
     - Shown by ``plan_cases.case_band_search``. Not built yet: a logic-bench
       sweep of DCO offset and start phase.
   * - C4
     - With tracking steps of 15 to 30 kHz and KP of one step, the loop
       bandwidth is 4 to 7.5 MHz on the cycle model (1.9 to 3.7 MHz by the
       linearised formula), far above the specified 1 MHz, and no row
       measures it.
     - none of the rows; the specification's loop bandwidth
     - Proportional gains below one step (the KP = 1 correction in one cycle
       of every 2 or 4), with the integral's fraction dithered onto the
       tracking bank by a first-order sigma-delta. Gating the proportional
       step alone stays near 2 MHz.
     - Shown by ``plan_cases.case_bandwidth``. Still open: the PI filter has only
       whole-step KP, and the model that chooses the gains and reports the
       bandwidth is not built yet.
