import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from model import ctrl, noise, stand_in
from model import params as params_module
from model import run as model_run
from model.params import F_DCO, RATIO, T_REF
from model.plant import BLOCK

SECONDS_A_YEAR = 365.25 * 86400
STEP = 32
# the fit starts at the first length that at most this many runs reached
FIT_TOP = 10000
CONFIDENCE = 0.95
# larger bounds are printed as this, far past any limit and still finite
YEARS_CAP = 1e12
TEMPERATURES = (-40.0, 125.0)

# held lock, by count
LANES = 512
SETTLE = 4096
CYCLES = 12 * BLOCK - SETTLE
RECORD = 2048
SEED = 29
LANE_CHUNK = 128
# a run under way when counting begins stays below zero to its end
START = -(1 << 30)
# a lane whose phase error leaves this has lost lock
HOLD_LIMIT = 100e-12


def noise_density(params, f):
    """One-sided density (cycles^2/Hz) of the phase increments a cycle that
    the held loop draws, at the DCO's nominal frequency."""
    carrier = params.dco_noise.frequency
    sine = (2 * np.sin(np.pi * f * T_REF)) ** 2
    dco = noise.time_psd(params.dco_noise.ssb(f), carrier) * carrier ** 2 * sine * (F_DCO / carrier) ** 2
    white = params.feedback_jitter() ** 2 + params.blocks["ref_buffer"].jitter ** 2 + params.bbpd.aperture ** 2
    reference = noise.time_psd(params.reference.ssb(f), params.reference.frequency) + 2 * T_REF * white
    return dco + F_DCO ** 2 * reference * sine


