Phase-domain model
==================

The model in ``model/`` steps the loop once a reference cycle. Its plant holds
the DCO, the dividers and the BBPD of one corner, and its controller is the
bit-true twin of ``pucon_ctrl`` (``model/ctrl.py``), so cold starts, band
search, calibration, re-centring and lock detection run the logic that ships.
Every parameter comes from block benches run at the same corner, and the
parameter file that a run used is kept beside its figures.

Every jitter and phase-noise figure of the model is an estimate from simulated
sensitivities and device noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so no figure here is a measurement of random
jitter on transistors.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Contents
   * - DCO tuning
     - ``pucon/dco.py``, operating point and AC analysis of every bank code,
       anchored by transients at 200 fixed points a cycle
     - tank capacitance of every PVT, acquisition and tracking code, and the
       frequency as a function of capacitance, at −40 and 125 °C
   * - DCO noise
     - ``pucon/dco_noise.py``
     - phase noise of each group of devices as a 1/f² level at 1 MHz with a
       1/f³ corner, and its phase noise read at 13 offsets from 1 kHz to
       1 MHz
   * - Clock path
     - ``pucon/blocks.py``
     - delay and white jitter of ``tank_buffer``, ``div2``, ``div16`` and
       ``ref_buffer``
   * - Detector
     - ``pucon/blocks.py``
     - decision point, aperture and delay of ``bbpd``
   * - Reference
     - fixed
     - −135 dBc/Hz at 10 kHz falling to a −155 dBc/Hz floor, at 80 MHz

The frequency of a code at a temperature between −40 and 125 °C is
interpolated linearly between the two maps, so a temperature ramp sees the
measured drift and each bank's own temperature coefficient.

DCO noise
---------

Thirty-two small differential charge kicks of 20 fC, two periods apart, give
the impulse sensitivity function Γ(φ) of the tank. Two transients are kicked
with opposite charges, and Γ comes from half the difference of their
zero-crossing times. The
noise current of every device into the tank comes from ``.noise`` at 32
operating points along one cycle, with the tank nodes held at each point of
the swing. Each group of devices then contributes

.. math::

   \mathcal{L}(\Delta f) = \frac{\overline{\Gamma_\mathrm{eff}^2}\;
   \overline{i_n^2}/\Delta f}{2\,q_\mathrm{max}^2\,(2\pi\Delta f)^2}

in its 1/f² region, with Γ_eff = Γ·α the sensitivity weighted by the noise's
own modulation over the cycle. Each device's flicker is taken as one slow
process modulated along the cycle. Its density at the tank at 1 MHz from the
same noise analyses is weighted by the mean of Γ times the sign of the
device's transfer, which a small injection across the device gives, so that
flicker reaching the tail current through the bias mirror is converted as the
pushing of the tail current converts it. Without a sign the mean of |Γ|
bounds it.

The estimate depends on the spacing of the kicks, because part of a kick's
amplitude disturbance turns into phase only after the next kick and is
counted there. Kicked transients were rerun on the deck of the model bench at
tt of commit 070c96b (extracted core), with that run's own noise analyses:
kicks four periods apart raised the linearised jitter by 3.0% (0.377 to
0.388 ps), and one period apart lowered it by 6.5%. Fewer kicks and operating
points lower it too. With 24 kicks and 16 operating points it fell by 2.0% at
tt and by 5.6% at ff (0.648 to 0.612 ps, on the ff deck of commit 59af855),
so both counts stay at 32.

The density at the oscillation frequency stands for the noise near every
harmonic. Near dc it does not for devices behind a filter: the bias mirror's
gate filter keeps almost all of its noise from the tank at 2.56 GHz but passes
a part of it near dc into the tail current. So for each device whose
transfer at 1 MHz has a sign from the injection, the band near dc,
(mean(Γ · sign · √i²))², is taken from its thermal density at 1 MHz in place
of that at the oscillation frequency, the sign of the transfer being taken
alike at both.

