Controller logic
================

``pucon_ctrl`` closes the loop on the reference clock. It brings the DCO up,
finds the PVT band, pulls the frequency in on the acquisition bank, tracks the
phase with a PI filter on the tracking bank, re-centres the tracking bank as
temperature drifts, calibrates the ratio between the two banks, detects lock
and monitors the output frequency. Everything runs on ``clk_ref`` except the
feedback counter, which runs on ``fb_clk``. Every output is registered and
every flop is reset. The lock detector (``pucon_lock_detect``), the monitor
(``pucon_monitor``), the feedback counter (``pucon_fb_count``), the bank
decoders and the clock gate are modules of their own, each in its own file
under ``rtl/``.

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
   * - ``fb_clk``
     - in
     - divided feedback, 80 MHz in lock, counted in its own domain
   * - ``early``
     - in
     - BBPD decision, high when feedback was early, from the detector's
       latch 0.05 to 0.4 ns after the falling edge
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[5:0]``, ``pwdata[31:0]``
     - in
     - APB3 requester signals on ``clk_ref``
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - APB3 completer signals, no wait states
   * - ``pvt[7:0]``
     - out
     - ``pvt[3:0]`` binary cells of 1, 2, 4 and 8 LSB, ``pvt[7:4]``
       thermometric cells of 16 LSB, codes 0 to 79
   * - ``acq[63:0]``, ``trk[63:0]``
     - out
     - thermometric, code n turns on the lowest n cells, codes 0 to 64
   * - ``ibias[1:0]``
     - out
     - bias trim, from ``CTRL.IBIAS``
   * - ``dco_en``
     - out
     - bias and DCO enable
   * - ``locked``
     - out
     - lock detector output
   * - ``cal_fail``
     - out
     - the band search found no usable PVT code
   * - ``mon_flag``
     - out
     - the monitor saw a slip of the feedback by half a period or a loss of
       reference since lock

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 8 14 26 16 36

   * - STATE
     - Name
     - Banks
     - Gains
     - Leaves
   * - 0
     - OFF
     - held, ``dco_en`` low
     -
     - when ENABLE is set, to MANUAL or SETTLE
   * - 1
     - SETTLE
     - held
     -
     - after ``BIAS_CYCLES`` (160, 2 µs), to the start of MODE
   * - 2
     - SEARCH
     - PVT searched, acquisition and tracking at 32
     -
     - to ACQUIRE with the chosen PVT code
   * - 3
     - ACQUIRE
     - acquisition code from the filter, tracking at 32
     - KP 1, KI 1/4
     - on the settling test or a time-out
   * - 4
     - TRACK1
     - tracking code from the filter
     - KP1, KI1
     - on a good window (unless GEAR1_FIXED) or after GEAR1_CYCLES, to TRACK2
   * - 5
     - TRACK2
     - tracking code from the filter
     - KP2, KI2
     - to CALIBRATE, RECENTRE or, on a loss or 16,384 cycles without lock, ACQUIRE
   * - 6
     - RECENTRE
     - one acquisition step, then the filter
     - KP1, KI1
     - after 256 cycles, to TRACK2
   * - 7
     - CALIBRATE
     - one acquisition step each way, then the filter
     - KP1, KI1
     - after 2 × 768 cycles, to TRACK2, or on a loss, to ACQUIRE
   * - 8
     - MANUAL
     - PRESET codes
     -
     - when MODE leaves manual, to the start of the new MODE
   * - 9
     - FAIL
     - held, ``cal_fail`` high
     -
     - on RESTART, a manual MODE or ENABLE cleared

After ``rst_n`` is released, two edges of ``clk_ref`` pass through the reset
synchroniser, and the next edge leaves OFF. A cold start (MODE 0) runs the
band search, and a warm start (MODE 1) loads the PRESET codes into the banks
and the tracking integral and enters TRACK1, or TRACK2 when GEAR1_CYCLES is
zero. Manual mode skips the bias settle, because it runs no loop, and the
first edge after MODE leaves manual starts the new mode from the preset codes
with the bias already settled. Every start clears ``locked``, ``cal_fail``,
CAL_DONE, RELOCK and RETRIES. A RESTART write returns to SETTLE from any
state. ENABLE cleared stops in OFF with the codes held. The first edge after
a write to CTRL acts on the new value.

Band search
-----------

The feedback count comes from ``fb_clk`` through a Gray code and two flops,
and every count is a difference of two synchronised samples taken a fixed
number of cycles apart. Each count waits 16 cycles after its code change.
Errors are scaled to sixteenths of a count over 1,024 reference cycles
(unit u), so that the three counts compare directly.

