import math

from model.lock_detect import LockDetect
from model.monitor import FREQ_PERIOD, Monitor, binary, gray, signed

# sequencer states
OFF, SETTLE, SEARCH, ACQUIRE, TRACK1, TRACK2, RECENTRE, CALIBRATE, MANUAL, FAIL = range(10)
STATE_NAMES = ["OFF", "SETTLE", "SEARCH", "ACQUIRE", "TRACK1", "TRACK2", "RECENTRE", "CALIBRATE", "MANUAL", "FAIL"]

# band search phases
COUNT_A, DIVIDE_A, COUNT_B, DIVIDE_B, COUNT_C = range(5)

# register addresses
CTRL, GAINS, PRESET, RECENTRE_REG, LOCKCFG, SEARCH_REG, STATUS, CODES, FREQ_ERR, MONITOR, INTEGRAL = (
    4 * k for k in range(11))

CTRL_MASK = 0x000000FF
GAINS_MASK = 0x0FFFFFFF
PRESET_MASK = 0x007F7F7F
RECENTRE_MASK = 0xFFFFFFFF
LOCKCFG_MASK = 0x3F0F3F3F
SEARCH_MASK = 0x000000FF

# shipping defaults, a cold start
CTRL_DEFAULT = 0x99           # enable, cold start, calibration, re-centring, ibias 2
# a KP's quarter bit multiplies 2^KP by 1.25, so a gain is log2 of 2^e or of 1.25 * 2^e
QUARTER = math.log2(1.25)
GEAR2_KP_LOG2 = -3 + QUARTER
GEAR2_KI_LOG2 = 8
GEAR1_KP_LOG2 = 2
GEAR1_KI_LOG2 = 3
GEAR1_CYCLES = 2048
# the tracking gears and the lock detector take early from a flop on the reference clock
HELD_CYCLES = 1
# gear 2 starts from the mean of I over gear 1's last 8 cycles
MEAN_LOG2 = 3
MEAN_CYCLES = 1 << MEAN_LOG2
PRESET_DEFAULT = (32 << 16) | (32 << 8) | 40
RATIO_DEFAULT = 28 << 10
# LOSS_RUN in 16 cycles: 640 equal decisions in a row lose lock. A write below the reset value
# or above 48 is refused, and so is one with LOCK_CHANGES of zero.
LOSS_RUN_DEFAULT = 40
LOSS_RUN_LOW, LOSS_RUN_HIGH = LOSS_RUN_DEFAULT, 48
LOCKCFG_DEFAULT = (8 << 24) | (4 << 16) | (LOSS_RUN_DEFAULT << 8) | 8
SEARCH_DEFAULT = 46
BIAS_CYCLES = 160

