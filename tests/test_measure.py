import math

import numpy as np
import pytest

from pucon import measure

DCO_HZ = 2.56e9
REF_HZ = 80e6


def uneven_time(stop, mean_step, seed=1):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.3, 1.7, size=int(2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def clock(t, hz, delay=0.0, duty=0.5, edge=60e-12, low=0.0, high=1.8):
    """Trapezoid clock with linear edges, rising through mid-swing at delay."""
    period = 1 / hz
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


# frequency and periods

def test_sine_frequency_uneven_steps():
    period = 1 / DCO_HZ
    t = uneven_time(100 * period, period / 60)
    v = 0.9 + 0.6 * np.sin(2 * np.pi * DCO_HZ * t + 0.4)
    assert measure.frequency(t, v, 0.9) == pytest.approx(DCO_HZ, rel=1e-6)

    spans = measure.periods(t, v, 0.9)
    assert spans.size == 99
    np.testing.assert_allclose(spans, period, rtol=1e-4)


def test_crossing_times_and_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "rise"), [0.5, 2.5])
    np.testing.assert_allclose(measure.crossings(t, v, 1.0, "fall"), [1.5, 3.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [0.25, 2.25])


def test_crossing_on_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    np.testing.assert_allclose(measure.crossings(t, [0.0, 1.0, 2.0, 2.0], 1.0), [1.0])
    assert measure.crossings(t, [0.0, 1.0, 0.0, 0.0], 1.0).size == 0
    assert measure.crossings(t, [0.0, 1.0, 0.0, 0.0], 1.0, "fall").size == 0


def test_bad_edge_name():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_one_crossing_is_not_a_frequency():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, t, 0.5e-9)


# duty cycle

def test_duty_cycle_thirty_percent():
    t = uneven_time(20e-9, 5e-12)
    v = clock(t, 1.28e9, delay=0.1e-9, duty=0.3)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(30.0, abs=0.01)
    assert measure.duty_cycle(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=0.01)


# phase error and counts

@pytest.mark.parametrize("lag", [12.3e-12, -12.3e-12])
def test_phase_error_sign(lag):
    t = uneven_time(20 / REF_HZ, 2e-12)
    ref = clock(t, REF_HZ, delay=1e-9)
    fb = clock(t, REF_HZ, delay=1e-9 + lag, duty=0.45)

    error = measure.edge_phase_error(t, ref, fb, 0.9)
    assert error.size == 20
    np.testing.assert_allclose(error, lag, atol=0.01e-12)
    assert measure.edge_counts(t, ref, fb, 0.9) == (20, 20)


def test_phase_error_in_window():
    t = uneven_time(20 / REF_HZ, 2e-12)
    ref = clock(t, REF_HZ, delay=1e-9)
    drift = 1e-12 * np.floor(t * REF_HZ)
    fb = clock(t - drift, REF_HZ, delay=1e-9)

    start, stop = 10.5 / REF_HZ, 15.5 / REF_HZ
    error = measure.edge_phase_error(t, ref, fb, 0.9, t_start=start, t_stop=stop)
    np.testing.assert_allclose(error, [11e-12, 12e-12, 13e-12, 14e-12, 15e-12], atol=0.01e-12)
    assert measure.edge_counts(t, ref, fb, 0.9, t_start=start, t_stop=stop) == (5, 5)


def test_phase_error_edge_beyond_record():
    period = 1 / REF_HZ
    t = uneven_time(10 * period, 2e-12)
    ref = clock(t, REF_HZ, delay=0.02 * period)
    fb = clock(t, REF_HZ, delay=-0.1 * period)

    # the first fb edge before the first ref edge fell before the record
    error = measure.edge_phase_error(t, ref, fb, 0.9)
    assert error.size == 9
    np.testing.assert_allclose(error, -0.12 * period, atol=0.01e-12)


