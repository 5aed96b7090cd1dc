import json
import math
from pathlib import Path
from dataclasses import replace

import numpy as np
import pytest

from model import ctrl, false_loss, loop, run
from model import params as parameters
from model.params import T_REF

TT = "tests/cases/model/params_tt.json"
HELD_FF = Path(__file__).parent / "cases" / "model" / "held_lock_counts_ff.json"


def geometric(p, runs, seed):
    return false_loss.reached(np.random.default_rng(seed).geometric(p, runs))


def true_years(p, runs, seconds, length):
    return seconds / (runs * (1 - p) ** (length - 1)) / false_loss.SECONDS_A_YEAR


def test_reached_counts_every_run_at_every_length_it_passed():
    assert list(false_loss.reached([1, 1, 2, 3])) == [4, 4, 2, 1]
    assert list(false_loss.reached([3, 1])) == [2, 2, 1, 1]


def test_geometric_tail_bound_lands_below_and_near_the_true_time():
    p, runs, seconds = 1 / 16, 10 ** 6, 100.0
    counts = geometric(p, runs, 3)
    found = false_loss.estimate(counts, seconds, [150, 200])
    for length in (150, 200):
        truth = true_years(p, runs, seconds, length)
        assert truth / 2 < found["years_by_length"][length] <= truth
    # the worst test length is the shorter one
    assert found["test_length"] == 150
    assert found["years"] == found["years_by_length"][150]
    # a fall of 16/15 a cycle is 7.89 a 32 cycles
    assert found["fall_first"] == pytest.approx((16 / 15) ** 32, rel=0.15)
    assert found["counts"][32] == counts[32]


def test_bound_scales_with_the_seconds_of_lock():
    counts = geometric(1 / 16, 10 ** 5, 4)
    once = false_loss.estimate(counts, 10.0, [150])["years"]
    twice = false_loss.estimate(counts, 20.0, [150])["years"]
    assert twice == pytest.approx(2 * once, rel=1e-6)


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_worst_temperature_is_the_heavier_tail_in_either_order(order):
    heavy = false_loss.estimate(geometric(1 / 16, 10 ** 5, 5), 10.0, [160])
    light = false_loss.estimate(geometric(1 / 12, 10 ** 5, 6), 10.0, [160])
    assert heavy["years"] < light["years"]
    for heavy_at in order:
        light_at = [t for t in order if t != heavy_at][0]
        estimates = {t: (heavy if t == heavy_at else light) for t in order}
        temp, worst = false_loss.worst_temperature(estimates)
        assert temp == heavy_at
        assert worst is heavy
        assert estimates[light_at] is light


def test_a_tail_that_steepens_is_taken_no_further_than_its_straight_line():
    lengths = np.arange(0, 120)
    counts = np.floor(1e6 * np.exp(-0.05 * lengths - 0.001 * lengths ** 2)).astype(np.int64)
    counts = counts[:np.nonzero(counts)[0][-1] + 1]
    found = false_loss.estimate(counts, 1.0, [200])
    assert found["curvature"] < 0
    first, last = found["fit_lengths"]
    bins = false_loss.bins(counts, first)
    straight, covariance, _ = false_loss.fit_tail(bins[0], bins[2], 1.0, curved=False)
    bound = false_loss.log_bound(straight, covariance, (200 - first) / false_loss.STEP, 1.6448536)
    assert found["years"] == pytest.approx(math.exp(-bound) / false_loss.SECONDS_A_YEAR, rel=1e-6)


def test_a_tail_that_grows_heavier_goes_on_along_its_slope_at_the_longest_run():
    lengths = np.arange(0, 70)
    counts = np.rint(1e6 * np.exp(-0.3 * lengths + 0.002 * lengths ** 2)).astype(np.int64)
    counts = counts[:np.nonzero(counts)[0][-1] + 1]
    found = false_loss.estimate(counts, 1.0, [400, 500, 640])
    assert found["curvature"] > 0
    years = found["years_by_length"]
    assert years[400] < years[500] < years[640]
    # the slope at the longest run falls less than the straight line's
    first, last = found["fit_lengths"]
    bins = false_loss.bins(counts, first)
    straight, covariance, _ = false_loss.fit_tail(bins[0], bins[2], 1.0, curved=False)
    bound = false_loss.log_bound(straight, covariance, (640 - first) / false_loss.STEP, 1.6448536)
    assert years[640] < math.exp(-bound) / false_loss.SECONDS_A_YEAR
    assert found["fall_last"] < found["fall_first"]


