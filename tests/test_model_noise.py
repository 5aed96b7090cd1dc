import math

import numpy as np
import pytest

from model import noise

F_OUT = 1.28e9


def test_flat_profile_integrates_to_its_jitter():
    # -100 dBc/Hz from 10 kHz to 40 MHz: sqrt(2e-10 * 39.99e6) rad at 1.28 GHz
    f = noise.grid()
    psd = noise.time_psd(np.full_like(f, 1e-10), F_OUT)
    assert noise.integrate(f, psd) == pytest.approx(11.12e-12, rel=1e-3)


def test_skirt_integrates_to_its_jitter():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade: 2e-10 * 1e12 * (1/10 kHz - 1/40 MHz)
    f = noise.grid(points=400)
    psd = noise.time_psd(1e-10 * (1e6 / f) ** 2, F_OUT)
    assert noise.integrate(f, psd) == pytest.approx(17.58e-12, rel=1e-3)


def test_integration_needs_the_whole_band():
    f = np.geomspace(20e3, 40e6, 100)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones_like(f))
    with pytest.raises(ValueError):
        noise.integrate(noise.grid(), np.full(2000, np.nan))


def test_synthesised_noise_has_its_psd():
    rng = np.random.default_rng(1)
    rate, count = 80e6, 65536
    level = 1e-30
    x = noise.synthesise(lambda f: np.full_like(f, level), rate, count, rng)
    assert np.var(x) == pytest.approx(level * rate / 2, rel=0.03)
    skirt = noise.synthesise(lambda f: level * (1e6 / f) ** 2, rate, count, rng)
    f, psd = noise.spectrum(skirt, rate, 4096)
    inside = (f > 0.2e6) & (f < 20e6)
    ratio = psd[inside] / (level * (1e6 / f[inside]) ** 2)
    assert np.median(ratio) == pytest.approx(1.0, rel=0.15)


def test_first_order_loop_against_closed_form():
    # H = G / (z - 1 + G) for a proportional loop with one cycle of delay
    f = np.geomspace(1e3, 40e6, 50)
    gain = 0.05
    closed, error = noise.linear_loop(f, gain, 1.0, 0.0, 1, 80e6)
    z = np.exp(2j * np.pi * f / 80e6)
    assert np.allclose(closed, gain / (z - 1 + gain), rtol=1e-12)
    assert np.allclose(closed + error, 1.0)
    assert noise.corner(f, np.abs(closed)) == pytest.approx(gain * 80e6 / (2 * np.pi), rel=0.03)


def test_pi_loop_against_difference_equation():
    # e[n+1] = e[n] + g u[n-1] with u = K (ref - out) through kp + ki / (1 - z^-1)
    g, kp, ki, rate, tone = 0.2, 1.0, 2.0 ** -5, 80e6, 1e6
    cycles = 20000
    n = np.arange(cycles)
    reference = np.sin(2 * np.pi * tone / rate * n)
    out = np.zeros(cycles)
    integral = 0.0
    drive = np.zeros(cycles)
    for k in range(1, cycles - 1):
        error = reference[k] - out[k]
        integral += ki * error
        drive[k] = integral + kp * error
        out[k + 1] = out[k] + g * drive[k - 1]
    tail = slice(5000, None)
    phasor = np.exp(-2j * np.pi * tone / rate * n[tail])
    measured = abs(np.sum(out[tail] * phasor) / np.sum(reference[tail] * phasor))
    closed, _ = noise.linear_loop(np.array([tone]), g, kp, ki, 2, rate)
    assert measured == pytest.approx(abs(closed[0]), rel=1e-3)


def test_bang_bang_gain():
    assert noise.bang_bang_gain(0.4e-12) == pytest.approx(1.995e12, rel=1e-3)
    with pytest.raises(ValueError):
        noise.bang_bang_gain(0.0)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 1.0], 1), ([3.0, 1.0], 0),
                                              ([1.0, 3.0], 1)])
def test_worst_in_both_orders(values, expected):
    assert noise.worst(values)[0] == expected


def test_worst_by_key_in_both_orders():
    lanes = [{"lock_us": 40.0}, {"lock_us": math.inf}, {"lock_us": 70.0}]
    key = lambda lane: lane["lock_us"]  # noqa: E731
    assert noise.worst(lanes, key)[1]["lock_us"] == math.inf
    assert noise.worst(lanes[::-1], key)[1]["lock_us"] == math.inf
    finite = [lanes[0], lanes[2]]
    assert noise.worst(finite, key)[1]["lock_us"] == 70.0
    assert noise.worst(finite[::-1], key)[1]["lock_us"] == 70.0


def test_worst_rejects_nothing_to_pick():
    with pytest.raises(ValueError):
        noise.worst([])
    with pytest.raises(ValueError):
        noise.worst([1.0, math.nan])
