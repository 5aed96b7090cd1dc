import functools
import os
import random
import traceback

import numpy as np

import cocotb

from logic_harness import Bench, Plants, bits, case_name, case_part, load_params, results_folder
from logic_measure import F_TARGET, T_REF_US, Dco, detection_cycles, flag_rises, sigma_delta_excess

from model import ctrl as twin_model
from model import params as model_params

TEMP = 27.0
SEED = 7

SETTLE, ACQUIRE, TRACK1, TRACK2 = twin_model.SETTLE, twin_model.ACQUIRE, twin_model.TRACK1, twin_model.TRACK2
CALIBRATE, RECENTRE = twin_model.CALIBRATE, twin_model.RECENTRE

LOCK_LIMIT = 8000                     # 100 us
MONITOR_LIMIT = 800                   # 10 us
LOSS_LIMIT = 800                      # a real loss deasserts locked within 10 us
CALIBRATION_CYCLES = 2 * (twin_model.CAL_SETTLE + twin_model.CAL_AVERAGE)
AFTER_CALIBRATION = 2048

# bias settle, band search and three acquisition gears, with margin
CAL_FAIL_LIMIT = 160 + 1900 + 3 * 16384 + 1200

# The ramp runs at the specified rate in both directions. At twice that rate
# (400,000 cycles) the lane from 125 C drops lock at ramp cycle 246,960, so a
# shorter ramp would fail on its own account.
RAMP_CYCLES = 800000
WINDOW = 64
RECENTRE_HOLD = 256
ONE = 1024


def ctrl_word(enable=1, mode=0, cal_en=1, recentre_en=1, gear1_fixed=0, ibias=2, restart=0):
    return (enable | mode << 1 | cal_en << 3 | recentre_en << 4 | gear1_fixed << 5 | ibias << 6
            | restart << 8)


def preset_word(pvt, acq, trk):
    return pvt | acq << 8 | trk << 16


def ratio_word(up, down):
    return (int(round(up * ONE)) & 0xFFFF) | (int(round(down * ONE)) & 0xFFFF) << 16


class Decided(Exception):
    """Raised by a case whose outcome is already a failure, to end it early."""


def end_if_failed(bench, reason):
    """Ends the case once a check has failed, so that a broken design does
    not run every wait to its limit. The early end is itself a failed check."""
    if bench.checks.failures():
        raise Decided(f"{reason}, {bench.since_release()} cycles after release")


def case(function):
    """Runs a case body and always leaves its result, so that a case that
    stops part-way is counted and never read as a pass."""
    @cocotb.test()
    @functools.wraps(function)
    async def wrapper(dut):
        bench = Bench(dut, case_name(function.__name__))
        ended = None
        try:
            await bench.start()
            await function(bench)
        except Decided as reason:
            ended = str(reason)
            bench.checks.check("case ran to its end", False, f"ended early: {ended}")
            if "false_flags" not in bench.checks.figures:
                bench.checks.figures["false_flags"] = flags_so_far(bench)
        except Exception as error:
            bench.checks.check("case ran to its end", False, f"{type(error).__name__}: {error}")
            bench.checks.items[-1]["trace"] = traceback.format_exc()[-2000:]
            keep_record(bench)
            bench.checks.save(results_folder(), complete=False)
            raise
        keep_record(bench)
        bench.checks.save(results_folder(), ended=ended)
        if bench.checks.failures():
            dut._log.error(f"{bench.checks.failures()} checks failed")
    return wrapper


def keep_record(bench):
    """The digest of the pins over every cycle, and on request the traces,
    so that runs on two simulators can be compared."""
    bench.checks.pins_digest = bench.pins_digest()
    if os.environ.get("LOGIC_TRACES"):
        bench.save_traces(results_folder())


def first(values, start=0, value=1):
    for index in range(start, len(values)):
        if values[index] == value:
            return index
    return None


class Calibrated:
    """Stop condition: every lane has finished its ratio calibration.
    at[lane] is the cycle from the release at which cal_done rose."""

    def __init__(self, lanes):
        self.at = [None] * lanes

    def __call__(self, bench):
        now = bench.since_release()
        for lane, values in enumerate(bench.internal["cal_done"]):
            if self.at[lane] is None and values and values[-1]:
                self.at[lane] = now
        return all(at is not None for at in self.at)

    def lasted(self, bench, cycles):
        return all(at is not None and bench.since_release() - at >= cycles for at in self.at)


class Relocked:
    """Stop condition: every lane has lost lock and locked again."""

    def __init__(self, lanes):
        self.lost = [False] * lanes
        self.again = [False] * lanes

    def __call__(self, bench):
        for lane, pin in enumerate(bench.pins):
            if not pin.locked:
                self.lost[lane] = True
            elif self.lost[lane]:
                self.again[lane] = True
        return all(self.again)


def held_from(values, start):
    """True when values stay set from start to the end."""
    return start is not None and all(values[start:])


def false_flags(bench, lane, start=0, stop=None):
    """mon_flag rises while the loop was locked, between two cycles."""
    trace = bench.trace
    return flag_rises(trace["mon_flag"][lane][start:stop], trace["locked"][lane][start:stop])


def flags_so_far(bench, lanes=None):
    return sum(false_flags(bench, lane) for lane in (range(bench.lanes) if lanes is None else lanes))


def undisturbed_flags(bench, kick_at):
    """False flags before a deliberate disturbance and after the relock that
    follows it, over every lane."""
    total = 0
    for lane, locked in enumerate(bench.trace["locked"]):
        total += false_flags(bench, lane, 0, kick_at)
        lost = first(locked, kick_at, 0)
        again = first(locked, lost) if lost is not None else None
        if again is not None:
            total += false_flags(bench, lane, again)
    return total


async def warm_start(bench, presets, cal_en=0, recentre_en=1, ratios=None):
    """Presets and a warm start, written during the bias settle."""
    for lane, (pvt, acq, trk) in enumerate(presets):
        await bench.write_ok("PRESET", preset_word(pvt, acq, trk), lane)
        if ratios is not None:
            await bench.write_ok("RECENTRE", ratio_word(*ratios[lane]), lane)
    await bench.write_ok("CTRL", ctrl_word(mode=1, cal_en=cal_en, recentre_en=recentre_en))


def state_path(bench, lane, limit=14):
    """Sequencer states with the cycle and codes at which each was entered."""
    states = bench.internal["state"][lane]
    trace = bench.trace
    steps = [k for k in range(len(states)) if k == 0 or states[k] != states[k - 1]]
    return " ".join(f"{twin_model.STATE_NAMES[states[k]]}@{k}({trace['pvt'][lane][k]},"
                    f"{trace['acq'][lane][k]},{trace['trk'][lane][k]})" for k in steps[:limit])


def all_locked(bench):
    return all(pin.locked for pin in bench.pins)


