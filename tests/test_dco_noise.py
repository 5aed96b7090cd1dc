import math
import os
from pathlib import Path

import numpy as np
import pytest

from pucon import dco, dco_noise

CASES = Path(__file__).parent / "cases" / "dco_noise"

TAIL = "xdco.xcore.xtail.msky130_fd_pr__nfet_01v8"
COIL = "xdco.xcoil.rloss"


# hajimiri-lee and leeson by hand

def test_white_level_hand_worked():
    # 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2) = 3.1663e-13, -124.994 dBc/Hz
    assert dco_noise.white_level(0.5, 1e-22, 1e-12) == pytest.approx(-124.994, abs=0.002)


def test_white_level_scales_with_offset_and_charge():
    base = dco_noise.white_level(0.7, 4e-22, 2e-12)
    assert dco_noise.white_level(0.7, 4e-22, 2e-12, offset=2e6) == pytest.approx(base - 6.0206, abs=1e-3)
    assert dco_noise.white_level(0.7, 4e-22, 4e-12) == pytest.approx(base - 6.0206, abs=1e-3)
    assert dco_noise.white_level(0.7, 8e-22, 2e-12) == pytest.approx(base + 3.0103, abs=1e-3)


def test_corner_from_flicker_corner():
    assert dco_noise.corner(1e6, 0.1, 0.5) == pytest.approx(4e4)
    with pytest.raises(ValueError):
        dco_noise.corner(1e6, 0.1, 0.0)


def test_leeson_hand_worked():
    # kT / (R C^2 A^2 dw^2) at 300.15 K, 500 ohm, 2 pF, 1 V, 1 MHz: 5.2488e-14, -132.80 dBc/Hz
    assert dco_noise.leeson_level(27.0, 500.0, 2e-12, 1.0) == pytest.approx(-132.799, abs=0.002)


def test_hajimiri_with_sine_isf_is_leeson():
    kt = 1.380649e-23 * 300.15
    resistance, capacitance, amplitude = 321.7, 1.93e-12, 1.1
    hajimiri = dco_noise.white_level(1 / math.sqrt(2), 4 * kt / resistance, capacitance * amplitude)
    assert hajimiri == pytest.approx(dco_noise.leeson_level(27.0, resistance, capacitance, amplitude), abs=1e-9)


def test_non_positive_level_fails():
    with pytest.raises(ValueError):
        dco_noise.white_level(0.0, 1e-22, 1e-12)


# isf statistics

def test_sine_isf_rms_and_dc():
    phases = np.arange(32) * 2 * math.pi / 32
    rms, dc = dco_noise.isf_statistics(phases, -np.sin(phases))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert dc == pytest.approx(0.0, abs=1e-9)


def test_isf_statistics_unordered_phases_with_offset():
    phases = np.mod(np.arange(40) * 2 * math.pi * 7 / 40 + 0.1, 2 * math.pi)
    rms, dc = dco_noise.isf_statistics(phases, 0.3 - np.sin(phases))
    assert dc == pytest.approx(0.3, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=2e-3)


def test_isf_statistics_needs_samples():
    with pytest.raises(ValueError):
        dco_noise.isf_statistics([0.0, 1.0, 2.0], [1.0, 0.0, -1.0])
    with pytest.raises(ValueError):
        dco_noise.isf_statistics(np.arange(8.0), [0, 1, 2, np.nan, 0, 1, 2, 3])


# kicks

def test_kick_card_charge_and_grid():
    step = dco.STEP
    times = dco_noise.kick_times(1 / 2.56e9)
    assert times.size == dco_noise.KICKS + dco_noise.WARM
    assert np.allclose(times / step, np.round(times / step), atol=1e-9)

    card = dco_noise.kick_card(times[:3], 20e-15, step)
    assert card.startswith("iisf outn outp pwl(")
    text = " ".join(line.lstrip("+") for line in card.splitlines())
    numbers = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    charge = float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))
    assert charge == pytest.approx(3 * 20e-15, rel=1e-6)