def noise_block(params, lanes, block, rng):
    f = np.arange(block // 2 + 1) / (block * T_REF)
    level = np.zeros_like(f)
    level[1:] = noise_density(params, f[1:])
    amplitude = (np.sqrt(block / T_REF * level / 2) / math.sqrt(2)).astype(np.float32)
    out = np.empty((block, lanes), dtype=np.float32)
    for first in range(0, lanes, LANE_CHUNK):
        width = min(LANE_CHUNK, lanes - first)
        spectrum = rng.standard_normal((width, 2 * f.size), dtype=np.float32).view(np.complex64)
        spectrum[:, -1] = spectrum[:, -1].real * math.sqrt(2)
        spectrum *= amplitude
        out[:, first:first + width] = np.fft.irfft(spectrum, n=block, axis=1).T
    return out


def held_lock(params, temperatures, lanes=LANES, cycles=CYCLES, settle=SETTLE, block=BLOCK, seed=SEED):
    """Runs of equal decisions of the noisy gear-2 loop held in lock at each
    temperature: counts[t][L] is the number of runs that reached L cycles.
    held[t] is (lanes that lost lock, lane-cycles counted in lock). A lane
    that loses lock is counted up to the check that finds it and then left
    out. The temperatures share the noise draws, which the model holds at
    one temperature a corner."""
    temperatures = [float(t) for t in temperatures]
    kp, ki = model_run.GEAR2
    lead = T_REF + params.bbpd.decision_point - params.feedback_delay()
    codes = np.arange(stand_in.CODE_TOP + 1)
    leads, advances, starts = [], [], []
    for temp in temperatures:
        plant, control = model_run.tracking_start(params, temp, 1, kp, ki)
        frequency = plant.frequency(int(control.pvt[0]), int(control.acq[0]), codes, temp)
        leads.append(frequency * lead)
        advances.append(frequency * T_REF - RATIO)
        starts.append((int(control.integral[0]), int(control.trk[0])))
    lead_table, advance_table = np.concatenate(leads), np.concatenate(advances)
    shape = (len(temperatures), lanes)
    offset = np.repeat(np.arange(len(temperatures)) * codes.size, lanes).reshape(shape)
    delay = params.loop.delay_cycles + 1
    limit = HOLD_LIMIT * F_DCO

    integral = np.repeat([s[0] for s in starts], lanes).reshape(shape).astype(np.int64)
    code = np.repeat([s[1] for s in starts], lanes).reshape(shape).astype(np.int64) + offset
    ki_pair = np.array([-control.ki, control.ki], dtype=np.int64)
    kp_pair = np.array([-control.kp, control.kp], dtype=np.int64)
    total = np.zeros(shape, dtype=np.int64)
    quotient = np.zeros(shape, dtype=np.int64)
    previous = np.zeros(shape, dtype=np.int64)
    step = np.empty(shape, dtype=np.int64)
    reach = np.take(lead_table, code)
    advance = np.take(advance_table, code)
    theta = -reach.copy()
    x = np.empty(shape)
    decisions = [np.zeros(shape, dtype=bool) for _ in range(delay + 1)]
    same = np.empty(shape, dtype=bool)
    run = np.full(shape, START, dtype=np.int64)
    record = np.zeros((RECORD,) + shape, dtype=np.int64)
    counts = [np.zeros(1, dtype=np.int64) for _ in temperatures]
    alive = np.ones(shape, dtype=bool)
    held_cycles = np.zeros(len(temperatures), dtype=np.int64)
    rng = np.random.default_rng(seed)

    def flush(rows):
        for t, kept in enumerate(np.moveaxis(record[:rows], 1, 0)):
            # the run that was under way when counting began is negative
            found = np.bincount(np.maximum(kept[:, alive[t]], 0).ravel(), minlength=1)
            found[0] = 0
            if found.size > counts[t].size:
                counts[t] = np.pad(counts[t], (0, found.size - counts[t].size))
            counts[t][:found.size] += found
        held_cycles[:] += rows * alive.sum(axis=1)
        alive[np.abs(x) > limit] = False

    row = 0
    for k in range(settle + cycles):
        if k % block == 0:
            increments = noise_block(params, lanes, block, rng)
        if k == settle:
            run[:] = START

        # detector
        np.add(theta, reach, out=x)
        early = decisions.pop(0)
        np.greater(x, 0, out=early)

        # runs of equal decisions
        np.equal(early, decisions[-1], out=same)
        decisions.append(early)
        run *= same
        run += 1
        if k >= settle:
            record[row] = run
            row += 1
            if row == RECORD:
                flush(row)
                row = 0

        # dco phase over the cycle
        theta += advance
        theta += increments[k % block]

        # Gear 2 on the decision the loop delay before, with its sigma-delta as a running sum. The
        # integral is not clipped, because it reaches a rail only once lock is lost, and a lane
        # that has lost lock is no longer counted.
        held = decisions[0].view(np.int8)
        ki_pair.take(held, out=step, mode="clip")
        integral += step
        total += integral
        kp_pair.take(held, out=step, mode="clip")
        total += step
        np.right_shift(total, stand_in.FRACTION_BITS, out=quotient)
        np.subtract(quotient, previous, out=code)
        np.clip(code, 0, stand_in.CODE_TOP, out=code)
        code += offset
        quotient, previous = previous, quotient
        lead_table.take(code, out=reach, mode="clip")
        advance_table.take(code, out=advance, mode="clip")
    flush(row)
    return counts, [(int(lanes - alive[t].sum()), int(held_cycles[t])) for t in range(len(temperatures))]


def loss_bound_years(lost, seconds, confidence=CONFIDENCE):
    """95% lower bound on the mean time (years) between losses of lock, from
    lost lanes over seconds of lane time in lock (Poisson, one-sided)."""
    if isinstance(lost, bool) or not isinstance(lost, (int, np.integer)) or lost < 1:
        raise ValueError(f"the lost lanes must be a positive count, got {lost!r}")
    if (isinstance(seconds, bool) or not isinstance(seconds, (int, float, np.floating))
            or not math.isfinite(seconds) or not seconds > 0):
        raise ValueError(f"the seconds of lock must be positive, got {seconds!r}")
    rate = stats.chi2.ppf(confidence, 2 * int(lost) + 2) / (2 * seconds)
    return 1 / rate / SECONDS_A_YEAR


# tail of the run lengths

def reached(lengths):
    """Runs that reached each length (index) from the run lengths."""
    lengths = np.asarray(lengths)
    if lengths.ndim != 1 or not lengths.size or not np.issubdtype(lengths.dtype, np.integer) or lengths.min() < 1:
        raise ValueError("run lengths must be whole numbers of cycles from 1")
    return np.cumsum(np.bincount(lengths)[::-1])[::-1]


def checked_counts(counts):
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 2 or counts.dtype.kind not in "iuf":
        raise ValueError("the counts must be one value a length from 0")
    if not np.issubdtype(counts.dtype, np.integer):
        if not np.all(np.isfinite(counts)) or np.any(counts != np.rint(counts)):
            raise ValueError("the counts must be whole numbers")
        counts = counts.astype(np.int64)
    if np.any(counts < 0) or np.any(np.diff(counts[1:]) > 0):
        raise ValueError("the counts must not be negative and must not rise with length")
    return counts


def bins(counts, first):
    """Every length from first to the longest run, the runs that reached it
    and the runs that ended there, the last length holding every run that
    reached it."""
    longest = int(np.nonzero(counts)[0][-1])
    lengths = np.arange(first, longest + 1)
    reach = counts[lengths]
    ended = reach - np.append(reach[1:], 0)
    return lengths, reach, ended


def fit_tail(lengths, ended, seconds, curved=True):
    """Poisson fit of the rate of runs reaching each length, exp(g(L)) a
    second, g quadratic in L (or straight when curved is False), to the runs
    that ended in each bin. Returns the coefficients of g in (L - lengths[0])
    / 32 and their covariance from the expected information, scaled up by
    the dispersion of the bins when that exceeds one.

    A tail that grows heavier can put the quadratic's turn inside the
    counted lengths, where the rate would rise again and the fit ends on
    that edge rather than at an optimum. g is then fitted with its turn
    pinned at the longest run, b0 + b1 (u - u^2 / (2 u_last)), so past it the
    tail goes on level."""
    u = (lengths - lengths[0]) / STEP
    order = 3 if curved else 2
    powers = np.vstack([u ** n for n in range(order)]).T

    # a straight line through the first and last bins to start from
    start = np.zeros(order)
    total = max(ended.sum(), 1)
    last = max(ended[-1], 0.5)
    slope = math.log(last / total) / max(u[-1], 1)
    start[0] = math.log(total / seconds)
    start[1] = min(slope, -1e-3)
    try:
        return poisson_fit(powers, ended, seconds, start)
    except RuntimeError:
        if not curved or not u[-1] > 0:
            raise
        beta = poisson_fit(powers, ended, seconds, start, checked=False)[0]
        if not (beta[2] > 0 and -beta[1] / (2 * beta[2]) <= u[-1]):
            raise
    pinned = np.vstack([np.ones_like(u), u - u ** 2 / (2 * u[-1])]).T
    beta, covariance, spread = poisson_fit(pinned, ended, seconds, start[:2])
    mapping = np.array([[1.0, 0.0], [0.0, 1.0], [0.0, -1 / (2 * u[-1])]])
    return mapping @ beta, mapping @ covariance @ mapping.T, spread


def poisson_fit(powers, ended, seconds, start, checked=True):
    """Coefficients, covariance and dispersion of the Poisson fit of g =
    powers @ beta to the runs that ended in each bin (fit_tail). Unless
    checked is False, a fit that is not at an optimum raises."""
    order = powers.shape[1]
    # g is not evaluated past the last bin, whose count is open-ended
    after = np.vstack([powers[1:], np.zeros(order)])
    closed = np.arange(powers.shape[0]) < powers.shape[0] - 1

    def expected(beta):
        rate = np.exp(powers @ beta)
        nxt = np.where(closed, np.exp(after @ beta), 0.0)
        return seconds * (rate - nxt), rate, nxt

    def cost(beta):
        mu, _, _ = expected(beta)
        if not np.all(mu > 0) or not np.all(np.isfinite(mu)):
            return np.inf
        return float(np.sum(mu - ended * np.log(mu)))

    # the search may try rates that overflow, and its result is checked below
    with np.errstate(all="ignore"):
        simplex = optimize.minimize(cost, start, method="Nelder-Mead",
                                    options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 20000, "maxfev": 40000})
        polished = optimize.minimize(cost, simplex.x, method="BFGS")
    beta = min((simplex.x, polished.x), key=cost)
    if not np.isfinite(cost(beta)):
        raise RuntimeError("the fit of the run-length tail did not converge")
    mu, rate, nxt = expected(beta)
    gradient = seconds * (rate[:, None] * powers - (nxt[:, None] * after))
    information = gradient.T @ (gradient / mu[:, None])
    covariance = np.linalg.inv(information)

    # a Newton step from the optimum must stay within a hundredth of a sigma
    newton = covariance @ (gradient.T @ (ended / mu - 1))
    if checked and np.any(np.abs(newton) > 0.01 * np.sqrt(np.diag(covariance))):
        raise RuntimeError("the fit of the run-length tail did not converge")
    spread = np.sum((ended - mu) ** 2 / mu) / max(powers.shape[0] - order, 1)
    return beta, covariance * max(1.0, spread), spread