def test_a_tail_that_turns_inside_its_lengths_is_pinned_at_the_longest_run():
    # held lock at ff whose runs fall fourfold a 32 cycles to about 200 and under twofold after,
    # where the free quadratic ends on the edge at which the rate would rise again
    case = json.loads(HELD_FF.read_text())
    counts, seconds = np.array(case["counts"]), case["seconds"]
    first = int(np.argmax(counts[1:] <= false_loss.FIT_TOP)) + 1
    lengths, _, ended = false_loss.bins(counts, first)
    u = (lengths - lengths[0]) / false_loss.STEP
    beta, covariance, _ = false_loss.fit_tail(lengths, ended, seconds)
    assert beta[2] > 0
    assert -beta[1] / (2 * beta[2]) == pytest.approx(u[-1], rel=1e-9)
    assert covariance.shape == (3, 3)

    found = false_loss.estimate(counts, seconds, false_loss.test_lengths())
    assert found["longest_run"] == 604
    assert found["fall_last"] == pytest.approx(1.0, abs=1e-9)
    # level past the longest run, and under the straight line's bound
    years = found["years_by_length"]
    assert years[768] == pytest.approx(years[640], rel=1e-9)
    straight, straight_cov, _ = false_loss.fit_tail(lengths, ended, seconds, curved=False)
    bound = false_loss.log_bound(straight, straight_cov, (640 - first) / false_loss.STEP, 1.6448536)
    assert years[640] < math.exp(-bound) / false_loss.SECONDS_A_YEAR


def test_a_bound_that_grows_past_the_longest_run_is_held_at_its_least():
    # one run far past the rest leaves the tail's end slope flat and uncertain
    lengths = np.append(np.random.default_rng(8).geometric(0.5, 10 ** 5), 40)
    counts = false_loss.reached(lengths)
    found = false_loss.estimate(counts, 1.0, [640, 768])
    years = found["years_by_length"]
    assert years[768] >= years[640]
    # never shorter than the bound at the longest run itself
    at_end = false_loss.estimate(counts, 1.0, [40])["years"]
    assert years[640] >= at_end


def test_a_tail_too_short_to_fit_fails():
    counts = false_loss.reached([1] * 100 + [2] * 50)
    with pytest.raises(ValueError, match="too short"):
        false_loss.estimate(counts, 1.0, [640])


@pytest.mark.parametrize("counts", [None, [], [5], [[4, 3], [2, 1]], ["4", "3"], [10, 5, np.nan], [10, 5, 6],
                                    [10, -1, 0], [10, 5.5, 2]])
def test_missing_or_garbled_counts_fail(counts):
    with pytest.raises(ValueError):
        false_loss.estimate(counts, 1.0, [640])


@pytest.mark.parametrize("seconds", [0.0, -1.0, math.nan, math.inf, None, "1", True])
def test_missing_or_garbled_seconds_fail(seconds):
    with pytest.raises(ValueError):
        false_loss.estimate(geometric(1 / 16, 10 ** 4, 7), seconds, [640])


def test_no_counted_run_fails():
    with pytest.raises(ValueError):
        false_loss.estimate([0, 0, 0], 1.0, [640])


def test_missing_parameters_fail():
    with pytest.raises(ValueError):
        false_loss.false_loss(None, 27.0)
    with pytest.raises(FileNotFoundError):
        parameters.load("tests/cases/model/no_such_params.json")


def test_test_lengths_run_from_the_reset_value_to_the_highest_accepted():
    lengths = false_loss.test_lengths()
    assert lengths[0] == 16 * ctrl.LOSS_RUN_DEFAULT == 640
    assert lengths[-1] == 16 * ctrl.LOSS_RUN_HIGH
    assert lengths == sorted(lengths)


