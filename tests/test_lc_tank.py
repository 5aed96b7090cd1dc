import math

import numpy as np
import pytest

from pucon import measure, spice

INDUCTANCE = 2e-9
CAPACITANCE = 1.93e-12

# coil halves and tank capacitors return to ground, which leaves 2 nH
# across 1.93 pF between outp and outn with a Q near 45
TANK = f"""l1 outp tapp {INDUCTANCE / 2}
rs1 tapp 0 0.25
l2 outn tapn {INDUCTANCE / 2}
rs2 tapn 0 0.25
rp outp outn 5k
"""


def tank_capacitors(initial=None):
    if initial is None:
        return f"cp outp 0 {2 * CAPACITANCE}\ncn outn 0 {2 * CAPACITANCE}\n"
    return f"cp outp 0 {2 * CAPACITANCE} ic={initial}\ncn outn 0 {2 * CAPACITANCE} ic={-initial}\n"


@pytest.fixture(scope="module")
def resonance():
    return measure.lc_frequency(INDUCTANCE, CAPACITANCE)


@pytest.fixture(scope="module")
def ac_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lc_ac")
    deck = (
        "ideal differential lc tank, ac\n"
        + TANK
        + tank_capacitors()
        + "vac outp outn dc 0 ac 1\n"
        ".control\n"
        "ac dec 50 1e9 1e11\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata tank_ac.txt v(outp)-v(outn) i(vac)\n"
        ".endc\n"
        ".end\n"
    )
    spice.run(deck, folder, timeout_s=60)
    return spice.read_wrdata(folder / "tank_ac.txt", complex=True)


def test_ac_capacitance_far_above_resonance(ac_sweep):
    freq = ac_sweep["frequency"]
    voltage = ac_sweep["v(outp)-v(outn)"]
    current = -ac_sweep["i(vac)"]
    assert np.iscomplexobj(voltage) and np.iscomplexobj(current)

    top = np.argmax(freq)
    assert freq[top] == pytest.approx(1e11)
    capacitance = measure.capacitance_from_ac(freq[top], current[top], voltage[top])
    assert capacitance == pytest.approx(CAPACITANCE, rel=0.005)


def test_ac_source_current_gives_negative_capacitance(ac_sweep):
    top = np.argmax(ac_sweep["frequency"])
    capacitance = measure.capacitance_from_ac(
        ac_sweep["frequency"][top], ac_sweep["i(vac)"][top], ac_sweep["v(outp)-v(outn)"][top]
    )
    assert capacitance == pytest.approx(-CAPACITANCE, rel=0.005)


def test_ac_fit_around_resonance(ac_sweep, resonance):
    freq = ac_sweep["frequency"]
    near = (freq > resonance / 2) & (freq < 2 * resonance)
    assert np.count_nonzero(near) > 10
    capacitance, inductance = measure.tank_from_ac(
        freq[near], -ac_sweep["i(vac)"][near], ac_sweep["v(outp)-v(outn)"][near]
    )
    assert capacitance == pytest.approx(CAPACITANCE, rel=0.005)
    assert inductance == pytest.approx(INDUCTANCE, rel=0.005)


def test_transient_frequency(tmp_path, resonance):
    period = 1 / resonance
    step = period / 200
    cycles = 40
    deck = (
        "ideal differential lc tank, transient\n"
        + TANK
        + tank_capacitors(initial=0.5)
        + ".options method=trap\n"
        f".tran {step:.6e} {cycles * period:.6e} 0 {step:.6e} uic\n"
        ".control\n"
        "run\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata tank_tran.txt v(outp)-v(outn)\n"
        ".endc\n"
        ".end\n"
    )
    spice.run(deck, tmp_path, timeout_s=60)
    vectors = spice.read_wrdata(tmp_path / "tank_tran.txt")
    t, v = vectors["time"], vectors["v(outp)-v(outn)"]

    assert np.median(np.diff(t)) == pytest.approx(step, rel=0.01)
    settled = t > period
    measured = measure.frequency(t[settled], v[settled], 0.0)
    assert measured == pytest.approx(resonance, rel=0.001)
    assert math.isclose(measure.duty_cycle(t[settled], v[settled], 0.0), 50.0, abs_tol=0.5)
