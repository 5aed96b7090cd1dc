import argparse
import contextlib
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model import ctrl, loop, noise, stand_in
from model import params as parameters
from model.params import F_DCO, F_REF, T_REF
from model.plant import Plant, SinglePlant

CORNER_TEMPERATURES = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
F_OUT = F_DCO / 2
GEAR2 = (ctrl.GEAR2_KP_LOG2, ctrl.GEAR2_KI_LOG2)
# KP as log2: 2^e, and 1.25 * 2^e with the quarter bit
KP_RANGE = [e + q * ctrl.QUARTER for e in range(-4, 3) for q in (0, 1)]
KI_RANGE = range(0, 11)
BANDWIDTH_LIMITS = (0.5e6, 2.0e6)
PEAKING_MAX = 3.0
SLEW_MARGIN = 4.0

# run lengths, all bounded by cycle counts
LOCK_PHASES = 8
LOCK_OFFSETS = 8
LOCK_LIMIT = 16000
# both calibration steps, then the cycles that the cold start is followed for after them
CALIBRATION_CYCLES = 2 * (ctrl.CAL_SETTLE + ctrl.CAL_AVERAGE)
AFTER_CALIBRATION = 2048
# the one-sided test of the lock detector, in equal decisions in a row
LOSS_RUN_CYCLES = 16 * ctrl.LOSS_RUN_DEFAULT
RAMP_CYCLES = 800000
RAMP_START_LIMIT = 30000
RAMP_ERROR = 0.10
# worker processes for the cold starts, the ramps and the loop figures, one a core
RAMP_WORKERS = 2
# the settling sequence's lock window, as the loop bench judges it
STEP_WINDOW = 64
STEP_LIMIT = 10e-12
STEP_CHANGES = 8
STEP_MARGIN = 0.25
# Gear 2 is settled once it has also taken up the residue of gear 1's integral. Gear 1's
# limit cycle hands over at a point that differs between the model and the settling run,
# and a step taken within the lock window but before that residue is gone compares the two
# residues rather than the two responses.
STEP_SETTLED = 2e-12
# start errors about the nominal one over which the plan takes its worst case
STEP_SPREAD = tuple(np.arange(-2e-12, 2.01e-12, 0.5e-12))
# the settling run's oscillator has no bias to wait for
STEP_BIAS_CYCLES = 1
# The settling run holds at most 1,280 reference cycles, and the loop bench's alignment and its
# last edge take seven of them.
SETTLE_RUN_CYCLES = 1280
STEP_CYCLES = SETTLE_RUN_CYCLES - 7
TONE_CYCLES = 32768
TONE_SETTLE = 4096
NOISE_CYCLES = 32768
NOISE_SEGMENT = 8192
SPUR_CYCLES = 4096
SPUR_SUBSTEPS = 32
SEED = 11
# damped iterations of the detector's jitter before the fixed point is bisected
ITERATIONS = 300
GROUPS = ("dco", "reference", "buffers_dividers", "bbpd", "limit_cycle", "sigma_delta")