The band that the loop sees below 1 MHz is read, not extended. A second
``.noise`` sweep at each of the 32 operating points gives every device's
flicker and thermal density at the tank at four points a decade from 1 kHz
to 1 MHz, and each group's phase noise at offset f is the part upconverted
from the harmonics, kept as a 1/f² level, plus the part near dc read at f,

.. math::

   \mathcal{L}_\mathrm{dc}(f) = \frac{\overline{\Gamma\,s\,\sqrt{i_{1/f}^2(f)}}^{\,2}
   + \overline{\Gamma\,s\,\sqrt{i_\mathrm{th}^2(f)}}^{\,2}}{2\,(2\pi f)^2}

with s the sign of each device's transfer. A device behind a filter keeps the
filter's shape: the bias mirror's flicker, which the gate filter takes down
by about 28 dB at 1 MHz, reaches the tail current whole below the filter's
pole, where a 1/f³ extension from 1 MHz would put it 20 dB or more too low.
The model reads each group's band by interpolation in log frequency, takes
the 1/f² level and corner above 1 MHz, where the two meet, and goes on as
1/f³ below 1 kHz, under the lowest offset of the plant's noise.

In the model bench at ff of the whole sign-off of e65e9ab, the bias group
reads −47.2 and −85.9 dBc/Hz at 10 and 100 kHz, where the 1/f³ extension of
its own 1 MHz level and corner gives −85.6 and −105.8, because the gate
filter's pole is now near 5 kHz. The tail group reads −54.3 and −82.7 (−51.2
and −81.1 by extension), and the whole DCO −46.4, −81.0 and −110.5 dBc/Hz at
10 kHz, 100 kHz and 1 MHz. Read at 1 MHz and extended, the bias mirror of
the sign-off before had given a DCO noise 9 to 12 dB under its reading from
1 kHz to 100 kHz at ff, which hid lost lock in the noisy runs
(``doc/failures/dco_bias-flicker-below-filter-pole.rst``).

Loop
----

