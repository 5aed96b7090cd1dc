import numpy as np

F_DCO = 2.56e9
F_REF = 80e6
T_REF = 1.0 / F_REF
ACQ_STEP = 400e3
PVT_STEP = 6e6
PVT_CENTRE = 40
PVT_TOP = 79
FRACTION = 2.0 ** -10
INTEGRAL_TOP = 64.0 - FRACTION
CODE_TOP = 64
WINDOW = 64
MIN_CHANGES = 8
SETTLE_WINDOWS = 4
BBPD_JITTER = 0.4e-12

ACQ_KP, ACQ_KI = 1, 2.0 ** -2
GEAR1_KP, GEAR1_KI = 4, 2.0 ** -3
GEAR2_KP, GEAR2_KI = 1, 2.0 ** -6
RECENTRE_LOW, RECENTRE_HIGH = 16, 48
DEFAULT_RATIO = 20.0
CAL_SETTLE, CAL_AVERAGE = 512, 256
DITHER_KI = 2.0 ** -9
ABOUT_LOW, ABOUT_HIGH = 0.7e6, 1.4e6


def drift(frequency_error):
    # a fast DCO moves the feedback edge earlier
    return -frequency_error / F_DCO * T_REF


def wrap(phase):
    return (phase + T_REF / 2) % T_REF - T_REF / 2


def pi_update(integral, early, kp, ki):
    integral = np.clip(integral + ki * early, 0.0, INTEGRAL_TOP)
    code = np.clip(np.floor(integral) + kp * early, 0, CODE_TOP)
    return integral, code


def bbpd(phase, reference, jitter):
    return np.where(phase + jitter < reference, 1.0, -1.0)


# case 1

def acquisition_gear(needed, integral, phase, cycles, seed=1):
    needed, integral, phase = (np.array(a, dtype=float) for a in
                               np.broadcast_arrays(needed, integral, phase))
    lanes = needed.size
    rng = np.random.default_rng(seed)
    code = np.floor(integral)
    last = np.zeros(lanes)
    changes = np.zeros(lanes, dtype=int)
    good = np.zeros(lanes, dtype=int)
    most = np.zeros(lanes, dtype=int)
    settled_at = np.full(lanes, -1)
    slips = np.zeros(lanes, dtype=int)
    low = np.full(lanes, float(CODE_TOP))
    high = np.zeros(lanes)

    for n in range(cycles):
        early = bbpd(phase, 0.0, BBPD_JITTER * rng.standard_normal(lanes))
        if n:
            changes += early != last
        last = early

        moved = phase + drift((needed - code) * ACQ_STEP)
        phase = wrap(moved)
        slips += np.rint(np.abs(moved - phase) / T_REF).astype(int)

        integral, code = pi_update(integral, early, ACQ_KP, ACQ_KI)
        low = np.minimum(low, code)
        high = np.maximum(high, code)

        # the plan leaves the settling test open, so the lock detector's own
        # window rule is used
        if (n + 1) % WINDOW == 0:
            most = np.maximum(most, changes)
            good = np.where(changes >= MIN_CHANGES, good + 1, 0)
            done = (good >= SETTLE_WINDOWS) & (settled_at < 0)
            settled_at[done] = n + 1
            changes[:] = 0

    return {"settled_at": settled_at, "most_changes": most, "slips": slips,
            "code_low": low, "code_high": high}