def locked_before(bench, kick_at, labels):
    """Checks that every lane was locked before its kick, and ends the case
    if one was not, because what follows the kick needs the lock."""
    for lane, label in enumerate(labels):
        bench.checks.check(f"locked before the kick, {label}", bench.trace["locked"][lane][kick_at - 1] == 1)
    end_if_failed(bench, "a lane was not locked before the kick")


# 1. cold starts

# The cold start's 64 lanes run as parts of COLD_START_LANES // bench.lanes lanes, each on a
# plant of all 64 lanes that follows its own, so that every lane meets the noise that it meets
# beside the other 63.
COLD_START_LANES = 64


@case
async def cold_start(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    first_lane = (case_part() or 0) * lanes
    if first_lane + lanes > COLD_START_LANES:
        raise ValueError(f"part {case_part()} of {lanes} lanes lies beyond the cold start's {COLD_START_LANES}")
    step = dco.pvt_step()
    coarse = np.array([-150e6, -90e6, -40e6, -12e6, 0.0, 25e6, 70e6, 140e6])
    fine = step * np.arange(8) / 8
    offsets = (coarse[:, None] + fine[None, :]).ravel()
    phases = ((np.arange(COLD_START_LANES) * 0.618034) % 1.0 - 0.5) * 12.5e-9

    # The unlucky starts put the target half a PVT step from a code and the
    # first feedback edge on the detector's decision point.
    offsets[0] = offsets[1] = step / 2
    phases[0], phases[1] = 0.0, -1e-12

    bench.watch = ("state", "cal_done")
    await bench.reset(Plants(params, COLD_START_LANES, phases, offsets, seed=SEED,
                             follow=range(first_lane, first_lane + lanes)))
    await bench.run(LOCK_LIMIT + 1, until=all_locked)

    # every lane followed through its ratio calibration and AFTER_CALIBRATION cycles more
    calibrated = Calibrated(lanes)
    await bench.run(CALIBRATION_CYCLES + AFTER_CALIBRATION + 200,
                    until=lambda bench: calibrated(bench) and calibrated.lasted(bench, AFTER_CALIBRATION))

    trace = bench.trace
    times = []
    falls = 0
    for lane in range(lanes):
        # trace entry k holds the outputs after edge k + 1 from the release
        locked_at = first(trace["locked"][lane])
        when = None if locked_at is None else locked_at + 1
        number = first_lane + lane
        label = f"lane {number} offset {offsets[number] / 1e6:+.2f} MHz phase {phases[number] * 1e12:+.0f} ps"
        if when is None:
            detail = "never locked, " + state_path(bench, lane)
        else:
            detail = f"locked {when} cycles after release"
        bench.checks.check(f"locked within 100 us, {label}", when is not None and when <= LOCK_LIMIT, detail)
        bench.checks.check(f"no cal_fail, {label}", not any(trace["cal_fail"][lane]))
        done = calibrated.at[lane]
        bench.checks.check(f"calibrated and followed {AFTER_CALIBRATION} cycles more, {label}",
                           done is not None and bench.since_release() - done >= AFTER_CALIBRATION,
                           f"calibration done at {done}, run ended at {bench.since_release()}")
        held = held_from(trace["locked"][lane], locked_at)
        falls += when is not None and not held
        bench.checks.check(f"locked held once asserted, {label}", held,
                           f"locked at {when}, fell at {first(trace['locked'][lane], locked_at or 0, 0)}")
        if when is not None:
            times.append(when)
    if times:
        bench.checks.figures["lock_us_worst_of_locked"] = max(times) * T_REF_US
    bench.checks.figures["lanes_unlocked"] = lanes - len(times)
    bench.checks.figures["lock_falls"] = falls
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


# 2. acquisition gear that must wait for its settling test

@case
async def acquisition_wait(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    kicks = np.array([9e6, -9e6, 12e6, -12e6, 6e6, -6e6])[:lanes]
    offset = dco.offset(40, 32, 32)
    plants = Plants(params, lanes, 2e-12 * np.arange(lanes), offset, seed=SEED)
    bench.watch = ("state", "acq_integral")
    await bench.reset(plants)
    await warm_start(bench, [(40, 32, 32)] * lanes)
    await bench.run(6000, until=all_locked)
    await bench.run(300)
    kick_at = bench.since_release()
    labels = [f"lane {lane} kick {kicks[lane] / 1e6:+.0f} MHz" for lane in range(lanes)]
    locked_before(bench, kick_at, labels)
    for lane in range(lanes):
        plants.set_offset(lane, offset + kicks[lane])
    await bench.run(800)

    await bench.run(16384 + 2048 + 2000, until=Relocked(lanes))

    trace, internal = bench.trace, bench.internal
    lock_changes = 8
    for lane in range(lanes):
        label = labels[lane]
        state = internal["state"][lane]
        lost = first(trace["locked"][lane], kick_at, 0)
        entry = first(state, kick_at, ACQUIRE)
        if not bench.checks.check(f"lock lost and acquisition gear entered, {label}",
                                  lost is not None and entry is not None):
            continue
        leave = next((k for k in range(entry, len(state)) if state[k] != ACQUIRE), None)
        if not bench.checks.check(f"acquisition gear handed over, {label}",
                                  leave is not None and state[leave] in (TRACK1, TRACK2),
                                  f"left to state {state[leave] if leave is not None else None}"):
            continue

        # settling test recomputed from the decisions and the integral
        early = trace["early"][lane]
        whole = [value >> 10 for value in internal["acq_integral"][lane]]
        mark = whole[entry]
        passes = []
        for end in range(entry + WINDOW, leave + 1, WINDOW):
            changes = sum(early[k] != early[k - 1] for k in range(end - WINDOW + 1, end + 1))
            passes.append(changes >= lock_changes and abs(whole[end] - mark) <= 1)
            mark = whole[end]
        bench.checks.check(f"hand-over only at a window end, {label}", (leave - entry) % WINDOW == 0,
                           f"{leave - entry} cycles after entry")
        bench.checks.check(f"settling test failed before the hand-over, {label}", passes and not all(passes),
                           f"window results {passes}")
        bench.checks.check(f"settling test passed at the hand-over, {label}", bool(passes) and passes[-1],
                           f"window results {passes}")
        pvt, acq, trk = trace["pvt"][lane][leave], trace["acq"][lane][leave], trace["trk"][lane][leave]
        error = dco.frequency(pvt, acq, trk) + offset + kicks[lane] - F_TARGET
        bench.checks.check(f"hand-over within one acquisition step, {label}", abs(error) < dco.acq_step(),
                           f"{error / 1e6:+.2f} MHz at codes {pvt} {acq} {trk} after {leave - entry} cycles")
        again = first(trace["locked"][lane], leave)
        bench.checks.check(f"relocked, {label}", again is not None)
        bench.checks.figures[f"wait_cycles_{lane}"] = leave - entry
    bench.checks.figures["false_flags"] = undisturbed_flags(bench, kick_at)


# 3. calibration that cannot succeed

@case
async def calibration_fail(bench):
    params = load_params()
    lanes = bench.lanes
    offsets = np.array([450e6, -450e6])[:lanes]
    await bench.reset(Plants(params, lanes, 1e-9, offsets, seed=SEED))

    def failed(bench):
        return all(pin.cal_fail for pin in bench.pins)

    await bench.run(CAL_FAIL_LIMIT, until=failed)
    await bench.run(500)
    trace = bench.trace
    for lane in range(lanes):
        label = f"lane {lane} offset {offsets[lane] / 1e6:+.0f} MHz"
        when = first(trace["cal_fail"][lane])
        bench.checks.check(f"cal_fail within {CAL_FAIL_LIMIT} cycles, {label}",
                           when is not None and when <= CAL_FAIL_LIMIT, f"cal_fail at {when}")
        bench.checks.check(f"cal_fail held, {label}", held_from(trace["cal_fail"][lane], when))
        bench.checks.check(f"never locked, {label}", not any(trace["locked"][lane]))
        if when is not None:
            bench.checks.figures[f"cal_fail_cycles_{lane}"] = when
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


# 4. re-centring both ways at the largest ratio, preset 40% wrong

@case
async def recentre(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes

    # largest ratio of acquisition to tracking step over the PVT codes and both ends
    best = max(((dco.acq_step(pvt, temp) / dco.trk_step(pvt, 32, temp), pvt, temp)
                for pvt in range(2, 78) for temp in model_params.TEMPERATURES))
    ratio, pvt, temp = best
    bench.temp = temp
    wrong = [1.4, 0.6, 1.4, 0.6][:lanes]
    offset = dco.offset(pvt, 32, 32, temp)
    plants = Plants(params, lanes, 3e-12 * np.arange(lanes), offset, seed=SEED)
    await bench.reset(plants)
    await warm_start(bench, [(pvt, 32, 32)] * lanes, ratios=[(ratio * w, ratio * w) for w in wrong])
    await bench.run(6000, until=all_locked)
    await bench.run(300)

    # frequency excursion up, down through the start and back, at 150 Hz a cycle
    span = (max((ratio * w + 10) // 2 for w in wrong) + 6) * dco.trk_step(pvt, 32, temp)
    leg = int(span / 150)
    profile = np.concatenate([np.linspace(0, span, leg), np.linspace(span, -span, 2 * leg),
                              np.linspace(-span, 0, leg)])
    start = bench.since_release()
    position = iter(profile)

    def drift(bench):
        value = next(position, 0.0)
        for lane in range(lanes):
            plants.set_offset(lane, offset + value)

    bench.hooks.append(drift)
    await bench.run(len(profile) + 2000)
    bench.hooks.remove(drift)

    trace = bench.trace
    for lane in range(lanes):
        label = f"lane {lane} ratio {ratio:.1f} preset {wrong[lane] * ratio:.1f}"
        acq = trace["acq"][lane][start:]
        steps = [(k, acq[k] - acq[k - 1]) for k in range(1, len(acq)) if acq[k] != acq[k - 1]]
        ups = [k for k, d in steps if d > 0]
        downs = [k for k, d in steps if d < 0]
        bench.checks.check(f"re-centred upward, {label}", bool(ups), f"steps {steps}")
        bench.checks.check(f"re-centred downward, {label}", bool(downs), f"steps {steps}")
        bench.checks.check(f"locked held, {label}", held_from(trace["locked"][lane], start),
                           f"dropped at {first(trace['locked'][lane], start, 0)}")
        chatter = [(a, b) for (a, da), (b, db) in zip(steps, steps[1:]) if da != db and b - a <= RECENTRE_HOLD * 2]
        bench.checks.check(f"no back-and-forth step within the hold, {label}", not chatter, f"pairs {chatter}")
        bench.checks.figures[f"steps_{lane}"] = len(steps)
    bench.checks.figures["ratio_largest"] = ratio
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


# 5. ratio calibration from floor(I) of 8 to 56

@case
async def ratio_calibration(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    # I = 55.5 is the highest lock point, because above it the dither reaches
    # code 57, outside the lock detector's margin
    starts = [8, 16, 24, 32, 40, 48, 55][:lanes]
    offsets = [dco.offset(40, 32, start + 0.5) for start in starts]
    plants = Plants(params, lanes, 1e-12 * np.arange(lanes), offsets, seed=SEED)
    bench.watch = ("cal_done",)
    await bench.reset(plants)
    await warm_start(bench, [(40, 32, start) for start in starts], cal_en=1, recentre_en=0)

    def done(bench):
        return all(trace and trace[-1] for trace in bench.internal["cal_done"])

    await bench.run(12000, until=done)
    await bench.run(100)
    trace = bench.trace
    for lane, start in enumerate(starts):
        label = f"lane {lane} floor(I) {start}"
        locked_at = first(trace["locked"][lane])
        finished = first(bench.internal["cal_done"][lane])
        bench.checks.check(f"calibration done, {label}", finished is not None)
        bench.checks.check(f"locked held through calibration, {label}", held_from(trace["locked"][lane], locked_at),
                           f"locked at {locked_at}, dropped at {first(trace['locked'][lane], locked_at or 0, 0)}")
        await check_ratios(bench, lane, label, finished is not None, plant_ratios(dco, 32, start + 0.5, start >= 32))
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


def plant_ratios(dco, acq, integral, up_first):
    """The plant's ratios (up, down) that a calibration measures from
    acquisition code acq at the mean tracking code integral, stepping up
    first or down first and back."""
    if up_first:
        up = dco.ratio(40, acq, acq + 1, integral)
        return up, dco.ratio(40, acq + 1, acq, integral - up)
    down = dco.ratio(40, acq, acq - 1, integral)
    return dco.ratio(40, acq - 1, acq, integral + down), down


async def check_ratios(bench, lane, label, calibrated, ratios):
    """Checks the lane's RECENTRE register against the plant's ratios."""
    word = await bench.read_value("RECENTRE", lane)
    measured = ((word & 0xFFFF) / ONE, (word >> 16) / ONE)
    for name, read, true in zip(("up", "down"), measured, ratios):
        # without a calibration the register holds its preset, which proves nothing
        bench.checks.check(f"ratio {name} within 10%, {label}", calibrated and abs(read - true) <= 0.1 * true,
                           f"read {read:.2f}, plant {true:.2f}, calibrated {calibrated}")
        bench.checks.figures[f"ratio_{name}_error_pct_{lane}"] = 100 * (read - true) / true


# 6. relock after a forced loss

@case
async def relock(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    kicks = [5e6, -5e6][:lanes]
    offset = dco.offset(40, 32, 32)
    plants = Plants(params, lanes, 4e-12 * np.arange(lanes), offset, seed=SEED)
    await bench.reset(plants)
    await warm_start(bench, [(40, 32, 32)] * lanes)
    await bench.run(6000, until=all_locked)
    await bench.run(300)
    kick_at = bench.since_release()
    labels = [f"lane {lane} kick {kicks[lane] / 1e6:+.0f} MHz for 600 cycles" for lane in range(lanes)]
    locked_before(bench, kick_at, labels)
    for lane in range(lanes):
        plants.set_offset(lane, offset + kicks[lane])
    relocked = Relocked(lanes)
    bench.hooks.append(relocked)
    await bench.run(600)
    for lane in range(lanes):
        plants.set_offset(lane, offset)
    await bench.run(16384 + 4096, until=lambda bench: all(relocked.again))
    bench.hooks.remove(relocked)
    await bench.run(4000)
    trace = bench.trace
    for lane in range(lanes):
        label = labels[lane]
        lost = first(trace["locked"][lane], kick_at, 0)
        bench.checks.check(f"lock lost, {label}", lost is not None and lost <= kick_at + 600)
        again = first(trace["locked"][lane], lost or kick_at)
        if not bench.checks.check(f"relocked, {label}", again is not None):
            continue
        rises = false_flags(bench, lane, again)
        bench.checks.check(f"no monitor flag after relock, {label}",
                           rises == 0 and not any(trace["mon_flag"][lane][again:]),
                           f"{rises} rises, flag seen {any(trace['mon_flag'][lane][again:])}")
        bench.checks.check(f"locked held after relock, {label}", held_from(trace["locked"][lane], again))
    bench.checks.figures["false_flags"] = undisturbed_flags(bench, kick_at)


# 7. the monitor: a 0.5% error on a locked loop, and the temperature ramp

async def frequency_errors(bench, errors):
    """Warm-starts and calibrates every lane, then gives each its
    frequency error, 37 cycles after the lane before. From its step on, a
    lane's DCO runs that share off 2.56 GHz whatever codes the loop sets, so
    the error persists as a dead bank driver would leave it. A lane whose
    error is zero keeps its DCO. Returns {cycle of the step: lane}."""
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    offset = dco.offset(40, 32, 32)
    plants = Plants(params, lanes, 1.5e-12 * np.arange(lanes), offset, seed=SEED)
    await bench.reset(plants)
    await warm_start(bench, [(40, 32, 32)] * lanes, cal_en=1)
    await bench.run(12000, until=lambda bench: all(bits(bench.controller(lane).cal_done) == "1"
                                                   for lane in range(lanes)))
    await bench.run(200)
    base = bench.since_release()
    steps = {base + 1 + 37 * lane: lane for lane in range(lanes)}
    pinned = [False] * lanes

    def error(bench, pins):
        lane = steps.get(bench.since_release())
        if lane is not None:
            pinned[lane] = bool(errors[lane])
        for lane, pin in enumerate(pins):
            if pinned[lane]:
                wanted = F_TARGET * (1 + errors[lane])
                plants.set_offset(lane, wanted - dco.frequency(pin.pvt, pin.acq, pin.trk, TEMP))

    bench.adjust = error
    return steps


@case
async def monitor_detect(bench):
    lanes = bench.lanes
    signs = [1, -1] * (lanes // 2)
    steps = await frequency_errors(bench, [0.005 * sign for sign in signs])
    await bench.run(37 * lanes + MONITOR_LIMIT + 400)
    trace = bench.trace
    worst = 0
    flags = 0
    for applied, lane in steps.items():
        label = f"lane {lane} error {signs[lane] * 0.5:+.1f}%"
        # the error acts from the edge of this trace entry on
        start = applied - 1
        bench.checks.check(f"locked when the error appears, {label}", trace["locked"][lane][start] == 1)
        bench.checks.check(f"no flag before the error, {label}", not any(trace["mon_flag"][lane][:start + 1]))
        cycles = detection_cycles(trace["mon_flag"][lane], start)
        bench.checks.check(f"flag within 10 us, {label}", cycles is not None and cycles <= MONITOR_LIMIT,
                           f"{cycles} cycles")
        worst = max(worst, cycles if cycles is not None else float("inf"))
        flags += flag_rises(trace["mon_flag"][lane][:start], trace["locked"][lane][:start])
    bench.checks.figures["detect_us_worst"] = worst * T_REF_US
    bench.checks.figures["false_flags"] = flags


# 7b. a detector stuck high or low in lock, in gear 2, during calibration and before a re-centring

# the stuck detector raises I at KI, so a stick this close below a re-centring's threshold
# crosses it within 16 cycles
RECENTRE_LEAD = ONE // 16


@case
async def stuck_detector(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    # cycles from each lane's first lock to its stick, the stuck level, and where that falls
    plan = [(2000, 1, "high in gear 2"), (2000, 0, "low in gear 2"),
            (200, 1, "high early in the first calibration step"), (200, 0, "low early in the first calibration step"),
            (700, 1, "high late in the first calibration step"), (700, 0, "low late in the first calibration step"),
            (1000, 1, "high in the second calibration step"), (1000, 0, "low in the second calibration step"),
            (None, 1, "high just before a re-centring")]
    plan = plan[:lanes]
    # The last lane locks high in the tracking bank, and after its calibration its DCO drifts up
    # until I comes within RECENTRE_LEAD of the threshold of an upward re-centring.
    presets = [(40, 32, 32) if delay is not None else (40, 32, 44) for delay, _, _ in plan]
    offsets = [dco.offset(pvt, acq, trk + (0 if trk == 32 else 0.5)) for pvt, acq, trk in presets]
    plants = Plants(params, lanes, 2e-12 * np.arange(lanes), offsets, seed=SEED)
    bench.watch = ("state", "cal_done", "integral", "window_half")
    await bench.reset(plants)
    await warm_start(bench, presets, cal_en=1)
    locked_at = [None] * lanes
    stuck_at = [None] * lanes
    drift = list(offsets)

    # From its stick on, a lane's detector gives one level whatever the phase.
    def stick(bench):
        now = bench.since_release()
        internal = bench.internal
        for lane, pin in enumerate(bench.pins):
            if locked_at[lane] is None and pin.locked:
                locked_at[lane] = now
            if locked_at[lane] is None or stuck_at[lane] is not None:
                continue
            delay, level, _ = plan[lane]
            if delay is None:
                if not internal["cal_done"][lane][-1] or internal["state"][lane][-1] != TRACK2:
                    continue
                threshold = (33 + internal["window_half"][lane][-1]) * ONE
                if internal["integral"][lane][-1] < threshold - RECENTRE_LEAD:
                    drift[lane] += WAIT_DRIFT_HZ
                    plants.set_offset(lane, drift[lane])
                    continue
            elif now - locked_at[lane] < delay:
                continue
            stuck_at[lane] = now
            bench.stuck[lane] = level

    bench.hooks.append(stick)
    await bench.run(6000, until=lambda bench: all(at is not None for at in locked_at))
    for lane, (_, _, where) in enumerate(plan):
        bench.checks.check(f"locked after the warm start, lane {lane} stuck {where}", locked_at[lane] is not None)
    end_if_failed(bench, "a lane did not lock after its warm start")
    await bench.run(8000, until=lambda bench: all(at is not None for at in stuck_at))
    await bench.run(LOSS_LIMIT + 100)
    bench.hooks.remove(stick)

    trace, states = bench.trace, bench.internal["state"]
    worst = 0
    for lane, (delay, level, where) in enumerate(plan):
        label = f"lane {lane} stuck {where}"
        at = stuck_at[lane]
        if not bench.checks.check(f"locked when the detector sticks, {label}",
                                  at is not None and trace["locked"][lane][at - 1] == 1):
            worst = float("inf")
            continue
        expected = CALIBRATE if "calibration" in where else TRACK2
        bench.checks.check(f"stuck in the intended state, {label}", states[lane][at - 1] == expected,
                           f"state {twin_model.STATE_NAMES[states[lane][at - 1]]}")
        # entry k of the trace follows edge k + 1, so the fall is counted from the stick's own cycle
        fall = detection_cycles([1 - value for value in trace["locked"][lane]], at - 1)
        bench.checks.check(f"locked falls within 10 us, {label}", fall is not None and fall <= LOSS_LIMIT,
                           f"{fall} cycles")
        if delay is None:
            path = states[lane][at - 1:at - 1 + (fall or LOSS_LIMIT)]
            bench.checks.check(f"re-centred between the stick and the fall, {label}", RECENTRE in path,
                               f"states {sorted(set(twin_model.STATE_NAMES[value] for value in path))}")
        worst = max(worst, fall if fall is not None else float("inf"))
        bench.checks.figures[f"stuck_cycles_{lane}"] = fall if fall is not None else float("inf")
    bench.checks.figures["stuck_detect_us_worst"] = worst * T_REF_US
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane, 0, stuck_at[lane])
                                              for lane in range(lanes) if stuck_at[lane] is not None)


# 7c. sudden frequency errors that the loop can't follow, below the specified 0.5%

@case
async def frequency_loss(bench):
    lanes = bench.lanes
    # the last lane keeps its DCO and must keep lock
    errors = [0.001, -0.001, 0.002, -0.002, 0.003, -0.003, 0.0][:lanes]
    steps = await frequency_errors(bench, errors)
    await bench.run(37 * lanes + LOSS_LIMIT + 400)
    trace = bench.trace
    worst = {}
    flags = 0
    for applied, lane in steps.items():
        size = abs(errors[lane]) * 100
        label = f"lane {lane} error {errors[lane] * 100:+.1f}%"
        start = applied - 1
        if not size:
            bench.checks.check(f"locked held without an error, {label}", held_from(trace["locked"][lane], start))
            flags += flag_rises(trace["mon_flag"][lane], trace["locked"][lane])
            continue
        if not bench.checks.check(f"locked when the error appears, {label}", trace["locked"][lane][start] == 1):
            worst[size] = float("inf")
            continue
        fall = detection_cycles([1 - value for value in trace["locked"][lane]], start)
        bench.checks.check(f"locked falls within 10 us, {label}", fall is not None and fall <= LOSS_LIMIT,
                           f"{fall} cycles")
        cycles = fall if fall is not None else float("inf")
        worst[size] = max(worst.get(size, 0), cycles)
        flags += flag_rises(trace["mon_flag"][lane][:start], trace["locked"][lane][:start])
    for size, cycles in worst.items():
        bench.checks.figures[f"loss_us_{size:.1f}pct".replace(".", "p")] = cycles * T_REF_US
    bench.checks.figures["false_flags"] = flags


# 7d. ratio calibration entered at each acquisition rail and away from them

# Lock points (acquisition code, I) at which calibration is first asked for. At a rail the only
# step that moves the bank leaves the rail, and it fits only where I moved by the register's
# ratio stays four codes inside 0 to 64. The next eight lanes must wait, and the first two
# lie within a code of their step's threshold.
CALIBRATION_RAILS = ([(64, 32.5), (0, 31.5)] + [(64, value) for value in (44.0, 48.0, 52.0, 55.5)]
                     + [(0, value) for value in (8.5, 12.0, 16.0, 20.0)])
CALIBRATION_MIDDLE = [(32, whole + 0.5) for whole in range(28, 37)]
# a waiting lane's DCO drifts toward the middle of the tracking bank until calibration starts
WAIT_DRIFT_HZ = 150.0


def step_fits(acq, integral, ratio):
    """Whether a calibration step away from an acquisition rail keeps I, in
    1/1024 code, four codes inside 0 to 64 with the register's ratio."""
    if acq == 64:
        return integral + ratio + twin_model.RAIL_ROOM <= 0xFFFF
    if acq == 0:
        return integral >= ratio + twin_model.RAIL_ROOM
    raise ValueError(f"acquisition code {acq} is no rail")


@case
async def calibration_rail(bench):
    await calibration_entry(bench, CALIBRATION_RAILS)


@case
async def calibration_middle(bench):
    await calibration_entry(bench, CALIBRATION_MIDDLE)


async def calibration_entry(bench, starts):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    starts = starts[:lanes]
    ratio = twin_model.RATIO_DEFAULT
    presets = [(40, acq, int(integral)) for acq, integral in starts]
    offsets = [dco.offset(40, acq, integral) for acq, integral in starts]
    waiting = [acq in (0, 64) and not step_fits(acq, int(integral * ONE), ratio) for acq, integral in starts]

    # Until the warm start loads a lane's presets, its DCO is centred on the codes of the bias
    # settle, so that the lane enters gear 1 with the phase it started with. A DCO 32
    # acquisition steps off through the settle slips cycles and leaves an arbitrary phase,
    # which gear 1 then pulls in with swings of I that can reach its rail near a bank's end.
    settle = dco.offset(40, 32, 32)
    plants = Plants(params, lanes, 1e-12 * np.arange(lanes), settle, seed=SEED)
    bench.watch = ("cal_done", "state", "integral")
    await bench.reset(plants)

    # each waiting lane drifts from its lock until it enters calibration, and holds from there
    drift = list(offsets)
    loaded = [False] * lanes
    entered = [None] * lanes

    def follow(bench, pins):
        now = bench.since_release()
        for lane, pin in enumerate(pins):
            state = bench.internal["state"][lane]
            if entered[lane] is None and state and state[-1] == CALIBRATE:
                entered[lane] = now
            if waiting[lane] and entered[lane] is None and pin.locked:
                drift[lane] += WAIT_DRIFT_HZ if starts[lane][0] == 0 else -WAIT_DRIFT_HZ
            loaded[lane] = loaded[lane] or (pin.pvt, pin.acq, pin.trk) == presets[lane]
            plants.set_offset(lane, drift[lane] if loaded[lane] else settle)

    bench.adjust = follow
    await warm_start(bench, presets, cal_en=1, recentre_en=1)

    calibrated = Calibrated(lanes)
    await bench.run(6000, until=all_locked)
    for lane, (acq, integral) in enumerate(starts):
        bench.checks.check(f"locked after the warm start, lane {lane} acquisition code {acq}, I {integral}",
                           any(bench.trace["locked"][lane]))
    end_if_failed(bench, "a lane did not lock after its warm start")
    await bench.run(18000, until=lambda bench: calibrated(bench) and calibrated.lasted(bench, AFTER_CALIBRATION))
    bench.adjust = None

    trace, internal = bench.trace, bench.internal
    for lane, (acq, integral) in enumerate(starts):
        label = f"lane {lane} acquisition code {acq}, I {integral}"
        locked_at = first(trace["locked"][lane])
        done = calibrated.at[lane]
        bench.checks.check(f"calibrated and followed {AFTER_CALIBRATION} cycles more, {label}",
                           done is not None and bench.since_release() - done >= AFTER_CALIBRATION,
                           f"calibration done at {done}, run ended at {bench.since_release()}")
        bench.checks.check(f"locked held through calibration, {label}", held_from(trace["locked"][lane], locked_at),
                           f"locked at {locked_at}, dropped at {first(trace['locked'][lane], locked_at or 0, 0)}")
        states = internal["state"][lane]
        entry = first(states, locked_at or 0, CALIBRATE)
        if not bench.checks.check(f"calibration entered after lock, {label}", locked_at is not None and entry is not None):
            continue

        # trace entry k follows edge k + 1, so entry - 1 holds I before the edge that decided the step
        before = internal["integral"][lane][entry - 1]
        code = trace["acq"][lane][entry - 1]
        if acq in (0, 64):
            away = -1 if acq == 64 else 1
            fits = [step_fits(acq, value, ratio) for value in internal["integral"][lane][locked_at:entry]]
            bench.checks.check(f"calibration waited in gear 2 until its step fitted, {label}",
                               code == acq and fits[-1] and not any(fits[:-1])
                               and all(value == TRACK2 for value in states[locked_at + 1:entry]),
                               f"entered at {entry} at code {code} with I {before / ONE:.3f}, locked at {locked_at}")
            if waiting[lane]:
                bench.checks.figures[f"wait_cycles_{lane}"] = entry - locked_at
        else:
            away = 1 if before >> 10 >= 32 else -1
        codes = trace["acq"][lane][entry - 1:]
        moves = [codes[k] - codes[k - 1] for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
        bench.checks.check(f"first step {'up' if away > 0 else 'down'} and back, {label}", moves == [away, -away],
                           f"steps {moves}")

        # the plant's ratios about the lock point of the drift's end
        try:
            ratios = plant_ratios(dco, code, dco.lock_point(40, code, plants.offset(lane)), away > 0)
        except ValueError as error:
            bench.checks.check(f"calibrated about a lock point inside the tracking bank, {label}", False, str(error))
            continue
        await check_ratios(bench, lane, label, done is not None, ratios)
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


async def ramp(bench, cycles):
    """Lock and calibrate at one end of the range, then ramp linearly to the
    other over cycles reference cycles, both ways at once. A case run in
    parts follows one lane a part through the ramp and holds the other in
    reset, so that each lane sees exactly what it sees beside the other."""
    params = load_params()
    lanes = bench.lanes
    ends = [(-40.0, 125.0), (125.0, -40.0)][:lanes]
    followed = list(range(lanes)) if case_part() is None else [case_part()]
    bench.temp = [start for start, _ in ends]
    await bench.reset(Plants(params, lanes, [2.5e-9, -4e-9][:lanes], 0.0, seed=SEED))
    cal_done = [bench.controller(lane).cal_done for lane in range(lanes)]

    def calibrated(bench):
        return all(bits(handle) == "1" for handle in cal_done)

    await bench.run(LOCK_LIMIT + 6000, until=calibrated)
    await bench.run(200)
    ready = {lane: bits(cal_done[lane]) == "1" and bench.pins[lane].locked for lane in followed}
    labels = {lane: f"lane {lane} {ends[lane][0]:+.0f} to {ends[lane][1]:+.0f} C" for lane in followed}
    bench.checks.figures["ramp_cycles"] = 0
    bench.checks.figures["false_flags"] = flags_so_far(bench, followed)
    if not any(ready.values()):
        for lane in followed:
            bench.checks.check(f"locked and calibrated before the ramp, {labels[lane]}", False)
        end_if_failed(bench, "no lane locked and calibrated before the ramp")

    bench.park([lane for lane in range(lanes) if lane not in followed])
    bench.record = False
    locked = [pin.locked for pin in bench.pins]
    flags = dict.fromkeys(followed, 0)
    lost = dict.fromkeys(followed)
    previous = [pin.mon_flag for pin in bench.pins]
    ramp_cycle = [0]

    def temperature(cycle):
        share = (cycle + 1) / cycles
        return [a + (b - a) * share for a, b in ends]

    # each cycle's pins, then the temperature of the next cycle
    def follow(bench):
        index = ramp_cycle[0]
        for lane in followed:
            pin = bench.pins[lane]
            if pin.mon_flag and not previous[lane] and locked[lane]:
                flags[lane] += 1
            if not pin.locked and lost[lane] is None:
                lost[lane] = index
            locked[lane] = pin.locked
            previous[lane] = pin.mon_flag
        ramp_cycle[0] = index + 1
        bench.temp = temperature(index + 1)

    bench.temp = temperature(0)
    bench.hooks.append(follow)
    ran = await bench.run(cycles, until=lambda bench: all(lost[lane] is not None for lane in followed))
    bench.hooks.remove(follow)
    bench.checks.figures["ramp_cycles"] = ran
    bench.checks.figures["false_flags"] += sum(flags.values())

    # once every lane followed has dropped lock the case has failed, so the rest of the ramp is not run
    if ran < cycles:
        for lane in followed:
            bench.checks.check(f"locked and calibrated before the ramp, {labels[lane]}", ready[lane])
            bench.checks.check(f"locked held through the ramp, {labels[lane]}", False,
                               f"lost at ramp cycle {lost[lane]}")
        end_if_failed(bench, f"every lane lost lock by ramp cycle {ran} of {cycles}")
    for lane in followed:
        bench.checks.check(f"locked and calibrated before the ramp, {labels[lane]}", ready[lane])
        bench.checks.check(f"locked held through the ramp, {labels[lane]}", lost[lane] is None,
                           f"lost at ramp cycle {lost[lane]}")
        bench.checks.check(f"no monitor flag through the ramp, {labels[lane]}", flags[lane] == 0,
                           f"{flags[lane]} flags")


@case
async def temperature_ramp(bench):
    await ramp(bench, RAMP_CYCLES)


# 8. mean tracking code against I + KP e in gear 2

@case
async def mean_code(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    integrals = [32.37, 29.81][:lanes]
    offsets = [dco.offset(40, 32, value) for value in integrals]
    plants = Plants(params, lanes, 0.0, offsets, seed=SEED)
    bench.watch = ("state",)
    await bench.reset(plants)
    await warm_start(bench, [(40, 32, 32)] * lanes, recentre_en=0)
    await bench.run(6000, until=all_locked)
    await bench.run(100)
    gains = await bench.read_value("GAINS")
    kp_field, ki_field = gains & 7, (gains >> 4) & 15
    kp = ONE * 2.0 ** (kp_field - 8 if kp_field > 3 else min(kp_field, 2))
    kp *= 1.25 if (gains >> 3) & 1 else 1.0  # the quarter bit
    ki = ONE >> min(ki_field, 10)
    for lane in range(lanes):
        label = f"lane {lane} locked near I of {integrals[lane]}"
        snapshot = bench.since_release()
        first_integral = (await bench.read_value("INTEGRAL", lane)) & 0xFFFF
        await bench.run(1024)
        last = bench.since_release()
        last_integral = (await bench.read_value("INTEGRAL", lane)) & 0xFFFF
        state = bench.internal["state"][lane][snapshot:last]
        bench.checks.check(f"locked in gear 2 throughout, {label}",
                           all(value == TRACK2 for value in state) and all(bench.trace["locked"][lane][snapshot:last]))

        # A read returns I as it stood after the last edge before the transfer. The filter acts
        # on the decision that the controller took at the edge before.
        early = bench.trace["early"][lane]
        codes = bench.trace["trk"][lane]
        integral = first_integral
        targets = []
        for k in range(snapshot, last):
            e = 1 if early[k - 1] else -1
            integral = min(max(integral + e * ki, 0), 0xFFFF)
            targets.append((integral + e * kp) / ONE)
        measured = codes[snapshot:last]
        bench.checks.check(f"integral follows KI e, {label}", integral == last_integral,
                           f"rebuilt {integral / ONE:.4f}, read {last_integral / ONE:.4f}")
        excess = sigma_delta_excess(measured, targets)
        mean_error = float(np.mean(measured) - np.mean(targets))
        bench.checks.check(f"running code sum within one code of I + KP e, {label}", excess < 1.0,
                           f"largest accumulated difference {excess:.3f} codes")
        bench.checks.check(f"mean code equals mean I + KP e over 1024 cycles, {label}",
                           abs(mean_error) <= 1.0 / 1024, f"difference {mean_error:+.5f} codes")
        bench.checks.figures[f"mean_error_{lane}"] = mean_error
    bench.checks.figures["false_flags"] = sum(false_flags(bench, lane) for lane in range(lanes))


# 9. registers

RW = {"CTRL": (0x00, 0x99, 0xFF), "GAINS": (0x04, 0x0800_328D, 0x0FFF_FFFF),
      "PRESET": (0x08, 0x0020_2028, 0x007F_7F7F), "RECENTRE": (0x0C, 0x7000_7000, 0xFFFF_FFFF),
      "LOCKCFG": (0x10, 0x0804_2808, 0x3F0F_3F3F), "SEARCH": (0x14, 0x2E, 0xFF)}
LOSS_RUN_FIELD = 0x3F << 8
LOCK_CHANGES_FIELD = 0x3F
RO = {"STATUS": 0x18, "CODES": 0x1C, "FREQ_ERR": 0x20, "MONITOR": 0x24, "INTEGRAL": 0x28}


@case
async def registers(bench):
    checks = bench.checks
    await bench.reset()

    # reset values, read during the bias settle
    for name, (address, reset, _) in RW.items():
        value, error = await bench.read(address)
        checks.check(f"{name} reset value", value == reset and not error, f"read {value:#010x}, error {error}")
    expected = {"STATUS": SETTLE, "CODES": preset_word(40, 32, 32), "FREQ_ERR": 0, "INTEGRAL": 0x8000_8000}
    for name, value in expected.items():
        read, error = await bench.read(RO[name])
        checks.check(f"{name} after reset", read == value and not error, f"read {read:#010x}")
    read, error = await bench.read(RO["MONITOR"])
    elapsed = bench.since_release()
    signed = read - (1 << 32) if read >> 31 else read
    checks.check("MONITOR counts reference cycles without feedback", -elapsed <= signed < 0 and not error,
                 f"read {signed} after {elapsed} cycles")

    # writable fields, with the enable kept clear so that the sequencer idles
    for name, (address, reset, mask) in RW.items():
        for pattern in (0xFFFF_FFFF, 0x0000_0000, 0xA5A5_A5A5, 0x5A5A_5A5A):
            value = pattern & ~0x101 if name == "CTRL" else pattern
            if name == "LOCKCFG":
                # LOSS_RUN at each end of its range, 40 and 48, in place of the pattern's bits, and
                # LOCK_CHANGES of 1 in place of a zero
                value = (value & ~LOSS_RUN_FIELD) | ((twin_model.LOSS_RUN_LOW if pattern & 0x100 else
                                                      twin_model.LOSS_RUN_HIGH) << 8)
                value |= 0 if value & LOCK_CHANGES_FIELD else 1
            error = (await bench.write(address, value))[0]
            read, read_error = await bench.read(address)
            checks.check(f"{name} holds {value:#010x}", not error and not read_error and read == value & mask,
                         f"read {read:#010x}")
        await bench.write(address, reset & ~1 if name == "CTRL" else reset)

    # LOSS_RUN outside its range and LOCK_CHANGES of zero are refused and change nothing
    refused = [(f"LOSS_RUN {run}", (RW["LOCKCFG"][1] & ~LOSS_RUN_FIELD) | run << 8)
               for run in (twin_model.LOSS_RUN_LOW - 1, twin_model.LOSS_RUN_HIGH + 1, 24, 0, 63)]
    refused.append(("LOCK_CHANGES 0", RW["LOCKCFG"][1] & ~LOCK_CHANGES_FIELD))
    for what, value in refused:
        error = (await bench.write("LOCKCFG", value))[0]
        read, _ = await bench.read("LOCKCFG")
        checks.check(f"{what} refused with pslverr", error == 1 and read == RW["LOCKCFG"][1],
                     f"error {error}, read {read:#010x}")

    # read-only registers refuse writes
    for name, address in RO.items():
        before, _ = await bench.read(address)
        error = (await bench.write(address, 0xFFFF_FFFF))[0]
        after, _ = await bench.read(address)
        stable = name in ("STATUS", "CODES", "INTEGRAL", "FREQ_ERR")
        checks.check(f"{name} write refused with pslverr", error == 1)
        if stable:
            checks.check(f"{name} unchanged by a write", before == after, f"{before:#x} then {after:#x}")

    # addresses outside the map and unaligned addresses
    for address in (0x2C, 0x30, 0x3C, 0x01, 0x02, 0x03, 0x05, 0x1B):
        read, error = await bench.read(address)
        checks.check(f"read of {address:#04x} gives pslverr and zero", error == 1 and read == 0,
                     f"read {read:#x}, error {error}")
        error = (await bench.write(address, 0xFFFF_FFFF))[0]
        checks.check(f"write to {address:#04x} gives pslverr", error == 1)
    for name, (address, reset, _) in RW.items():
        read, _ = await bench.read(address)
        checks.check(f"{name} untouched by refused writes", read == (reset & ~1 if name == "CTRL" else reset),
                     f"read {read:#010x}")

    # enable, bias trim, restart and mode
    checks.check("dco_en low while disabled", bench.pins[0].dco_en == 0)
    await bench.write_ok("CTRL", ctrl_word(enable=0, ibias=1))
    await bench.run(2)
    checks.check("ibias follows CTRL", bench.pins[0].ibias == 1, f"ibias {bench.pins[0].ibias}")
    await bench.write_ok("CTRL", ctrl_word(ibias=3))
    await bench.run(4)
    status = await bench.read_value("STATUS")
    checks.check("enable starts the bias settle", status & 15 == SETTLE and bench.pins[0].dco_en == 1,
                 f"state {status & 15}")
    await bench.run(200)
    await bench.write_ok("CTRL", ctrl_word(ibias=3, restart=1))
    ctrl = await bench.read_value("CTRL")
    status = await bench.read_value("STATUS")
    checks.check("RESTART reads as zero", ctrl == ctrl_word(ibias=3), f"read {ctrl:#x}")
    checks.check("RESTART returns to the bias settle", status & 15 == SETTLE, f"state {status & 15}")
    await bench.write_ok("PRESET", preset_word(70, 10, 50))
    await bench.write_ok("CTRL", ctrl_word(mode=2))
    await bench.run(4)
    pins = bench.pins[0]
    checks.check("manual mode holds the presets", (pins.pvt, pins.acq, pins.trk) == (70, 10, 50),
                 f"codes {pins.pvt} {pins.acq} {pins.trk}")
    await bench.write_ok("PRESET", 0x7F7F7F)
    await bench.run(4)
    pins = bench.pins[0]
    checks.check("presets above the top act as the top", (pins.pvt, pins.acq, pins.trk) == (79, 64, 64),
                 f"codes {pins.pvt} {pins.acq} {pins.trk}")
    bench.checks.figures["false_flags"] = 0


# 10. RTL against the twin

def twin_for(bench):
    return [twin_model.Ctrl() for _ in range(bench.lanes)]


@case
async def twin_closed_loop(bench):
    params = load_params()
    dco = Dco(params)
    lanes = bench.lanes
    offsets = [dco.offset(40, 32, 32) + value for value in (4.4e6, -37e6)][:lanes]
    plants = Plants(params, lanes, [3.1e-9, -5.3e-9][:lanes], offsets, seed=SEED)
    bench.twins = twin_for(bench)
    await bench.reset(plants)
    await bench.run(LOCK_LIMIT + 4000, until=lambda bench: all(bits(bench.controller(lane).cal_done) == "1"
                                                               for lane in range(lanes)))
    kick_at = bench.since_release()
    for lane in range(lanes):
        plants.set_offset(lane, offsets[lane] + 6e6)
    await bench.run(700)
    for lane in range(lanes):
        plants.set_offset(lane, offsets[lane])
    for index in range(40):
        lane = index % lanes
        await bench.read(("STATUS", "CODES", "FREQ_ERR", "MONITOR", "INTEGRAL", "RECENTRE")[index % 6], lane)
        await bench.run(500)
    await bench.run(20000 - bench.since_release() % 20000)
    for lane in range(lanes):
        detail = "; ".join(f"cycle {cycle}: " + ", ".join(f"{name} twin {a} rtl {b}" for name, (a, b) in seen.items())
                           for cycle, seen in bench.mismatches[lane])
        bench.checks.check(f"RTL matches the twin in closed loop, lane {lane}", bench.mismatch_cycles[lane] == 0,
                           f"{bench.mismatch_cycles[lane]} cycles differ; first {detail}")
        bench.checks.check(f"closed loop locked, lane {lane}", any(bench.trace["locked"][lane]))
    bench.checks.figures["compared_cycles"] = bench.since_release()
    bench.checks.figures["false_flags"] = undisturbed_flags(bench, kick_at)


@case
async def twin_open_loop(bench):
    rng = random.Random(SEED)
    bench.twins = twin_for(bench)
    lanes = bench.lanes
    state = {"run": 0, "early": 0, "last": -1.0}
    spacing = 7e-9
    width_dco = 16 / 3e-9           # a DCO whose feedback stays high for 3 ns

    # random decisions in runs, and feedback edges kept apart by more than
    # twice the pulse width so that no edge is swallowed
    def stimulus(bench):
        if state["run"] <= 0:
            state["run"] = rng.choice([1, 1, 2, 3, 8, 40])
            state["early"] ^= 1
        state["run"] -= 1
        times = []
        for time in sorted(rng.uniform(0, 12.4e-9) for _ in range(rng.choice([0, 1, 1, 1, 1, 2]))):
            if time - state["last"] >= spacing:
                times.append(time)
                state["last"] = time
        state["last"] -= 12.5e-9
        return [(state["early"], times, width_dco)] * lanes

    bench.stimulus = stimulus
    await bench.reset()
    addresses = list(range(0, 0x40, 4)) + [0x01, 0x06, 0x13]
    for block in range(24):
        await bench.run(rng.randint(50, 900))
        for _ in range(rng.randint(1, 4)):
            address = rng.choice(addresses)
            if rng.random() < 0.5:
                await bench.read(address, 0)
                continue
            value = rng.getrandbits(32)
            if address == 0x00:
                value = (value & ~0x7) | 1 | rng.choice([0, 2, 4, 0, 0])
            if address == 0x04:
                value = (value & 0xF000FFFF) | rng.randint(0, 300) << 16
            await bench.write(address, value, 0)
        if block % 8 == 7:
            await bench.reset()
    for lane in range(lanes):
        detail = "; ".join(f"cycle {cycle}: " + ", ".join(f"{name} twin {a} rtl {b}" for name, (a, b) in seen.items())
                           for cycle, seen in bench.mismatches[lane])
        bench.checks.check(f"RTL matches the twin on random stimulus, lane {lane}", bench.mismatch_cycles[lane] == 0,
                           f"{bench.mismatch_cycles[lane]} cycles differ; first {detail}")
    bench.checks.figures["false_flags"] = 0