def synthetic_runs(isf, charge=20e-15, q_max=2e-12, frequency=2.56e9, amplitude=1.0):
    """Tank voltages A cos(w t + phi) of the +charge and -charge runs, with
    the phase stepping by isf(theta) * charge / q_max at each kick centre."""
    period = 1 / frequency
    step = period / 400
    kicks = dco_noise.kick_times(period)
    end = kicks[-1] + (dco_noise.SPACING + 1 / dco_noise.KICKS) * period
    t = np.arange(0, end + 2 * period, step)
    omega = 2 * math.pi * frequency
    runs = []
    for sign in (1, -1):
        phase = np.zeros_like(t)
        for kick in kicks:
            centre = kick + 2 * dco.STEP
            theta = omega * centre + phase[np.searchsorted(t, centre) - 1]
            phase[t >= centre] += sign * isf(theta) * charge / q_max
        runs.append(amplitude * np.cos(omega * t + phase))
    return t, runs, kicks, end, period


def test_isf_from_synthetic_runs():
    def isf(theta):
        return 0.1 - np.sin(theta + 0.3)

    t, (plus, minus), kicks, end, period = synthetic_runs(isf)
    phases, per_coulomb = dco_noise.isf_from_runs(t, plus, t, minus, kicks, 20e-15, period, end)
    assert phases.size == dco_noise.KICKS
    assert np.allclose(per_coulomb * 2e-12, isf(phases), atol=2e-3)

    # a phase reference off by a quarter period would move the fit far away
    assert np.max(np.abs(per_coulomb * 2e-12 - isf(phases + math.pi / 2))) > 0.5
    rms, dc = dco_noise.isf_statistics(phases, per_coulomb * 2e-12)
    assert dc == pytest.approx(0.1, abs=5e-3)


def test_isf_from_swapped_runs_changes_sign():
    t, (plus, minus), kicks, end, period = synthetic_runs(lambda theta: -np.sin(theta))
    _, forward = dco_noise.isf_from_runs(t, plus, t, minus, kicks, 20e-15, period, end)
    _, backward = dco_noise.isf_from_runs(t, minus, t, plus, kicks, 20e-15, period, end)
    assert np.allclose(forward, -backward)


def test_isf_from_runs_with_a_lost_period_fails():
    t, (plus, minus), kicks, end, period = synthetic_runs(lambda theta: -np.sin(theta))
    keep = t > 2 * period
    with pytest.raises(ValueError):
        dco_noise.isf_from_runs(t[keep], plus[keep], t, minus, kicks, 20e-15, period, end)


def test_isf_from_runs_with_large_kicks_fails():
    t, (plus, minus), kicks, end, period = synthetic_runs(lambda theta: -np.sin(theta), charge=400e-15)
    with pytest.raises(ValueError):
        dco_noise.isf_from_runs(t, plus, t, minus, kicks, 400e-15, period, end)


# source levels

Q_MAX, DELTA = 2e-12, 0.4


def rotated_tail(flicker_density):
    """A tail whose ISF lags the swing by DELTA and whose transfer changes sign
    with cos(theta): phases, ISF per coulomb, bias phases, white, flicker, signs."""
    phases = np.arange(64) * 2 * math.pi / 64
    bias = (np.arange(32) + 0.5) * 2 * math.pi / 32
    per_coulomb = -np.sin(phases + DELTA) / Q_MAX
    return (phases, per_coulomb, bias, {TAIL: np.full(32, 1e-22)}, {TAIL: np.full(32, flicker_density)},
            {TAIL: np.sign(np.cos(bias))})


def test_source_levels_white_and_flicker():
    phases, per_coulomb, bias, white, flicker, signs = rotated_tail(1e-20)
    q_max, delta = Q_MAX, DELTA
    totals = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs)
    level, flick = totals["tail"]
    assert 10 * math.log10(level) == pytest.approx(dco_noise.white_level(1 / math.sqrt(2), 1e-22, q_max), abs=0.02)

    # mean(-sin(theta + delta) * sign(cos theta)) = -sin(delta) * 2 / pi
    weight = -math.sin(delta) * 2 / math.pi * 1e-10 / q_max
    assert flick == pytest.approx(weight ** 2 / (2 * (2 * math.pi * 1e6) ** 2), rel=0.02)

    # no rotation, no upconversion of a current that follows the swing
    totals = dco_noise.source_levels(phases, -np.sin(phases) / q_max, bias, white, flicker, signs)
    assert totals["tail"][1] < 1e-4 * flick


