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
