import numpy as np
import pytest

from model import plan_cases as cases


@pytest.fixture(scope="module")
def acquisition():
    return cases.case_acquisition_exit()


@pytest.fixture(scope="module")
def calibration():
    return cases.case_ratio_calibration()


@pytest.fixture(scope="module")
def search():
    return cases.case_band_search()


@pytest.fixture(scope="module")
def bandwidth():
    result = cases.case_bandwidth(steps=(15e3, 30e3), gains=(1.0, 0.5, 0.25),
                                  sigmas=(0.4e-12,), cycles=16384, tone_count=12)
    return {(row["dither"], row["step"], row["gain"]): row for row in result["rows"]}


# phase model

def test_drift_matches_plan_figure():
    assert cases.drift(20e3) == pytest.approx(-0.0977e-12, rel=1e-3)
    assert cases.drift(-2e6) == pytest.approx(9.77e-12, rel=1e-3)


def test_wrap_keeps_half_period():
    assert cases.wrap(0.6 * cases.T_REF) == pytest.approx(-0.4 * cases.T_REF)
    assert cases.wrap(-0.6 * cases.T_REF) == pytest.approx(0.4 * cases.T_REF)


# acquisition gear

def test_gear_never_settles_beyond_the_bank(acquisition):
    assert not acquisition["relock_settled"]
    assert not acquisition["cold_settled"]
    assert acquisition["relock_most_changes"] <= 2
    assert acquisition["cold_most_changes"] <= 2
    assert acquisition["cycles"] * cases.T_REF > 200e-6


def test_gear_slips_rather_than_sitting_at_the_clamp(acquisition):
    assert acquisition["relock_code_high"] == cases.CODE_TOP
    assert acquisition["relock_code_low"] < 40
    assert 150e3 < acquisition["relock_beat"] < 400e3


def test_gear_settles_inside_the_bank(acquisition):
    assert acquisition["pullin_all_settled"]
    assert acquisition["pullin_fastest"] == cases.SETTLE_WINDOWS * cases.WINDOW
    assert 8000 < acquisition["pullin_worst"] < 11000
    assert 4000 < acquisition["pullin_worst_from_centre"] < 6500


def test_half_period_pull_in_time():
    # a relay loop with a proportional step sheds the phase in about x0 / (a * KP)
    # cycles, 3,200 here
    run = cases.acquisition_gear(30.0, 32.0, -0.5 * cases.T_REF, 8192, seed=5)
    assert 2400 < run["settled_at"][0] < 4200


# ratio calibration

def test_calibration_at_the_rail(calibration):
    held = calibration["held"]
    assert held["error_first"] == pytest.approx(-(cases.ACQ_STEP - 18.3 * 15e3), abs=2e3)
    assert held["slide_first"] == pytest.approx(470.6e-12, rel=0.03)
    assert held["ratio_first"] == pytest.approx(18.8, abs=0.6)
    assert held["rail_cycles"] >= cases.CAL_SETTLE + cases.CAL_AVERAGE
    assert held["quiet_windows"] >= 3
    assert held["peak_phase"] > 400e-12


def test_recentring_undoes_calibration(calibration):
    assert abs(calibration["active_18"]["ratio_first"]) < 1.0
    assert abs(calibration["active_32"]["ratio_first"]) < 1.0
    assert abs(calibration["active_32"]["ratio_second"]) < 1.0
    assert calibration["active_32"]["recentred"] == 2


def test_calibration_direction_rule(calibration):
    assert calibration["fixed_worst_ratio_error"] < 0.05
    assert calibration["fixed_worst_peak_phase"] < 20e-12
    assert calibration["fixed_rail_cycles_inside"] == 0


def test_recentring_with_the_stored_ratio(calibration):
    assert calibration["recentring_peak_true"][0] < 5e-12
    assert calibration["recentring_peak_held"][0] < 10e-12
    assert calibration["recentring_peak_active"][0] > 100e-12


# band search

def test_worked_example_counts(search):
    assert search["expected_first"] == pytest.approx(257.90, abs=0.01)
    assert search["expected_second"] == pytest.approx(513.40, abs=0.01)
    assert search["example_first_count"] == 257
    assert search["example_jump"] == 2
    assert search["example_second_count"] == 514
    assert search["example_step"] == 0
    assert search["example_undefined"]


