import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pucon import blocks, loop

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def trapezoid(t, start, rise_slope, fall_slope, width):
    """One pulse from 0 to VDD: rising at rise_slope from start, high for width, falling at fall_slope."""
    rise_time = VDD / rise_slope
    fall_time = VDD / fall_slope
    up = np.clip((t - start) / rise_time, 0, 1)
    down = np.clip((t - start - rise_time - width) / fall_time, 0, 1)
    return VDD * (up - down)


# slopes

def test_crossing_slope_of_a_ramp():
    t = np.arange(0, 400e-12, 0.5e-12)
    v = trapezoid(t, 20e-12, 30e9, 10e9, 40e-12)
    assert blocks.crossing_slopes(t, v, VDD / 2, "rise") == pytest.approx([30e9], rel=1e-3)
    assert blocks.crossing_slopes(t, v, VDD / 2, "fall") == pytest.approx([-10e9], rel=1e-3)


def test_crossing_slope_of_a_sine():
    frequency, amplitude = 2.56e9, 0.6
    t = np.arange(0, 2e-9, 0.1e-12)
    v = amplitude * np.sin(2 * np.pi * frequency * t)
    slopes = blocks.crossing_slopes(t, v, 0.0, "rise")
    assert slopes == pytest.approx(2 * np.pi * frequency * amplitude, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(30e9, 10e9), (10e9, 30e9)])
def test_slowest_slope_takes_the_slower_edge_in_either_order(rise, fall):
    t = np.arange(0, 400e-12, 0.5e-12)
    v = trapezoid(t, 20e-12, rise, fall, 40e-12)
    assert blocks.slowest_slope(t, v, VDD / 2) == pytest.approx(10e9, rel=1e-3)


def test_slope_without_a_crossing_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        blocks.crossing_slopes(t, np.zeros_like(t), VDD / 2, "rise")


# delays

def test_chain_delay_goes_back_one_stage_at_a_time():
    clock = np.arange(10) * 1e-9
    middle = clock + 20e-12
    out = middle[::2] + 30e-12
    assert blocks.chain_delays(out, middle, clock) == pytest.approx(np.full(5, 50e-12))


def test_launch_time_is_the_latest_earlier_input():
    assert blocks.launch_times([1.5, 2.9], [1.0, 2.0, 3.0]) == pytest.approx([1.0, 2.0])


def test_output_edge_before_every_input_fails():
    with pytest.raises(ValueError):
        blocks.launch_times([0.5], [1.0, 2.0])


def test_chain_delay_needs_edges():
    with pytest.raises(ValueError):
        blocks.chain_delays([1.0])
    with pytest.raises(ValueError):
        blocks.chain_delays([1.0], [])


# noise

def white(density, start=1e6, stop=1e11):
    freq = np.logspace(math.log10(start), math.log10(stop), 101)
    return freq, np.full_like(freq, density)


def test_white_noise_over_a_band():
    freq, density = white(10e-9)
    assert blocks.noise_rms(freq, density, 1e8, 1e10) == pytest.approx(10e-9 * math.sqrt(1e10 - 1e8), rel=1e-3)


def test_single_pole_noise_matches_its_closed_form():
    level, pole = 20e-9, 3e9
    freq = np.logspace(6, 11, 201)
    density = level / np.sqrt(1 + (freq / pole) ** 2)
    expected = math.sqrt(level**2 * pole * (math.atan(1e11 / pole) - math.atan(1e7 / pole)))
    assert blocks.noise_rms(freq, density, 1e7, 1e11) == pytest.approx(expected, rel=0.01)


def test_band_outside_the_sweep_fails():
    freq, density = white(1e-9)
    with pytest.raises(ValueError):
        blocks.noise_rms(freq, density, 1e5, 1e10)
    with pytest.raises(ValueError):
        blocks.noise_rms(freq, density, 1e9, 1e8)


@pytest.mark.parametrize("damage", ["nan", "short", "unsorted", "negative"])
def test_garbled_spectrum_fails(damage):
    freq, density = white(1e-9)
    if damage == "nan":
        density[10] = np.nan
    elif damage == "short":
        density = density[:-1]
    elif damage == "unsorted":
        freq = freq[::-1].copy()
    else:
        density[3] = -1e-9
    with pytest.raises(ValueError):
        blocks.noise_rms(freq, density, 1e7, 1e10)


def test_edge_jitter_is_noise_from_the_edge_band_over_the_slope():
    freq, density = white(10e-9)
    slope = 20e9
    band = blocks.NOISE_STOP - slope / (2 * math.pi * VDD)
    expected = 10e-9 * math.sqrt(band) / slope
    assert blocks.edge_jitter(freq, density, slope, VDD) == pytest.approx(expected, rel=1e-3)
    assert blocks.edge_jitter(freq, density, -slope, VDD) == pytest.approx(expected, rel=1e-3)
    assert blocks.edge_jitter(freq, density, 2 * slope, VDD) == pytest.approx(expected / 2, rel=0.01)


def test_edge_jitter_needs_a_slope():
    freq, density = white(10e-9)
    with pytest.raises(ValueError):
        blocks.edge_jitter(freq, density, 0.0, VDD)


def test_root_sum_square():
    assert blocks.root_sum_square([3e-15, 4e-15]) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        blocks.root_sum_square([])
    with pytest.raises(ValueError):
        blocks.root_sum_square([1.0, np.nan])


# decks

def corner():
    return loop.Corner("tt", VDD, 27.0, Path("header.spice"), Path("cells.spice"))


def test_noise_deck_sweeps_the_stage_input_and_holds_the_rest():
    bench = blocks.Bench(lambda s: f"xdut{s} in{s} out{s} vdd vss ref_buffer", "", [], 0, 0, 0, [])
    stage = blocks.Stage("out{s}", "xdut{s}.mid", {"in{s}": "vdd"})
    deck = blocks.noise_deck(corner(), bench, "ref_buffer", stage, "out.dat")
    assert "vsweep xdut1.mid vss" in deck
    assert f"vheld0 in1 vss dc {VDD}" in deck
    assert "meas dc trip when v(out1)=0.9" in deck
    assert "noise v(out1) vsweep" in deck


def test_noise_deck_needs_an_input_source():
    bench = blocks.Bench(lambda s: f"xdut{s} in{s} out{s} vdd vss ref_buffer", "", [], 0, 0, 0, [])
    with pytest.raises(ValueError):
        blocks.noise_deck(corner(), bench, "ref_buffer", blocks.Stage("out{s}"), "out.dat")


def test_bench_fails_without_its_corner():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