The DCO phase advances by its frequency over each cycle, with the codes that
the controller drove after the previous reference edge. A feedback edge
leaves ``div16`` after every 32 DCO cycles, delayed by the tank buffer and
dividers and moved by their white jitter. The BBPD compares it with the
reference edge at its decision point, with a Gaussian aperture, and its latch
hands the decision to the controller one cycle later. The twin's tracking
gears and lock detector take it one cycle later again, through the flop
``early_held``, and the linearised loop and the tracking filter of the
noise runs (``model/stand_in.py``) count the same cycle. The controller's
feedback count is the number of feedback edges before the falling edge of the
reference, half a cycle after each reference edge, which the twin passes
through its own Gray code and synchroniser.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - ``jitter_ps``
     - the larger of the two figures below. At ff the linearisation misses
       the noisy loop's jitter by about a sixth, so neither figure alone is
       taken.
   * - ``jitter_linear_ps``
     - the loop linearised about its bang-bang gain
       :math:`K_{bb} = \sqrt{2/\pi}/\sigma`, with σ the rms phase error at
       the detector, found by iteration, or by bisection where the
       iteration has not settled after 300 steps. Reference, buffer, divider and
       detector noise reach the output through H(f), DCO noise through
       1 − H(f), and the detector's quantisation and the sigma-delta's are
       added. The transfers are evaluated from the loop's polynomials in
       z⁻¹ (``scipy.signal.freqz``), and a gain is refused when a pole of
       the closed loop (``scipy.signal.tf2zpk``) is not inside the unit
       circle. The output phase is integrated from 10 kHz to 40 MHz at
       1.28 GHz by Simpson's rule in log frequency
       (``scipy.integrate.simpson``), and each source's share is printed.
   * - ``jitter_time_domain_edges_ps``
     - the noisy time-domain loop in gear 2 over 32,768 cycles on four lanes,
       from the Welch spectrum of its output phase (``scipy.signal.welch``,
       periodic Hann windows of 8192 cycles at half overlap) over the same
       band, with the white jitter of the output's own edges in ``tank_buffer``
       and ``div2`` added (2σ²/1.28 GHz over the band, which the plant's
       output phase leaves out). The figure without those edges is printed as
       ``jitter_time_domain_ps``.
   * - ``bandwidth_mhz``
     - −3 dB frequency of the jitter transfer from reference to output in
       tracking gear 2, measured on the noisy time-domain loop by a lock-in at
       up to 16 tones between 0.1 and 10 MHz, one a lane. A loop already
       below −3 dB at the lowest tone is measured again from 10 kHz to 1 MHz.
       The corner is the last −3 dB crossing of a monotone cubic (PCHIP)
       through the tones in log frequency, which follows a peaked transfer
       between sparse tones more closely than straight lines do. On sample
       loops the cubic lands within 0.9% of the exact corner, where straight
       lines missed by up to 4.4%, and against straight lines it moved the
       bandwidth of the whole sign-off of e2d7338 by −1.0% at tt, −0.7% at
       ss and +0.1% at ff. Every other figure of the model moved by less
       than 0.001% from that change alone.
   * - ``spur_dbc``
     - sideband at 80 MHz of the 1.28 GHz output from the noiseless loop's
       output phase at 32 points a cycle. The model holds no supply or
       substrate coupling, so the figure covers the pattern of code updates
       alone.
   * - ``lock_us``
     - cold start with the twin, band search included, worst of 192 lanes: 8
       start phases over the reference period and 8 DCO offsets across one
       PVT step at the corner's temperature, and the same grids shifted by
       half a step at −40 and at 125 °C, so that the ends of the range meet
       starts that the corner's lanes do not.
   * - ``lock_drops``
     - the lanes of ``lock_us`` in which ``locked`` falls once asserted,
       followed through ratio calibration and 2,048 cycles after it. A lane
       that never locks, or is not followed to its end, counts as one.
   * - ``ramp_slips``, ``ramp_phase_ps``, ``ramp_lock_drops``
     - a cold start at one end of the range, lock and calibration, then a
       linear ramp to the other end over 800,000 reference cycles (10 ms),
       from each end, with R calibrated and with calibration off and R
       preset 10% above and below. Slips are the net difference of feedback
       and reference edges, the peak is the largest phase error at the
       detector, and ``ramp_lock_drops`` counts the falls of ``locked`` over
       the six ramps.
   * - ``longest_run_cycles``, ``loss_run_margin``
     - the longest run of equal decisions that the controller takes while
       ``locked`` is asserted, over the ramps and the cold starts after their
       first lock, and the lock detector's one-sided test (640 equal
       decisions by default, ``loss_run_cycles``) over it.
   * - ``false_loss_years``, ``false_loss_longest_run``, ``false_loss_half_test``
     - a 95% lower bound on the mean time between falls of ``locked`` on a
       locked loop at fixed temperature, and the longest run of equal
       decisions in the same held lock against half the one-sided test's
       length at its reset value (see False loss of lock).

