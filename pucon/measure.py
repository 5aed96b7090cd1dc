import math

import numpy as np


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal must be 1-D and of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"at least 2 samples are needed, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("time contains a non-finite value")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal contains a non-finite value")

    # ngspice can repeat a time point at a breakpoint, so equal neighbours are allowed
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not increasing")
    return t, v


def _window(times, t_start, t_stop):
    start = -np.inf if t_start is None else _finite(t_start, "t_start")
    stop = np.inf if t_stop is None else _finite(t_stop, "t_stop")
    if not start < stop:
        raise ValueError(f"empty window: t_start {start} is not before t_stop {stop}")
    return times[(times >= start) & (times <= stop)]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge ("rise" or "fall"),
    linearly interpolated between samples.

    A sample lying exactly on the level counts as below it, so a trace that
    touches the level and turns back gives no crossing.
    """
    t, v = _trace(t, v)
    level = _finite(level, "level")
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    before, after = index, index + 1
    slope = (t[after] - t[before]) / (v[after] - v[before])
    return t[before] + (level - v[before]) * slope


def _rising(t, v, level, minimum=2):
    edges = crossings(t, v, level, "rise")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} rising crossings of {level}, at least {minimum} are needed")
    return edges


def frequency(t, v, level):
    """Mean frequency of v in Hz over the whole periods between its first
    and last rising crossings of level."""
    edges = _rising(t, v, level)
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(t, v, level):
    """Duration of each whole period of v, from one rising crossing of level
    to the next."""
    return np.diff(_rising(t, v, level))


def duty_cycle(t, v, level):
    """Duty cycle of v in percent: time above level over the whole periods
    between the first and last rising crossings, divided by their span."""
    rises = _rising(t, v, level)
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{rises.size - 1} whole periods hold {falls.size} falling crossings")

    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def edge_phase_error(t, ref, fb, level, t_start=None, t_stop=None):
    """Phase error in seconds at each rising edge of ref between t_start and
    t_stop: the time of the nearest rising edge of fb minus the ref edge, so
    a late feedback edge gives a positive error.

    A ref edge is left out when its nearest fb edge could lie outside the
    record, which can only happen to the first or last ref edge. An exact
    tie between two fb edges goes to the later one.
    """
    t, ref = _trace(t, ref)
    _, fb = _trace(t, fb)
    ref_edges = _window(crossings(t, ref, level, "rise"), t_start, t_stop)
    fb_edges = crossings(t, fb, level, "rise")
    if ref_edges.size == 0:
        raise ValueError("no rising reference edge in the window")
    if fb_edges.size == 0:
        raise ValueError("no rising feedback edge")

    # nearest fb edge on either side
    count = fb_edges.size
    index = np.searchsorted(fb_edges, ref_edges, side="left")
    has_later = index < count
    has_earlier = index > 0
    late = np.where(has_later, fb_edges[np.minimum(index, count - 1)] - ref_edges, np.inf)
    early = np.where(has_earlier, ref_edges - fb_edges[np.maximum(index - 1, 0)], np.inf)
    error = np.where(late <= early, late, -early)

    # an unseen fb edge lies beyond the record, at least this far away
    reach = np.full(ref_edges.shape, np.inf)
    reach[~has_earlier] = ref_edges[~has_earlier] - t[0]
    reach[~has_later] = t[-1] - ref_edges[~has_later]
    error = error[np.abs(error) < reach]
    if error.size == 0:
        raise ValueError("no reference edge has a feedback edge known to be the nearest")
    return error


def edge_counts(t, ref, fb, level, t_start=None, t_stop=None):
    """Numbers of rising edges of ref and of fb between t_start and t_stop,
    as a pair (ref edges, fb edges).

    The window ends should lie well away from both edge streams (half a
    reference period after a ref edge, for example), because an edge pair
    split by a window end changes one count and not the other.
    """
    t, ref = _trace(t, ref)
    _, fb = _trace(t, fb)
    ref_edges = _window(crossings(t, ref, level, "rise"), t_start, t_stop)
    fb_edges = _window(crossings(t, fb, level, "rise"), t_start, t_stop)
    return int(ref_edges.size), int(fb_edges.size)


def sign_changes(x):
    """Number of sign changes along the sequence x, skipping zeros."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"a non-empty 1-D sequence is needed, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("sequence contains a non-finite value")

    signs = np.sign(x)
    signs = signs[signs != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def average_power(t, v, i, t_start, t_stop):
    """Average power in watts delivered by an ngspice voltage source between
    t_start and t_stop, from its voltage v (a trace or a constant) and its
    current i.

    ngspice gives the current flowing into the positive terminal of the
    source, so a supply delivering power has a negative i and the power is
    taken as v * (-i). The integral is trapezoidal over the simulator's own
    steps, with the ends interpolated.
    """
    t, current = _trace(t, i)
    voltage = np.asarray(v, dtype=float)
    if voltage.ndim > 0 and voltage.shape != t.shape:
        raise ValueError(f"voltage must be a constant or a trace like time, got shape {voltage.shape}")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("voltage contains a non-finite value")
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} is empty or outside {t[0]} to {t[-1]}")

    # window ends interpolated
    power = np.broadcast_to(voltage, t.shape) * -current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t_stop - t_start))