def test_source_levels_take_the_band_near_dc_at_the_offset():
    phases, per_coulomb, bias, white, flicker, signs = rotated_tail(0.0)
    q_max, delta = Q_MAX, DELTA
    scale = 2 * (2 * math.pi * 1e6) ** 2
    before = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs)["tail"][0]
    # the same density at the offset changes nothing
    same = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs, {TAIL: white[TAIL]})
    assert same["tail"][0] == pytest.approx(before, rel=1e-9)
    # 100 times the density near dc adds 99 times the dc band, (-sin(delta) * 2 / pi)^2 * density
    band = (math.sin(delta) * 2 / math.pi / q_max) ** 2 * 1e-22 / scale
    more = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs, {TAIL: 100 * white[TAIL]})
    assert more["tail"][0] == pytest.approx(before + 99 * band, rel=0.02)
    # none near dc leaves only the harmonics
    less = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs, {TAIL: np.zeros(32)})
    assert less["tail"][0] == pytest.approx(before - band, rel=0.02)
    assert less["tail"][0] < before < more["tail"][0]
    # without a sign the density at the oscillation frequency stands for dc too
    unsigned = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, {}, {TAIL: 100 * white[TAIL]})
    assert unsigned["tail"][0] == pytest.approx(before, rel=1e-9)


def test_source_levels_without_sign_is_a_bound():
    phases = np.arange(64) * 2 * math.pi / 64
    bias = np.arange(32) * 2 * math.pi / 32
    per_coulomb = -np.sin(phases) / 2e-12
    white = {COIL: np.full(32, 1e-22)}
    flicker = {COIL: np.full(32, 1e-20)}
    signed = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, {COIL: np.ones(32)})
    bound = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, {})
    assert signed["coil"][1] < 1e-4 * bound["coil"][1]
    weight = 2 / math.pi * 1e-10 / 2e-12
    assert bound["coil"][1] == pytest.approx(weight ** 2 / (2 * (2 * math.pi * 1e6) ** 2), rel=0.02)


def band_of(shape, frequencies=dco_noise.BAND):
    """Band densities of TAIL whose flicker at 1 MHz is 1e-20 A^2/Hz and
    whose density at f is 1e-20 * shape(f), with no thermal noise in the band."""
    frequencies = np.asarray(frequencies)
    flicker = 1e-20 * np.outer(shape(frequencies), np.ones(32))
    return frequencies, {TAIL: flicker}, {TAIL: np.zeros_like(flicker)}


def test_source_spectra_meet_the_levels_at_the_offset():
    phases, per_coulomb, bias, white, flicker, signs = rotated_tail(1e-20)
    level, flick = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs,
                                           {TAIL: np.zeros(32)})["tail"]
    spectra = dco_noise.source_spectra(phases, per_coulomb, bias, white, band_of(lambda f: 1e6 / f), signs)
    assert spectra["tail"][-1] == pytest.approx(level + flick, rel=1e-9)

    # a 1/f density gives the level and corner of source_levels at every offset of the band
    f = np.asarray(dco_noise.BAND)
    assert spectra["tail"] == pytest.approx(level * (1e6 / f) ** 2 + flick * (1e6 / f) ** 3, rel=1e-9)


def test_source_spectra_keep_a_filtered_shape():
    phases, per_coulomb, bias, white, flicker, signs = rotated_tail(1e-20)
    pole = 40e3

    def filtered(f):
        return (1e6 / f) * (1 + (1e6 / pole) ** 2) / (1 + (f / pole) ** 2)

    open_band = dco_noise.source_spectra(phases, per_coulomb, bias, white, band_of(lambda f: 1e6 / f), signs)
    behind = dco_noise.source_spectra(phases, per_coulomb, bias, white, band_of(filtered), signs)
    f = np.asarray(dco_noise.BAND)
    # the same at 1 MHz, and (1 + (1 MHz / pole)^2) / (1 + (f / pole)^2) times the flicker part below it
    assert behind["tail"][-1] == pytest.approx(open_band["tail"][-1], rel=1e-9)
    level = dco_noise.source_levels(phases, per_coulomb, bias, white, flicker, signs, {TAIL: np.zeros(32)})["tail"][0]
    near_dc_open = open_band["tail"] - level * (1e6 / f) ** 2
    near_dc_behind = behind["tail"] - level * (1e6 / f) ** 2
    assert near_dc_behind == pytest.approx(near_dc_open * filtered(f) / (1e6 / f), rel=1e-9)
    # at 10 kHz the filtered source is (1 + 25^2) / (1 + 0.25^2) = 589 times its 1/f extension from 1 MHz
    assert near_dc_behind[4] / near_dc_open[4] == pytest.approx(589.2, rel=1e-3)