def case_acquisition_exit(cycles=16384, seed=1):
    phases = np.linspace(-0.5, 0.5, 8, endpoint=False) * T_REF

    # relock from code 60 with code 68 needed, a cold start 14 MHz beyond the
    # bank, and in-range pull-in from the centre and from both ends
    pullin_needed = np.linspace(1.5, 62.5, 16)
    pullin_start = np.array([2.0, 32.0, 62.0])
    grid = np.meshgrid(pullin_needed, pullin_start, phases, indexing="ij")
    needed = np.concatenate([np.full(8, 68.0), np.full(8, 32.0 + 14e6 / ACQ_STEP), grid[0].ravel()])
    start = np.concatenate([np.full(8, 60.0), np.full(8, 32.0), grid[1].ravel()])
    phase = np.concatenate([phases, phases, grid[2].ravel()])
    run = acquisition_gear(needed, start, phase, cycles, seed)

    relock, cold, pullin = slice(0, 8), slice(8, 16), slice(16, None)
    settled = run["settled_at"][pullin]
    settled = np.where(settled > 0, settled, cycles + 1)
    from_centre = settled.reshape(grid[0].shape)[:, 1, :]
    result = {
        "cycles": cycles,
        "relock_settled": bool((run["settled_at"][relock] > 0).any()),
        "relock_most_changes": int(run["most_changes"][relock].max()),
        "relock_code_low": int(run["code_low"][relock].min()),
        "relock_code_high": int(run["code_high"][relock].max()),
        "relock_beat": float(run["slips"][relock].mean() / (cycles * T_REF)),
        "cold_settled": bool((run["settled_at"][cold] > 0).any()),
        "cold_most_changes": int(run["most_changes"][cold].max()),
        "pullin_all_settled": bool((settled <= cycles).all()),
        "pullin_fastest": int(settled.min()),
        "pullin_worst": int(settled.max()),
        "pullin_worst_from_centre": int(from_centre.max()),
    }

    print("case 1: acquisition gear without an exit")
    print(f"  relock 60 -> 68 over {cycles} cycles ({cycles * T_REF * 1e6:.0f} us): settled "
          f"{result['relock_settled']}, at most {result['relock_most_changes']} sign changes "
          f"in a 64-cycle window, code swings {result['relock_code_low']}.."
          f"{result['relock_code_high']}, beat {result['relock_beat'] / 1e3:.0f} kHz")
    print(f"  cold start 14 MHz beyond the bank: settled {result['cold_settled']}, at most "
          f"{result['cold_most_changes']} sign changes a window")
    print(f"  in range, any start phase: all settled {result['pullin_all_settled']}, "
          f"{result['pullin_fastest']} to {result['pullin_worst']} cycles "
          f"({result['pullin_worst'] * T_REF * 1e6:.0f} us), worst from code 32 "
          f"{result['pullin_worst_from_centre']} cycles "
          f"({result['pullin_worst_from_centre'] * T_REF * 1e6:.0f} us)")
    return result


# case 2

class TrackingLoop:
    def __init__(self, step, acq, integral, seed=2, jitter=BBPD_JITTER):
        self.step = step
        self.acq = acq
        self.integral = float(integral)
        self.code = float(np.floor(integral))
        self.target = acq * ACQ_STEP + integral * step
        self.phase = 0.0
        self.jitter = jitter
        self.rng = np.random.default_rng(seed)
        self.ratio = {+1: DEFAULT_RATIO, -1: DEFAULT_RATIO}
        self.hold = 0
        self.moved = 0
        self.before = 0.0

    def recentre(self, history, n):
        if self.hold:
            self.hold -= 1
            if not self.hold:
                settled = history[n - WINDOW:n].mean() if n >= WINDOW else self.integral
                self.ratio[self.moved] = self.moved * (self.before - settled)
            return 0

        whole = np.floor(self.integral)
        if RECENTRE_LOW <= whole <= RECENTRE_HIGH:
            return 0
        self.moved = 1 if whole > RECENTRE_HIGH else -1
        self.before = self.integral
        self.acq += self.moved
        self.integral = min(max(self.integral - self.moved * self.ratio[self.moved], 0.0),
                            INTEGRAL_TOP)
        self.hold = 256
        return 1

    def run(self, cycles, recentre=False):
        noise = self.jitter * self.rng.standard_normal(cycles)
        integral = np.empty(cycles)
        phase = np.empty(cycles)
        code = np.empty(cycles)
        signs = np.empty(cycles)
        recentred = 0
        for n in range(cycles):
            early = 1.0 if wrap(self.phase) + noise[n] < 0.0 else -1.0
            signs[n] = early
            error = self.target - self.acq * ACQ_STEP - self.code * self.step
            self.phase += drift(error)
            self.integral = min(max(self.integral + GEAR1_KI * early, 0.0), INTEGRAL_TOP)
            if recentre:
                recentred += self.recentre(integral, n)
            self.code = min(max(np.floor(self.integral) + GEAR1_KP * early, 0), CODE_TOP)
            integral[n], phase[n], code[n] = self.integral, self.phase, self.code
        return integral, phase, code, recentred, signs