def log_bound(beta, covariance, u, z, end=math.inf):
    """Upper bound of g at u, z sigma of the fit above the fitted value. Past
    end, g goes on along its tangent at end."""
    if u <= end:
        powers = np.array([u ** n for n in range(beta.size)])
    else:
        # the tangent's coefficients: g(end) + g'(end) (u - end)
        powers = np.array([1.0, u, 2 * end * u - end ** 2][:beta.size])
    return float(powers @ beta + z * math.sqrt(max(powers @ covariance @ powers, 0.0)))


def estimate(counts, seconds, tests, fit_top=FIT_TOP, confidence=CONFIDENCE):
    """95% lower bound on the mean time (years) between runs reaching each
    test length, from counts[L], the runs that reached L over seconds of
    lock. The worst of the test lengths is the figure."""
    counts = checked_counts(counts)
    if (isinstance(seconds, bool) or not isinstance(seconds, (int, float, np.floating))
            or not math.isfinite(seconds) or not seconds > 0):
        raise ValueError(f"the seconds of lock must be positive, got {seconds!r}")
    tests = [int(t) for t in tests]
    if not tests or min(tests) < 1:
        raise ValueError("the test lengths must be positive")
    if not counts[1:].any():
        raise ValueError("no run was counted")
    first = int(np.argmax(counts[1:] <= fit_top)) + 1 if counts[-1] <= fit_top else counts.size - 1
    lengths, reach, ended = bins(counts, first)
    if lengths.size < 3:
        raise ValueError(f"the tail is too short to fit: runs reach only {lengths.size} lengths from {first}")

    z = stats.norm.ppf(confidence)
    curved, curved_cov, spread = fit_tail(lengths, ended, seconds)
    straight, straight_cov, _ = fit_tail(lengths, ended, seconds, curved=False)

    # Past the longest run the curved fit goes on along its tangent, level from where it turns
    # up. A tail that steepens is taken no further than its straight line.
    last = (lengths[-1] - lengths[0]) / STEP
    end = min(last, -curved[1] / (2 * curved[2])) if curved[2] > 0 else last
    def bound(length):
        u = (length - lengths[0]) / STEP
        return max(log_bound(straight, straight_cov, u, z), log_bound(curved, curved_cov, u, z, end))

    # A run that reaches a length has reached every shorter one, so past the longest run the
    # bound is the least of the bounds at the lengths from there.
    reach_bounds = np.array([bound(length) for length in range(lengths[-1], max(tests) + 1)])
    least = np.minimum.accumulate(reach_bounds)
    bounds = {test: bound(test) if test < lengths[-1] else float(least[test - lengths[-1]]) for test in tests}
    worst = max(tests, key=lambda t: (bounds[t], -t))
    years = {t: min(math.exp(min(-b, 700.0)) / SECONDS_A_YEAR, YEARS_CAP) for t, b in bounds.items()}
    return {
        "years": years[worst],
        "test_length": worst,
        "years_by_length": years,
        "fit_lengths": (int(lengths[0]), int(lengths[-1])),
        "longest_run": int(lengths[-1]),
        "counts": {int(L): int(counts[L]) for L in range(STEP, counts.size, STEP)},
        "seconds": float(seconds),
        "fall_first": math.exp(-curved[1]),
        "fall_last": math.exp(-(curved[1] + 2 * curved[2] * last)),
        "curvature": float(curved[2]),
        "curvature_sigma": float(math.sqrt(curved_cov[2, 2])),
        "dispersion": float(spread),
    }