def test_source_spectra_without_sign_take_the_bound():
    phases = np.arange(64) * 2 * math.pi / 64
    bias = np.arange(32) * 2 * math.pi / 32
    per_coulomb = -np.sin(phases) / 2e-12
    white = {COIL: np.full(32, 1e-22)}
    frequencies = np.asarray(dco_noise.BAND)
    flicker = {COIL: 1e-20 * np.outer(1e6 / frequencies, np.ones(32))}
    band = (frequencies, flicker, {COIL: np.zeros_like(flicker[COIL])})
    bound = dco_noise.source_spectra(phases, per_coulomb, bias, white, band, {})["coil"]
    signed = dco_noise.source_spectra(phases, per_coulomb, bias, white, band, {COIL: np.ones(32)})["coil"]
    level, flick = dco_noise.source_levels(phases, per_coulomb, bias, white, {COIL: np.full(32, 1e-20)}, {})["coil"]
    assert bound == pytest.approx(level * (1e6 / frequencies) ** 2 + flick * (1e6 / frequencies) ** 3, rel=1e-9)
    assert np.all(signed < bound)


def test_source_spectra_need_a_band_that_ends_at_the_offset():
    phases, per_coulomb, bias, white, flicker, signs = rotated_tail(1e-20)
    for frequencies in (dco_noise.BAND[:-1], dco_noise.BAND[::-1], [0.0, 1e6]):
        with pytest.raises(ValueError):
            dco_noise.source_spectra(phases, per_coulomb, bias, white, band_of(np.ones_like, frequencies), signs)
    with pytest.raises(ValueError):
        dco_noise.source_spectra(phases, per_coulomb, bias, {COIL: np.full(32, 1e-22)},
                                 band_of(lambda f: 1e6 / f), signs)


def test_band_densities_follow_each_frequency():
    def row(frequency, total, flick):
        return frequency, 2.0, 1.0, {TAIL: (total, flick)}

    points = [[row(1e3, 5.0, 4.0), row(1e6, 1.0, 0.6)], [row(1e3, 10.0, 8.0), row(1e6, 2.0, 1.2)]]
    frequencies, flicker, low_white = dco_noise.band_densities(points, 2)
    assert list(frequencies) == [1e3, 1e6]
    # referred to the tank by (1 / 2)^2
    assert flicker[TAIL] == pytest.approx(np.array([[16.0, 64.0], [0.36, 1.44]]) / 4)
    assert low_white[TAIL] == pytest.approx(np.array([[9.0, 36.0], [0.64, 2.56]]) / 4)
    with pytest.raises(ValueError):
        dco_noise.band_densities([points[0], points[1][::-1]], 2)


def test_source_grouping():
    assert dco_noise.source_of("xdco.xcore.xpairn2.msky130_fd_pr__nfet_01v8_lvt") == "pair_nmos"
    assert dco_noise.source_of("xdco.xcore.xpairp1.msky130_fd_pr__pfet_01v8_lvt") == "pair_pmos"
    assert dco_noise.source_of(TAIL) == "tail"
    assert dco_noise.source_of("xdco.xcore.xtapbiasp.x0.rbody") == "banks"
    assert dco_noise.source_of("xdco.xacq.xswitch3.msky130_fd_pr__nfet_01v8") == "banks"
    assert dco_noise.source_of("xdco.xbias.xdiode.msky130_fd_pr__nfet_01v8") == "bias"
    assert dco_noise.source_of(COIL) == "coil"
    assert dco_noise.source_of("xbufn.xmn1.msky130_fd_pr__nfet_01v8") == "tank_buffers"
    assert dco_noise.source_of("rp") == "other"


# noise sweeps

SWEEP = CASES / "noise_sweep.txt"