def calibrate(step, start, recentre, up_first=True, seed=2):
    loop = TrackingLoop(step, 40, start, seed)
    integral = loop.run(1024)[0]
    before = integral[-CAL_AVERAGE:].mean()

    ratios, errors, phases, codes, signs, recentred = [], [], [], [], [], 0
    for direction in ((+1, -1) if up_first else (-1, +1)):
        loop.acq += direction
        loop.integral = min(max(loop.integral - direction * DEFAULT_RATIO, 0.0), INTEGRAL_TOP)
        integral, phase, code, count, early = loop.run(CAL_SETTLE + CAL_AVERAGE, recentre)
        after = integral[-CAL_AVERAGE:].mean()
        ratios.append(direction * (before - after))
        errors.append(np.mean(loop.target - loop.acq * ACQ_STEP - code[-CAL_AVERAGE:] * step))
        before = after
        phases.append(phase)
        codes.append(code)
        signs.append(early)
        recentred += count

    tail = loop.run(2048)[1]
    phase = np.concatenate(phases + [tail])
    code = np.concatenate(codes)

    # longest run of windows that the loss test would count against lock
    changes = (np.diff(np.concatenate(signs)) != 0)[: (len(code) - 1) // WINDOW * WINDOW]
    quiet = changes.reshape(-1, WINDOW).sum(axis=1) < 2
    longest, streak = 0, 0
    for flag in quiet:
        streak = streak + 1 if flag else 0
        longest = max(longest, streak)

    return {
        "ratio_first": ratios[0],
        "ratio_second": ratios[1],
        "ratio_true": ACQ_STEP / step,
        "error_first": errors[0],
        "slide_first": phases[0][-1] - phases[0][0],
        "peak_phase": np.abs(phase).max(),
        "rail_cycles": int(((code <= 0) | (code >= CODE_TOP)).sum()),
        "recentred": recentred,
        "quiet_windows": longest,
    }


def recentring_peak(step, ratio, seed=3):
    # settled just above the window, so the first cycle re-centres upward
    loop = TrackingLoop(step, 40, RECENTRE_HIGH + 1.3, seed)
    loop.ratio = {+1: ratio, -1: ratio}
    phase = np.abs(loop.run(4096, recentre=True)[1])
    return phase[:256].max(), phase.max()


def case_ratio_calibration(seed=2):
    step = 15e3
    true_ratio = ACQ_STEP / step

    held = calibrate(step, 18.3, recentre=False, seed=seed)
    active_18 = calibrate(step, 18.3, recentre=True, seed=seed)
    active_32 = calibrate(step, 32.3, recentre=True, seed=seed)

    fixed = []
    for trk_step in (15e3, 20e3, 30e3):
        for start in (8.3, 16.3, 18.3, 24.3, 31.3, 32.3, 40.3, 48.3, 56.3):
            run = calibrate(trk_step, start, recentre=False, up_first=start >= 32, seed=seed)
            error = max(abs(run["ratio_first"] / run["ratio_true"] - 1),
                        abs(run["ratio_second"] / run["ratio_true"] - 1))
            fixed.append((trk_step, start, error, run["peak_phase"], run["rail_cycles"]))
    fixed = np.array(fixed)

    peaks = {r: recentring_peak(step, r) for r in (true_ratio, held["ratio_first"],
                                                   active_32["ratio_first"])}

    result = {
        "held": held,
        "active_18": active_18,
        "active_32": active_32,
        "fixed_worst_ratio_error": float(fixed[:, 2].max()),
        "fixed_worst_peak_phase": float(fixed[:, 3].max()),
        "fixed_rail_cycles": int(fixed[:, 4].sum()),
        "fixed_rail_cycles_inside": int(fixed[(fixed[:, 1] >= RECENTRE_LOW)
                                              & (fixed[:, 1] < RECENTRE_HIGH + 1), 4].sum()),
        "recentring_peak_true": peaks[true_ratio],
        "recentring_peak_held": peaks[held["ratio_first"]],
        "recentring_peak_active": peaks[active_32["ratio_first"]],
    }

    print("case 2: ratio calibration at the tracking rail")
    print(f"  re-centring held, I = 18, 15 kHz steps: R up {held['ratio_first']:.1f} and "
          f"down {held['ratio_second']:.1f} against {true_ratio:.1f}, DCO "
          f"{-held['error_first'] / 1e3:.0f} kHz low at the rail for {held['rail_cycles']} "
          f"cycles, slide {held['slide_first'] * 1e12:.0f} ps over 768 cycles, peak "
          f"{held['peak_phase'] * 1e12:.0f} ps, {held['quiet_windows']} consecutive windows "
          f"under 2 sign changes with locked held")
    for name, run in (("I = 18", active_18), ("I = 32", active_32)):
        print(f"  re-centring active, {name}: R up {run['ratio_first']:.2f}, R down "
              f"{run['ratio_second']:.2f}, {run['recentred']} re-centring steps")
    print(f"  up first from I >= 32, down first otherwise, re-centring held, 15/20/30 kHz, "
          f"I = 8..56: worst R error {result['fixed_worst_ratio_error'] * 100:.1f} %, worst "
          f"peak {result['fixed_worst_peak_phase'] * 1e12:.1f} ps, rail cycles "
          f"{result['fixed_rail_cycles_inside']} from I = 16..48 and "
          f"{result['fixed_rail_cycles']} in all")
    for name, (first, overall) in (("true", result["recentring_peak_true"]),
                                   ("held", result["recentring_peak_held"]),
                                   ("active", result["recentring_peak_active"])):
        print(f"  next re-centring with R from the {name} run: peak {first * 1e12:.1f} ps in "
              f"its 256 cycles, {overall * 1e12:.1f} ps over 4096 cycles")
    return result


# case 3

def count(cycles, offset, start):
    return np.floor(cycles * (1.0 + offset / F_DCO) + start)


def reading(cycles, counted):
    return (counted - cycles) / cycles * F_DCO


def nearest(value):
    return np.floor(value + 0.5)


def band_search(offset, lsb, starts, measured_from=0):
    first_start, second_start, check_start = starts
    first = reading(256, count(256, offset, first_start))
    jump = np.clip(nearest(first / PVT_STEP), -PVT_CENTRE, PVT_TOP - PVT_CENTRE)
    second = reading(512, count(512, offset - jump * lsb, second_start))

    # the step measured from a short jump is kept only from measured_from codes up
    use_measured = np.abs(jump) >= measured_from
    with np.errstate(divide="ignore", invalid="ignore"):
        measured = (first - second) / jump
    undefined = use_measured & ((jump == 0) | (measured == 0))
    step = np.where(use_measured, measured, PVT_STEP)
    safe = np.where(undefined, PVT_STEP, step)

    code = np.clip(jump + nearest(second / safe), -PVT_CENTRE, PVT_TOP - PVT_CENTRE)
    check = reading(1024, count(1024, offset - code * lsb, check_start))
    code = code + (check > np.abs(safe) / 2) - (check < -np.abs(safe) / 2)
    code = np.clip(code, -PVT_CENTRE, PVT_TOP - PVT_CENTRE)
    return {"first": first, "jump": jump, "second": second, "step": step,
            "undefined": undefined, "residual": offset - code * lsb}


def search_sweep(measured_from, offsets, lsbs, starts):
    grids = np.meshgrid(offsets, lsbs, *starts, indexing="ij")
    offset, lsb = grids[0].ravel(), grids[1].ravel()
    run = band_search(offset, lsb, [g.ravel() for g in grids[2:]], measured_from)
    undefined = run["undefined"]
    defined = ~undefined
    ratio = np.where(defined, run["step"] / lsb, np.nan)
    small = defined & (np.abs(run["jump"]) >= 1) & (np.abs(run["jump"]) <= 3)
    residual = np.where(defined, np.abs(run["residual"]), 0.0)
    near = np.abs(offset) <= 4 * PVT_STEP
    return {
        "undefined": undefined.mean(),
        "undefined_near": undefined[near].mean(),
        "undefined_centre": undefined[offset == 0].mean(),
        "step_off_2x": (defined & ((ratio < 0.5) | (ratio > 2.0))).mean(),
        "small_jump_ratio_low": np.nanmin(ratio[small]),
        "small_jump_ratio_high": np.nanmax(ratio[small]),
        "outside_window": (residual > 12 * ACQ_STEP).mean(),
        "outside_bank": (residual > 32 * ACQ_STEP).mean(),
        "worst_residual": residual.max(),
    }


def case_band_search():
    offset, lsb = 19e6, 6e6

    # worked example, 257.9 read as 257 and then 513.4 read as 514
    expected_first = 256 * (1 + offset / F_DCO)
    expected_second = 512 * (1 + (offset - 2 * lsb) / F_DCO)
    example = band_search(np.array([offset]), lsb,
                          (np.array([0.0]), np.array([0.7]), np.array([0.5])))
    zero = band_search(np.array([4e6]), lsb,
                       (np.array([0.0]), np.array([0.5]), np.array([0.5])))

    # the same offset over start phases
    starts = np.linspace(0.0, 1.0, 20, endpoint=False)
    grid = np.meshgrid(starts, starts, starts, indexing="ij")
    spread = band_search(np.full(grid[0].size, offset), lsb, [g.ravel() for g in grid])

    # every offset that the PVT bank can reach with a 5 MHz LSB
    offsets = np.arange(-190e6, 190e6 + 1, 0.5e6)
    lsbs = np.array([5e6, 6e6, 7e6])
    phases = (np.linspace(0, 1, 8, endpoint=False),) * 2 + (np.linspace(0, 1, 4, endpoint=False),)
    plan = search_sweep(0, offsets, lsbs, phases)
    fixed = search_sweep(16, offsets, lsbs, phases)

    result = {
        "expected_first": expected_first,
        "expected_second": expected_second,
        "example_first_count": int(round(256 + example["first"][0] * 256 / F_DCO)),
        "example_jump": int(example["jump"][0]),
        "example_second_count": int(round(512 + example["second"][0] * 512 / F_DCO)),
        "example_step": float(example["step"][0]),
        "example_undefined": bool(example["undefined"][0]),
        "zero_jump": int(zero["jump"][0]),
        "zero_jump_undefined": bool(zero["undefined"][0]),
        "example_phase_undefined": float(spread["undefined"].mean()),
        "plan": plan,
        "fixed": fixed,
    }

    print("case 3: band search with a measured PVT step")
    print(f"  +19 MHz: 256-cycle count due {expected_first:.2f}, read "
          f"{result['example_first_count']}, jump {result['example_jump']} codes, "
          f"512-cycle count due {expected_second:.2f}, read {result['example_second_count']}, "
          f"step {result['example_step'] / 1e6:.1f} MHz, division undefined "
          f"{result['example_undefined']}")
    print(f"  +4 MHz read as 256: jump {result['zero_jump']}, division undefined "
          f"{result['zero_jump_undefined']}")
    print(f"  +19 MHz over 8000 start phases: division undefined in "
          f"{result['example_phase_undefined']:.1%}")
    for name, sweep in (("plan", plan), ("step measured from 16 codes", fixed)):
        print(f"  {name}, +-190 MHz, LSB 5/6/7 MHz: undefined {sweep['undefined']:.1%} "
              f"({sweep['undefined_near']:.1%} within 24 MHz, {sweep['undefined_centre']:.0%} "
              f"at 0 MHz), step off by 2x {sweep['step_off_2x']:.2%}, jumps of 1 to 3 give "
              f"{sweep['small_jump_ratio_low']:.2f}..{sweep['small_jump_ratio_high']:.2f} LSB, "
              f"outside codes 20..44 {sweep['outside_window']:.2%}, beyond the bank "
              f"{sweep['outside_bank']:.2%}, worst {sweep['worst_residual'] / 1e6:.1f} MHz")
    return result


# case 4

def jitter_transfer(settings, tones, cycles=32768, settle=4096, seed=4):
    settings = np.asarray(settings, dtype=float)
    lanes = np.repeat(settings, len(tones), axis=0)
    tone = np.tile(np.asarray(tones, dtype=float), len(settings))
    step, gain, sigma, ki, dither = lanes.T
    period = np.rint(1.0 / gain)
    amplitude = 0.3 * sigma
    omega = 2 * np.pi * tone / F_REF

    rng = np.random.default_rng(seed)
    size = len(lanes)
    target = 32.37
    integral = np.full(size, target)
    code = np.floor(integral)
    residue = np.zeros(size)
    phase = np.zeros(size)
    rotation = np.exp(-1j * omega)
    phasor = np.ones(size, dtype=complex)
    output = np.zeros(size, dtype=complex)
    reference_sum = np.zeros(size, dtype=complex)
    error_power = np.zeros(size)

    for n in range(settle + cycles):
        reference = amplitude * np.sin(omega * n)
        early = bbpd(phase, reference, sigma * rng.standard_normal(size))
        phase = phase + drift((target - code) * step)

        integral = np.clip(integral + ki * early, 0.0, INTEGRAL_TOP)
        whole = np.floor(integral)
        residue += integral - whole
        carry = np.floor(residue)
        residue -= carry
        # proportional step in one cycle of every 1/gain
        gate = (n % period) == 0
        code = np.clip(whole + carry * dither + early * gate, 0, CODE_TOP)

        # lock-in at the tone
        if n >= settle:
            output += phase * phasor
            reference_sum += reference * phasor
            error_power += (phase - reference) ** 2
            phasor *= rotation
            if n % 4096 == 0:
                phasor /= np.abs(phasor)

    transfer = np.abs(output / reference_sum).reshape(len(settings), len(tones))
    rms = np.sqrt(error_power / cycles).reshape(len(settings), len(tones)).mean(axis=1)
    return transfer, rms


def corner_frequency(tones, transfer):
    tones = np.asarray(tones, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if tones.ndim != 1 or tones.shape != transfer.shape or tones.size < 2:
        raise ValueError("tones and transfer must be matching 1-d arrays")
    if not (np.isfinite(tones).all() and np.isfinite(transfer).all()):
        raise ValueError("transfer holds a non-finite value")
    if (np.diff(tones) <= 0).any():
        raise ValueError("tones must rise")

    level = 1 / np.sqrt(2)
    above = np.nonzero(transfer >= level)[0]
    if not above.size:
        return 0.0
    last = above[-1]
    if last == len(tones) - 1:
        return np.inf
    low, high = np.log(tones[last]), np.log(tones[last + 1])
    a, b = transfer[last], transfer[last + 1]
    return float(np.exp(low + (a - level) / (a - b) * (high - low)))


def linear_bandwidth(step, gain, sigma):
    bang_bang = np.sqrt(2 / np.pi) / sigma
    return gain * bang_bang * step / F_DCO / (2 * np.pi)


def case_bandwidth(steps=(15e3, 20e3, 30e3), gains=(1.0, 0.5, 0.25),
                   sigmas=(0.2e-12, 0.4e-12, 0.8e-12), cycles=32768, tone_count=14, seed=4):
    tones = np.unique(np.rint(np.geomspace(0.15e6, 12e6, tone_count) * cycles / F_REF))
    tones = tones * F_REF / cycles

    # the plan's floor(I) tracking code, and the same loop with the integral's
    # fraction dithered onto the bank by a first-order sigma-delta
    settings = [(step, gain, sigma, ki, dither)
                for dither, ki in ((0, GEAR2_KI), (1, DITHER_KI))
                for step in steps for gain in gains for sigma in sigmas]
    transfer, rms = jitter_transfer(settings, tones, cycles, seed=seed)

    rows = []
    for (step, gain, sigma, ki, dither), curve, total in zip(settings, transfer, rms):
        rows.append({
            "step": step, "gain": gain, "sigma": sigma, "ki": ki, "dither": bool(dither),
            "computed": linear_bandwidth(step, gain, sigma),
            "simulated": corner_frequency(tones, curve),
            "peaking_db": 20 * np.log10(curve.max()),
            "rms_error": total,
        })

    print("case 4: loop bandwidth against the specified 1 MHz")
    print("  code        step kHz  KP     KI    jitter ps  computed MHz  simulated MHz  "
          "peaking dB  error rms ps")
    for row in rows:
        mark = "  about 1 MHz" if ABOUT_LOW <= row["simulated"] <= ABOUT_HIGH else ""
        name = "dithered" if row["dither"] else "floor(I)"
        simulated = f"{row['simulated'] / 1e6:.2f}"
        if not np.isfinite(row["simulated"]):
            simulated = f"> {tones[-1] / 1e6:.0f}"
        elif row["simulated"] == 0:
            simulated = f"< {tones[0] / 1e6:.2f}"
        print(f"  {name:10s}  {row['step'] / 1e3:8.0f}  {row['gain']:4.2f}  "
              f"2^{np.log2(row['ki']):.0f}  {row['sigma'] * 1e12:9.1f}  "
              f"{row['computed'] / 1e6:12.2f}  {simulated:>13s}  "
              f"{row['peaking_db']:10.1f}  {row['rms_error'] * 1e12:12.2f}{mark}")
    return {"tones": tones, "rows": rows}


if __name__ == "__main__":
    case_acquisition_exit()
    case_ratio_calibration()
    case_band_search()
    case_bandwidth()
