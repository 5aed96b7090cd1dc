from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import params as parameters
from model.params import F_DCO
from model.plant import Plant, SinglePlant

CASE = Path(__file__).parent / "cases" / "model" / "params_tt.json"
CODES = (40, 32, 32)


@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASE)


def centred(params, **extra):
    plant = Plant(params, **extra)
    plant.offset += F_DCO - plant.frequency(*CODES, 27.0)
    return plant


def test_locked_dco_holds_its_phase(typical):
    plant = centred(typical, phase=5e-12)
    for _ in range(5):
        cycle = plant.step(*CODES, 27.0)
        assert cycle.count[0] == 1
        assert cycle.error[0] == pytest.approx(5e-12, abs=1e-18)
        assert cycle.times[0, 0] == pytest.approx(5e-12 + typical.bbpd.decision_point, abs=1e-18)
        assert not cycle.early[0]


def test_fast_dco_moves_feedback_earlier(typical):
    # 32 / (2.56 GHz + 100 kHz) - 12.5 ns
    plant = centred(typical, phase=0.0)
    plant.offset += 100e3
    errors = [plant.step(*CODES, 27.0).error[0] for _ in range(4)]
    assert np.diff(errors) == pytest.approx(np.full(3, -0.48826e-12), rel=1e-4)


def test_detector_sign(typical):
    late = centred(typical, phase=3e-12).step(*CODES, 27.0)
    early = centred(typical, phase=-3e-12).step(*CODES, 27.0)
    assert not late.early[0]
    assert early.early[0]


def test_far_phase_follows_the_feedback_level(typical):
    # feedback stays high for half its period after each rising edge
    assert centred(typical, phase=-4e-9).step(*CODES, 27.0).early[0]
    assert not centred(typical, phase=4e-9).step(*CODES, 27.0).early[0]


def test_edge_count_follows_frequency(typical):
    plant = centred(typical, lanes=2)
    plant.offset += np.array([F_DCO * 0.05, -F_DCO * 0.05])
    counts = np.sum([plant.step(*CODES, 27.0).count for _ in range(200)], axis=0)
    assert counts[0] == pytest.approx(210, abs=1)
    assert counts[1] == pytest.approx(190, abs=1)


def test_higher_code_lowers_frequency(typical):
    plant = Plant(typical)
    assert plant.frequency(40, 32, 33, 27.0) < plant.frequency(40, 32, 32, 27.0)
    assert plant.frequency(40, 33, 32, 27.0) < plant.frequency(40, 32, 32, 27.0)
    assert plant.frequency(41, 32, 32, 27.0) < plant.frequency(40, 32, 32, 27.0)


def test_reference_step_moves_the_error(typical):
    plant = centred(typical, phase=0.0)
    plant.step(*CODES, 27.0)
    plant.shift_reference(20e-12)
    assert plant.step(*CODES, 27.0).error[0] == pytest.approx(-20e-12, abs=1e-18)


def test_feedback_delay_sets_nothing_but_the_crossing(typical):
    slow = replace(typical, blocks=dict(typical.blocks, div16=parameters.Block(0.0, 1e-9)))
    for params in (typical, slow):
        cycle = centred(params, phase=2e-12).step(*CODES, 27.0)
        assert cycle.error[0] == pytest.approx(2e-12, abs=1e-18)


def test_single_plant_steps_like_plant(typical):
    rng = np.random.default_rng(4)
    codes = rng.integers(24, 40, 3000)
    many = Plant(typical, 1, phase=3e-12, offset=-1e6, noise_on=True, seed=9)
    one = SinglePlant(typical, phase=3e-12, offset=-1e6, noise_on=True, seed=9)
    for code in codes:
        cycle = many.step(40, 32, code, 27.0)
        early, count, times, error, frequency, output = one.step(40, 32, int(code), 27.0)
        assert (bool(cycle.early[0]), int(cycle.count[0])) == (early, count)
        assert cycle.error[0] == pytest.approx(error, abs=1e-21)
        assert cycle.output[0] == pytest.approx(output, abs=1e-21)


def test_noise_is_seeded(typical):
    runs = []
    for _ in range(2):
        plant = centred(typical, noise_on=True, seed=3)
        runs.append([plant.step(*CODES, 27.0).error[0] for _ in range(50)])
    assert runs[0] == runs[1]
    assert np.std(runs[0]) > 0


# frequency look-ups

def test_code_grid_equals_the_maps(typical):
    plant = Plant(typical, 3, offset=[0.0, 1e3, -2e3])
    single = SinglePlant(typical, offset=1e3)
    pvt, acq, trk = np.array([0, 40, 79]), np.array([64, 32, 0]), np.array([5, 32, 64])
    for temp in (-40.0, 27.0, 125.0):
        w = (temp + 40.0) / 165.0
        expected = [(1 - w) * typical.dco.cold.frequency(pvt, acq, trk) + w * typical.dco.hot.frequency(pvt, acq, trk)
                    + offset for offset in (0.0, 1e3, -2e3)]
        assert np.array_equal(plant.frequency(pvt, acq, trk, temp), np.diag(expected))
        for lane in range(3):
            value = single.frequency_single(int(pvt[lane]), int(acq[lane]), int(trk[lane]), temp)
            assert value == pytest.approx(expected[1][lane], rel=1e-14)
    # a second look-up of the same codes gives the same value at another temperature
    assert single.frequency_single(40, 32, 32, 0.0) == pytest.approx(
        float(typical.dco.frequency(40, 32, 32, 0.0)) + 1e3, rel=1e-14)


def test_code_outside_the_map_fails(typical):
    cold = typical.dco.cold
    # a map whose polynomial turns negative above the reference, so the highest codes fall outside it
    bent = replace(cold.map, coefficients=(-1.0, 1.0))
    params = replace(typical, dco=replace(typical.dco, cold=replace(cold, map=bent)))
    plant = Plant(params, 1)
    single = SinglePlant(params)
    with pytest.raises(ValueError, match="outside the frequency map"):
        plant.frequency(np.array([79]), np.array([64]), np.array([64]), 27.0)
    with pytest.raises(ValueError, match="outside the frequency map"):
        single.frequency_single(79, 64, 64, 27.0)