def test_noise_sweep_read_in_the_order_asked():
    high, low = dco_noise.noise_table(SWEEP, [2.56e9, 1e6])
    frequency, total, referred, devices = dco_noise.noise_densities(high)
    assert frequency == pytest.approx(2.56e9)
    assert total / referred == pytest.approx(3.2, rel=1e-8)
    assert devices == {TAIL: pytest.approx((5e-10, 3e-10)), COIL: pytest.approx((1.3e-9, 5e-10))}
    frequency, total, referred, devices = dco_noise.noise_densities(low)
    assert frequency == pytest.approx(1e6)
    assert total == pytest.approx(2.5e-9)
    assert devices == {TAIL: pytest.approx((2e-9, 1.6e-9)), COIL: pytest.approx((1.5e-9, 0.0))}


def _damaged(tmp_path, damage):
    lines = SWEEP.read_text().splitlines(keepends=True)
    path = tmp_path / "noise.txt"
    path.write_text("".join(damage(lines)))
    return path


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:2] + [lines[2][:60]],
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("frequency ", "", 1)] + lines[1:],
    lambda lines: [lines[0]] + [line.replace("1.5000000000e-09", "nan", 1) for line in lines[1:]],
    lambda lines: [lines[0]] + [line.rsplit(" ", 1)[0] + "\n" for line in lines[1:]],
    lambda lines: [lines[0], lines[1], lines[1]],
])
def test_garbled_noise_sweep_fails(tmp_path, damage):
    with pytest.raises(ValueError):
        dco_noise.noise_table(_damaged(tmp_path, damage), [2.56e9, 1e6])


def test_noise_sweep_without_the_frequency_asked_fails():
    with pytest.raises(ValueError):
        dco_noise.noise_table(SWEEP, [2.56e9, 2e6])


@pytest.mark.parametrize("name", ["onoise_spectrum", "inoise_spectrum", "onoise_r.xdco.xcoil.rloss"])
def test_noise_without_a_total_fails(name):
    (values,) = dco_noise.noise_table(SWEEP, [2.56e9])
    del values[name]
    with pytest.raises(ValueError):
        dco_noise.noise_densities(values)


def test_band_card_sweeps_by_decades():
    assert dco_noise.band_card(dco_noise.BAND) == "dec 4 1.000000e+03 1.000000e+06"
    assert dco_noise.band_card([1e3, 1e4]) == "dec 1 1.000000e+03 1.000000e+04"
    for frequencies in ([1e6], [1e3, 3e3], [1e3, 1e4, 2e4, 1e5], [1e4, 1e3], [0.0, 1e3]):
        with pytest.raises(ValueError):
            dco_noise.band_card(frequencies)


def test_sweep_card_covers_the_frequencies_in_one_sweep():
    assert dco_noise.sweep_card([2.56e9, 1e6]) == "lin 2 1.000000e+06 2.560000e+09"
    assert dco_noise.sweep_card([1e6]) == "lin 1 1.000000e+06 1.000000e+06"
    for frequencies in ([], [1e6, 1e6], [0.0, 1e6], [1e6, 2e6, 4e6]):
        with pytest.raises(ValueError):
            dco_noise.sweep_card(frequencies)


# hierarchy

CELLS = """.subckt pair outp outn tail vss
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr1 outp
+ mid vss sky130_fd_pr__res_high_po_0p35 l=10 $ a resistor
rloss mid tail 200
.ends
.subckt osc outp outn vss
xcore outp outn vss pair_wrap
.ends
.subckt pair_wrap a b vss
xpair a b tail vss pair
.ends
"""


def test_device_terminals():
    cells = dco_noise.read_cells(CELLS)
    top = dco_noise.top_instances("title\nxdco p n 0 osc\nv1 p 0 1\n")
    assert dco_noise.device_terminals("xdco.xcore.xpair.xn1.msky130_fd_pr__nfet_01v8", cells, top) == (
        "p", "xdco.xcore.tail")
    assert dco_noise.device_terminals("xdco.xcore.xpair.xr1.x0.rbody", cells, top) == ("p", "xdco.xcore.xpair.mid")
    assert dco_noise.device_terminals("xdco.xcore.xpair.rloss", cells, top) == (
        "xdco.xcore.xpair.mid", "xdco.xcore.tail")
    assert dco_noise.device_terminals("xdco.xcore.xnone", cells, top) is None
    top = dco_noise.top_instances("title\nrp p n 1k\nxdco p n 0 osc\n")
    assert dco_noise.device_terminals("rp", cells, top) == ("p", "n")