def test_lengths():
    """The one-sided test's lengths in cycles that the register accepts,
    its reset value first."""
    return [16 * value for value in range(ctrl.LOSS_RUN_DEFAULT, ctrl.LOSS_RUN_HIGH + 1)]


def worst_temperature(estimates):
    """The temperature whose bound is the shortest, and its estimate."""
    if not estimates:
        raise ValueError("no temperature to pick the worst from")
    temp = min(estimates, key=lambda t: (estimates[t]["years"], t))
    return temp, estimates[temp]


def false_loss(params, temp, lanes=LANES, cycles=CYCLES, seed=SEED):
    """The false-loss figures at the corner's temperature and both ends of
    the range, for the reset value of LOSS_RUN and every accepted value."""
    if params is None:
        raise ValueError("no model parameters")
    began = time.process_time()
    temperatures = list(dict.fromkeys([float(temp), *TEMPERATURES]))
    counts, held = held_lock(params, temperatures, lanes, cycles, seed=seed)
    seconds = lanes * cycles * T_REF
    tests = test_lengths()
    estimates = {}
    for t, c, (lost, held_cycles) in zip(temperatures, counts, held):
        held_seconds = held_cycles * T_REF
        if lost == 0:
            estimates[t] = estimate(c, held_seconds, tests)
            estimates[t]["lost_lanes"] = 0
            continue

        # A lane that lost lock is a fall of locked however the tail extrapolates, so the bound
        # from the lost lanes caps the tail's, which may be too short to fit.
        losses = loss_bound_years(lost, held_seconds)
        try:
            found = estimate(c, held_seconds, tests)
        except ValueError:
            found = {"years": losses, "test_length": tests[0], "longest_run": int(np.flatnonzero(c)[-1]) if c.any()
                     else 0, "counts": {int(L): int(c[L]) for L in range(STEP, c.size, STEP)}}
        found["years"] = min(found["years"], losses)
        found["lost_lanes"] = lost
        estimates[t] = found
    worst, found = worst_temperature(estimates)
    return {
        "years": found["years"],
        "temp": worst,
        "test_length": found["test_length"],
        "longest_run": max(e["longest_run"] for e in estimates.values()),
        "half_test": tests[0] // 2,
        "seconds": seconds,
        "estimates": estimates,
        "cpu_s": time.process_time() - began,
    }