def test_missing_feedback_edge_shows_in_counts():
    period = 1 / REF_HZ
    t = uneven_time(20 * period, 2e-12)
    ref = clock(t, REF_HZ, delay=0.5e-9)
    fb = clock(t, REF_HZ, delay=0.5e-9 + 5e-12)
    fb[(t > 6.9 * period) & (t < 7.7 * period)] = 0.0
    assert measure.edge_counts(t, ref, fb, 0.9) == (20, 19)


def test_flat_feedback_fails():
    t = np.linspace(0, 10 / REF_HZ, 20000)
    with pytest.raises(ValueError, match="feedback"):
        measure.edge_phase_error(t, clock(t, REF_HZ), np.zeros_like(t), 0.9)


# sign changes

def test_sign_changes():
    assert measure.sign_changes([1.0, -1.0, 0.0, -2.0, 3.0, 0.0, 0.0, 4.0, -1.0]) == 3
    assert measure.sign_changes([0.0, 0.0]) == 0
    assert measure.sign_changes([-2e-12, 3e-12] * 5) == 9


@pytest.mark.parametrize("values", [[], [1.0, math.nan, -1.0], [[1.0, -1.0]]])
def test_sign_changes_bad_input(values):
    with pytest.raises(ValueError):
        measure.sign_changes(values)


# power

def test_supply_power_sign_and_value():
    t = uneven_time(10e-9, 7e-12)
    current = -(10e-3 + 2e-3 * t / 10e-9)
    power = measure.average_power(t, 1.8, current, 1.03e-9, 8.97e-9)
    mean_current = 10e-3 + 2e-3 * (1.03e-9 + 8.97e-9) / 2 / 10e-9
    assert power == pytest.approx(1.8 * mean_current, rel=1e-9)
    assert power == pytest.approx(19.8e-3, rel=1e-9)

    assert measure.average_power(t, np.full_like(t, 1.8), -current, 1.03e-9, 8.97e-9) == pytest.approx(-power)


def test_power_of_square_current():
    t = uneven_time(20e-9, 3e-12)
    current = -1e-3 * clock(t, 1e9, duty=0.25, edge=1e-12, high=1.0)
    assert measure.average_power(t, 2.0, current, 0.0, 20e-9) == pytest.approx(0.5e-3, rel=2e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9), (0.0, math.nan)])
def test_power_window_outside_record(window):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="window|finite"):
        measure.average_power(t, 1.8, -np.ones_like(t), *window)


def test_power_voltage_shape():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="voltage"):
        measure.average_power(t, np.ones(5), -np.ones_like(t), 0.0, 1e-9)


# capacitance and lc tank

def test_capacitance_from_admittance():
    freq = np.array([1e9, 2.56e9, 10e9])
    capacitance = 1.93e-12
    voltage = 2.0 * np.exp(0.5j)
    current = (1e-3 + 2j * np.pi * freq * capacitance) * voltage
    np.testing.assert_allclose(measure.capacitance_from_ac(freq, current, voltage), capacitance, rtol=1e-12)
    assert measure.capacitance_from_ac(2.56e9, current[1], voltage) == pytest.approx(capacitance, rel=1e-12)
    assert measure.capacitance_from_ac(2.56e9, -current[1], voltage) == pytest.approx(-capacitance, rel=1e-12)


def test_tank_fit_from_admittance():
    freq = np.linspace(1.5e9, 4e9, 30)
    omega = 2 * np.pi * freq
    current = 2e-4 + 1j * (omega * 1.93e-12 - 1 / (omega * 2e-9))
    capacitance, inductance = measure.tank_from_ac(freq, current, 1.0)
    assert capacitance == pytest.approx(1.93e-12, rel=1e-9)
    assert inductance == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize(
    "freq, current, voltage",
    [([], [], []), ([0.0], [1j], [1.0]), ([1e9], [math.nan], [1.0]), ([1e9], [1j], [0.0])],
)
def test_capacitance_bad_input(freq, current, voltage):
    with pytest.raises(ValueError):
        measure.capacitance_from_ac(freq, current, voltage)


