Design review
=============

The plan was broken by working concrete cases through it before any design
work. Each finding below names its failing case, the specification row that
it breaks, the fix taken into the plan and the test or run that covers it.
Findings DR1 to DR8 come from the first reading. Cases C1 to C4 come from a
second reading and were each shown on a cycle model of the plan's own
equations (``model/plan_cases.py``, checked by ``tests/test_plan_cases.py``).
Findings R1 to R9 come from the review of the first transistor loop and of
the plan changed after it. A part that is not built yet has its test named
and listed in ``signoff/pending``.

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
     - The model's cold start over 64 lanes of start phase and DCO offset
       across a PVT step at each corner (``model.lock_us``), and the logic
       bench's ``cold_start`` case, whose 64 lanes include an unlucky start
       phase.
   * - DR2
     - The search ends up to a PVT step plus a count error off, so the
       acquisition gear settles at code 56 to 61, and an 8 MHz drift rails
       both banks early in the temperature ramp.
     - ramp_slips, ramp_phase
     - The acquisition code is held at 32 during the search, and a gear that
       settles outside codes 20 to 44 moves the PVT code one step to the
       centre. The acquisition half range must hold the drift over 165 °C.
     - The model's ramp from a cold start at each end at each corner
       (``model.ramp_slips``, ``model.ramp_phase_ps``). The dco bench prints
       the drift (``dco.drift_mhz``) and ``dco.drift_cover``.
   * - DR3
     - With R wrong by 20%, gear 2 lets the phase run 37 ps after a
       re-centring, lock is lost, and the third loss restarts the search.
     - ramp_slips, ramp_phase
     - Re-centring runs 256 cycles in gear 1 with the sign-change test held,
       R is kept per direction, and a loss relocks from the current codes.
     - The logic bench's ``recentre`` case (both ways at the largest R, R
       preset 40% wrong), and the model's ramp with R calibrated and preset
       10% wrong each way.
   * - DR4
     - Ratio calibration in gear 2 steps the acquisition code without moving
       I, costing about 290 µs and a 1.2 ns phase peak.
     - lock_time
     - Calibration runs after ``locked`` in gear 1, moves I by the default R
       in the same cycle, and takes 512 settling and 256 averaging cycles
       each way.
     - The model's cold start runs on through calibration with ``locked``
       held, and prints ``model.calibration_peak_ps``. The logic bench's
       ``ratio_calibration`` case.
   * - DR5
     - D0 taken only at the first lock leaves dozens of counts in D after a
       restart, so ``mon_flag`` rises on a locked loop.
     - monitor_false
     - D0 is taken, and the flag cleared, at every rising edge of ``locked``.
     - The logic bench's ``relock`` case, and ``logic.monitor_false_flags``
       over every case and the whole temperature ramp.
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
     - The loop bench (``benches/pll.py loop``), which prints
       ``seconds_per_cycle``. It runs in the two-run form, as the README
       explains.
   * - DR8
     - Acquisition gear handed over at a fixed 10 µs freezes the acquisition
       code 2 MHz off, beyond the tracking half range.
     - lock_time
     - The gear ends on a settling test and hands over ``floor`` of its
       integral.
     - The model's cold start over 64 lanes, and the logic bench's
       ``acquisition_wait`` case.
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
     - Shown by ``plan_cases.case_acquisition_exit``. The logic bench's
       ``calibration_fail`` case, with the DCO out of reach, must raise
       ``cal_fail``.
   * - C2
     - Locked at I = 18 with 15 kHz steps, the first calibration step needs
       a tracking code near -9. The code rails, the phase slides 470 ps with
       ``locked`` asserted, and R is stored as 19 instead of 27. With
       re-centring active the step is undone at once and R is near zero.
     - ramp_phase, ramp_slips
     - Re-centring is suspended during calibration, which steps up first
       when floor(I) is 32 or more and down first otherwise.
     - Shown by ``plan_cases.case_ratio_calibration``. The logic bench's
       ``ratio_calibration`` case from floor(I) of 8.5 to 55.5, with
       ``locked`` held. At 56 the dither reaches code 57, outside the lock
       detector's margin, so the case stops half a code short of it.
   * - C3
     - Counts of 256 and 512 cycles resolve 10 MHz, so a small first jump
       gives a PVT step of zero (a division by zero) or one wrong by several
       times, depending on the start phase.
     - lock_time
     - The measured PVT step is used only when the first jump is at least
       16 codes, and the default step otherwise.
     - Shown by ``plan_cases.case_band_search``. The logic bench's
       ``cold_start`` case sweeps DCO offset and start phase.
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
     - Shown by ``plan_cases.case_bandwidth``. Gear 2 now has sub-step KP
       with the sigma-delta (R2), and ``model.bandwidth_mhz`` holds it.
   * - R1
     - The settled centre moved −38 to −42 MHz over 165 °C against an
       acquisition range of 25 MHz, so a ramp from either end rails the bank.
     - ramp_slips, ramp_phase
     - Acquisition steps near 1.9 MHz (about 110 MHz of range), tracking
       steps of 60 to 83 kHz through a re-sized divider, and the locked row
       ``dco_drift_cover``.
     - ``dco.drift_cover`` in the dco bench at every corner and both
       temperatures, the crossings in the corners document, and the model's
       ramp from each end.
   * - R2
     - Whole-step KP put the loop at 4 to 7.5 MHz (case C4).
     - bandwidth
     - The filter keeps the fraction of I + KP·e, and a first-order
       sigma-delta turns it into the tracking code. KP runs from 2^-4 to 2^2.
     - ``model.bandwidth_mhz`` (locked row ``bandwidth``), and the logic
       bench's ``mean_code`` case over 1,024 cycles.
   * - R3
     - With a span of two acquisition steps the fixed window 16..48 makes
       re-centring chatter.
     - ramp_phase, monitor_false
     - The window is 32 ± W with 2W ≥ R + 8.
     - The logic bench's ``recentre`` case (no step back within the hold),
       and the model's ramp.
   * - R4
     - A ratio R wrong by 40% lets one re-centring build about 60 ps.
     - ramp_phase
     - Ratio calibration holds R within 10%.
     - The logic bench's ``ratio_calibration`` case, and the model's ramp
       with R preset 10% wrong each way.
   * - R5
     - On a clean clone ``make check`` stopped at "No module named pytest".
     - set-up
     - ``make check`` and ``make loop`` install the packages of
       ``requirements.txt`` first.
     - Both commands on a clean clone with a Python that lacks the packages.
   * - R6
     - Gear 1 had a fixed length and could not absorb the hand-over residual.
     - lock_time
     - The hand-over rounds the acquisition integral and presets the
       tracking integral with the fraction times R. Gear 1 ends on the window
       test or after 2,048 cycles.
     - The model's cold start over 64 lanes, and the logic bench's
       ``cold_start`` case.
   * - R7
     - Calibration near code 32 drove the tracking code to a rail and
       dropped ``locked``.
     - lock_time, ramp_phase
     - Calibration holds the rail test as well as the sign-change test.
     - The logic bench's ``ratio_calibration`` case with ``locked`` held,
       and ``model.calibration_peak_ps`` with the count of drops.
   * - R8
     - KI 2^-6 with KP 2^-3 doubles the bandwidth and peaks by 5 dB.
     - bandwidth
     - Gear 2 uses KI 2^-8, chosen by the model with the integral path.
     - ``model.bandwidth_mhz`` and ``model.peaking_db``, and the gain table
       of ``python3 -m model.run --choose``. Once the bias noise near dc was
       counted, KP 2^-3 peaked 3.16 dB at ff on the model's linearised loop
       (parameter files of the whole sign-off of c7c300a, schematic) and no
       power-of-two pair passed every corner; KP gained a quarter bit, and
       gear 2 ships KP 1.25 · 2^-3 with KI 2^-8. The chooser keeps that pair
       on the parameter files of the whole sign-off of e2d7338 with
       ``dco_core`` extracted (2.31 dB at ff, model).
   * - R9
     - The settling run never reached gear 2.
     - lock_tt, lock_corners, model_agreement
     - The settling run warm-starts in gear 2 and is judged there, while the
       ten transistor cycles stay in gear 1. Gear 2 needs 450 to 700 cycles
       to settle a 20 ps start in a noiseless run, so the run holds 1,024
       cycles on each side of the step.
     - ``loop.locked`` and ``loop.model_error_pct`` from the loop bench.