def _small_signal(freq, current, voltage):
    freq, current, voltage = np.broadcast_arrays(
        np.asarray(freq, dtype=float), np.asarray(current, dtype=complex), np.asarray(voltage, dtype=complex)
    )
    if freq.size == 0:
        raise ValueError("no frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ValueError("frequency, current or voltage contains a non-finite value")
    if np.any(freq <= 0):
        raise ValueError("frequency must be positive")
    if np.any(voltage == 0):
        raise ValueError("drive voltage is zero")
    return freq, current / voltage


def capacitance_from_ac(freq, current, voltage):
    """Capacitance in farads seen by an AC drive, Im(I/V) / (2 pi f), at each
    frequency.

    current is the phasor flowing from the drive into the network, which for
    an ngspice voltage source is -i(source). For the differential capacitance
    of a tank, the AC source is placed across the two tank nodes (vac outp
    outn dc 0 ac 1) and voltage is v(outp)-v(outn). An inductor across the
    nodes adds -1/((2 pi f)^2 L), so either measure far above resonance or
    use tank_from_ac.
    """
    freq, admittance = _small_signal(freq, current, voltage)
    capacitance = admittance.imag / (2 * np.pi * freq)
    return float(capacitance) if capacitance.ndim == 0 else capacitance


def tank_from_ac(freq, current, voltage):
    """Capacitance and inductance (C, L) of a parallel LC network from an AC
    sweep, with the same arguments as capacitance_from_ac.

    Im(Y) / w = C - 1/(w^2 L) is fitted by least squares over every point, so
    the sweep needs at least two frequencies and should bracket resonance.
    """
    freq, admittance = _small_signal(freq, current, voltage)
    freq, admittance = freq.ravel(), admittance.ravel()
    if np.unique(freq).size < 2:
        raise ValueError("at least two distinct frequencies are needed")

    # fit against (w0/w)^2 rather than 1/w^2 to keep the two columns of similar size
    omega = 2 * np.pi * freq
    centre = np.median(omega)
    design = np.column_stack((np.ones_like(omega), -((centre / omega) ** 2)))
    (capacitance, slope), *_ = np.linalg.lstsq(design, admittance.imag / omega, rcond=None)
    if capacitance <= 0 or slope <= 0:
        raise ValueError(f"sweep does not look like a parallel LC network (C {capacitance}, 1/L {slope * centre**2})")
    return float(capacitance), float(1.0 / (slope * centre**2))


def _positive(value, name):
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{name} must be positive and finite")
    return value


def _scalar(result):
    return float(result) if np.ndim(result) == 0 else result


def lc_frequency(inductance, capacitance):
    """Resonant frequency in Hz of an ideal LC tank, 1 / (2 pi sqrt(L C))."""
    inductance = _positive(inductance, "inductance")
    capacitance = _positive(capacitance, "capacitance")
    return _scalar(1.0 / (2 * np.pi * np.sqrt(inductance * capacitance)))


def lc_capacitance(frequency_hz, inductance):
    """Capacitance that resonates with inductance at frequency_hz."""
    omega = 2 * np.pi * _positive(frequency_hz, "frequency")
    return _scalar(1.0 / (omega**2 * _positive(inductance, "inductance")))


def lc_inductance(frequency_hz, capacitance):
    """Inductance that resonates with capacitance at frequency_hz."""
    omega = 2 * np.pi * _positive(frequency_hz, "frequency")
    return _scalar(1.0 / (omega**2 * _positive(capacitance, "capacitance")))


def worst(values, key):
    """Worst of values. key is "max" when the largest value is worst, "min"
    when the smallest is, or a function giving each value a badness (larger
    is worse, for example the distance outside a two-sided limit).

    Values of equal badness are settled by taking the largest value, so the
    answer never depends on the order of values. A NaN raises, because max()
    and argmax() treat it differently by position.
    """
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values to choose from")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain a non-finite value")

    if key == "max":
        badness = values
    elif key == "min":
        badness = -values
    elif callable(key):
        badness = np.array([float(key(value)) for value in values])
        if not np.all(np.isfinite(badness)):
            raise ValueError("key gave a non-finite badness")
    else:
        raise ValueError(f"key must be 'max', 'min' or a function, got {key!r}")

    return float(values[badness == badness.max()].max())