def cpu_seconds():
    """Processor time of this process and of its finished workers."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def corner_temperature(corner):
    if isinstance(corner, bool):
        raise ValueError(f"no corner {corner!r}")
    if isinstance(corner, (int, float)):
        return float(corner)
    if isinstance(corner, str):
        if corner not in CORNER_TEMPERATURES:
            raise ValueError(f"no corner {corner!r}, expected one of {', '.join(CORNER_TEMPERATURES)}")
        return CORNER_TEMPERATURES[corner]
    if isinstance(corner, dict):
        return float(corner["temp"])
    return float(corner.temp)


def lock_codes(params, temp):
    """PVT and acquisition codes nearest 2.56 GHz at temp, tracking code 32."""
    dco = params.dco
    pvt = int(np.argmin(np.abs(dco.frequency(np.arange(parameters.PVT_CODES), 32, 32, temp) - F_DCO)))
    acq = int(np.argmin(np.abs(dco.frequency(pvt, np.arange(parameters.BANK_CODES), 32, temp) - F_DCO)))
    return pvt, acq, 32


def phase_per_code(params, temp):
    """Phase that one tracking code moves the feedback edge in a cycle (s)."""
    pvt, acq, trk = lock_codes(params, temp)
    return T_REF * params.tracking_step(temp, pvt, acq, trk) / F_DCO


def centring_offset(params, temp, codes, fraction=0.0):
    """DCO offset (Hz) that puts 2.56 GHz fraction of a code above trk."""
    pvt, acq, trk = codes
    step = params.tracking_step(temp, pvt, acq, trk)
    return F_DCO - float(params.dco.frequency(pvt, acq, trk, temp)) + fraction * step


class Unstable(RuntimeError):
    pass


def worst_of(values, key=None):
    return noise.worst(values, key)[1]


# linearised noise analysis

@dataclass
class Linear:
    sigma: float
    gain: float
    offsets: np.ndarray
    closed: np.ndarray
    shares: dict
    total: float
    bandwidth: float
    peaking_db: float
    spectra: dict


def linear_analysis(params, temp, kp_log2, ki_log2, points=1500):
    """Jitter of the loop linearised about its bang-bang gain, which is set
    by the rms jitter at the detector, found by iteration.

    Every result is an estimate from simulated sensitivities and device
    noise."""
    p = params
    f = np.geomspace(10.0, F_REF / 2, points)
    g = phase_per_code(p, temp)
    kp, ki = 2.0 ** kp_log2, 2.0 ** -ki_log2
    delay = p.loop.delay_cycles + 1 + ctrl.HELD_CYCLES

    def white(sigma):
        return np.full_like(f, 2 * sigma ** 2 / F_REF)

    # sources at the detector, then sources inside the loop at the DCO
    detector = {
        "reference": noise.time_psd(p.reference.ssb(f), p.reference.frequency),
        "ref_buffer": white(p.blocks["ref_buffer"].jitter),
        "tank_buffer": white(p.blocks["tank_buffer"].jitter),
        "div2": white(p.blocks["div2"].jitter),
        "div16": white(p.blocks["div16"].jitter),
        "bbpd": white(p.bbpd.aperture),
    }
    inside = {f"dco:{s.name}": noise.time_psd(p.dco_noise.ssb(f, s.name), p.dco_noise.frequency)
              for s in p.dco_noise.sources}
    inside["sigma_delta"] = white(g / math.sqrt(12))

    def detector_jitter(sigma):
        gain = noise.bang_bang_gain(sigma)
        if not noise.stable(gain * g, kp, ki, delay):
            raise Unstable(f"gear 2 with kp 2^{kp_log2:.3g} ki 2^-{ki_log2} is unstable at {temp:g} C")
        closed, error = noise.linear_loop(f, gain * g, kp, ki, delay, F_REF)
        h2, e2 = np.abs(closed) ** 2, np.abs(error) ** 2
        quantisation = white(math.sqrt(math.pi / 2 - 1) * sigma)
        at_detector = (sum(detector.values()) + sum(inside.values())) * e2 + quantisation * h2
        return noise.integrate(f, at_detector, band=(f[0], f[-1])), (gain, closed, h2, e2, quantisation)

    # The rms jitter at the detector sets the gain that sets it. The geometric mean damps the
    # iteration, which can swing for a lightly damped loop, and where the DCO's slow noise keeps the
    # slope of the map near one the iteration crawls, so the fixed point is then found by bisection.
    sigma = math.sqrt(p.bbpd.aperture ** 2 + p.blocks["ref_buffer"].jitter ** 2 + p.feedback_jitter() ** 2)
    for _ in range(ITERATIONS):
        updated, _ = detector_jitter(sigma)
        if abs(updated / sigma - 1) < 1e-9:
            break
        sigma = math.sqrt(sigma * updated)
    else:
        sigma = fixed_point(lambda value: detector_jitter(value)[0], sigma)
    _, (gain, closed, h2, e2, quantisation) = detector_jitter(sigma)

    # output time deviation of each source
    spectra = {name: psd * h2 for name, psd in detector.items()}
    spectra.update({name: psd * e2 for name, psd in inside.items()})
    spectra["limit_cycle"] = quantisation * h2

    # the output takes the edges of tank_buffer and div2 at 1.28 GHz as well
    for name in ("tank_buffer", "div2"):
        spectra[name] = spectra[name] + 2 * p.blocks[name].jitter ** 2 / F_OUT

    shares = {name: noise.integrate(f, psd) for name, psd in spectra.items()}
    magnitude = np.abs(closed)
    return Linear(sigma, gain, f, closed, shares, math.sqrt(sum(v ** 2 for v in shares.values())),
                  noise.corner(f, magnitude), float(20 * np.log10(magnitude.max())), spectra)


def fixed_point(update, start, factor=2.0, steps=60):
    """The fixed point of update (a positive map of a positive value) found
    from start, by stepping by factor towards it until update - value changes
    sign and then bisecting in log scale."""
    def gap(x):
        return math.log(update(math.exp(x))) - x

    low = math.log(start)
    at_low = gap(low)
    if at_low == 0:
        return start
    step = math.log(factor) * (1 if at_low > 0 else -1)
    high = low
    for _ in range(steps):
        high += step
        at_high = gap(high)
        if (at_high > 0) != (at_low > 0) or at_high == 0:
            break
        low, at_low = high, at_high
    else:
        raise Unstable(f"no fixed point within a factor {factor ** steps:.3g} of {start:.3g}")
    return math.exp(brentq(gap, min(low, high), max(low, high), xtol=1e-12, rtol=1e-12))


def share_group(name):
    if name.startswith("dco:"):
        return "dco"
    if name in ("ref_buffer", "tank_buffer", "div2", "div16"):
        return "buffers_dividers"
    return name


def phase_noise(linear, band=noise.BAND, carrier=F_OUT):
    """Offsets inside band and the single-sideband phase noise L(f) (1/Hz)
    at carrier of each group of sources of a linear analysis, with their
    total under "total"."""
    inside = (linear.offsets >= band[0]) & (linear.offsets <= band[1])
    groups = {name: np.zeros(np.count_nonzero(inside)) for name in GROUPS}
    for name, psd in linear.spectra.items():
        groups[share_group(name)] += psd[inside]
    groups["total"] = sum(groups.values())
    return linear.offsets[inside], {name: noise.ssb(psd, carrier) for name, psd in groups.items()}


def grouped_shares(shares):
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, value in shares.items():
        groups[share_group(name)] += value ** 2
    return {name: math.sqrt(value) for name, value in groups.items()}


# time-domain figures with the stand-in filter

def tracking_start(params, temp, lanes, kp_log2, ki_log2, fraction=0.37, phase=0.0, noise_on=True, seed=SEED):
    codes = lock_codes(params, temp)
    offset = centring_offset(params, temp, codes, fraction)
    plant = Plant(params, lanes, phase=phase, offset=offset, noise_on=noise_on, seed=seed)
    control = stand_in.TrackingFilter(lanes, kp_log2, ki_log2, integral=codes[2] + fraction, pvt=codes[0],
                                      acq=codes[1])
    return plant, control


def bandwidth_time_domain(params, temp, kp_log2, ki_log2, tones=None, cycles=TONE_CYCLES, settle=TONE_SETTLE):
    """Jitter transfer from reference to output phase, measured by a lock-in
    at each tone on the noisy loop, one tone a lane."""
    if tones is None:
        bins = np.unique(np.rint(np.geomspace(0.1e6, 10e6, 16) * cycles / F_REF))
        tones = bins * F_REF / cycles
    tones = np.asarray(tones, dtype=float)
    linear = linear_analysis(params, temp, kp_log2, ki_log2)
    amplitude = 0.5 * linear.sigma
    plant, control = tracking_start(params, temp, tones.size, kp_log2, ki_log2)
    omega = 2 * np.pi * tones / F_REF
    state = {"before": np.zeros(tones.size), "sum": np.zeros(tones.size, dtype=complex)}

    def watch(k, cycle, _):
        now = amplitude * np.sin(omega * (k + 1))
        plant.shift_reference(now - state["before"])
        state["before"] = now
        if k >= settle:
            state["sum"] += cycle.output * np.exp(-1j * omega * (k + 1))
        return False

    loop.close(plant, control, settle + cycles, temp, record=False, watch=watch)
    reference = amplitude * cycles / 2j
    transfer = np.abs(state["sum"] / reference)
    return tones, transfer


def measured_transfer(params, temp, kp_log2, ki_log2, measure=None):
    """Jitter transfer over tones from 0.1 to 10 MHz, or from 10 kHz to 1 MHz
    when the loop is already below -3 dB at the lowest tone, so that a slow
    loop still gives its corner."""
    measure = measure or bandwidth_time_domain
    tones, transfer = measure(params, temp, kp_log2, ki_log2)
    if transfer[0] < 1 / math.sqrt(2):
        bins = np.unique(np.rint(np.geomspace(0.01e6, 1e6, 16) * TONE_CYCLES / F_REF))
        tones, transfer = measure(params, temp, kp_log2, ki_log2, tones=bins * F_REF / TONE_CYCLES)
    return tones, transfer


def output_edge_jitter(params, band=noise.BAND, carrier=F_OUT):
    """rms jitter (s) over band of the output's own edges at carrier, from
    the white jitter of tank_buffer and div2, which the plant's output phase
    leaves out. Each white source of rms sigma a edge has the one-sided
    density 2 sigma^2 / carrier."""
    width = band[1] - band[0]
    if not width > 0:
        raise ValueError("the band must have a positive width")
    return math.sqrt(sum(2 * params.blocks[name].jitter ** 2 / carrier * width for name in ("tank_buffer", "div2")))


def jitter_time_domain(params, temp, kp_log2, ki_log2, lanes=4, cycles=NOISE_CYCLES, segment=NOISE_SEGMENT):
    """rms of the output phase of the noisy loop over the band, from the
    plant's DCO phase alone (the output buffers' own edges are not in it)."""
    plant, control = tracking_start(params, temp, lanes, kp_log2, ki_log2)
    trace = loop.close(plant, control, cycles + TONE_SETTLE, temp)
    output = trace.output[TONE_SETTLE:]
    values = []
    for lane in range(lanes):
        f, psd = noise.spectrum(output[:, lane], F_REF, segment)
        inside = (f >= noise.BAND[0]) & (f <= noise.BAND[1])
        values.append(float(np.sum(psd[inside]) * F_REF / segment))
    return math.sqrt(float(np.mean(values)))


def noiseless_error(params, temp, kp_log2, ki_log2, cycles=SPUR_CYCLES):
    """Phase error trajectory of the noiseless loop in gear 2 (s), its
    bang-bang limit cycle with the sigma-delta pattern. This is not random
    jitter."""
    plant, control = tracking_start(params, temp, 1, kp_log2, ki_log2, noise_on=False)
    trace = loop.close(plant, control, 2 * cycles, temp)
    return trace.error[cycles:, 0], trace.output[cycles:, 0]


def spur(params, temp, kp_log2, ki_log2, cycles=SPUR_CYCLES, substeps=SPUR_SUBSTEPS, output=None):
    """Reference spur at the 1.28 GHz output (dBc), from the output phase
    at substeps points a cycle of the noiseless loop in gear 2 (output, if
    given, is that loop's output phase at each reference edge). The DCO
    frequency is held over each cycle, so the spur comes only from the
    pattern of code updates."""
    if output is None:
        _, output = noiseless_error(params, temp, kp_log2, ki_log2, cycles)
    start = np.concatenate([[output[0]], output[:-1]])
    fraction = np.arange(substeps) / substeps
    fine = (start[:, None] + fraction[None, :] * (output - start)[:, None]).ravel()
    return spur_level(fine, substeps)


def spur_level(fine, substeps):
    """Sideband at the reference offset (dBc) of a 1.28 GHz carrier whose
    time error (s) is fine, sampled substeps times a reference cycle over
    whole cycles, for narrowband phase modulation."""
    fine = np.asarray(fine, dtype=float)
    if fine.ndim != 1 or fine.size < 2 * substeps or fine.size % substeps or not np.all(np.isfinite(fine)):
        raise ValueError("the time error must be finite and cover whole reference cycles")
    n = np.arange(fine.size)
    line = np.sum((fine - fine.mean()) * np.exp(-2j * np.pi * n / substeps))
    amplitude = 2 * abs(line) / fine.size
    beta = 2 * math.pi * F_OUT * amplitude
    return 20 * math.log10(max(beta / 2, 1e-15))


# runs with the controller's twin

def cold_twin(**overrides):
    resets = {"CTRL_RESET": ctrl.ctrl_word(mode=0)}
    resets.update(overrides)
    return loop.Twin(**resets)


class LockRecord:
    """Falls of locked, and the longest run of equal decisions made while
    locked, from the locked flag and the decision of each edge in turn. A
    run counts the decisions of one sign in a row, the first included, and
    ends where locked is low."""

    def __init__(self):
        self.falls = 0
        self.longest = 0
        self.run = 0
        self.last = None
        self.locked = False

    def edge(self, locked, early):
        locked, early = bool(locked), bool(early)
        if self.locked and not locked:
            self.falls += 1
        if locked:
            self.run = self.run + 1 if self.run and early == self.last else 1
            if self.run > self.longest:
                self.longest = self.run
        else:
            self.run = 0
        self.last = early
        self.locked = locked


def cold_start_temperatures(temp):
    """(temperature, grid shift) of the cold starts: the corner's own
    temperature on the bench's grid, and each end of the range on a grid
    shifted by half a step, so that the ends meet start phases and DCO
    offsets that the corner's lanes do not."""
    return [(float(temp), 0.0)] + [(float(end), 0.5) for end in parameters.TEMPERATURES]


def lock_time(params, temp, phases=LOCK_PHASES, offsets=LOCK_OFFSETS, limit=LOCK_LIMIT,
              after=AFTER_CALIBRATION, seed=SEED, shift=0.0):
    """Cold start, band search included, over start phases and DCO offsets
    spread across one PVT step, both grids moved by shift of their step.
    Each lane runs on through ratio calibration and after cycles more, and
    keeps the peak phase error, the falls of locked and the longest run of
    equal decisions from the first lock on."""
    pvt, acq, trk = lock_codes(params, temp)
    lsb = float(params.dco.frequency(pvt, acq, trk, temp) - params.dco.frequency(pvt + 1, acq, trk, temp))
    lanes = []
    for i, offset in enumerate(((np.arange(offsets) + shift) / offsets - 0.5) * lsb):
        for j, phase in enumerate(((np.arange(phases) + shift) / phases - 0.5) * T_REF):
            plant = SinglePlant(params, phase=phase, offset=offset, noise_on=True, seed=seed + 97 * i + j)
            twin = cold_twin()
            calibrate = (twin.ctrl.ctrl >> 3) & 1
            record = LockRecord()
            state = {"lock": None, "end": None, "peak": 0.0}

            def watch(k, result, controller, state=state, record=record, calibrate=calibrate):
                c = controller.ctrl
                if state["lock"] is None:
                    if not c.locked:
                        return False
                    state["lock"] = k + 1
                record.edge(c.locked, c.early_last)
                state["peak"] = max(state["peak"], abs(result[3]))
                if state["end"] is None and (c.cal_done or not calibrate):
                    state["end"] = k + 1 + after
                return state["end"] is not None and k + 1 >= state["end"]

            loop.SingleLoop(plant, twin).run(limit + CALIBRATION_CYCLES + after, temp, watch=watch, record=False)
            lanes.append({"temp": float(temp), "offset_hz": float(offset), "phase_s": float(phase),
                          "lock_us": math.inf if state["lock"] is None else state["lock"] * T_REF * 1e6,
                          "calibration_peak_ps": state["peak"] * 1e12, "falls": record.falls,
                          "longest_run": record.longest, "followed": state["end"] is not None,
                          "cal_done": bool(twin.ctrl.cal_done), "cal_fail": bool(twin.ctrl.cal_fail)})
    return lanes


def ramp(params, start, stop, resets=None, cycles=RAMP_CYCLES, seed=SEED, offset=0.0):
    """Cold start at start (C), then a linear ramp to stop over cycles
    reference cycles once the loop is locked and, when enabled, calibrated.
    Slips are the net difference of feedback and reference edges over the
    ramp, and the peak is the largest phase error at the detector."""
    plant = SinglePlant(params, phase=0.0, offset=offset, noise_on=True, seed=seed)
    twin = cold_twin(**(resets or {}))
    run = loop.SingleLoop(plant, twin)
    calibrate = (twin.ctrl.ctrl >> 3) & 1

    def ready(k, result, controller):
        c = controller.ctrl
        return bool(c.locked and (c.cal_done or not calibrate))

    run.run(RAMP_START_LIMIT, start, watch=ready, record=False)
    if not ready(0, None, twin):
        return {"ready": False, "slips": math.inf, "peak_ps": math.inf, "losses": twin.ctrl.losses,
                "falls": math.inf, "longest_run": math.inf, "mon_flag": bool(twin.ctrl.mon_flag), "recentrings": 0,
                "ratio": (twin.ctrl.ratio_up / 1024, twin.ctrl.ratio_down / 1024)}

    losses = twin.ctrl.losses
    state = {"edges": 0, "peak": 0.0, "mon_flag": 0, "recentrings": 0, "last": twin.ctrl.state}
    record = LockRecord()

    def watch(k, result, controller):
        c = controller.ctrl
        record.edge(c.locked, c.early_last)
        state["edges"] += result[1]
        error = abs(result[3])
        if error > state["peak"]:
            state["peak"] = error
        state["mon_flag"] |= c.mon_flag
        if c.state != state["last"]:
            state["recentrings"] += c.state == ctrl.RECENTRE
            state["last"] = c.state
        return False

    slope = (stop - start) / cycles
    run.run(cycles, lambda k: start + slope * k, watch=watch, record=False)
    return {"ready": True, "slips": abs(state["edges"] - cycles), "peak_ps": state["peak"] * 1e12,
            "losses": twin.ctrl.losses - losses, "falls": record.falls, "longest_run": record.longest,
            "mon_flag": bool(state["mon_flag"]),
            "recentrings": state["recentrings"],
            "ratio": (twin.ctrl.ratio_up / 1024, twin.ctrl.ratio_down / 1024)}


def ramps(params, cycles=RAMP_CYCLES, error=RAMP_ERROR, workers=RAMP_WORKERS, pool=None):
    """The ramp from each end with R calibrated, then with calibration off
    and R preset 10% above and below the calibrated value. The ramps are
    independent runs with their own seeded plants, so they run in worker
    processes side by side, in pool or one of workers processes: the two
    calibrated ones, then the four whose R comes from them."""
    cold, hot = parameters.TEMPERATURES
    ends = ((cold, hot), (hot, cold))
    with contextlib.nullcontext(pool) if pool is not None else ProcessPoolExecutor(max_workers=workers) as pool:
        calibrated = [pool.submit(ramp, params, start, stop, cycles=cycles) for start, stop in ends]
        jobs = []
        for (start, stop), job in zip(ends, calibrated):
            jobs.append((f"{start:g} to {stop:g} C, R calibrated", job))
            up, down = job.result()["ratio"]
            for sign in (+1, -1):
                factor = 1 + sign * error
                word = ctrl.recentre_word(int(round(up * factor * 1024)), int(round(down * factor * 1024)))
                resets = {"CTRL_RESET": ctrl.ctrl_word(mode=0, cal_en=0), "RECENTRE_RESET": word}
                jobs.append((f"{start:g} to {stop:g} C, R {sign * error:+.0%}",
                             pool.submit(ramp, params, start, stop, resets, cycles=cycles)))
        results = [dict(job.result(), case=case) for case, job in jobs]
    return results


def window_held(error, early, end, window=STEP_WINDOW, limit=STEP_LIMIT):
    """Whether the window of cycles before end keeps the phase error within
    limit and the decisions change sign at least STEP_CHANGES times, the
    settling run's own lock test with its limit by default."""
    if end < window or end > len(error):
        return False
    inside = np.abs(np.asarray(error[end - window:end])) <= limit
    decisions = np.asarray(early[end - window:end], dtype=bool)
    return bool(inside.all() and np.count_nonzero(decisions[1:] != decisions[:-1]) >= STEP_CHANGES)


def first_window(error, early, start, allowed=None, window=STEP_WINDOW, limit=STEP_LIMIT):
    """The first end, at start or later, of a window that holds within
    limit, whose cycles allowed (a boolean a cycle) all admit, or None."""
    for end in range(max(start, window), len(error) + 1):
        if (allowed is None or all(allowed[end - window:end])) and window_held(error, early, end, window, limit):
            return end
    return None


def with_margin(cycle, since, margin=STEP_MARGIN, window=STEP_WINDOW):
    """cycle moved later by the larger of one lock window and a share
    margin of the cycles from since to it."""
    return cycle + max(window, math.ceil(margin * (cycle - since)))


def sequence_plan(sequence, start_error, step, limit, spread=STEP_SPREAD):
    """The step's cycle and the run's length of the settling sequence, from
    noiseless runs at start errors spread about start_error: where gear 1
    hands over to gear 2 depends sensitively on the start, so the latest
    settling of gear 2 and the longest time from the step to a window held
    again are taken, each with its margin. sequence(cycles, step_cycle,
    start) gives the error, the decisions and the states of one run."""
    starts = [start_error + delta for delta in spread]
    settled = []
    for start in starts:
        error, early, states, _, _ = sequence(limit, None, start)
        found = first_window(error, early, 0, states == ctrl.TRACK2, limit=STEP_SETTLED)
        if found is None:
            raise ValueError(f"gear 2 did not settle in {limit} cycles from a {start * 1e12:.1f} ps start")
        settled.append(found)
    step_cycle = with_margin(max(settled), 0)
    if step_cycle >= limit:
        raise ValueError(f"the step at cycle {step_cycle} lies beyond the {limit} cycles of the run")
    ends = []
    for start in starts:
        error, early, _, _, _ = sequence(limit, step_cycle, start)
        back = np.flatnonzero(np.sign(error[step_cycle:]) == np.sign(step))
        if back.size == 0:
            raise ValueError(f"the step was not recovered in {limit} cycles from a {start * 1e12:.1f} ps start")
        end = first_window(error, early, step_cycle + int(back[0]) + 1)
        if end is None:
            raise ValueError(f"no lock window after the step's recovery in {limit} cycles")
        ends.append(end)
    plan = {"step_cycle": step_cycle, "cycles": with_margin(max(ends), step_cycle), "settled_cycle": max(settled),
            "end_cycle": max(ends)}
    if plan["cycles"] > limit:
        raise ValueError(f"the sequence needs {plan['cycles']} cycles, more than {limit}")
    return plan


def step_response(params, temp, presets=None, start_error=20e-12, step=20e-12, plan=None, offset=None,
                  gains=GEAR2, resets=None, limit=STEP_CYCLES):
    """Noiseless response of the twin in the settling sequence: a warm start
    in gear 1 at presets with the feedback start_error late, gear 2 from the
    window test, a reference step of step once gear 2 has settled, and the
    end once the step is recovered and a lock window held again. offset is
    the DCO frequency error at the presets (Hz), and by default 2.56 GHz lies
    exactly at them. The first cycles include the twin's reset and one
    cycle of bias settle.

    Without plan, the step's cycle and the run's length come from noiseless
    runs of the sequence about this start (sequence_plan), and the run may
    take at most limit cycles.
    plan = {"step_cycle": ..., "cycles": ...} runs that sequence as given.
    Calibration and re-centring are off, and the lock detector keeps its
    shipping thresholds. resets overrides any register reset value."""
    codes = tuple(presets) if presets is not None else lock_codes(params, temp)
    if offset is None:
        offset = F_DCO - float(params.dco.frequency(*codes, temp))
    else:
        offset = F_DCO - float(params.dco.frequency(*codes, temp)) + offset
    registers = {"CTRL_RESET": ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0),
                 "GAINS_RESET": ctrl.gains_word(kp2=gains[0], ki2=gains[1]),
                 "PRESET_RESET": ctrl.preset_word(*codes),
                 "LOCKCFG_RESET": ctrl.LOCKCFG_DEFAULT, "BIAS_CYCLES": STEP_BIAS_CYCLES}
    registers.update(resets or {})

    def sequence(cycles, step_cycle, start=start_error):
        plant = SinglePlant(params, phase=start, offset=offset, noise_on=False)
        twin = loop.Twin(**registers)
        states = []

        def watch(k, result, controller):
            states.append(controller.ctrl.state)
            return False

        shift = {step_cycle: step} if step_cycle is not None else {}
        trace = loop.SingleLoop(plant, twin).run(cycles, temp, shift=shift, watch=watch)
        return trace.error[:, 0], trace.early[:, 0].astype(bool), np.array(states), trace, twin

    if plan is None:
        plan = sequence_plan(sequence, start_error, step, limit)
    error, early, states, trace, twin = sequence(plan["cycles"], plan["step_cycle"])
    gear2 = np.flatnonzero(states == ctrl.TRACK2)
    step_cycle = plan["step_cycle"]
    band = max(0.1 * abs(step), 1e-12)
    inside = np.nonzero(np.abs(error[step_cycle:]) <= band)[0]
    return {"error_ps": (error * 1e12).tolist(), "pvt": trace.pvt[:, 0].tolist(), "losses": twin.ctrl.losses,
            "acq": trace.acq[:, 0].tolist(), "trk": trace.trk[:, 0].tolist(), "step_cycle": step_cycle,
            "cycles": plan["cycles"], "plan": dict(plan),
            "gear2_cycle": int(gear2[0]) if gear2.size else None,
            "recovery_cycles": int(inside[0]) if inside.size else None, "presets": list(codes)}