# ideal oscillator

INDUCTANCE = 2e-9
CAPACITANCE = 1.93e-12
RESISTANCE = 321.7

# a noiseless tanh conductance keeps an ideal tank with a Q of 10 oscillating, so rp's kT/R is the
# only noise of note (the coil's 10 mohm adds under 0.05 dB)
OSCILLATOR = [
    "ideal lc oscillator for the noise estimate",
    ".options method=trap",
    f"lp outp ap {INDUCTANCE / 2}",
    "rsp ap mid 5m",
    f"ln outn an {INDUCTANCE / 2}",
    "rsn an mid 5m",
    "rmid mid 0 1",
    f"ctank outp outn {CAPACITANCE}",
    f"rp outp outn {RESISTANCE}",
    f"bneg outp outn i = -{3 / RESISTANCE}*0.3*tanh(v(outp,outn)/0.3)",
    "iprobe outn outp dc 0 ac 1",
    "ikick outn outp dc 0 pulse(0 40m 10p 20p 20p 40p 1)",
]


@pytest.fixture(scope="module")
def oscillator(tmp_path_factory):
    return dco_noise.phase_noise(OSCILLATOR, tmp_path_factory.mktemp("ideal_oscillator"), {})


def test_ideal_oscillator_isf(oscillator):
    assert oscillator["frequency_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)),
                                                       rel=5e-3)
    assert oscillator["capacitance_f"] == pytest.approx(CAPACITANCE, rel=0.01)
    assert oscillator["isf_rms"] == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert abs(oscillator["isf_dc"]) < 0.02
    phases = np.array(oscillator["isf_phases"])
    assert np.allclose(oscillator["isf"], -np.sin(phases), atol=0.05)


def test_ideal_oscillator_against_leeson(oscillator):
    expected = dco_noise.leeson_level(27.0, RESISTANCE, CAPACITANCE, oscillator["amplitude_v"])
    assert oscillator["total_l1m_dbc"] == pytest.approx(expected, abs=0.3)
    assert set(oscillator["sources"]) == {"other"}
    assert oscillator["sources"]["other"]["corner_hz"] == 0.0


# kit device on the ideal oscillator

SOURCE = "xsource.msky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def with_kit_device():
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"{library} does not exist")
    return OSCILLATOR + [
        f".lib {library} tt",
        "xsource outp gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vsupply supply 0 1.8",
        "vgate gate 0 1.0",
    ]


def _same_noise(found, expected, rel=1e-8):
    assert found[:3] == pytest.approx(expected[:3], rel=rel)
    assert found[3].keys() == expected[3].keys()
    for device, densities in expected[3].items():
        assert found[3][device] == pytest.approx(densities, rel=rel, abs=1e-30)


def test_kit_device_noise_and_terminals(with_kit_device, tmp_path):
    top = dco_noise.top_instances("\n".join(with_kit_device))
    assert dco_noise.device_terminals(SOURCE, {}, top) == ("outp", "supply")

    bias = [(0.3, -0.3)]
    (alone,) = dco_noise.noise_run(with_kit_device, tmp_path / "alone", bias, [1e6])
    _, total, referred, devices = alone[0]
    assert devices[SOURCE][1] > 0
    assert devices["rp"][1] == 0

    # one sweep through both frequencies gives each as a run of its own would
    (sweep,) = dco_noise.noise_run(with_kit_device, tmp_path / "sweep", bias, [2.56e9, 1e6])
    assert [point[0] for point in sweep] == pytest.approx([2.56e9, 1e6])
    _same_noise(sweep[1], alone[0])

    # the band's own sweep reads 1 MHz as the others do, after the frequencies asked first
    (band,) = dco_noise.noise_run(with_kit_device, tmp_path / "band", bias, [2.56e9], band=[1e5, 1e6])
    assert [point[0] for point in band] == pytest.approx([2.56e9, 1e5, 1e6])
    # each analysis solves its own operating point, which the solver ends within its tolerance
    _same_noise(band[2], alone[0], rel=1e-5)
    _same_noise(band[0], sweep[0], rel=1e-5)
    assert band[1][3][SOURCE][1] == pytest.approx(band[2][3][SOURCE][1] * math.sqrt(10), rel=0.05)

    # plain newton converges here, so source stepping ends at another point within its tolerance
    (direct,) = dco_noise.noise_run(with_kit_device + [".options noopiter"], tmp_path / "direct", bias,
                                    [2.56e9, 1e6])
    for found, expected in zip(direct, sweep):
        _same_noise(found, expected, rel=1e-4)


