import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import params as parameters
from pucon import dco

CASE = Path(__file__).parent / "cases" / "model" / "params_tt.json"


@pytest.fixture(scope="module")
def typical():
    return parameters.load(CASE)


def test_example_says_it_is_not_a_measurement():
    data = json.loads(CASE.read_text())
    assert "not a measurement" in data["origin"]


def test_example_steps_are_plausible(typical):
    f = typical.dco.frequency
    assert f(40, 32, 32, 27.0) == pytest.approx(2.56e9, rel=1e-3)
    assert f(40, 31, 32, 27.0) - f(40, 32, 32, 27.0) == pytest.approx(1.7e6, rel=0.05)
    assert typical.tracking_step(27.0) == pytest.approx(62e3, rel=0.1)
    assert f(40, 32, 32, 27.0) - f(41, 32, 32, 27.0) == pytest.approx(6e6, rel=0.05)
    assert f(40, 32, 32, 125.0) - f(40, 32, 32, -40.0) == pytest.approx(-40e6, rel=0.05)
    assert 10 * math.log10(typical.dco_noise.ssb(1e6)) == pytest.approx(-118.0, abs=0.5)


def test_maps_match_the_dco_bench(typical):
    # the same numbers through pucon.dco's own classes
    for at in (typical.dco.cold, typical.dco.hot):
        cap = dco.CapacitanceMap(np.array(at.cap_map.pvt), np.array(at.cap_map.acq), np.array(at.cap_map.trk),
                                 dco.Code(*at.cap_map.base))
        frequency_map = dco.FrequencyMap(at.map.reference, at.map.coefficients, 0.0, at.map.scale)
        for code in (dco.Code(40, 32, 32), dco.Code(3, 61, 7), dco.Code(79, 0, 64)):
            expected = frequency_map(cap(code))
            assert at.frequency(code.pvt, code.acq, code.trk) == pytest.approx(expected, rel=1e-14)


def test_temperature_is_linear_between_the_maps(typical):
    cold = typical.dco.cold.frequency(40, 32, 32)
    hot = typical.dco.hot.frequency(40, 32, 32)
    assert typical.dco.frequency(40, 32, 32, -40.0) == pytest.approx(cold, rel=1e-14)
    assert typical.dco.frequency(40, 32, 32, 125.0) == pytest.approx(hot, rel=1e-14)
    assert typical.dco.frequency(40, 32, 32, 42.5) == pytest.approx((cold + hot) / 2, rel=1e-14)


def test_round_trip(typical, tmp_path):
    path = tmp_path / "copy.json"
    typical.save(path)
    assert parameters.load(path) == typical


def test_converters_from_the_benches():
    top = 10 * math.log10(1e-12 * 1.2)
    noise = parameters.DcoNoise.from_estimate({"sources": {"tail": {"l1m_dbc": -120.0, "corner_hz": 2e5,
                                                                    "band_dbc": [-80.0, -100.0, top]}},
                                               "band_hz": [1e4, 1e5, 1e6], "frequency_hz": 2.56e9})
    assert noise.ssb(1e6) == pytest.approx(1e-12 * 1.2)
    block = parameters.Block.from_measured({"delay_s": 40e-12, "jitter_s": 20e-15}, "div2")
    assert (block.delay, block.jitter) == (40e-12, 20e-15)
    for estimate in ({"sources": {"tail": {"l1m_dbc": -120.0, "corner_hz": 2e5}}, "frequency_hz": 2.56e9},
                     {"sources": {"tail": {"l1m_dbc": -120.0, "corner_hz": 2e5}}, "band_hz": [1e4, 1e6],
                      "frequency_hz": 2.56e9}):
        with pytest.raises(parameters.ParameterError):
            parameters.DcoNoise.from_estimate(estimate)


def banded(values, band=(1e4, 1e5, 1e6)):
    return parameters.DcoNoise((parameters.NoiseSource("bias", -120.0, 2e5, tuple(values)),), 1e6, 2.56e9, band)


def test_band_is_read_inside_and_extended_below():
    top = 10 * math.log10(1e-12 * 1.2)
    noise = banded([-80.0, -100.0, top])
    assert 10 * math.log10(noise.ssb(1e5)) == pytest.approx(-100.0, abs=1e-9)
    assert 10 * math.log10(noise.ssb(1e4)) == pytest.approx(-80.0, abs=1e-9)
    # log-log between the points, 1/f^3 below the band, level and corner above it
    assert 10 * math.log10(noise.ssb(10 ** 4.5)) == pytest.approx(-90.0, abs=1e-9)
    assert 10 * math.log10(noise.ssb(1e3)) == pytest.approx(-50.0, abs=1e-9)
    assert noise.ssb(4e6) == pytest.approx(1e-12 * (1 / 16) * (1 + 0.05), rel=1e-9)
    assert noise.ssb([1e4, 1e6]) == pytest.approx([1e-8, 1.2e-12], rel=1e-9)

    # a source behind a filter is 20 dB over its 1/f^3 extension at 10 kHz, and the band keeps it
    plain = parameters.DcoNoise((parameters.NoiseSource("bias", -120.0, 2e5),), 1e6, 2.56e9)
    assert noise.ssb(1e4) / plain.ssb(1e4) == pytest.approx(1e-8 / (1e-12 * 1e4 * 21), rel=1e-9)


@pytest.mark.parametrize("values, band", [
    ([-80.0, -100.0], (1e4, 1e5, 1e6)),
    ([-80.0, -100.0, -118.0], (1e4, 1e5, 1e6)),
    ([-80.0, -100.0, -119.2082], (1e4, 1e5, 2e6)),
    ([-80.0, -100.0, -119.2082], (1e5, 1e4, 1e6)),
    ([-80.0, -100.0, -119.2082], (0.0, 1e5, 1e6)),
])
def test_wrong_band_fails(values, band):
    with pytest.raises(parameters.ParameterError):
        banded(values, band)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        parameters.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:-200])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def edited(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d.pop("bbpd"),
    lambda d: d["blocks"].pop("div16"),
    lambda d: d["dco"][0]["cap_map"]["trk"].pop(),
    lambda d: d["dco"][1]["map"].update(scale="1.0"),
    lambda d: d["dco"].pop(),
    lambda d: d["dco_noise"]["sources"][0].update(level_dbc=None),
    lambda d: d["dco_noise"].update(sources=[]),
    lambda d: d["dco_noise"].update(band_hz=[1e5, 1e6]),
    lambda d: d["dco_noise"].update(band_hz="1e6"),
    lambda d: d["dco_noise"]["sources"][0].update(band_dbc=[-100.0]),
    lambda d: d["loop"].update(delay_cycles=1.5),
    lambda d: d["blocks"]["div2"].update(jitter=-1e-15),
])
def test_wrong_content_fails(tmp_path, change):
    with pytest.raises(parameters.ParameterError):
        parameters.load(edited(tmp_path, change))
