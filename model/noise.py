import numpy as np

BAND = (10e3, 40e6)
NOTE = ("estimate from simulated sensitivities and device noise, not a measurement of random jitter "
        "on transistors, which are silent in transient")


def time_psd(ssb, carrier):
    """One-sided PSD of the time deviation (s^2/Hz) from L(f) (1/Hz) of a
    carrier at carrier Hz."""
    return 2 * np.asarray(ssb, dtype=float) / (2 * np.pi * carrier) ** 2


def integrate(offsets, psd, band=BAND):
    """rms of a one-sided PSD over band, trapezoidal in log frequency so that
    sparse grids of steep profiles stay accurate."""
    f = np.asarray(offsets, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("offsets and psd must be matching 1-d arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0) or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must rise and the psd must be finite and not negative")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {f[0]:.3g}..{f[-1]:.3g} Hz does not cover the band {low:.3g}..{high:.3g} Hz")
    inside = (f >= low) & (f <= high)
    f, s = f[inside], s[inside]
    return float(np.sqrt(np.trapezoid(s * f, np.log(f))))


def grid(band=BAND, points=2000):
    return np.geomspace(band[0], band[1], points)


def synthesise(psd, rate, count, rng):
    """Gaussian sequence of count samples at rate whose one-sided PSD is
    psd(f), with nothing below rate / count."""
    if count < 2 or count % 2:
        raise ValueError("count must be even and at least 2")
    f = np.arange(count // 2 + 1) * rate / count
    level = np.zeros_like(f)
    level[1:] = np.asarray(psd(f[1:]), dtype=float)
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise ValueError("the psd must be finite and not negative")
    amplitude = np.sqrt(count * rate * level / 2)
    spectrum = amplitude * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size)) / np.sqrt(2)
    spectrum[-1] = amplitude[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, n=count)


def spectrum(x, rate, segment):
    """One-sided Welch PSD of x with Hann windows of segment samples at half
    overlap, and its frequencies."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or segment < 8 or x.size < segment:
        raise ValueError("x must be 1-d and hold at least one segment")
    window = np.hanning(segment)
    hop = segment // 2
    starts = range(0, x.size - segment + 1, hop)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = x[start:start + segment]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    power /= len(starts) * rate * np.sum(window ** 2)
    power[1:-1] *= 2
    return np.arange(power.size) * rate / segment, power


def linear_loop(offsets, gain, kp, ki, delay, rate):
    """Closed-loop transfers of the linearised loop at offsets (Hz): the
    reference and detector transfer H (to the output) and the DCO transfer
    1 - H. gain is the phase slope a code makes over one cycle times the
    detector gain (1/code), so the open loop is
    gain (kp + ki / (1 - z^-1)) z^-delay / (1 - z^-1)."""
    z = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) / rate)
    accumulate = 1 / (1 - 1 / z)
    open_loop = gain * (kp + ki * accumulate) * z ** (-delay) * accumulate
    closed = open_loop / (1 + open_loop)
    return closed, 1 - closed


def stable(gain, kp, ki, delay):
    """True when every pole of the linearised loop lies inside the unit
    circle, from (1 - w)^2 + gain w^delay (kp (1 - w) + ki) with w = 1/z."""
    polynomial = np.zeros(max(delay + 2, 3))
    polynomial[:3] += [1.0, -2.0, 1.0]
    polynomial[delay] += gain * (kp + ki)
    polynomial[delay + 1] -= gain * kp
    roots = np.roots(polynomial[::-1])
    return bool(np.all(np.abs(roots) > 1.0))


def bang_bang_gain(sigma):
    """Slope of the mean detector output (+-1) against phase (1/s) for a
    Gaussian jitter of sigma at its input."""
    if not sigma > 0:
        raise ValueError("the detector needs some jitter to have a finite gain")
    return np.sqrt(2 / np.pi) / sigma


def corner(offsets, transfer):
    """-3 dB frequency of a transfer magnitude, the last crossing of
    1/sqrt(2) from above, interpolated in log frequency."""
    f = np.asarray(offsets, dtype=float)
    h = np.asarray(transfer, dtype=float)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("offsets must rise and match the transfer")
    if not np.all(np.isfinite(h)):
        raise ValueError("transfer holds a non-finite value")
    level = 1 / np.sqrt(2)
    above = np.nonzero(h >= level)[0]
    if not above.size or above[-1] == f.size - 1:
        raise ValueError("the transfer does not cross -3 dB inside the offsets")
    last = above[-1]
    low, high = np.log(f[last]), np.log(f[last + 1])
    a, b = h[last], h[last + 1]
    return float(np.exp(low + (a - level) / (a - b) * (high - low)))


def worst(values, key=None):
    """Index and value of the worst case, the largest by key. An infinite
    score (a lane that never locked) is a valid worst, NaN is not."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    measure = key or (lambda v: v)
    scores = [measure(v) for v in values]
    if any(np.isnan(s) for s in scores):
        raise ValueError("a value is NaN")
    index = int(np.argmax(scores))
    return index, values[index]