def test_kit_device_flicker_sign(with_kit_device, tmp_path):
    # current taken out of outp always lowers the tank voltage, at any bias point
    bias = [(0.5, -0.5), (-0.5, 0.5), (0.0, 0.0)]
    transfer = dco_noise.injection_run(with_kit_device, tmp_path, bias, [("outp", "supply"), ("supply", "outp")])
    assert np.all(transfer[:, 0] < 0)
    assert np.allclose(transfer[:, 1], -transfer[:, 0])


def test_tank_that_does_not_oscillate_fails(tmp_path):
    damped = [card for card in OSCILLATOR if not card.startswith("bneg")]
    with pytest.raises(ValueError):
        dco_noise.phase_noise(damped, tmp_path, {})


CORE_NAMED = """
.subckt dco_core outp outn tail_gate trk0 vdd vss
xpairn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=8
xpairp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=18
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=40
xswitch0 bottom0 trk0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

CORE_EXTRACTED = """
.subckt dco_core outp outn tail_gate trk0 vdd vss
X0 vss trk0 bottom0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X3 tail outn outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
.ends
"""

PARENT = """
.subckt dco outp outn tail_gate trk0 vdd vss
xcore outp outn tail_gate trk0 vdd vss dco_core
xbias tail_gate vdd vss dco_bias
.ends
"""


def test_core_sources_follow_model_and_gate_net_in_either_netlist():
    top = dco_noise.top_instances("xdco p n g t0 vdd 0 dco\n")
    for text, expected in (
            (CORE_NAMED, {"xpairn1": "pair_nmos", "xpairp1": "pair_pmos", "xtail": "tail", "xswitch0": "banks"}),
            (CORE_EXTRACTED, {"x3": "pair_nmos", "x2": "pair_pmos", "x1": "tail", "x0": "banks"})):
        cells = dco_noise.read_cells(text, PARENT)
        for instance, source in expected.items():
            model = [entry[2] for entry in cells["dco_core"][1] if entry[0] == instance][0]
            device = f"xdco.xcore.{instance}.m{model}"
            assert dco_noise.source_in(device, cells, top) == source


def test_core_sources_outside_the_core_keep_their_names():
    top = dco_noise.top_instances("xdco p n g t0 vdd 0 dco\nxbufp a b c tank_buffer\n")
    cells = dco_noise.read_cells(CORE_EXTRACTED, PARENT)
    assert dco_noise.source_in("xbufp.xmn1.msky130_fd_pr__nfet_01v8", cells, top) == "tank_buffers"
    assert dco_noise.source_in("xdco.xbias.xm1.msky130_fd_pr__nfet_01v8", cells, top) == "bias"
    assert dco_noise.source_in("xnothere.m1", cells, top) == "other"


def test_source_levels_take_roles_before_names():
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    bias = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    white = {"xdco.xcore.x7.mdevice": np.full(32, 1e-24)}
    flicker = {"xdco.xcore.x7.mdevice": np.full(32, 1e-22)}
    plain = dco_noise.source_levels(phases, np.sin(phases), bias, white, flicker, {})
    assert set(plain) == {"banks"}
    named = dco_noise.source_levels(phases, np.sin(phases), bias, white, flicker, {},
                                    roles={"xdco.xcore.x7.mdevice": "tail"})
    assert set(named) == {"tail"} and named["tail"] == plain["banks"]


def test_shared_injections_keep_order_and_fold_direction():
    terminals = [("outp", "vdd"), ("tail", "0"), ("outp", "vdd"), ("vdd", "outp"), ("0", "tail"), ("outp", "tail")]
    unique, columns, directions = dco_noise.shared_injections(terminals)
    assert unique == [("outp", "vdd"), ("tail", "0"), ("outp", "tail")]
    assert columns == [0, 1, 0, 0, 1, 2]
    assert directions == [1, 1, 1, -1, -1, 1]
    assert dco_noise.shared_injections([]) == ([], [], [])