Review of the drawn core
------------------------

Findings R10 to R21 come from a reading of the project after the core was
drawn, a rerun of its CI on a slower machine, runs of the DCO and the model
at supplies, temperatures and lanes that CI does not hold, and a review of the
plan for the second output and the loss of reference. R12 is mended, and
R13 in part: the logic bench and the CI run are cut, though the logic bench
does not yet fit a third of its allowance in the whole sign-off. The others
belong to work that is not built yet. Where a locked row holds such a finding, that row stands in
``signoff/pending`` until the work is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - At tt the middle codes move by −97 MHz/V at −40 °C and −59 MHz/V at
       125 °C, through the bias current (vdd − V_GS)/R behind its gate
       filter. Gear 2 slews about 234 Hz a cycle, so a 20 mV supply step
       runs the phase past the detector's range and slips.
     - no row held it
     - The model takes the supply's path from the DCO's runs at its corner,
       and the bias and controller are changed to meet the new row
       ``supply_step``. Not built yet.
     - ``model.supply_step_ps`` at every corner (pending).
   * - R11
     - The model is held to transistors only over ten cycles of gear 1.
     - model_agreement
     - A transistor run of the gear-2 recovery once the decks start the DCO
       settled (R21). Not built yet.
     - That run, outside CI (pending with R21).
   * - R12
     - ``model/`` imported NumPy only, and wrote by hand a Welch spectrum,
       the closed-loop transfers, the pole test and the integration over log
       frequency.
     - the specification's model
     - SciPy's pieces stand in for each of them.
     - The model's known-answer tests, and every model figure of the whole
       sign-off against the run before the change (README).
   * - R13
     - The whole CI run took 96 minutes on a slower, busier machine, and
       under the planted ``logic_kp_sign`` fault the logic bench passed its
       30-minute allowance, so the fault was not caught.
     - CI
     - The logic bench is cut, checking no less: 751 s (42% of its
       allowance) and 596 s under the fault in the whole sign-off of
       bc39cf7, and with three more cases 522 s (29%) and 362 s (20%) in
       that of e3cc7fe, where every bench shares the cores. On a machine
       twice as slow that is still more than a third. The CI run is cut
       from 77 to 55.6 minutes on this machine
       (``doc/failures/signoff-wall-time.rst``). The settling run follows
       the shipping sequence in at most 1,280 cycles (R19), and each
       settling deck saves only the vectors that the bench reads.
     - The logic bench prints its wall time and each case's, the README the
       CI wall time.
   * - R14
     - ``drift_cover`` stands at 1.27 at the slow-transistor, low-passive
       crossing, and the core's step at 143 aF against 150 at ss.
     - dco_drift_cover, core_fine_step
     - The banks are drawn and sized again on their extraction with 1% of
       range margin and ``drift_cover`` of at least 1.35. Not built yet.
     - The crossings table rerun with the banks drawn (pending under the
       banks' configurations).
   * - R15
     - ``div4``'s start phase is free, so half its starts put the 640 MHz
       edges on ``clk_out``'s falling edges.
     - skew_640
     - The enable is retimed on ``div2``'s output and only blocks the ring's
       next rising step. Not built yet.
     - ``duty.skew_640_ps`` with four start phases under mismatch (pending).
   * - R16
     - A β-multiplier bias makes the tail current rise with temperature, and
       ``drift_cover`` would fall to about 0.5.
     - dco_drift_cover, ramp rows
     - A supply-independent bias keeps the tail current's fall over
       temperature. Not built yet.
     - ``dco_drift_cover`` at every corner and crossing with the new bias.
   * - R17
     - A loss of reference before ``locked`` is not seen as a loss, and
       relock takes about 230 µs.
     - ref_return_relock
     - Every state from the acquisition gear on returns to it from the held
       codes, and a loss in the band search restarts it. Not built yet.
     - ``logic.ref_return_relock_us`` (pending).
   * - R18
     - Stopping ``div4`` with a reset leaves a runt pulse.
     - the enable's promise
     - The enable only blocks the ring's next rising step. Not built yet.
     - The duty bench's starts and stops (pending with ``duty_640``).
   * - R19
     - A settling run of 1,024 cycles is shorter than the sequence's own
       worst case.
     - lock_tt, lock_corners
     - The settling run warm-starts in gear 1 and goes on to gear 2 on the
       window test. The step's cycle and the run's length come from the
       model's noiseless run of the same sequence at the corner, with a
       margin of a quarter and at least 64 cycles each, and the step waits
       until gear 2 has also taken up gear 1's residue (within ±2 ps over a
       window). Gear 2 now starts from the mean of I over gear 1's last
       eight cycles, which cut that residue from up to 12 ps to about 5 ps
       in the model. The run is at most 1,280 cycles (``settle_cycles``).
     - ``loop.locked`` and ``loop.model_error_pct`` at every corner, and
       ``settle_cycles``, in the whole sign-off.
   * - R20
     - ``locked`` fell about 190 cycles after ratio calibration handed back
       to gear 2, in a few cold starts outside the bench's lanes.
     - no row held it
     - The loss test is a count of 640 equal decisions in a row, longer than
       the runs that the hand-over from gear 1 leaves, and it stays live
       through calibration, so no settling time follows it
       (``doc/failures/ctrl-lock-fall-after-calibration.rst``).
     - ``model.lock_drops`` over 192 cold-start lanes at the corner's
       temperature and at both ends of the range, and the logic bench's
       ``cold_start``, followed through calibration and 2,048 cycles.
   * - R21
     - The transistor loop decks start the DCO with the bias's start-up path
       idle, so its frequency drifts for microseconds.
     - model_agreement
     - The decks start the DCO as the chip does. Not built yet.
     - The loop bench's transistor run, and the DCO's settling time after
       ``en`` rises.