def test_synthesised_increments_have_the_density_of_the_model():
    params = parameters.load(TT)
    block = 8192
    x = false_loss.noise_block(params, 64, block, np.random.default_rng(2))
    f = np.arange(1, block // 2 + 1) / (block * T_REF)
    level = false_loss.noise_density(params, f)
    # the last bin is real, so it counts half
    expected = (np.sum(level[:-1]) + level[-1] / 2) / (block * T_REF)
    assert np.var(x) == pytest.approx(expected, rel=0.03)


def run_lengths(early):
    counts = np.zeros(1, dtype=np.int64)
    for lane in early.T:
        change = np.nonzero(lane[1:] != lane[:-1])[0] + 1
        found = false_loss.reached(np.diff(np.append(change, lane.size)))
        if found.size > counts.size:
            counts = np.pad(counts, (0, found.size - counts.size))
        counts[:found.size] += found
    return counts


def test_held_loop_runs_as_the_plant_and_tracking_filter_do():
    params = parameters.load(TT)
    lanes, cycles, settle = 32, 8192, false_loss.SETTLE
    plant, control = run.tracking_start(params, 27.0, lanes, *run.GEAR2, seed=5)
    trace = loop.close(plant, control, settle + cycles, 27.0)
    expected = run_lengths(trace.early[settle:])
    counts, held = false_loss.held_lock(params, [27.0], lanes=lanes, cycles=cycles, seed=5)
    found = counts[0]
    assert held == [(0, lanes * cycles)]
    # twice or half the noise moves the runs reaching 8 by 13 to 17% and those reaching 12 by 45 to 75%
    for length, within in ((1, 0.02), (2, 0.02), (4, 0.04), (8, 0.09), (12, 0.3)):
        assert found[length] == pytest.approx(expected[length], rel=within)


def test_held_loop_counts_alike_at_each_temperature_it_holds():
    params = parameters.load(TT)
    together, _ = false_loss.held_lock(params, [27.0, -40.0], lanes=16, cycles=8192, seed=3)
    alone, _ = false_loss.held_lock(params, [-40.0], lanes=16, cycles=8192, seed=3)
    assert np.array_equal(together[1], alone[0])


def test_loss_bound_is_the_poisson_upper_rate_of_the_lost_lanes():
    year = false_loss.SECONDS_A_YEAR
    # chi-square at 95% with 4 and 6 degrees of freedom: 9.4877 and 12.5916
    assert false_loss.loss_bound_years(1, year) == pytest.approx(2 / 9.4877, rel=1e-4)
    assert false_loss.loss_bound_years(2, 3 * year) == pytest.approx(6 / 12.5916, rel=1e-4)


@pytest.mark.parametrize("lost, seconds", [(0, 1.0), (-1, 1.0), (True, 1.0), (1.5, 1.0), (1, 0.0),
                                           (1, math.nan), (1, "1")])
def test_loss_bound_refuses_garbled_input(lost, seconds):
    with pytest.raises(ValueError):
        false_loss.loss_bound_years(lost, seconds)


def reversed_tracking(params):
    # the tracking bank's capacitance reversed, so that the loop pushes the phase away
    cold, hot = params.dco.cold, params.dco.hot
    turned = [replace(d, cap_map=replace(d.cap_map, trk=tuple(reversed(d.cap_map.trk)))) for d in (cold, hot)]
    return replace(params, dco=parameters.Dco(*turned))


def test_a_loop_that_cannot_hold_lock_gives_a_short_time_rather_than_failing():
    params = reversed_tracking(parameters.load(TT))
    counts, held = false_loss.held_lock(params, [27.0], lanes=8, cycles=4096, seed=3)
    assert held[0][0] == 8
    assert held[0][1] < 8 * 4096
    result = false_loss.false_loss(params, 27.0, lanes=8, cycles=4096, seed=3)
    assert result["years"] < 1e-9
    assert all(e["lost_lanes"] == 8 for e in result["estimates"].values())


def test_counts_writer_needs_its_parameter_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        false_loss.main([str(tmp_path / "none.json"), "--temp", "-40", "--counts", str(tmp_path / "counts.json")])
    assert not (tmp_path / "counts.json").exists()