1. With PVT 40, acquisition 32 and tracking 32, count A over 256 cycles.
   The error is ``eA = (A - 256) × 64`` u, limited to ±511 counts. The first
   jump is ``j1 = round(eA / STEP)`` codes, and the PVT code moves to
   ``40 + j1``, limited to 0..79.
2. Count B over 512 cycles, ``eB = (B - 512) × 32`` u, limited to ±1,023
   counts. When ``|j1|`` is 16 or more and ``eA - eB`` has the sign of
   ``j1``, the measured step ``|eA - eB| / |j1|`` u a code replaces STEP. The
   second jump is ``round(eB / step)`` codes.
3. Count C over 1,024 cycles, ``eC = (C - 1024) × 16`` u, limited to ±2,047
   counts. When ``|eC|`` exceeds half a step, the neighbour on the side of the
   error is closer, and the PVT code moves one code that way.

A positive error means the DCO is fast, so the PVT code rises. The jumps are
rounded half away from zero by a 24-cycle restoring divider. The search takes
1,893 cycles. A zero STEP divides to the largest jump, and the PVT code then
goes to a rail.

Acquisition gear
----------------

The acquisition gear runs the PI law on the acquisition bank with KP of one
code and KI of 1/4 code, without the sigma-delta, while the tracking code is
held at 32. Its integral has the format of the tracking integral, and the
bank code is ``floor(I) + e``. The settling test is made at the end of every
64-cycle window. It passes when the window held LOCK_CHANGES sign changes or
more, the whole part of the integral stayed within one code of its value at
the end of the previous window (or at the entry) in every cycle of the
window, and the difference between the feedback and reference counts moved by
at most one. The last condition rejects the beat of a loop that slips cycles,
which also toggles the BBPD. After 16,384 cycles without a pass the gear
times out.

The hand-over uses the sum S of the bank codes over the 64 cycles of the
passing window, in 1/64 code. The window mean is rounded half up to the
acquisition code ``A = floor((S + 32) / 64)``, and the remainder
``f = S / 64 - A`` (from -1/2 to 31/64 code) presets the tracking integral to
``32 + f × R``, truncated to 2^-10 code. R is RATIO_UP when f is zero or
positive and RATIO_DOWN when it is negative. A positive f means that the
frequency is centred by more capacitance than code A gives, so the tracking
code starts above 32 at the whole part of the preset.

The mean of the bank code is used rather than the integral. Because the
integral moves in quarter codes and the code takes its floor, the mean of I
lies about 3/8 code above the code that centres the frequency, and I itself
dithers by about one code. The integral must stay within one code for the
whole window, because the mean code of a window that ends a pull-in is biased
toward the side the loop came from.
For R up to ``2 × (32 - MARGIN)`` (48 codes) the preset lies within
MARGIN..64-MARGIN, and gear 1 starts clear of the rails.

During a cold start, a time-out or a rounded code outside 28..36 is a miss.
A miss moves the PVT code one step toward the centre of the acquisition
range (up when the rounded code is above 32) and runs the gear again from
code 32, at most twice (RETRIES). A miss that would move the PVT code beyond
0 or 79, or a time-out after both retries, enters FAIL and asserts
``cal_fail``. A code outside 28..36 after both retries is handed over all the
same, with less headroom for temperature.

PI filter
---------

The decision is ``e = +1`` when ``early`` is high and ``e = -1`` otherwise. A
higher code adds capacitance and lowers the frequency, so an early feedback
edge raises the code. The tracking gears take the decision from
``early_held``, a flop that samples ``early`` at every rising edge, so a
decision moves the tracking code two edges after the one that sampled it
(``doc/failures/ctrl-early-half-period.rst``). The acquisition gear acts on
``early`` itself, one edge after the sample.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
     - Range
   * - integral I (tracking and acquisition)
     - unsigned, 6 integer and 10 fractional bits
     - 0 to 63.999, saturating
   * - KI
     - ``1024 >> ki`` in units of 2^-10
     - 2^0 to 2^-10
   * - KP
     - ``64 << (kp + 4)`` in units of 2^-10
     - 2^-4 to 2^2
   * - filter output y
     - signed, 10 fractional bits
     - -4 to 68
   * - sigma-delta accumulator
     - 10 bits
     - 0 to 1023
   * - RATIO_UP, RATIO_DOWN
     - unsigned, 6 integer and 10 fractional bits
     - 0 to 63.999

Each cycle in a tracking state the integral is updated first,
``I ← I + KI·e``, and then ``y = I + KP·e`` uses the updated integral. The
fraction of y is added to the accumulator, and the tracking code is
``floor(y)`` plus the carry, limited to 0..64. The mean code over many cycles
therefore equals the mean of y, and gains below one step act in full. The
accumulator is cleared whenever the tracking code is loaded.