def test_lc_frequency_and_inverses():
    f0 = measure.lc_frequency(2e-9, 1.93e-12)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 1.93e-12)), rel=1e-12)
    assert f0 == pytest.approx(2.5616e9, rel=1e-4)
    assert measure.lc_capacitance(f0, 2e-9) == pytest.approx(1.93e-12, rel=1e-12)
    assert measure.lc_inductance(f0, 1.93e-12) == pytest.approx(2e-9, rel=1e-12)
    with pytest.raises(ValueError):
        measure.lc_frequency(0.0, 1e-12)
    with pytest.raises(ValueError):
        measure.lc_capacitance(math.nan, 2e-9)


# worst of several

@pytest.mark.parametrize("key, expected", [("max", 2.62), ("min", 2.49)])
def test_worst_either_order(key, expected):
    assert measure.worst([2.49, 2.62], key) == expected
    assert measure.worst([2.62, 2.49], key) == expected
    assert measure.worst([2.55, 2.62, 2.49], key) == expected


def test_worst_two_sided_limit_either_order():
    def outside(value):
        return max(10 - value, value - 100)

    assert measure.worst([5.0, 120.0], outside) == 120.0
    assert measure.worst([120.0, 5.0], outside) == 120.0
    assert measure.worst([50.0, 8.0], outside) == 8.0
    assert measure.worst([8.0, 50.0], outside) == 8.0

    # equal badness is settled by value, not by position
    assert measure.worst([0.0, 110.0], outside) == 110.0
    assert measure.worst([110.0, 0.0], outside) == 110.0


@pytest.mark.parametrize("values", [[], [math.nan, 1.0], [1.0, math.nan]])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values, "max")


def test_worst_bad_key():
    with pytest.raises(ValueError, match="key"):
        measure.worst([1.0, 2.0], "largest")


# bad time inputs for every trace function

TRACE_CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.5),
    "frequency": lambda t, v: measure.frequency(t, v, 0.5),
    "periods": lambda t, v: measure.periods(t, v, 0.5),
    "duty_cycle": lambda t, v: measure.duty_cycle(t, v, 0.5),
    "edge_phase_error": lambda t, v: measure.edge_phase_error(t, v, v, 0.5),
    "edge_counts": lambda t, v: measure.edge_counts(t, v, v, 0.5),
    "average_power": lambda t, v: measure.average_power(t, 1.8, v, 0.0, 1.0),
}

GOOD_T = np.linspace(0.0, 4.0, 401)
GOOD_V = 0.5 + 0.5 * np.sin(2 * np.pi * GOOD_T)

BAD_TRACES = {
    "empty": (np.array([]), np.array([])),
    "one sample": (np.array([0.0]), np.array([1.0])),
    "nan time": (np.where(GOOD_T == GOOD_T[7], math.nan, GOOD_T), GOOD_V),
    "nan signal": (GOOD_T, np.where(GOOD_T == GOOD_T[7], math.nan, GOOD_V)),
    "inf signal": (GOOD_T, np.where(GOOD_T == GOOD_T[7], math.inf, GOOD_V)),
    "time backwards": (GOOD_T[::-1], GOOD_V),
    "time out of order": (np.concatenate((GOOD_T[:200], GOOD_T[250:], GOOD_T[200:250])), GOOD_V),
    "constant time": (np.zeros(401), GOOD_V),
    "lengths differ": (GOOD_T, GOOD_V[:-1]),
    "two dimensions": (GOOD_T.reshape(1, -1), GOOD_V.reshape(1, -1)),
}


@pytest.mark.parametrize("function", sorted(TRACE_CALLS))
def test_good_trace_passes(function):
    TRACE_CALLS[function](GOOD_T, GOOD_V)


@pytest.mark.parametrize("case", sorted(BAD_TRACES))
@pytest.mark.parametrize("function", sorted(TRACE_CALLS))
def test_bad_trace_fails(function, case):
    with pytest.raises(ValueError):
        TRACE_CALLS[function](*BAD_TRACES[case])


def test_nan_level_fails():
    with pytest.raises(ValueError, match="level"):
        measure.frequency(GOOD_T, GOOD_V, math.nan)