def test_zero_jump_is_undefined(search):
    assert search["zero_jump"] == 0
    assert search["zero_jump_undefined"]


def test_example_depends_on_start_phase(search):
    # 257 needs a start phase under 0.1 and 514 one from 0.6
    assert search["example_phase_undefined"] == pytest.approx(0.04, abs=1e-9)


def test_plan_search_fails_at_the_centre(search):
    plan = search["plan"]
    assert plan["undefined_centre"] == 1.0
    assert plan["undefined_near"] > 0.1
    assert plan["outside_bank"] > 0
    assert plan["worst_residual"] > 32 * cases.ACQ_STEP
    assert plan["small_jump_ratio_low"] < 0.5


def test_default_step_for_short_jumps(search):
    fixed = search["fixed"]
    assert fixed["undefined"] == 0
    assert fixed["outside_bank"] == 0
    assert fixed["worst_residual"] < 12 * cases.ACQ_STEP


def test_search_lands_on_the_right_code():
    starts = (np.array([0.5]), np.array([0.5]), np.array([0.5]))
    # -36 MHz counts 252, read as -40 MHz, so the first jump overshoots by one code
    run = cases.band_search(np.array([-36e6]), 6e6, starts, measured_from=16)
    assert run["jump"][0] == -7
    assert run["second"][0] == pytest.approx(5e6)
    assert run["residual"][0] == pytest.approx(0.0)


# bandwidth

def test_linear_bandwidth_matches_plan():
    assert cases.linear_bandwidth(20e3, 1.0, 0.4e-12) == pytest.approx(2.48e6, rel=0.01)
    assert cases.linear_bandwidth(15e3, 0.25, 0.8e-12) == pytest.approx(0.233e6, rel=0.01)


def test_dithered_loop_follows_linear_gain(bandwidth):
    for gain in (0.5, 0.25):
        row = bandwidth[(True, 15e3, gain)]
        assert row["simulated"] == pytest.approx(row["computed"], rel=0.3)
        assert row["rms_error"] < 0.3e-12


def test_plan_loop_is_wider_than_computed(bandwidth):
    for step in (15e3, 30e3):
        row = bandwidth[(False, step, 1.0)]
        assert row["simulated"] > 1.5 * row["computed"]
        assert row["simulated"] > 3e6


def test_gated_proportional_alone_misses_one_megahertz(bandwidth):
    assert bandwidth[(False, 15e3, 0.25)]["simulated"] > 1.5e6
    assert 0.7e6 < bandwidth[(True, 15e3, 0.5)]["simulated"] < 1.4e6
    assert 0.7e6 < bandwidth[(True, 30e3, 0.25)]["simulated"] < 1.4e6


def test_corner_of_a_single_pole():
    tones = np.geomspace(0.1e6, 10e6, 41)
    pole = 1.3e6
    transfer = 1 / np.abs(1 + 1j * tones / pole)
    assert cases.corner_frequency(tones, transfer) == pytest.approx(pole, rel=0.02)


def test_corner_after_peaking():
    tones = np.geomspace(0.1e6, 10e6, 61)
    s = 1j * tones / 1e6
    transfer = np.abs(1 / (1 + 0.6 * s + s * s))
    exact = 1e6 * np.sqrt(1 - 0.18 + np.sqrt((1 - 0.18) ** 2 + 1))
    assert cases.corner_frequency(tones, transfer) == pytest.approx(exact, rel=0.02)


def test_corner_outside_the_tones():
    tones = np.array([1e6, 2e6, 4e6])
    assert cases.corner_frequency(tones, np.array([0.9, 0.8, 0.75])) == np.inf
    assert cases.corner_frequency(tones, np.array([0.5, 0.4, 0.3])) == 0.0


@pytest.mark.parametrize("tones, transfer", [
    (np.array([]), np.array([])),
    (np.array([1e6, 2e6]), np.array([1.0])),
    (np.array([1e6, 2e6, 4e6]), np.array([1.0, np.nan, 0.3])),
    (np.array([2e6, 1e6, 4e6]), np.array([1.0, 0.8, 0.3])),
])
def test_corner_rejects_bad_input(tones, transfer):
    with pytest.raises(ValueError):
        cases.corner_frequency(tones, transfer)