PVT_CENTRE = 40
PVT_TOP = 79
CODE_TOP = 64
INTEGRAL_TOP = 0xFFFF
ONE = 1 << 10
CENTRE = 32 << 10
SEARCH_SETTLE = 16
DIVIDE_BITS = 24
DIVIDE_MASK = (1 << DIVIDE_BITS) - 1
ACQUIRE_CYCLES = 16384
ACQUIRE_KI = 256
ACQUIRE_LOW, ACQUIRE_HIGH = 28, 36
ACQUIRE_RETRIES = 2
RECENTRE_CYCLES = 256
CAL_SETTLE, CAL_AVERAGE = 512, 256
# Each mean averages the counts just before the last and is taken from the sum on the last,
# because the sum of the cycle itself would come too late.
RECENTRE_WINDOW = range(RECENTRE_CYCLES // 2 - 1, RECENTRE_CYCLES - 1)
CAL_WINDOW = range(CAL_SETTLE - 1, CAL_SETTLE + CAL_AVERAGE - 1)
CAL_LOW, CAL_HIGH = 4 << 10, 60 << 10
# a calibration step away from an acquisition rail keeps I this far inside its own range
RAIL_ROOM = 4 << 10


def kp_fields(kp_log2):
    """The 3-bit exponent and the quarter bit of a KP given as its log2."""
    exponent = math.floor(kp_log2 + 1e-9)
    rest = kp_log2 - exponent
    if abs(rest) < 1e-9:
        quarter = 0
    elif abs(rest - QUARTER) < 1e-9:
        quarter = 1
    else:
        raise ValueError(f"KP 2^{kp_log2:g} is neither 2^e nor 1.25 * 2^e")
    if not -4 <= exponent <= 2:
        raise ValueError(f"KP 2^{kp_log2:g} has its exponent outside -4 to 2")
    return exponent & 7, quarter


def kp_text(kp_log2):
    exponent, quarter = kp_fields(kp_log2)
    return f"2^{signed(exponent, 3)}" + (" x 1.25" if quarter else "")


def gains_word(kp2=GEAR2_KP_LOG2, ki2=GEAR2_KI_LOG2, kp1=GEAR1_KP_LOG2, ki1=GEAR1_KI_LOG2,
               gear1_cycles=GEAR1_CYCLES):
    (e2, q2), (e1, q1) = kp_fields(kp2), kp_fields(kp1)
    return ((gear1_cycles & 0xFFF) << 16) | ((ki1 & 15) << 12) | (q1 << 11) | (e1 << 8) | ((ki2 & 15) << 4) | (
        q2 << 3) | e2


def ctrl_word(enable=1, mode=0, cal_en=1, recentre_en=1, gear1_fixed=0, ibias=2):
    return (ibias << 6) | (gear1_fixed << 5) | (recentre_en << 4) | (cal_en << 3) | (mode << 1) | enable


def preset_word(pvt=40, acq=32, trk=32):
    return (trk << 16) | (acq << 8) | pvt


def recentre_word(ratio_up=RATIO_DEFAULT, ratio_down=RATIO_DEFAULT):
    return (ratio_down << 16) | ratio_up


GAINS_DEFAULT = gains_word()
RECENTRE_DEFAULT = recentre_word()


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def therm(code):
    return (1 << code) - 1


def pvt_cells(code):
    code = min(code, PVT_TOP)
    return (((1 << (code >> 4)) - 1) << 4) | (code & 15)


# the restoring divider gives all ones for a zero denominator
def divide(numerator, denominator):
    if denominator == 0:
        return DIVIDE_MASK
    return (numerator & DIVIDE_MASK) // denominator


def kp_value(field, quarter=0):
    """KP in 1/1024 codes: 2^field, times 1.25 with the quarter bit (a shift and an add)."""
    log2 = signed(field, 3)
    base = 64 << (min(log2, 2) + 4)
    return base + (base >> 2 if quarter else 0)


def ki_value(field):
    return ONE >> min(field, 10)


def window_half(ratio):
    return ((ratio >> 10) + 10) >> 1


def count_error(count, cycles, limit, shift):
    return clamp(count - cycles, -limit, limit) << shift


class Ctrl:
    def __init__(self, CTRL_RESET=CTRL_DEFAULT, GAINS_RESET=GAINS_DEFAULT, PRESET_RESET=PRESET_DEFAULT,
                 RECENTRE_RESET=RECENTRE_DEFAULT, LOCKCFG_RESET=LOCKCFG_DEFAULT, SEARCH_RESET=SEARCH_DEFAULT,
                 BIAS_CYCLES=BIAS_CYCLES):
        self.CTRL_RESET = CTRL_RESET & CTRL_MASK
        self.GAINS_RESET = GAINS_RESET & GAINS_MASK
        self.PRESET_RESET = PRESET_RESET & PRESET_MASK
        self.RECENTRE_RESET = RECENTRE_RESET & RECENTRE_MASK
        self.LOCKCFG_RESET = LOCKCFG_RESET & LOCKCFG_MASK
        self.SEARCH_RESET = SEARCH_RESET & SEARCH_MASK
        self.BIAS_CYCLES = BIAS_CYCLES
        self.reset()

    def reset(self):
        self.reset_sync = 0

        self.ctrl = self.CTRL_RESET
        self.gains = self.GAINS_RESET
        self.preset = self.PRESET_RESET
        self.recentre = self.RECENTRE_RESET
        self.lockcfg = self.LOCKCFG_RESET
        self.search = self.SEARCH_RESET

        preset_pvt, preset_acq, preset_trk = self.preset_codes()
        self.state = OFF
        self.count = 0
        self.locked = 0
        self.cal_fail = 0
        self.cal_done = 0
        self.relock = 0
        self.retries = 0
        self.losses = 0
        self.dco_en = 0

        self.pvt_code = preset_pvt
        self.acq_code = preset_acq
        self.trk_code = preset_trk
        self.integral = min(preset_trk, 63) << 10
        self.acq_integral = min(preset_acq, 63) << 10
        self.sd_acc = 0

        self.lock = LockDetect()
        self.acq_mark = 0
        self.gap_mark = 0
        self.gap_last = 0
        self.acq_window_sum = 0
        self.acq_strayed = 0

        self.phase = COUNT_A
        self.mark = 0
        self.error_a = 0
        self.jump = 0
        self.step_codes = 1
        self.step_size = 0
        self.numerator = 0
        self.denominator = 0
        self.negative = 0

        self.direction_up = 0
        self.second = 0
        self.i_pre = 0
        self.sum = 0
        self.early_held = 0
        self.step_pending = 0

        self.monitor = Monitor()

        self.prdata = 0
        self.pready = 0
        self.pslverr = 0

        self.pvt = pvt_cells(preset_pvt)
        self.acq = therm(preset_acq)
        self.trk = therm(preset_trk)

    # register fields

    @property
    def ibias(self):
        return (self.ctrl >> 6) & 3

    def preset_codes(self):
        preset = self.preset
        return (min(preset & 0x7F, PVT_TOP), min((preset >> 8) & 0x7F, CODE_TOP),
                min((preset >> 16) & 0x7F, CODE_TOP))

    @property
    def ratio_up(self):
        return self.recentre & 0xFFFF

    @property
    def ratio_down(self):
        return self.recentre >> 16

    # the monitor's registers, under their RTL names
    @property
    def fb_sync(self):
        return self.monitor.fb_sync

    @property
    def slip(self):
        return self.monitor.slip

    @property
    def mon_flag(self):
        return self.monitor.mon_flag

    @property
    def ref_lost(self):
        return self.monitor.ref_lost

    @property
    def gray_sync(self):
        return self.monitor.gray_sync

    @property
    def ref_count(self):
        return self.monitor.ref_count

    @property
    def d0(self):
        return self.monitor.d0

    @property
    def freq_err(self):
        return self.monitor.freq_err

    @property
    def early_last(self):
        return self.lock.early_last

    def status(self):
        return ((self.losses << 16) | (self.retries << 10) | (self.relock << 9) | (self.ref_lost << 8)
                | (self.cal_done << 7) | (self.mon_flag << 6) | (self.cal_fail << 5) | (self.locked << 4)
                | self.state)

    def read(self, address):
        word = address >> 2
        if word == 0:
            return self.ctrl
        if word == 1:
            return self.gains
        if word == 2:
            return self.preset
        if word == 3:
            return self.recentre
        if word == 4:
            return self.lockcfg
        if word == 5:
            return self.search
        if word == 6:
            return self.status()
        if word == 7:
            return (self.trk_code << 16) | (self.acq_code << 8) | self.pvt_code
        if word == 8:
            return self.freq_err & 0xFFFFFFFF
        if word == 9:
            return self.slip & 0xFFFFFFFF
        if word == 10:
            return (self.acq_integral << 16) | self.integral
        return 0

    @staticmethod
    def bus_error(address, write, data=0):
        word = address >> 2
        if (address & 3) != 0 or word > 10 or (write and word >= 6):
            return True
        if not (write and address == LOCKCFG):
            return False
        return not LOSS_RUN_LOW <= (data >> 8) & 0x3F <= LOSS_RUN_HIGH or data & 0x3F == 0

    # One call is one rising edge of clk_ref, with the levels just before it.
    # fb_count is the feedback domain's binary count since reset at the falling
    # edge of clk_ref before this edge, where the monitor samples it. The twin
    # assumes a running reference, so the reference-loss detector of that domain
    # stays clear.
    def step(self, early, fb_count, rst_n=1, psel=0, penable=0, pwrite=0, paddr=0, pwdata=0):
        if not rst_n:
            self.reset()
            return self
        released = self.reset_sync >> 1
        self.reset_sync = ((self.reset_sync << 1) | 1) & 3
        if released:
            self.edge(1 if early else 0, fb_count, psel, penable, pwrite, paddr, pwdata)
        return self

    def edge(self, early, fb_count, psel, penable, pwrite, paddr, pwdata):
        ctrl = self.ctrl
        enable = ctrl & 1
        warm = (ctrl >> 1) & 1
        manual = (ctrl >> 2) & 1
        cal_en = (ctrl >> 3) & 1
        recentre_en = (ctrl >> 4) & 1
        gear1_fixed = (ctrl >> 5) & 1
        gains = self.gains
        gear1_cycles = gains >> 16
        lockcfg = self.lockcfg
        ratio_up = self.recentre & 0xFFFF
        ratio_down = self.recentre >> 16
        half = window_half(max(ratio_up, ratio_down))

        state = self.state
        count = self.count
        locked = self.locked
        e = 1 if early else -1
        held = self.early_held
        e_held = 1 if held else -1
        monitor = self.monitor
        mon_flag = monitor.mon_flag
        fb_sync = monitor.fb_sync
        gap = (fb_sync - monitor.ref_count) & 0xFFFF

        # apb
        write = psel and penable and self.pready and pwrite and not self.pslverr
        restart = write and paddr == CTRL and (pwdata >> 8) & 1

        state_next = state
        count_next = count
        locked_next = locked
        cal_fail_next = self.cal_fail
        cal_done_next = self.cal_done
        relock_next = self.relock
        retries_next = self.retries
        losses_next = self.losses
        pvt_next = self.pvt_code
        acq_next = self.acq_code
        trk_next = self.trk_code
        integral_next = self.integral
        acq_integral_next = self.acq_integral
        sd_acc_next = 0
        window_clear = 0
        acq_mark_next = self.acq_mark
        acq_window_sum_next = 0
        acq_strayed_next = 0
        phase_next = self.phase
        mark_next = self.mark
        error_a_next = self.error_a
        jump_next = self.jump
        step_codes_next = self.step_codes
        step_size_next = self.step_size
        numerator_next = self.numerator
        denominator_next = self.denominator
        negative_next = self.negative
        direction_next = self.direction_up
        second_next = self.second
        i_pre_next = self.i_pre
        sum_next = self.sum
        step_pending_next = 0
        recentre_next = self.recentre

        start = 0
        search_start = 0
        lose = 0
        filter_on = 0
        load_trk = -1
        step_up = -1

        # lock detector
        lock = self.lock
        lock.decide(held, self.trk_code, lockcfg)
        window_end = lock.window_end
        changes_total = lock.changes_total
        rail = lock.rail
        lost = locked and (lock.one_sided or mon_flag)

        # sequencer
        if restart:
            state_next = SETTLE
            count_next = 0
            locked_next = 0
        elif not enable:
            state_next = OFF
            locked_next = 0
        elif manual:
            state_next = MANUAL
            locked_next = 0
            pvt_next, acq_next, load_trk = self.preset_codes()
            integral_next = min(load_trk, 63) << 10
            acq_integral_next = min(acq_next, 63) << 10
        elif state == OFF:
            state_next = SETTLE
            count_next = 0
        elif state == SETTLE:
            count_next = count + 1
            if count + 1 >= self.BIAS_CYCLES:
                start = 1
        elif state == MANUAL:
            start = 1
        elif state in (TRACK1, TRACK2, RECENTRE, CALIBRATE):
            filter_on = 1
            gear2 = state == TRACK2
            if gear2:
                kp = kp_value(gains & 7, (gains >> 3) & 1)
                ki = ki_value((gains >> 4) & 15)
            else:
                kp = kp_value((gains >> 8) & 7, (gains >> 11) & 1)
                ki = ki_value((gains >> 12) & 15)
            # a step decided on the last edge moves I by its ratio on this one, if the code moves
            moved = 0
            if self.step_pending:
                if self.direction_up:
                    moved = -ratio_up if self.acq_code < CODE_TOP else 0
                else:
                    moved = ratio_down if self.acq_code > 0 else 0
            integral_next = clamp(self.integral + e_held * ki + moved, 0, INTEGRAL_TOP)
            base = integral_next
            whole = base >> 10

            if state == TRACK2:
                count_next = 0 if locked else count + 1
                # a calibration step must leave I, moved by its ratio, within 0 to 64, and four
                # codes inside it for a step away from a rail, tested on I before this edge
                calibrating = locked and cal_en and not self.cal_done
                if calibrating:
                    up_fits = self.acq_code < CODE_TOP and self.integral >= ratio_up + (
                        RAIL_ROOM if self.acq_code == 0 else 0)
                    down_fits = self.acq_code > 0 and self.integral + ratio_down + (
                        RAIL_ROOM if self.acq_code == CODE_TOP else 0) <= INTEGRAL_TOP
                    calibrating = up_fits or down_fits
                if rail or (not locked and count == ACQUIRE_CYCLES - 1) or lost:
                    lose = 1
                elif lock.lock_ready and not locked:
                    locked_next = 1
                elif calibrating:
                    # up first from floor(I) of 32, unless only down fits; where neither fits,
                    # calibration waits in gear 2 with re-centring live
                    state_next = CALIBRATE
                    second_next = 0
                    step_up = int(up_fits and (whole >= 32 or not down_fits))
                elif recentre_en and whole > 32 + half and self.acq_code < CODE_TOP:
                    state_next = RECENTRE
                    step_up = 1
                elif recentre_en and whole < 32 - half and self.acq_code > 0:
                    state_next = RECENTRE
                    step_up = 0
            elif state == TRACK1:
                count_next = count + 1
                # I summed over the last cycles of each window, so that gear 2 starts from the
                # mean of gear 1's limit cycle rather than from wherever the cycle left I
                sum_next = base if count % 64 == 64 - MEAN_CYCLES else (self.sum + base) & 0xFFFFFF
                if window_end and lock.good and not gear1_fixed:
                    state_next = TRACK2
                    integral_next = (self.sum + base) >> MEAN_LOG2
                elif count + 1 >= gear1_cycles:
                    state_next = TRACK2
            elif state == RECENTRE:
                count_next = count + 1
                if count in RECENTRE_WINDOW:
                    sum_next = self.sum + base
                if rail or lost:
                    lose = 1
                elif count == RECENTRE_CYCLES - 1:
                    mean = (self.sum >> 7) & 0xFFFF
                    if self.direction_up:
                        ratio = ratio_up
                        measured = self.i_pre - mean
                    else:
                        ratio = ratio_down
                        measured = mean - self.i_pre
                    if ratio <= 2 * measured <= 4 * ratio:
                        measured &= 0xFFFF
                        if self.direction_up:
                            recentre_next = (recentre_next & 0xFFFF0000) | measured
                        else:
                            recentre_next = (recentre_next & 0xFFFF) | (measured << 16)
                    state_next = TRACK2
            else:
                count_next = count + 1
                if count in CAL_WINDOW:
                    sum_next = self.sum + base
                if lost:
                    lose = 1
                elif count == CAL_SETTLE + CAL_AVERAGE - 1:
                    mean = (self.sum >> 8) & 0xFFFF
                    measured = self.i_pre - mean if self.direction_up else mean - self.i_pre
                    if CAL_LOW <= measured < CAL_HIGH:
                        if self.direction_up:
                            recentre_next = (recentre_next & 0xFFFF0000) | measured
                        else:
                            recentre_next = (recentre_next & 0xFFFF) | (measured << 16)
                    if self.second:
                        state_next = TRACK2
                        cal_done_next = 1
                    else:
                        second_next = 1
                        step_up = 1 - self.direction_up

            # acquisition step, decided here and taken on the next edge with I moved back
            if step_up >= 0 and not lose:
                direction_next = step_up
                i_pre_next = base
                sum_next = 0
                count_next = 0
                step_pending_next = 1
            if self.step_pending and not lose:
                if self.direction_up:
                    acq_next = min(self.acq_code + 1, CODE_TOP)
                else:
                    acq_next = max(self.acq_code - 1, 0)
        elif state == ACQUIRE:
            count_next = count + 1
            acq_integral_next = clamp(self.acq_integral + e * ACQUIRE_KI, 0, INTEGRAL_TOP)
            whole = acq_integral_next >> 10
            acq_next = clamp(whole + e, 0, CODE_TOP)
            code_total = self.acq_window_sum + acq_next
            acq_window_sum_next = 0 if window_end else code_total
            strayed = self.acq_strayed or abs(whole - self.acq_mark) > 1
            acq_strayed_next = 0 if window_end else int(strayed)
            timeout = count == ACQUIRE_CYCLES - 1
            settled = False
            if window_end:
                # the gap of the edge before the window's end, which the RTL compares a cycle ahead
                gap_change = signed(self.gap_last - self.gap_mark, 16)
                settled = changes_total >= (lockcfg & 0x3F) and not strayed and -1 <= gap_change <= 1
                acq_mark_next = whole
            # the bank code averaged over the window, because the integral's own mean sits
            # about 3/8 code above the centring code (floor plus quarter-code steps)
            if settled or timeout:
                rounded = (code_total + 32) >> 6
                up = rounded > 32
                handover = 0
                if self.relock:
                    if timeout:
                        search_start = 1
                    else:
                        handover = 1
                elif not (timeout or rounded < ACQUIRE_LOW or rounded > ACQUIRE_HIGH):
                    handover = 1
                elif (up and self.pvt_code == PVT_TOP) or (not up and self.pvt_code == 0):
                    state_next = FAIL
                    cal_fail_next = 1
                elif self.retries < ACQUIRE_RETRIES:
                    pvt_next = self.pvt_code + (1 if up else -1)
                    retries_next = self.retries + 1
                    acq_integral_next = CENTRE
                    acq_next = 32
                    acq_mark_next = 32
                    acq_window_sum_next = 0
                    acq_strayed_next = 0
                    count_next = 0
                    window_clear = 1
                elif timeout:
                    state_next = FAIL
                    cal_fail_next = 1
                else:
                    handover = 1
                if handover:
                    fraction = code_total - (rounded << 6)
                    ratio = ratio_up if fraction >= 0 else ratio_down
                    acq_next = rounded
                    integral_next = CENTRE + ((fraction * ratio) >> 6)
                    load_trk = integral_next >> 10
                    state_next = TRACK1 if gear1_cycles else TRACK2
                    count_next = 0
        elif state == SEARCH:
            count_next = count + 1
            phase = self.phase
            if phase == COUNT_A or phase == COUNT_B or phase == COUNT_C:
                cycles = 256 if phase == COUNT_A else 512 if phase == COUNT_B else 1024
                if count == SEARCH_SETTLE:
                    mark_next = fb_sync
                if count == SEARCH_SETTLE + cycles:
                    counted = (fb_sync - self.mark) & 0xFFFF
                    count_next = 0
                    step_default = self.search
                    if phase == COUNT_A:
                        error = count_error(counted, 256, 511, 6)
                        error_a_next = error
                        numerator_next = abs(error) + (step_default >> 1)
                        denominator_next = step_default
                        negative_next = int(error < 0)
                        phase_next = DIVIDE_A
                    elif phase == COUNT_B:
                        error = count_error(counted, 512, 1023, 5)
                        difference = self.error_a - error
                        measured = (abs(self.jump) >= 16 and difference != 0
                                    and (difference > 0) == (self.jump > 0))
                        codes = abs(self.jump) if measured else 1
                        size = abs(difference) if measured else step_default
                        step_codes_next = codes
                        step_size_next = size
                        numerator_next = abs(error) * codes + (size >> 1)
                        denominator_next = size
                        negative_next = int(error < 0)
                        phase_next = DIVIDE_B
                    else:
                        error = count_error(counted, 1024, 2047, 4)
                        if 2 * abs(error) * self.step_codes > self.step_size:
                            pvt_next = clamp(self.pvt_code + (1 if error > 0 else -1), 0, PVT_TOP)
                        state_next = ACQUIRE
                        acq_integral_next = CENTRE
                        acq_next = 32
            elif count == DIVIDE_BITS:
                quotient = min(divide(self.numerator, self.denominator), 127)
                pvt_next = clamp(self.pvt_code + (-quotient if self.negative else quotient), 0, PVT_TOP)
                if phase == DIVIDE_A:
                    jump_next = pvt_next - self.pvt_code
                    phase_next = COUNT_B
                else:
                    phase_next = COUNT_C
                count_next = 0
        else:
            cal_fail_next = 1

        # losses and starts
        if lose:
            locked_next = 0
            losses_next = min(self.losses + 1, 255)
            if self.relock:
                search_start = 1
            else:
                state_next = ACQUIRE
                relock_next = 1
                count_next = 0
                acq_next = self.acq_code
                acq_integral_next = min(self.acq_code, 63) << 10
                integral_next = CENTRE
                load_trk = 32
        if start:
            locked_next = 0
            cal_fail_next = 0
            cal_done_next = 0
            relock_next = 0
            retries_next = 0
            count_next = 0
            if warm:
                pvt_next, acq_next, load_trk = self.preset_codes()
                integral_next = min(load_trk, 63) << 10
                acq_integral_next = min(acq_next, 63) << 10
                state_next = TRACK1 if gear1_cycles else TRACK2
            else:
                search_start = 1
        if search_start:
            state_next = SEARCH
            phase_next = COUNT_A
            count_next = 0
            locked_next = 0
            relock_next = 0
            retries_next = 0
            pvt_next = PVT_CENTRE
            acq_next = 32
            acq_integral_next = CENTRE
            integral_next = CENTRE
            load_trk = 32
        fresh = state_next != state
        if fresh:
            count_next = 0
            if state_next == ACQUIRE:
                acq_mark_next = acq_integral_next >> 10
        if locked_next:
            relock_next = 0

        # tracking code
        if load_trk >= 0:
            trk_next = load_trk
        elif filter_on:
            y = base + e_held * kp
            total = self.sd_acc + (y & 1023)
            sd_acc_next = total & 1023
            trk_next = clamp((y >> 10) + (total >> 10), 0, CODE_TOP)

        # apb read side, from the registers before this edge
        setup = psel and not penable
        error = setup and self.bus_error(paddr, pwrite, pwdata)
        self.prdata = self.read(paddr) if setup and not pwrite and not error else 0
        self.pready = 1 if setup else 0
        self.pslverr = 1 if error else 0

        monitor.commit(fb_count, locked_next and not locked)

        # apb writes take precedence over the calibration's own update
        if write:
            if paddr == CTRL:
                self.ctrl = pwdata & CTRL_MASK
            elif paddr == GAINS:
                self.gains = pwdata & GAINS_MASK
            elif paddr == PRESET:
                self.preset = pwdata & PRESET_MASK
            elif paddr == RECENTRE_REG:
                recentre_next = pwdata & RECENTRE_MASK
            elif paddr == LOCKCFG:
                self.lockcfg = pwdata & LOCKCFG_MASK
            elif paddr == SEARCH_REG:
                self.search = pwdata & SEARCH_MASK

        # commit
        self.state = state_next
        self.count = count_next & 0x3FFF
        self.locked = locked_next
        self.cal_fail = cal_fail_next
        self.cal_done = cal_done_next
        self.relock = relock_next
        self.retries = retries_next
        self.losses = losses_next
        self.dco_en = 0 if state_next == OFF else 1
        self.integral = integral_next
        self.acq_integral = acq_integral_next
        self.sd_acc = sd_acc_next
        lock.commit(held, window_clear, state == TRACK2 and enable and not manual and not restart, fresh)
        self.acq_mark = acq_mark_next
        self.acq_window_sum = acq_window_sum_next
        self.acq_strayed = acq_strayed_next
        if lock.window == 0:
            self.gap_mark = gap
        self.gap_last = gap
        self.phase = phase_next
        self.mark = mark_next
        self.error_a = error_a_next
        self.jump = jump_next
        self.step_codes = step_codes_next
        self.step_size = step_size_next
        self.numerator = numerator_next
        self.denominator = denominator_next
        self.negative = negative_next
        self.direction_up = direction_next
        self.second = second_next
        self.i_pre = i_pre_next
        self.sum = sum_next
        self.early_held = early
        self.step_pending = step_pending_next
        self.recentre = recentre_next
        if pvt_next != self.pvt_code:
            self.pvt_code = pvt_next
            self.pvt = pvt_cells(pvt_next)
        if acq_next != self.acq_code:
            self.acq_code = acq_next
            self.acq = (1 << acq_next) - 1
        if trk_next != self.trk_code:
            self.trk_code = trk_next
            self.trk = (1 << trk_next) - 1
