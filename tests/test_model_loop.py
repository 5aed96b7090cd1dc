import io
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import ctrl, loop, noise, run, stand_in
from model import params as parameters
from model.params import F_DCO, RATIO
from model.plant import Plant

CASE = Path(__file__).parent / "cases" / "model" / "params_tt.json"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASE)


class Relay:
    """Tracking code one step above or below 32 by the last sample alone."""

    def codes(self):
        return 40, 32, 32

    def edge(self, early, count):
        return 40, 32, np.where(early, 33, 31)


def limit_cycle(params, delay):
    params = replace(params, loop=parameters.Loop(delay))
    probe = Plant(params)
    low, high = probe.frequency(40, 32, 33, 27.0)[0], probe.frequency(40, 32, 31, 27.0)[0]
    step = (RATIO / low - RATIO / high) / 2
    plant = Plant(params, phase=1.5 * step, offset=F_DCO - (low + high) / 2)
    trace = loop.close(plant, Relay(), 600, 27.0)
    return trace.error[300:, 0], step


@pytest.mark.parametrize("delay, period, swing", [(1, 6, 3), (0, 2, 1)])
def test_relay_limit_cycle(typical, delay, period, swing):
    # Started 1.5 steps late. A sample moves the error two edges later with
    # the latch (delay 1), so the error runs 1.5, 0.5, -0.5, -1.5, -0.5, 0.5
    # steps. Without the latch it moves the next edge and runs 0.5, -0.5.
    error, step = limit_cycle(typical, delay)
    assert np.allclose(error[period:], error[:-period], atol=1e-18)
    assert not np.allclose(error[period // 2:], error[:-(period // 2)], atol=1e-15)
    assert np.ptp(error) == pytest.approx(swing * step, rel=0.02)


def test_sigma_delta_mean_over_1024_cycles():
    control = stand_in.TrackingFilter(1, kp=-2, ki=10, integral=30.3)
    rng = np.random.default_rng(2)
    codes, wanted = [], []
    for early in rng.integers(0, 2, 1024).astype(bool):
        codes.append(control.edge(np.array([early]))[2][0])
        wanted.append(control.integral[0] / 1024 + (0.25 if early else -0.25))
    assert np.mean(codes) == pytest.approx(np.mean(wanted), abs=1 / 1024)
    assert 29.5 < np.mean(codes) < 31.5


def test_floor_alone_loses_the_fraction():
    plain = stand_in.TrackingFilter(1, kp=-4, ki=10, integral=30.5, dither=False)
    dithered = stand_in.TrackingFilter(1, kp=-4, ki=10, integral=30.5)
    pattern = np.tile([True, False], 512)
    assert np.mean([plain.edge(np.array([e]))[2][0] for e in pattern]) == pytest.approx(30.0, abs=0.01)
    assert np.mean([dithered.edge(np.array([e]))[2][0] for e in pattern]) == pytest.approx(30.5, abs=0.01)


def test_linear_gear2_meets_the_plan(typical):
    linear = run.linear_analysis(typical, 27.0, -3, 8)
    assert 0.5e6 < linear.bandwidth < 2.0e6
    assert linear.peaking_db < 3.0
    wider = run.linear_analysis(typical, 27.0, -3, 6)
    assert wider.bandwidth > 1.4 * linear.bandwidth
    assert wider.peaking_db > linear.peaking_db + 2


@pytest.mark.parametrize("start", [1e-13, 1e-10])
def test_fixed_point_from_either_side(start):
    # a map whose slope is 0.99 at its fixed point of 2 ps, where damped iteration crawls
    assert run.fixed_point(lambda x: 2e-12 ** 0.01 * x ** 0.99, start) == pytest.approx(2e-12, rel=1e-9)
    assert run.fixed_point(lambda x: 2e-12 ** 0.5 * x ** 0.5, start) == pytest.approx(2e-12, rel=1e-9)


def test_fixed_point_that_is_not_there_fails():
    with pytest.raises(run.Unstable):
        run.fixed_point(lambda x: 2 * x, 1e-12)


def test_linear_detector_jitter_is_its_own_fixed_point(typical):
    # the bisection stands in once the damped iteration runs out, and meets the same point
    linear = run.linear_analysis(typical, 27.0, -3, 8)
    original = run.ITERATIONS
    try:
        run.ITERATIONS = 3
        bisected = run.linear_analysis(typical, 27.0, -3, 8)
    finally:
        run.ITERATIONS = original
    assert bisected.sigma == pytest.approx(linear.sigma, rel=1e-6)
    assert bisected.total == pytest.approx(linear.total, rel=1e-5)


def test_time_domain_transfer_follows_the_linear_loop(typical):
    tones = np.array([0.3e6, 1.0e6, 3.0e6])
    tones = np.rint(tones * 16384 / 80e6) * 80e6 / 16384
    measured_tones, transfer = run.bandwidth_time_domain(typical, 27.0, -3, 8, tones, cycles=16384, settle=2048)
    linear = run.linear_analysis(typical, 27.0, -3, 8)
    closed, _ = noise.linear_loop(tones, linear.gain * run.phase_per_code(typical, 27.0), 2.0 ** -3, 2.0 ** -8,
                                  2, 80e6)
    assert transfer == pytest.approx(np.abs(closed), rel=0.2)


def test_step_response_follows_the_settling_sequence(typical):
    response = run.step_response(typical, 27.0)
    error = np.array(response["error_ps"])
    plan = response["plan"]
    step = plan["step_cycle"]
    assert error[0] == pytest.approx(20.0, abs=1e-6)
    assert response["gear2_cycle"] > 0
    assert plan["settled_cycle"] >= response["gear2_cycle"] + run.STEP_WINDOW
    assert step == run.with_margin(plan["settled_cycle"], 0)
    assert np.abs(error[step - run.STEP_WINDOW:step]).max() <= 10.0
    assert error[step] == pytest.approx(error[step - 1] - 20.0, abs=1.0)
    assert len(error) == plan["cycles"] <= run.STEP_CYCLES
    again = run.step_response(typical, 27.0, plan=plan)
    assert again["error_ps"] == response["error_ps"]


def test_window_held_needs_the_limit_and_the_sign_changes():
    error = np.full(100, 5e-12)
    early = np.arange(100) % 2 == 0
    assert run.window_held(error, early, 100)
    assert not run.window_held(error, early, 63)
    error[70] = 11e-12
    assert not run.window_held(error, early, 100)
    assert run.window_held(error, early, 70)
    assert not run.window_held(np.full(100, 5e-12), np.arange(100) < 95, 100)


def test_first_window_waits_for_the_allowed_cycles():
    error = np.full(200, 1e-12)
    early = np.arange(200) % 2 == 0
    assert run.first_window(error, early, 0) == 64
    allowed = np.arange(200) >= 50
    assert run.first_window(error, early, 0, allowed) == 114
    assert run.first_window(error, early, 150) == 150
    assert run.first_window(error, np.zeros(200, dtype=bool), 0) is None


def test_margin_is_a_window_or_a_quarter():
    assert run.with_margin(100, 0) == 164
    assert run.with_margin(1000, 200) == 1200
    assert run.with_margin(1001, 200) == 1202


def test_cold_start_locks(typical):
    lanes = run.lock_time(typical, 27.0, phases=1, offsets=1, after=64)
    assert lanes[0]["lock_us"] < 100


def test_gain_choice_prints_its_table(typical):
    out = io.StringIO()
    kp, ki = run.choose_gains({"cold": (typical, -40.0), "hot": (typical, 125.0)}, out=out)
    text = out.getvalue()
    assert "<- chosen" in text
    assert len(text.splitlines()) == 3 + 14 * 11
    # KP 2^-3 with the quarter bit, KI 2^-8: of the three usable rows, the least jitter
    assert ctrl.kp_fields(kp) == (-3 & 7, 1) and ki == 8
    assert "2^-3 x 1.25   8" in text
    for temp in (-40.0, 125.0):
        linear = run.linear_analysis(typical, temp, kp, ki)
        assert 0.5e6 <= linear.bandwidth <= 2.0e6
        assert linear.peaking_db < 3.0


def test_gain_choice_fails_without_a_usable_row(typical):
    out = io.StringIO()
    with pytest.raises(RuntimeError):
        run.choose_gains({"tt": (typical, 27.0)}, limits=(50e6, 60e6), out=out)
    # the table is printed all the same, with no row marked
    text = out.getvalue()
    assert len(text.splitlines()) == 3 + 14 * 11
    assert "<- chosen" not in text and " yes" not in text


def test_corner_names():
    assert run.corner_temperature("ss") == 125.0
    assert run.corner_temperature({"temp": -40}) == -40.0
    with pytest.raises(ValueError):
        run.corner_temperature("nokit")


def test_spur_of_a_known_tone():
    # 1 fs at 80 MHz on 1.28 GHz: beta = 2 pi 1.28e9 1e-15, sideband beta / 2
    n = np.arange(32 * 64)
    fine = 1e-15 * np.sin(2 * np.pi * n / 32 + 0.3)
    assert run.spur_level(fine, 32) == pytest.approx(-107.92, abs=0.01)
    assert run.spur_level(fine + 1e-15 * np.sin(2 * np.pi * n / 64), 32) == pytest.approx(-107.92, abs=0.01)
    with pytest.raises(ValueError):
        run.spur_level(fine[:-5], 32)
    with pytest.raises(ValueError):
        run.spur_level(np.full(64, np.nan), 32)


def test_run_fails_on_missing_parameters(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.run(tmp_path / "none.json", "tt")


def _first_order(corner_hz, calls):
    def measure(params, temp, kp_log2, ki_log2, tones=None):
        if tones is None:
            tones = np.geomspace(0.1e6, 10e6, 16)
        calls.append(float(tones[0]))
        return tones, 1 / np.sqrt(1 + (tones / corner_hz) ** 2)
    return measure


def test_a_slow_loop_is_measured_a_decade_lower():
    calls = []
    tones, transfer = run.measured_transfer(None, 27.0, -3, 8, measure=_first_order(50e3, calls))
    assert len(calls) == 2 and calls[1] < 20e3
    assert noise.corner(tones, transfer) == pytest.approx(50e3, rel=0.05)


def test_a_loop_inside_the_tones_is_measured_once():
    calls = []
    tones, transfer = run.measured_transfer(None, 27.0, -3, 8, measure=_first_order(1.2e6, calls))
    assert len(calls) == 1
    assert noise.corner(tones, transfer) == pytest.approx(1.2e6, rel=0.05)


# falls of locked and the longest run of equal decisions

def record_of(locked, early):
    record = run.LockRecord()
    for level, decision in zip(locked, early):
        record.edge(level, decision)
    return record


def test_longest_run_counts_equal_decisions_while_locked():
    # runs of 3 ones, 1 zero and 5 ones, all locked
    record = record_of([1] * 9, [1, 1, 1, 0, 1, 1, 1, 1, 1])
    assert record.longest == 5 and record.falls == 0
    # the same runs the other way round give the same longest run
    record = record_of([1] * 9, [1, 1, 1, 1, 1, 0, 1, 1, 1])
    assert record.longest == 5
    # a run of zeros is as long as a run of ones
    assert record_of([1] * 6, [0] * 6).longest == 6


def test_a_run_stops_where_locked_is_low():
    record = record_of([1, 1, 0, 1, 1, 1], [1] * 6)
    assert record.longest == 3 and record.falls == 1
    assert record_of([0, 0, 0], [1, 1, 1]).longest == 0


def test_falls_count_each_drop_of_locked():
    assert record_of([1, 0, 1, 0, 0, 1], [0, 1] * 3).falls == 2
    assert record_of([0, 1, 1], [0, 1, 0]).falls == 0


def test_output_edge_jitter_of_known_edges(typical):
    # two white sources of 0.2 ps and 0.1 ps an edge at 1.28 GHz over 10 kHz to 40 MHz:
    # sqrt(2 (0.04 + 0.01) ps^2 x 39.99 MHz / 1.28 GHz) = 0.0559 ps
    blocks = dict(typical.blocks)
    blocks["tank_buffer"] = parameters.Block(0.2e-12, 0.0)
    blocks["div2"] = parameters.Block(0.1e-12, 0.0)
    known = replace(typical, blocks=blocks)
    assert run.output_edge_jitter(known) == pytest.approx(0.05590e-12, rel=1e-3)
    with pytest.raises(ValueError):
        run.output_edge_jitter(known, band=(1e6, 1e6))


def test_cold_starts_cover_the_corner_and_both_ends():
    assert run.cold_start_temperatures(27.0) == [(27.0, 0.0), (-40.0, 0.5), (125.0, 0.5)]


def fake_sequence(settles, recovers):
    """A sequence whose error settles at settles[start] and, after a step, comes back at
    step + recovers[start], with decisions that change sign every cycle once settled."""
    def sequence(cycles, step_cycle, start):
        k = np.arange(cycles)
        error = np.where(k < settles[start], 20e-12, np.where(k % 2 == 0, 0.5e-12, -0.5e-12))
        if step_cycle is not None:
            back = step_cycle + recovers[start]
            error = np.where((k >= step_cycle) & (k < back), -20e-12, error)
        return error, error > 0, np.full(cycles, ctrl.TRACK2), None, None
    return sequence


def test_sequence_plan_takes_the_worst_start_in_either_order():
    for settles, recovers in (({1: 100, 2: 300}, {1: 50, 2: 20}), ({1: 300, 2: 100}, {1: 20, 2: 50})):
        plan = run.sequence_plan(fake_sequence(settles, recovers), 1, 20e-12, 2000, spread=(0, 1))
        assert plan["settled_cycle"] == 364
        assert plan["step_cycle"] == 364 + 91
        assert plan["end_cycle"] == plan["step_cycle"] + 50 + 64
        assert plan["cycles"] == plan["end_cycle"] + 64


def test_sequence_plan_fails_when_the_run_is_too_long():
    with pytest.raises(ValueError):
        run.sequence_plan(fake_sequence({1: 900}, {1: 400}), 1, 20e-12, 1280, spread=(0,))
    with pytest.raises(ValueError):
        run.sequence_plan(fake_sequence({1: 5000}, {1: 10}), 1, 20e-12, 1280, spread=(0,))