# gear 2 gains

def ramp_rate(params, temp):
    """Fastest frequency drift of the temperature ramp (Hz a cycle)."""
    codes = lock_codes(params, temp)
    cold, hot = parameters.TEMPERATURES
    drift = abs(float(params.dco.frequency(*codes, hot) - params.dco.frequency(*codes, cold)))
    return drift / RAMP_CYCLES


def choose_gains(corners, limits=BANDWIDTH_LIMITS, peaking_max=PEAKING_MAX, slew_margin=SLEW_MARGIN,
                 out=sys.stdout):
    """Gear 2's kp and ki (log2) with the least jitter at the worst corner,
    from the linearised loop with the integral path. A choice must keep the
    bandwidth inside limits and the peaking under peaking_max at every
    corner, and its integral must slew slew_margin times faster than the
    temperature ramp drifts. corners maps a name to (params, temp)."""
    rows = []
    for kp in KP_RANGE:
        for ki in KI_RANGE:
            try:
                cells = {name: linear_analysis(p, temp, kp, ki) for name, (p, temp) in corners.items()}
            except (Unstable, ValueError):
                rows.append((kp, ki, None, False, math.inf, 0.0))
                continue
            slew = min(2.0 ** -ki * p.tracking_step(temp, *lock_codes(p, temp)) / ramp_rate(p, temp)
                       for p, temp in corners.values())
            inside = (all(limits[0] <= c.bandwidth <= limits[1] and c.peaking_db <= peaking_max
                          for c in cells.values()) and slew >= slew_margin)
            rows.append((kp, ki, cells, inside, max(c.total for c in cells.values()), slew))
    usable = [row for row in rows if row[3]]
    best = min(usable, key=lambda row: row[4]) if usable else (None, None)

    names = list(corners)
    print("gear 2 gains on the linearised loop with the integral path, jitter an estimate from simulated "
          "sensitivities and device noise", file=out)
    print(f"  usable: bandwidth {limits[0] / 1e6:g} to {limits[1] / 1e6:g} MHz, peaking under {peaking_max:g} dB, "
          f"integral slew at least {slew_margin:g} times the ramp", file=out)
    print("  kp           ki  " + "  ".join(f"{n:>6s} MHz {n:>6s} dB {n:>6s} ps" for n in names)
          + "   slew  usable", file=out)
    for kp, ki, cells, inside, _, slew in rows:
        if cells is None:
            print(f"  {ctrl.kp_text(kp):11s}  {ki:2d}  unstable when linearised", file=out)
            continue
        mark = "  <- chosen" if (kp, ki) == best[:2] else ""
        print(f"  {ctrl.kp_text(kp):11s}  {ki:2d}  " + "  ".join(
            f"{cells[n].bandwidth / 1e6:10.2f} {cells[n].peaking_db:9.2f} {cells[n].total * 1e12:9.3f}"
            for n in names) + f"  {slew:5.1f}  {'yes' if inside else 'no':>6s}{mark}", file=out)
    if not usable:
        raise RuntimeError("no gear 2 gains meet the bandwidth, peaking and slew limits at every corner")
    return best[0], best[1]