Gear 1 sums I over the last eight cycles of each 64-cycle window in the
re-centring sum register. When a good window ends gear 1, I is loaded with
the mean of those eight values, so that gear 2 starts from the middle of
gear 1's limit cycle rather than from wherever the cycle left I
(``doc/failures/loop-settling-gear1-residue.rst``). After GEAR1_CYCLES
without a good window, gear 2 starts from I as it stands.

Re-centring
-----------

In TRACK2 with RECENTRE_EN set, when ``floor(I)`` rises above ``32 + W``
the acquisition code steps up by one and I drops by RATIO_UP in the same
cycle. When it falls below ``32 - W`` the acquisition code steps down and
I rises by RATIO_DOWN. The half width is ``W = (floor(R) + 10) / 2``,
rounded down, with R the larger of RATIO_UP and RATIO_DOWN, which gives
``2W ≥ R + 8`` for either ratio: a step either way lands at least 8 codes
inside the far edge. A step is skipped when the acquisition code is already
at its rail. The loop then runs 256 cycles in gear 1 (RECENTRE). The mean of
I over the last 128 of them, against I just before the step, is the measured
ratio of that direction. It replaces the register when it lies within 1/2 and
2 times the old value, so that a disturbance cannot corrupt R while a ratio
preset 40% low or high is still corrected at its first step.

Ratio calibration
-----------------

Once ``locked`` is asserted after a start and CAL_EN is set, the controller
enters CALIBRATE at the first edge in gear 2 where a step fits. A step fits
when I, moved by the ratio of its direction, stays within 0 to 64: a step up
needs an acquisition code below 64 and I of at least RATIO_UP, and a step
down a code above 0 and I + RATIO_DOWN below 64. The test takes I as it
stood before the deciding edge. The first step goes up when ``floor(I)`` is
32 or more and down otherwise, unless only the other direction fits, and I
moves by the current ratio of that direction in the same cycle, as
re-centring does. I moves by a ratio only in a cycle in which the bank code
moves. After 512 cycles of settling, I is averaged over 256 cycles, and the
change from I just before the step is written to RATIO_UP or RATIO_DOWN when
it lies between 4 and 60 codes. The acquisition code is then stepped back
the other way and the other ratio is measured the same way. The step back
returns to the code of the first measurement, so it needs no test.