Review of the signed-off specification
--------------------------------------

Findings R22 to R26 come from the review of the whole specification signed
off at commit 7b92668: its ``.ci/run`` on a clean clone, the sign-off's own
model reports, and runs outside CI. Findings R27 to R31 come from a reading
of the plan with those changes, and R32 to R37 from a reading of the
controller's RTL, register map and constraints as built at 7b92668. The rows
marked not built yet belong to later work, each with its row or part in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - At ff ``locked`` fell 7 to 11 times in each of the six ramps with the
       phase error within about ±6 ps, on three windows with fewer than two
       sign changes, and the recoveries made the ramp's 31 ps peaks.
     - no row held it; new row ``ramp_lock_drops``
     - The one-sided test counts equal decisions in a row, 640 by default
       (LOSS_RUN), 2.45 times the longest run that a locked loop made at ff.
       The datasheet's sentence on the ramp is corrected
       (``doc/failures/ctrl-lock-false-loss-on-noise.rst``).
     - ``model.ramp_lock_drops``, the model's longest run and margin at
       every corner, and the logic bench's ``temperature_ramp`` and
       ``stuck_detector``.
   * - R23
     - The jitter rows took the linearised loop, 18% under the noisy
       time-domain loop at ff.
     - understates ``jitter``
     - ``jitter_ps`` is the larger of the linearised figure and the
       time-domain figure with the output buffers' edges added.
     - ``model.jitter_ps``, ``jitter_linear_ps`` and
       ``jitter_time_domain_edges_ps`` at every corner, and the rows
       ``jitter``, ``jitter_stretch`` and ``jitter_goal``.
   * - R24
     - The SDC's crossing constraints find no cell in a plain Yosys
       synthesis of the one-file SystemVerilog.
     - the views
     - One synchroniser module a crossing, found through its hierarchy. Not
       built yet.
     - ``make views`` timing that synthesis under the SDC (later work).
   * - R25
     - CI needs about 244 processor-minutes (350 on this machine), more than
       a 2-core machine gives in 120 minutes.
     - CI
     - The settling run is cut to the shipping sequence, the model bench
       runs the detector's offset sweep once where it ran it twice, and the
       noise estimate runs fewer operating points for the same figures.
       The duty deck steps 2 ps where it stepped 0.5 ps (duties moved by at
       most 0.013%). Each bench prints its processor time
       (``processor_s``), and ``.ci/run`` prints its own beside its wall
       time. A store of simulated sessions shared between benches cut the
       time further, and was taken out again (R38).
     - ``.ci/run`` on clean clones on this machine: 350.2 processor-minutes
       for 7b92668 (timed by ``/usr/bin/time``), 383.3 for 8966803 and
       286.3 for a29aa75 and 277.2 for 7d94104 (39.8 minutes of wall
       time, with the store).
   * - R26
     - The README followed its results with the history of runs against
       earlier commits.
     - the README
     - That history is in the notes of the changes that moved the figures,
       and the README keeps the IP, its results with their run, its commands
       and its layout.
     - Reading the README.
   * - R27
     - A faster gear keyed on runs of equal decisions fires on noise at ff,
       and with gear 1's KI makes the loop hunt.
     - ``jitter`` at ff
     - The faster gear raises KP only. Not built yet.
     - The model's time-domain jitter at ff with the faster gear in, and
       ``supply_step`` (pending).
   * - R28
     - ``locked`` stays high while the reference is stopped.
     - ``ref_loss_detect``
     - ``locked`` at the pin is cleared by the feedback domain's ``ref_lost``.
       Not built yet.
     - The loss lanes of the logic bench (pending).
   * - R29
     - A one-sided test of several hundred cycles misses frequency errors of
       0.1 to 0.3% that beat faster than it, and the monitor's two counts
       took more than 10 µs below 0.3%.
     - a late fall of ``locked``
     - The monitor samples the feedback count on the falling edge, half a
       period from the lock point, and one count is a real slip.
     - The logic bench's ``frequency_loss`` (±0.1, ±0.2 and ±0.3%, each
       required within 10 µs) and ``monitor_detect``.
   * - R30
     - A detector stuck during ratio calibration was caught by no test for
       up to 200 µs.
     - a late fall of ``locked``
     - The one-sided test stays live through both calibration steps, and
       calibration ends on its cycle count.
     - The logic bench's ``stuck_detector``, whose lanes stick in gear 2 and
       early and late in both calibration steps.
   * - R31
     - Moved to the core's row, the capacitor fault would move no model row.
     - the specification's faults
     - The fault stays on ``bandwidth``. Its three model runs simulate every
       block of the faulted tree themselves (R38).
     - The faults check of ``signoff/pucon.toml`` (0.26, 0.56 and 0.08 MHz
       at tt, ss and ff in the whole sign-offs of a29aa75 and 7d94104).
   * - R32
     - ``early`` leaves the detector's latch after the falling edge, but the
       SDC times it from the rising edge.
     - ``setup_slow``
     - ``early`` is constrained from the falling edge at the clock's root,
       0.05 to 0.4 ns. The latch stays on the low half, because the sampler
       has no regeneration. The tracking gears and lock detector take
       ``early`` through one flop, two cycles of loop delay that the model
       follows, and the acquisition gear's sequencer is built for both
       outcomes of ``early`` (``doc/failures/ctrl-early-half-period.rst``).
       The loop and model benches stop when the measured latch delay leaves
       the SDC's window.
     - The flow's four slack rows under that constraint, and the loop
       bench's ``bbpd_latch_shortest_ps`` and ``bbpd_latch_delay_ps``.
   * - R33
     - Calibration at an acquisition rail moved I by the ratio while the
       code stayed: about 1 ns of phase error with ``locked`` held, and a
       wrong ratio stored.
     - ``ramp_phase``
     - The first step goes away from a rail, and I moves only with the code
       (``doc/failures/ctrl-calibration-step-into-rail.rst``).
     - The logic bench's ``calibration_rail``, at codes 64 and 0.
   * - R34
     - A RESTART write with ENABLE clear pulses ``dco_en`` for a cycle.
     - the register map
     - RESTART goes to SETTLE only with ENABLE set. Not built yet.
     - A unit case (later work).
   * - R35
     - A RECENTRE write during a re-centring or calibration window is
       overwritten by the measurement.
     - the register map
     - A write cancels the pending store. Not built yet.
     - A unit case (later work).
   * - R36
     - Leaving MANUAL starts the band search without the bias settle.
     - count A on an unsettled bias
     - MANUAL leaves through SETTLE. Not built yet.
     - A unit case (later work).
   * - R37
     - Register values that the bus accepts stop the loop.
     - a misprogrammed IP fails silently
     - Each field refused outside its working range. Built for LOSS_RUN
       (40 to 48, no shorter than its reset value while ``false_loss`` is
       not met) and LOCK_CHANGES (0 refused), the other fields are later
       work.
     - The logic bench's ``registers`` and the unit testbench, at LOSS_RUN
       24, 39, 48 and 49 and LOCK_CHANGES 0.