# everything at one corner

def loop_figures(params, temp, gains=GEAR2):
    """The figures at temp beside the cold starts and the ramps: gear 2's
    linear analysis, jitter transfer, time-domain jitter, noiseless error
    and spur, and the step response of the settling sequence."""
    kp, ki = gains
    linear = linear_analysis(params, temp, kp, ki)
    tones, transfer = measured_transfer(params, temp, kp, ki)
    simulated_jitter = jitter_time_domain(params, temp, kp, ki)
    error, output = noiseless_error(params, temp, kp, ki)
    spur_dbc = spur(params, temp, kp, ki, output=output)
    # the loop bench holds the sequence to its 1,280 cycles, and the model reports it however long
    response = step_response(params, temp, gains=gains, limit=4 * STEP_CYCLES)
    return linear, tones, transfer, simulated_jitter, error, spur_dbc, response


def run(params, corner, gains=GEAR2, ramp_cycles=RAMP_CYCLES, out=sys.stdout):
    """Every model figure at one corner. Noise figures are estimates from
    simulated sensitivities and device noise."""
    if not isinstance(params, parameters.Params):
        params = parameters.load(params)
    temp = corner_temperature(corner)
    kp, ki = gains
    began = cpu_seconds()

    # every part in worker processes, the cold starts and the ramps being most of the time
    with ProcessPoolExecutor(max_workers=RAMP_WORKERS) as pool:
        lock_jobs = [pool.submit(lock_time, params, start, shift=shift, seed=SEED + 1000 * n)
                     for n, (start, shift) in enumerate(cold_start_temperatures(temp))]
        figures_job = pool.submit(loop_figures, params, temp, gains)
        ramp_runs = ramps(params, ramp_cycles, pool=pool)
        locks = [lane for job in lock_jobs for lane in job.result()]
        linear, tones, transfer, simulated_jitter, error, spur_dbc, response = figures_job.result()
    measured = noise.corner(tones, transfer)
    worst_lock = worst_of(locks, key=lambda lane: lane["lock_us"])
    worst_slips = worst_of(ramp_runs, key=lambda r: r["slips"])
    worst_peak = worst_of(ramp_runs, key=lambda r: r["peak_ps"])
    longest_run = max([lane["longest_run"] for lane in locks] + [r["longest_run"] for r in ramp_runs])
    edges = output_edge_jitter(params)
    with_edges = math.hypot(simulated_jitter, edges)

    result = {
        "corner": corner if isinstance(corner, str) else params.corner,
        "temp": temp,
        "gains": {"kp_log2": kp, "ki_log2": ki},
        "jitter_ps": max(linear.total, with_edges) * 1e12,
        "jitter_linear_ps": linear.total * 1e12,
        "jitter_shares_ps": {name: value * 1e12 for name, value in linear.shares.items()},
        "jitter_groups_ps": {name: value * 1e12 for name, value in grouped_shares(linear.shares).items()},
        "jitter_time_domain_ps": simulated_jitter * 1e12,
        "jitter_output_edges_ps": edges * 1e12,
        "jitter_time_domain_edges_ps": with_edges * 1e12,
        "detector_jitter_ps": linear.sigma * 1e12,
        "noiseless_error_rms_ps": float(np.std(error)) * 1e12,
        "spur_dbc": spur_dbc,
        "bandwidth_mhz": measured / 1e6,
        "peaking_db": float(20 * np.log10(transfer.max())),
        "bandwidth_linear_mhz": linear.bandwidth / 1e6,
        "peaking_linear_db": linear.peaking_db,
        "lock_us": worst_lock["lock_us"],
        "lock_lanes": locks,
        "calibration_peak_ps": max(lane["calibration_peak_ps"] for lane in locks),
        # a lane never locked, or never followed to its end, counts as a drop
        "lock_drops": sum(lane["falls"] > 0 or not lane["followed"] for lane in locks),
        "ramp_slips": worst_slips["slips"],
        "ramp_phase_ps": worst_peak["peak_ps"],
        "ramp_lock_drops": sum(r["falls"] for r in ramp_runs),
        "ramp_runs": ramp_runs,
        "longest_run": longest_run,
        "loss_run": LOSS_RUN_CYCLES,
        "loss_run_margin": LOSS_RUN_CYCLES / longest_run,
        "step": response,
        "cpu_s": cpu_seconds() - began,
        "note": noise.NOTE,
    }
    report(result, out)
    return result