While both ratios are at most 32, one direction always fits away from the
acquisition rails. At a rail only the step away from it moves the bank, and
that step must also leave I four codes inside its range, because until the
first calibration the ratio register holds its reset value of 28, while the
DCO's own ratio at code 0 of the typical model is 29.2. Where the step does
not fit (I above 32 at code 64, or below 32 at code 0, with ratios of 28)
the controller stays in TRACK2, locked and with re-centring live. It
calibrates at the first edge where drift has brought I to a point where the
step fits, which comes before a re-centring would leave the rail. A step
that took I past its own rail would leave gear 1 short of the frequency that
the new code needs, and ``locked`` would fall on the one-sided test (the
note "pucon_ctrl: ratio calibration clamped the integral at an acquisition
rail"). With a ratio above 32 neither direction may fit away from the rails,
and calibration waits the same way.

Calibration runs in gear 1 with the rail test of the lock detector held, so
``locked`` stays asserted while a step takes the tracking code near a rail,
and re-centring waits until it ends. The one-sided test and the monitor stay
live, so a stuck detector or a slip during calibration still loses lock.
CAL_DONE is set at the end and cleared by the next start. A write to
RECENTRE in the cycle that stores a measurement takes precedence.

Lock detector
-------------

Windows of 64 cycles run in every state and restart at every change of
state. In each window the detector counts the sign changes of ``early_held`` and
checks that the tracking code stays within MARGIN..64-MARGIN (8..56). A
window is good with LOCK_CHANGES sign changes or more and the code inside.
In TRACK2, ``locked`` is asserted at the end of the LOCK_WINDOWS-th
consecutive good window (4 windows, 256 cycles).

The one-sided test counts the decisions of one sign in a row. The count runs
in every state and is not cleared by a change of state, so a detector that
sticks across a re-centring or a calibration step is still caught. The count
saturates at 1,023, and its comparison with the test's length keeps the
carry, so a saturated count still fails the test. While
``locked`` is asserted, LOSS_RUN × 16 equal decisions in a row (640 by
default) lose lock in TRACK2, RECENTRE and CALIBRATE alike, and so does a
monitor flag. A locked loop at ff makes runs of 200 equal decisions and more
on noise and drift alone, which the model bench prints as its longest run
beside the test's margin over it. A detector stuck high or low therefore
deasserts ``locked`` 640 cycles after its last change at most, 8.0 µs.

A tracking code at 0 or 64 is a loss in TRACK2 and RECENTRE whether or not
``locked`` is asserted, and so is a stay of 16,384 cycles in TRACK2 without
lock. CALIBRATE holds the rail test, because a calibration step takes the
tracking code near a rail. Before lock only the rail test and the time-out
apply, because gear 2 recovering a phase error of 20 ps makes no sign change
for about 300 cycles. A loss deasserts ``locked``, counts in LOSSES and sets
RELOCK.
The acquisition gear then restarts from the current acquisition code with the
tracking code at 32, and the 28..36 test is not applied. A second loss before
``locked`` returns, or a time-out of the relocking acquisition gear, restarts
the band search.

Monitor
-------

The feedback counter in the ``fb_clk`` domain is a 16-bit binary count with a
Gray-coded copy. ``pucon_monitor`` takes the Gray count into its first flop
(``gray_meta``) on the falling edge of ``clk_ref`` and into its second
(``gray_sync``) on the next rising edge. In lock the feedback edges lie near
the rising edges, half a period from every sample, so each synchronised count
is exact. Out of lock a sample may land on a Gray step and read the count or
its neighbour. The counter's reset is ``rst_n`` without a synchroniser,
because a recovery violation can only shift the count by one and every use
takes a difference. The reference counter counts ``clk_ref`` cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - slip count D (MONITOR)
     - ``(fb count - ref count) - D0``, 16-bit two's complement. D0 is taken
       at every rising edge of ``locked``.
   * - ``mon_flag``
     - asserted when ``|D|`` reaches 1 after the first lock, that is when the
       feedback has moved half a reference period from where ``locked``
       rose, or when a loss of reference is seen. Cleared at every rising
       edge of ``locked``.
   * - FREQ_ERR
     - feedback edges over 2^14 reference cycles less 2^14, updated every 2^14
       cycles
   * - REF_LOST
     - the feedback domain counted 32 of its edges without a change of the
       reference counter's bit 2, which toggles every 4 reference cycles

A frequency error of 0.5% raises the flag about 100 cycles after it appears
(1.3 µs), and one of 0.1% about 500 cycles after (6.3 µs). A locked loop's
phase error stays within tens of picoseconds, far from the half period.

Register map
------------

The registers are 32-bit words at byte addresses on ``paddr[5:0]``. A transfer
completes in its first access phase (``pready`` is high in every access phase).
``pslverr`` is asserted for an address that is not in the table, an address
that is not word aligned, a write to a read-only register, and a LOCKCFG
write whose LOSS_RUN lies outside 40 to 48 or whose LOCK_CHANGES is zero.
Such a write changes nothing and such a read returns zero. Bits not listed read as zero.
Every reset value is a parameter of ``pucon_ctrl`` named after its register
(``CTRL_RESET``, ``GAINS_RESET``, ``PRESET_RESET``, ``RECENTRE_RESET``,
``LOCKCFG_RESET``, ``SEARCH_RESET``), so a testbench can start the controller in
any mode without a write. The defaults below are a cold start with the
shipping gains.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 10 10 46

   * - Address
     - Register
     - Field
     - Reset
     - Access
     - Function
   * - 0x00
     - CTRL
     - ``[0]`` ENABLE
     - 1
     - RW
     - 0 turns the DCO off (``dco_en`` low, state OFF), 1 brings it up
       through the bias settle
   * -
     -
     - ``[2:1]`` MODE
     - 0
     - RW
     - 0 cold start, 1 warm start, 2 and 3 manual
   * -
     -
     - ``[3]`` CAL_EN
     - 1
     - RW
     - run ratio calibration after ``locked`` first rises
   * -
     -
     - ``[4]`` RECENTRE_EN
     - 1
     - RW
     - allow re-centring in tracking gear 2
   * -
     -
     - ``[5]`` GEAR1_FIXED
     - 0
     - RW
     - tracking gear 1 runs its whole length and ignores the window test
   * -
     -
     - ``[7:6]`` IBIAS
     - 2
     - RW
     - drives ``ibias[1:0]``. Write only while ENABLE is 0.
   * -
     -
     - ``[8]`` RESTART
     - 0
     - W
     - writing 1 restarts the sequencer at the bias settle, reads as 0
   * - 0x04
     - GAINS
     - ``[2:0]`` KP2
     - -3
     - RW
     - gear 2 proportional gain 2^KP2 codes, two's complement, -4 to 2
       (3 acts as 2)
   * -
     -
     - ``[3]`` KP2Q
     - 1
     - RW
     - quarter bit: KP is 1.25 · 2^KP2 codes (2^KP2 plus a quarter of it)
   * -
     -
     - ``[7:4]`` KI2
     - 8
     - RW
     - gear 2 integral gain 2^-KI2 codes, 0 to 10 (above 10 acts as 10)
   * -
     -
     - ``[10:8]`` KP1
     - 2
     - RW
     - gear 1 proportional gain, coded as KP2
   * -
     -
     - ``[11]`` KP1Q
     - 0
     - RW
     - gear 1 quarter bit, as KP2Q
   * -
     -
     - ``[15:12]`` KI1
     - 3
     - RW
     - gear 1 integral gain, coded as KI2
   * -
     -
     - ``[27:16]`` GEAR1_CYCLES
     - 2048
     - RW
     - longest stay in tracking gear 1, in reference cycles. A warm start
       with 0 goes straight to gear 2.
   * - 0x08
     - PRESET
     - ``[6:0]`` PVT
     - 40
     - RW
     - warm-start and manual PVT code, above 79 acts as 79
   * -
     -
     - ``[14:8]`` ACQ
     - 32
     - RW
     - warm-start and manual acquisition code, above 64 acts as 64
   * -
     -
     - ``[22:16]`` TRK
     - 32
     - RW
     - warm-start and manual tracking code, above 64 acts as 64
   * - 0x0C
     - RECENTRE
     - ``[15:0]`` RATIO_UP
     - 28.0
     - RW
     - tracking codes per upward acquisition step, 6 integer and 10
       fractional bits (reset 0x7000)
   * -
     -
     - ``[31:16]`` RATIO_DOWN
     - 28.0
     - RW
     - tracking codes per downward acquisition step, same format
   * - 0x10
     - LOCKCFG
     - ``[5:0]`` LOCK_CHANGES
     - 8
     - RW
     - least sign changes in a good window, 1 to 63. A write of 0 is refused,
       because a window without a change would then count as good
   * -
     -
     - ``[13:8]`` LOSS_RUN
     - 40
     - RW
     - the one-sided test, in 16 equal decisions in a row (40 is 640). A
       write outside 40 to 48 is refused. No shorter test than the reset
       value has yet been shown to meet row ``false_loss`` on a locked loop
       at ff, and above 48 (768) a stuck detector is caught later than 10 µs
   * -
     -
     - ``[19:16]`` LOCK_WINDOWS
     - 4
     - RW
     - consecutive good windows that assert ``locked``
   * -
     -
     - ``[29:24]`` MARGIN
     - 8
     - RW
     - a good window keeps the tracking code within MARGIN to 64 - MARGIN
   * - 0x14
     - SEARCH
     - ``[7:0]`` STEP
     - 46
     - RW
     - default PVT step, in sixteenths of a feedback count over 1,024
       reference cycles per PVT code (46 is 7.2 MHz a code)
   * - 0x18
     - STATUS
     - ``[3:0]`` STATE
     - 0
     - RO
     - sequencer state, as in the state table
   * -
     -
     - ``[4]`` LOCKED
     - 0
     - RO
     - copy of ``locked``
   * -
     -
     - ``[5]`` CAL_FAIL
     - 0
     - RO
     - copy of ``cal_fail``
   * -
     -
     - ``[6]`` MON_FLAG
     - 0
     - RO
     - copy of ``mon_flag``
   * -
     -
     - ``[7]`` CAL_DONE
     - 0
     - RO
     - ratio calibration has run since the last start
   * -
     -
     - ``[8]`` REF_LOST
     - 0
     - RO
     - the feedback domain saw 32 edges without a reference edge, cleared
       by a rising edge of ``locked``
   * -
     -
     - ``[9]`` RELOCK
     - 0
     - RO
     - the loop is relocking after a loss
   * -
     -
     - ``[11:10]`` RETRIES
     - 0
     - RO
     - PVT steps taken after acquisition misses in this search
   * -
     -
     - ``[23:16]`` LOSSES
     - 0
     - RO
     - losses of lock since reset, saturating at 255
   * - 0x1C
     - CODES
     - ``[6:0]`` PVT
     - 40
     - RO
     - PVT code on the bank
   * -
     -
     - ``[14:8]`` ACQ
     - 32
     - RO
     - acquisition code on the bank
   * -
     -
     - ``[22:16]`` TRK
     - 32
     - RO
     - tracking code on the bank
   * - 0x20
     - FREQ_ERR
     - ``[31:0]``
     - 0
     - RO
     - feedback edges over the last 2^14 reference cycles less 2^14,
       two's complement (61 ppm a count)
   * - 0x24
     - MONITOR
     - ``[31:0]``
     - 0
     - RO
     - slip count D, two's complement
   * - 0x28
     - INTEGRAL
     - ``[15:0]`` TRACK
     - 32.0
     - RO
     - tracking integral I, 6 integer and 10 fractional bits
   * -
     -
     - ``[31:16]`` ACQUIRE
     - 32.0
     - RO
     - acquisition integral, same format

The reset values of CODES and INTEGRAL follow ``PRESET_RESET``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - ``CTRL_RESET``
     - 0x99
     - cold start, calibration and re-centring enabled, ibias 2
   * - ``GAINS_RESET``
     - 0x0800328D
     - gear 2 KP 1.25 · 2^-3 (5/32 code) and KI 2^-8, gear 1 KP 4 and KI 2^-3, gear 1 at most 2,048 cycles
   * - ``PRESET_RESET``
     - 0x00202028
     - PVT 40, acquisition 32, tracking 32
   * - ``RECENTRE_RESET``
     - 0x70007000
     - 28.0 tracking codes per acquisition step both ways
   * - ``LOCKCFG_RESET``
     - 0x08042808
     - lock detector thresholds of the register table
   * - ``SEARCH_RESET``
     - 0x2e
     - default PVT step 46 u
   * - ``BIAS_CYCLES``
     - 160
     - length of the bias settle, in reference cycles

The gear 2 gains are the phase-domain model's choice over the three corners
(``python3 -m model.run --choose``, its table in ``doc/gear2_gains.txt``).
Powers of two alone left no pair with under 3 dB of peaking, a bandwidth
inside 0.5 to 2.0 MHz and an integral slew of four times the ramp at every
corner, so KP has a quarter bit: 1.25 · 2^-3 is 5/32 of a code, one shift
and one add in the filter. The gains appear in ``GAINS_RESET`` and in the
twin's defaults, which the equivalence test keeps equal.

Loop bench wrapper
------------------

``pucon_ctrl_cosim`` runs the controller in ngspice through d_cosim. Its
inputs are one vector (``fb_clk``, ``start``, ``manual``, ``early``, ``rst_n``,
``clk_ref``, most significant first), and its outputs leave as ``pvt`` and the
32-bit halves of ``acq`` and ``trk``. The controller comes out of reset in
manual mode with CAL_EN and RECENTRE_EN cleared and GEAR1_FIXED set, so the
banks hold the presets. The wrapper holds a write of CTRL in its setup phase
and completes it at the first rising edge after ``manual`` falls. The warm
start then begins on the next edge. While ``start`` is high the pins show the
decoded presets whatever the controller drives. ``loop_behavioural_cosim``
adds the ideal detector around the same wrapper.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
   * - ``PRESET_PVT``, ``PRESET_ACQ``, ``PRESET_TRK``
     - 40, 32, 32
   * - ``GEAR1_CYCLES``
     - 512 (0 starts in gear 2)
   * - ``GEAR1_KP_LOG2``, ``GEAR1_KI_LOG2``
     - 2, 3
   * - ``GEAR2_KP_LOG2``, ``GEAR2_KI_LOG2``
     - -3, 8

Bit-true twin
-------------

``model/ctrl.py`` holds ``Ctrl``, a Python twin of ``pucon_ctrl`` with the same
parameters as keyword arguments, and ``model/lock_detect.py`` and
``model/monitor.py`` the twins of its two sub-blocks. ``Ctrl.step(early,
fb_count, rst_n, psel, penable, pwrite, paddr, pwdata)`` is one rising edge
of ``clk_ref``. Its arguments are the levels just before the edge, and
``fb_count`` is the feedback domain's binary count since reset at the falling
edge before it, which the twin passes through the Gray code and the
synchroniser itself. After the call the object
holds every registered output (``pvt``, ``acq``, ``trk`` as pin words and
``pvt_code``, ``acq_code``, ``trk_code`` as integers, ``locked``,
``cal_fail``, ``mon_flag``, ``dco_en``, ``ibias``, ``prdata``, ``pready``,
``pslverr``) and the internal registers under their RTL names. The helpers
``ctrl_word``, ``gains_word``, ``preset_word`` and ``recentre_word`` build
register values. The twin runs about 150,000 cycles a second on this machine. It assumes a
running reference, so REF_LOST stays clear.

Logic bench
-----------

The logic bench (``benches/logic.py``, bench ``logic`` of the sign-off) runs
``pucon_ctrl`` in Verilator through cocotb against the phase-domain model's
typical plant. The wrapper ``logic_top`` holds one controller a lane and
makes the reference clock. A lane's detector can be held stuck at one level
whatever the plant's phase. At every rising edge the bench reads the pins of
every lane, steps the plant one reference cycle on those codes and schedules
that cycle's feedback edges, timed in picoseconds from the edge. The
detector's sample reaches ``early`` at the next rising edge, where the
silicon latch passes it at the falling edge. The controller's registers read
``early`` at rising edges and its clock gates while the clock is low, and at
both times the two hold the same value. Long runs of cycles follow each
other through bare simulator callbacks instead of cocotb triggers.

The bus and ``rst_n`` reach the controllers through copies that
``logic_top`` takes whenever the bench counts up its input ``apply``, in the
same time step as the bench's writes. Verilator evaluates any logic fed
straight from a top-level input again at every time step, and with 64 lanes
and their feedback edges that cost more than the rest of the model.

Verilator builds two models, one of two lanes and one of 16, with
``--timing`` for the delays in ``logic_top``. A case runs on the smaller
model that holds its lanes. The lanes that it leaves out stay in reset, and
their clocks are stopped through a clock gate in ``logic_top``, so they cost
the simulator little, and the bench reads and drives the case's own lanes
alone. A case therefore sees exactly what a model of its own lane count
would give it. The signals that the bench drives or reads are made public in
``benches/logic/logic_top.vlt``. The run-time library is compiled once and
copied into both models. The two-lane model, which runs the ramp, is
compiled with ``-O2``. The 16-lane model is compiled as two units, the top
level's scheduling with ``-O1`` and the lanes' code without optimisation,
because its cases run too few cycles to repay a longer compile. The
scheduling tests the clock triggers of every lane at every feedback edge of
any lane, and unoptimised it made a 64-lane cold start that never locks take
three minutes. Verilator writes each lane's logic out again, so a model's
compile grows with its lanes (46 s of processor for 64 lanes against 8.5 s
for 8), which is why the cold start runs its 64 lanes in four parts of 16. Each
part steps the model's plant for all 64 lanes, with the 48 that no
controller follows held on codes 40, 32 and 32, so that each lane meets the
noise that it meets beside the other 63.

Every variable starts at zero and the seed is fixed
(``+verilator+rand+reset+0``, ``+verilator+seed+1``), so runs repeat.
Two-state, ``rst_sync_n`` starts low and never falls, so a register bank on
a gated clock, which stands still in reset, would keep its zeros where
Icarus sees a falling edge from the unknown start and loads the reset
values. ``--x-initial-edge`` gives Verilator the same edges from the start.
The reset test stays in Icarus, because a two-state simulator cannot show an
unknown output.

Each case runs in a simulator of its own, two at a time, and a build or case
starts as soon as a worker is free and what it needs is built. The report
gives every build step's seconds and each case's checks and seconds. The
temperature ramp crosses the range at the specified rate in 800,000 cycles,
both ways. It runs as two simulators, each following one lane through the
ramp while the other lane is held in reset, so that each lane sees exactly
what it sees beside the other. The ramp is not shortened, because at twice
the specified rate the lane from 125 °C drops lock at ramp cycle 246,960.
``make logic-ramp`` runs the ramp alone.

The cold start follows every lane through its ratio calibration and 2,048
cycles after it, and like the calibration and ramp cases it fails on any
fall of ``locked`` once asserted. ``stuck_detector`` holds the detector high
or low in eight locked lanes, in gear 2, early and late in the first
calibration step and in the second, and requires ``locked`` to fall within
10 µs of the stick. A ninth lane locks at I of 44.5, and after its
calibration its DCO drifts up at 150 Hz a cycle until I lies within 1/16
code of the threshold of an upward re-centring, where its detector sticks
high. It requires a re-centring between the stick and the fall of
``locked``, and the fall within 10 µs. ``frequency_loss`` gives six locked
lanes a sudden frequency error of ±0.1, ±0.2 and ±0.3% that the loop can't
follow, requires the same, and prints the time to the fall. A seventh lane
keeps its DCO and must keep lock.

``calibration_rail`` and ``calibration_middle`` ask for calibration in 10
and 9 lanes, each warm-started and locked with re-centring enabled. The ten
start at an acquisition rail, where the step away from it does not fit: at
code 64 with I of 32.5, 44, 48, 52 and 55.5, and at code 0 with I of 31.5,
8.5, 12, 16 and 20. Their DCOs drift at 150 Hz a cycle from lock toward the
middle of the tracking bank until calibration starts, and hold from there.
The nine start at code 32 with ``floor(I)`` from 28 to 36. Each lane must lock,
wait in gear 2 exactly until its step fits (at the rails), step first the
way the rule gives and back, store both ratios within 10% of the plant's
about its lock point, and keep ``locked`` through calibration and 2,048
cycles after it. Until the warm start loads a lane's codes, its DCO is
centred on the codes of the bias settle. A DCO 32 acquisition steps off
through the settle slips cycles, and a lane at code 0 with I of 8.5 (and in
another run one with I of 9) then entered gear 1 with an arbitrary phase
error, swung I to its rail while pulling it in and did not lock.

A case whose outcome is already a failure ends early with the failed check
"case ran to its end". This happens when a lane is not locked before its
kick, when a lane of ``stuck_detector``, ``calibration_rail`` or
``calibration_middle`` does not lock after its warm start, when no lane is
locked and calibrated before the ramp, and when every lane followed through
the ramp has dropped lock. A case never ends early on a pass.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``failures``
     - failed checks over every case, and one for each case that did not run
   * - ``monitor_detect_us``
     - the longest time from a 0.5% frequency error to ``mon_flag``, over 8 lanes
   * - ``stuck_detect_us``
     - the longest time from a stuck detector to the fall of ``locked``, over
       9 lanes (no row of its own)
   * - ``loss_us_0p1pct``, ``loss_us_0p2pct``, ``loss_us_0p3pct``
     - the longest time from a sudden frequency error of that size to the fall
       of ``locked``, over both signs (no row of its own)
   * - ``monitor_false_flags``
     - rises of ``mon_flag`` on a locked loop, over every case
   * - ``reset_unknowns``
     - outputs unknown after reset in the Icarus reset test

``--simulator icarus`` runs the same cases in Icarus. Every case result
holds a digest of the pins bus over every cycle, and ``--traces`` keeps the
case's traces of codes, flags and decisions beside it. ``benches/logic.py
--compare A B`` lists every difference between two folders of results in
checks, figures, outcome, digest and traces. On earlier states of the RTL,
one run in each simulator gave the same case results with equal digests,
also with the sign of the proportional path flipped as the planted fault
``logic_kp_sign`` does. On commit 70f8271 ``--simulator icarus`` passed
every check in 564.0 s of processor time, and ``--compare`` found its 20
case results (the ramp and the cold start give one a part) equal to
Verilator's, digests included. The planted fault has not been run in Icarus
on that commit.

The bench was run on this machine pinned to one core (``taskset -c 7``),
with its two workers sharing that core. On commit 070c96b, with a build for
each of six lane counts, it passed every check in 290.0 s of processor time
and a bench time of 363 s, and under the planted fault it reported 288
failed checks in 297.3 s of processor time and a bench time of 306 s. On
commit 70f8271, with its two builds, every check of the sixteen cases passed
in 179.6 s of processor time and a bench time of 179 s. The build steps took
67 s summed over both workers (26 s for the 16-lane model), the ramp's
simulators 51 s and 52 s and the cold start's four 14 to 19 s each, in wall
time on the shared core. Under the planted fault it reported 301
failed checks in 160.3 s of processor time and a bench time of 160 s.
``--compare`` found the results of the eleven cases that kept their lanes
equal to those of 070c96b, digests included, and the cold start's 256
checks were the same and gave the same cycles of lock and of calibration in
every lane, only the cycle at which each part ended differing. These
figures come from RTL simulation against the model.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Test
     - Covers
   * - ``tests/test_ctrl_twin.py``
     - the RTL in Icarus against the twin, cycle for cycle on every output
       and on the state and integrals, over 201,745 cycles in seven runs
       (cold start around a cycle model of the DCO with a slip, a stuck
       detector, drift and a reset, warm starts and manual mode, acquisition
       misses and ``cal_fail``, random traffic with resets, a stuck detector
       whose run count saturates before lock, and calibration asked for at
       each acquisition rail where its step does not fit until drift has
       moved I), a planted output change that must be reported, and known
       answers for the twin's parts, among them the hand-over arithmetic
       with unequal ratios and a residual below 1/4 acquisition step at
       eight hand-overs of the cycle model
   * - ``make rtl-test``
     - the self-checking unit testbench (registers, bus errors, the LOSS_RUN
       and LOCK_CHANGES ranges, decoders, proportional sign, sigma-delta mean, lock, a slip of
       one feedback edge, the one-sided test on a stuck detector, FREQ_ERR,
       RESTART) and the reset test, which prints ``reset_unknowns``
   * - ``make rtl-lint``, ``make rtl-synth``
     - Verilator with every warning, and Yosys synthesis with ``check -assert``