Review of the sign-off of e6f9cbc
---------------------------------

Findings R38 to R41 come from the review of the whole ``.ci/run`` of
e6f9cbc and of the changed controller, and R42 to R46 from a reading of the
plan with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 24 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R38
     - A store of ngspice sessions let one bench read another bench's runs
       (the model bench the dco bench's tables, the loop bench the dco
       bench's preset sweep, the faulted model runs the clean run's block
       sessions), so a bench run alone paid what the sign-off did not.
     - CI, and every row whose bench read a stored run
     - The store and ``pucon/reuse.py`` are gone. Each bench simulates what
       it reads in its own run folder, and the time is cut in the benches:
       the dco bench runs at the other temperature only the centre and the
       acquisition ends that it reads, the model bench's DCO tables leave
       out the tracking-group transient that the model never read, the
       preset search runs no settling transient.
     - The whole ``.ci/run`` on a clean clone restricted to two cores.
   * - R39
     - Calibration from an acquisition rail with floor(I) of 36 or more at
       the top (22 or less at the bottom) moved I by the ratio into its own
       rail, and ``locked`` fell with about 1.5 ns of phase error.
     - ``lock_drops``, a false loss of lock
     - Calibration steps only in a direction in which I, moved by the
       ratio, stays within 0 to 64, and at a rail keeps 4 codes inside that
       range, since the ratio register may still hold its reset value
       (``doc/failures/ctrl-calibration-rail-integral-clamp.rst``). Where
       neither fits, calibration waits in gear 2, locked, with re-centring
       live.
     - The logic bench's ``calibration_rail``: code 64 with I of 32.5 to
       55.5 and code 0 with I of 8.5 to 31.5, each failing on a fall of
       ``locked`` or a calibration that never ends.
   * - R40
     - The lock detector's one-sided comparison wrapped at the run
       counter's saturation (1,023), and LOCK_CHANGES 0 was accepted.
     - a stuck detector held ``locked``
     - The comparison keeps its carry, and a LOCKCFG write with LOCK_CHANGES
       0 is refused with ``pslverr``
       (``doc/failures/ctrl-lock-detect-saturated-run.rst``).
     - A replay of a run past 1,023 cycles, RTL against the twin, which
       fails on the old detector, and the register cases.
   * - R41
     - The locked loop's runs of equal decisions at ff reach 640 about
       daily, so ``locked`` falls on a locked loop.
     - new row ``false_loss``
     - The model bench prints ``false_loss_years`` and the held lock's
       longest run against half the test's length (``doc/model.rst``, False
       loss of lock). LOSS_RUN is refused below its reset value. The tail is
       made steep by the faster gear and the quieter DCO, later work, so the
       row stays pending with its figure.
     - ``model.false_loss_years`` at every corner.
   * - R42
     - Stepping only inside the lock window would block calibration for
       floor(I) of 29 to 35, about a quarter of cold starts.
     - ``calibration``
     - Each step goes where I stays within 0 to 64, which one direction
       always allows while the ratio is at most 32.
     - The logic bench's ``calibration_middle``, floor(I) of 28 to 36 at
       code 32.
   * - R43
     - A frequency less dependent on the tail current would take away the
       drift compensation.
     - ``drift_cover``
     - The DCO's noise is cut at its sources, later work.
     - The dco bench's ``drift_cover`` and the crossings, with that work.
   * - R44
     - A false-loss rule from the two longest ten-run counts reports years
       where the tail's curvature leaves a month.
     - ``false_loss``
     - The bound carries each count's error and the fitted curvature, and
       the longest run of the held lock is printed against half the test.
     - ``tests/test_false_loss.py`` and ``model.false_loss_years``.
   * - R45
     - A detector stuck just before a re-centring was not in the stuck
       cases.
     - a late fall of ``locked``
     - The one-sided count stays live in RECENTRE, as built.
     - The logic bench's ``stuck_detector``, whose ninth lane sticks within
       1/16 code of an upward re-centring.
   * - R46
     - The processor budget left out jobs of CI.
     - CI
     - Every job counted, 142 processor-minutes in all, and ``signoff``'s
       runs follow ``nproc``.
     - The whole ``.ci/run`` restricted to two cores (README, Processor
       time).
   * - R47
     - The DCO noise estimate extended the bias mirror's filtered flicker
       below 1 MHz as 1/f³, 9 to 12 dB low at ff, hiding lost lock.
     - jitter, lock_time, ramp_phase
     - Band read from ``.noise``; stacked diode; 800 kΩ, 40 pF filter.
     - Model bench at ff.