def report(result, out=sys.stdout):
    print(f"model at {result['corner']} ({result['temp']:g} C), gear 2 kp {ctrl.kp_text(result['gains']['kp_log2'])} "
          f"ki 2^-{result['gains']['ki_log2']}", file=out)
    print(f"  jitter {result['jitter_ps']:.3f} ps rms, 10 kHz to 40 MHz at 1.28 GHz, the larger of the two "
          f"below, {noise.NOTE}", file=out)
    print(f"  jitter of the loop linearised about its bang-bang gain: {result['jitter_linear_ps']:.3f} ps, "
          f"of which", file=out)
    for name, value in result["jitter_shares_ps"].items():
        print(f"    {name:14s} {value:7.3f} ps", file=out)
    print(f"  jitter of the output phase of the noisy time-domain loop: {result['jitter_time_domain_ps']:.3f} ps, "
          f"with the output buffers' own edges ({result['jitter_output_edges_ps']:.3f} ps) "
          f"{result['jitter_time_domain_edges_ps']:.3f} ps (same kind of estimate)", file=out)
    print(f"  rms phase error of the noiseless loop (not random jitter): {result['noiseless_error_rms_ps']:.3f} ps",
          file=out)
    print(f"  spur {result['spur_dbc']:.1f} dBc from the code updates alone, since the model holds no supply or "
          f"substrate coupling", file=out)
    print(f"  bandwidth {result['bandwidth_mhz']:.2f} MHz with "
          f"{result['peaking_db']:.2f} dB peaking (linearised {result['bandwidth_linear_mhz']:.2f} MHz, "
          f"{result['peaking_linear_db']:.2f} dB)", file=out)
    lanes = result["lock_lanes"]
    for temp in dict.fromkeys(lane["temp"] for lane in lanes):
        at = [lane for lane in lanes if lane["temp"] == temp]
        print(f"  cold start at {temp:g} C: lock {max(lane['lock_us'] for lane in at):.1f} us worst of {len(at)} "
              f"lanes, peak after lock {max(lane['calibration_peak_ps'] for lane in at):.1f} ps, locked fell in "
              f"{sum(lane['falls'] > 0 for lane in at)}, not followed to the end in "
              f"{sum(not lane['followed'] for lane in at)}, longest run "
              f"{max(lane['longest_run'] for lane in at)}", file=out)
    print(f"  lock {result['lock_us']:.1f} us worst of {len(lanes)} cold starts, lanes in which locked fell "
          f"{result['lock_drops']}", file=out)
    for r in result["ramp_runs"]:
        ready = "" if r["ready"] else ", never locked before the ramp"
        print(f"  ramp {r['case']}: slips {r['slips']}, peak {r['peak_ps']:.1f} ps, re-centrings "
              f"{r['recentrings']}, falls of locked {r['falls']}, longest run {r['longest_run']}, "
              f"monitor flag {int(r['mon_flag'])}{ready}", file=out)
    print(f"  longest run of equal decisions while locked {result['longest_run']}, against the one-sided "
          f"test's {result['loss_run']} ({result['loss_run_margin']:.2f} times)", file=out)
    print(f"  cpu {result['cpu_s']:.0f} s", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run")
    parser.add_argument("params", nargs="+", help="parameter file, or one a corner with --choose")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--choose", action="store_true", help="choose gear 2's gains over the given corners")
    parser.add_argument("--json", default=None, help="write the figures here")
    args = parser.parse_args(argv)

    if args.choose:
        corners = {}
        for path in args.params:
            p = parameters.load(path)
            corners[p.corner] = (p, corner_temperature(p.corner))
        try:
            kp, ki = choose_gains(corners)
        except RuntimeError as error:
            print(f"no choice: {error}")
            return 1
        print(f"chosen kp {ctrl.kp_text(kp)} ki 2^-{ki}")
        return 0

    if len(args.params) != 1:
        parser.error("one parameter file is needed")
    p = parameters.load(args.params[0])
    result = run(p, args.corner or p.corner)
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(result, handle, indent=1, default=float)
    return 0


if __name__ == "__main__":
    sys.exit(main())