def report(result):
    lines = [f"false loss: 95% lower bound {result['years']:.3g} years between falls of locked at "
             f"{result['temp']:g} C for a test of {result['test_length']} cycles, longest run "
             f"{result['longest_run']} against half the test's {result['half_test']}, "
             f"{result['seconds']:.2f} s of lock a temperature, cpu {result['cpu_s']:.1f} s"]
    for temp, e in result["estimates"].items():
        counts = ", ".join(f"{length} {count}" for length, count in e["counts"].items() if count)
        if e["lost_lanes"]:
            lines.append(f"  {temp:g} C: {e['lost_lanes']} lanes lost lock; {e['years']:.3g} years")
        if "fit_lengths" not in e:
            lines.append(f"  {temp:g} C: runs reaching {counts}; the tail was too short to fit")
            continue
        lines.append(f"  {temp:g} C: runs reaching {counts}; fit over {e['fit_lengths'][0]} to "
                     f"{e['fit_lengths'][1]} cycles, fall a 32 cycles {e['fall_first']:.2f} to "
                     f"{e['fall_last']:.2f}, curvature {e['curvature']:.4f} +- {e['curvature_sigma']:.4f}, "
                     f"dispersion {e['dispersion']:.2f}")
        lines.append("    years by test length: " + ", ".join(f"{length} {years:.3g}"
                                                           for length, years in e["years_by_length"].items()))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.false_loss",
                                     description="runs of equal decisions of the held lock at one temperature")
    parser.add_argument("params", help="parameter file of the model")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--counts", required=True, help="write the runs reaching each length here, as JSON")
    args = parser.parse_args(argv)
    counts, held = held_lock(params_module.load(args.params), [args.temp])
    lost, cycles = held[0]
    note = (f"written by python3 -m model.false_loss {args.params} --temp {args.temp:g} --counts {args.counts}: "
            f"runs of equal decisions reaching each length (the index) in the held gear-2 lock, {LANES} lanes, "
            f"{lost} lost")
    Path(args.counts).write_text(json.dumps({"note": note, "seconds": cycles * T_REF,
                                             "counts": [int(count) for count in counts[0]]}) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