The noisy runs hold a fixed seed, so a change of any noise source gives them
another noise sequence. On the parameter file of the model bench at tt of
commit 070c96b, seeds 11 (the bench's) to 15 gave a bandwidth of 1.31 to
1.49 MHz with 1.80 to 2.31 dB of peaking, a time-domain jitter of 0.377 to
0.389 ps, a cold-start lock of 50.5 to 55.3 µs, a peak phase error through the
ramps of 9.1 to 17.1 ps and a longest run of 206 to 312 decisions. A move of
these figures within such a spread says nothing about the design.

``doc/phase_noise_plot.py`` draws the single-sideband phase noise of the
1.28 GHz output from 10 kHz to 40 MHz, in total and for each group of
sources, from the same linear analysis of one parameter file
(``model.run.phase_noise``). Its curves are estimates from simulated
sensitivities and device noise like every other noise figure here.

Gear 2's gains are chosen by ``python3 -m model.run --choose`` over the
parameter files of the three corners. A choice must keep the bandwidth
between 0.5 and 2.0 MHz with under 3 dB of peaking at every corner, and an
integral slew at least four times the ramp's drift, and the one with the least
jitter at its worst corner is taken. The table it prints is in
``doc/gear2_gains.txt``. KP runs over 2^e and 1.25 · 2^e (the quarter bit
of the controller), KI over 2^−k. Once the bias noise near dc was counted, no
power-of-two pair passed at every corner (KP 2^−3 with KI 2^−8 peaked
3.16 dB at ff on the linearised loop, and KI 2^−9 slews only 3.3 times the
ramp). With the quarter bit the choice is KP 1.25 · 2^−3 with KI 2^−8:
1.12 to 1.61 MHz, 1.56 to 2.06 dB of peaking and 0.550 ps at its worst
corner (ff) on the linearised loop. These figures are the model's, from the
parameter files of the whole sign-off of commit c7c300a (schematic). Once
``dco_core`` was drawn, the chooser kept the same pair on the parameter files
of the whole sign-off of commit e2d7338 with the core extracted: 0.97 to
1.46 MHz, 1.67 to 2.31 dB of peaking and 0.610 ps at ff. The table in
``doc/gear2_gains.txt`` is that run's. The jitter is an estimate from
simulated sensitivities and device noise.

False loss of lock
------------------

The lock detector loses lock when the detector gives 16 × LOSS_RUN equal
decisions in a row, 640 at the reset value. On a locked loop such a run is a
rare random event, so the figure is a 95% lower bound on the mean time
between runs of that length, from the tail of the run lengths extrapolated
to the test's length.

The noisy gear-2 loop is held in lock at the corner's temperature and at −40
and 125 °C, 512 lanes a temperature over 782,336 reference cycles after
4,096 cycles of settling from the start of ``jitter_time_domain``, which is
5.0 s of lock a temperature with a fixed seed. Because a lock of that length
costs too much in ``model/plant.py``, the held loop (``model/false_loss.py``)
steps a form of the plant that holds only a locked loop. Each feedback edge
leaves the DCO when its phase crosses the edge's level, on the slope of the
cycle's frequency, and the detector compares it with the reference edge at
its decision point. The DCO's phase noise, the reference's and the white
jitter of the feedback path, ``ref_buffer`` and the detector's aperture are
drawn as one Gaussian sequence of phase increments a lane, in blocks of
65,536 cycles as the plant draws them. Gear 2 is the tracking filter's
arithmetic with its sigma-delta, and the decision reaches it after the same
delay. Run beside ``model/plant.py`` and the tracking filter on the same
parameters, the held loop gives the same counts of runs reaching 1 to 12
cycles within their counting error. On the parameter file of the ff block
benches at commit ea3e323 (``dco_core`` extracted, made outside CI), it gave
1,875, 123, 12 and 1 runs reaching 192, 256, 320 and 384 cycles at −40 °C in
5.0 s of lock, where the plant and tracking filter gave 2,012, 119, 18 and 2
in 5.1 s (design review, R41). The temperatures share the noise draws,
since the model holds one DCO noise a corner. A lane whose phase error
lies outside ±100 ps at any check, one every 2,048 cycles, has lost lock. Its
runs are counted up to that check and not after it, and the lost lanes give
a bound of their own: with k lanes lost over T seconds of lane time in
lock, the 95% lower bound on the mean time between losses is
2T / χ²(0.95, 2k + 2), and the figure at that temperature is the lesser of
this and the tail's bound (the tail's alone where it is too short to fit).
A locked loop at any corner loses no lane. Under the planted capacitor fault
at ff, whose loop bandwidth falls to about 0.08 MHz, 23 and 36 of the 512
lanes lost lock at −40 and 125 °C, and the figure fell to about
2 × 10⁻¹² years, where the bench had stopped with an error before.

A run is counted from the first cycle after a sign change, once at every
length that it reaches, and the run under way when counting begins is not
counted. The fit takes every length from the first that at most 10,000 runs
reached to the longest run. The runs that ended at each length are Poisson
counts with the mean that the rate of runs reaching each length gives, and
the log of that rate is fitted by maximum likelihood as a quadratic in
length, whose square term is the tail's curvature, and as a straight line.
Each fit's covariance comes from its expected information, scaled up by the
counts' dispersion about the fit where that exceeds one. At each length that
the register accepts (LOSS_RUN from its reset value of 40 to 48, 640 to 768
cycles), the bound on the rate is the fitted log-rate plus 1.645 of its
standard deviation. Two rules keep the bound conservative:

- Past the longest run, the quadratic goes on along its tangent there, so
  the tail falls at the rate that its curvature has brought it to by the end
  of the data, with that slope's error. Where the quadratic turns up within
  the data, it is held level from that length, because a run that reaches a
  longer length has reached every shorter one. Where the best quadratic
  would turn up before the longest run, the likelihood has no optimum
  inside the lengths where the rate falls, so the quadratic is fitted with
  its turn pinned at the longest run, b₀ + b₁ (u − u²/2u_last), and is level
  past it.
- The larger of that bound and the straight line's is taken, so a tail that
  steepens with length is extrapolated no steeper than its straight line.
- Past the longest run, the bound at a length is the least of the bounds at
  the lengths from the longest run up to it, for the same reason. Where the
  slope's error outgrows the slope, the bound would otherwise rise with
  length.

The mean time between falls is the inverse of the bounded rate, and
``false_loss_years`` is the shortest over the accepted lengths and the
temperatures. A bound above 10¹² years is printed as 10¹². The bench writes
the counts at every 32 cycles, the fit's range, the fall in rate a 32 cycles
at both ends of that range, the curvature with its standard deviation and
the bound at each accepted length to ``false_loss_report.txt``.

The bound assumes that runs are independent apart from that dispersion, and
that past the longest run the tail falls at least as fast as at its end. A
tail that keeps growing heavier beyond the data, or a mechanism that appears
only in runs longer than any simulated, is not seen, and over 10 to 15 steps
of 32 cycles either would dominate. The held loop has no temperature ramp,
and like the plant it draws no noise below 1.2 kHz, which gear 2 suppresses.
So the row also needs a tail made steep by design, which
``false_loss_longest_run`` against ``false_loss_half_test`` (320 cycles)
shows.

In the model bench at tt on commit 79585b6, the bound was 8.9 × 10⁻⁸ years
at 27 °C. There the fall in rate a 32 cycles slowed from 24 at 64 cycles to
1.8 at 210 cycles (curvature 0.29 ± 0.04 a 32² cycles), and the longest run
was 223 cycles. On the ff parameter file above, the bound was
5.6 × 10⁻⁶ years at 125 °C, with the fall slowing from 4.3 to 2.3 (curvature
0.036 ± 0.009) and a longest run of 444 cycles, past half the test. In the
model bench at ss on commit d1f449b, whose bound could still rise past the
longest run, the longest run was 48 cycles, and on that bench's parameter
file with the least-bound rule the bound is 1.8 × 10⁻⁸ years at 125 °C. There
the 30 cycles of tail give a curvature of 9.5 ± 0.9, whose slope at the
longest run is nearly flat, so the bound is the rate of runs reaching the
longest run itself. All are the model's figures. The tails grow heavier with
length by several standard deviations at every corner, so 5 s of lock
cannot bound the test's length near 10 years with today's loop.

Step response
-------------

The step response follows the sequence that ships: a warm start in tracking
gear 1 with the feedback 20 ps late, gear 2 from gear 1's window test, a
20 ps reference step once gear 2 has held a lock window, and the end once
the step is recovered and a window is held again. A window holds when, over
64 cycles, the phase error stays within ±10 ps and the decisions change sign
at least 8 times. Run noiseless, the model gives the cycle at which gear 2
first holds a window and the first window held after the recovery, and each
is moved later by a margin, the larger of 64 cycles and a quarter of the
cycles before it: the step's cycle and the run's length. The run may hold at
most 1,280 reference cycles with the loop bench's alignment, and
``step_response`` stops with an error when it would need more.

The loop bench first runs that sequence in the model with the tracking
gain, decision point and loop delay that it measures at its corner, and
takes the step's cycle and the length for its settling run. After the
settling run the model runs the same plan again from the settling run's own
start error, and the recovery time and the phase trajectory are compared. The first ten cycles of the
transistor run in gear 1 are held to the model's first ten, code for code.
