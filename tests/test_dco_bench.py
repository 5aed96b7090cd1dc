import math

import numpy as np
import pytest

from pucon import dco

COLD, HOT = dco.TEMPERATURES
UNIT = {"pvt": 4.7e-15, "acq": 1.25e-15, "trk": 52e-18}
BASE = 950e-15
SHIFT = {COLD: 0.0, HOT: 10e-15}
SETTLE = {COLD: 1 + 40e-6, HOT: 1 + 90e-6}


def tank_capacitance(pins, temp):
    """Ideal banks: pvt binary cells of 1, 2, 4 and 8 units and four cells of
    16, one unit a thermometric acq or trk cell."""
    pvt = sum(weight for i, weight in enumerate((1, 2, 4, 8, 16, 16, 16, 16)) if pins[f"pvt{i}"])
    acq = sum(pins[f"acq{i}"] for i in range(dco.BANK_CELLS))
    trk = sum(pins[f"trk{i}"] for i in range(dco.BANK_CELLS))
    return BASE + SHIFT[temp] + pvt * UNIT["pvt"] + acq * UNIT["acq"] + trk * UNIT["trk"]


def tank_frequency(code, temp):
    return dco.F_TARGET * math.sqrt(1e-12 / tank_capacitance(code.pins(), temp))


class FakeSessions:
    """run_session on an ideal LC tank, with every call kept."""

    def __init__(self, drop=()):
        self.calls = []
        self.drop = drop

    def __call__(self, setup, folder, title, states, transients, settle=(), timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        self.calls.append({"temp": setup.temp, "states": len(states), "transients": list(transients),
                           "settle": list(settle)})
        omega = 2 * math.pi * dco.F_AC
        impedances = np.array([1 / (1j * omega * tank_capacitance(state, setup.temp)) for state in states])
        records = []
        for code in transients:
            if code in self.drop:
                continue
            frequency = tank_frequency(code, setup.temp)
            settled = frequency * SETTLE[setup.temp] if code in settle else math.nan
            records.append(dco.Transient(code, setup.temp, frequency, 1.0, settled, 1e-9 if code in settle else math.nan))
        return impedances, records


def run_bench(monkeypatch, tmp_path, temp, sessions):
    monkeypatch.setattr(dco, "run_session", sessions)
    setup = dco.Setup(tmp_path / "header.spice", tmp_path / "netlist.spice", 1.8, temp)
    return dco.bench(setup, tmp_path / f"run_{temp:g}")


@pytest.mark.parametrize("temp", dco.TEMPERATURES)
def test_bench_on_an_ideal_tank(monkeypatch, tmp_path, temp):
    sessions = FakeSessions()
    figures = run_bench(monkeypatch, tmp_path, temp, sessions)

    assert figures["fmax_ghz"] == pytest.approx(tank_frequency(dco.ALL_OFF, temp) / 1e9, rel=1e-12)
    assert figures["fmin_ghz"] == pytest.approx(tank_frequency(dco.ALL_ON, temp) / 1e9, rel=1e-12)
    assert figures["f_centre_ghz"] == pytest.approx(tank_frequency(dco.CENTRE, temp) * SETTLE[temp] / 1e9,
                                                    rel=1e-12)
    assert figures["trk_group_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["superposition_af"] == pytest.approx(0.0, abs=1e-3)

    tracking = np.array([tank_frequency(code, temp) for code in dco.bank_codes("trk")]) * SETTLE[temp]
    assert figures["fine_step_khz"] == pytest.approx(np.max(-np.diff(tracking)) / 1e3, rel=1e-6)

    # drift and cover from the settled centres and the scaled ends at both temperatures
    centre = {t: tank_frequency(dco.CENTRE, t) * SETTLE[t] for t in dco.TEMPERATURES}
    drift = centre[HOT] - centre[COLD]
    halves = []
    for t in dco.TEMPERATURES:
        top, bottom = (tank_frequency(code, t) * SETTLE[t] for code in dco.ACQ_ENDS)
        halves += [top - centre[t], centre[t] - bottom]
    assert drift < 0
    assert figures["drift_mhz"] == pytest.approx(drift / 1e6, rel=1e-9)
    assert figures["acq_half_mhz"] == pytest.approx(min(halves) / 1e6, rel=1e-9)
    assert figures["drift_cover"] == pytest.approx(min(halves) / abs(drift), rel=1e-9)


@pytest.mark.parametrize("temp", dco.TEMPERATURES)
def test_bench_sessions(monkeypatch, tmp_path, temp):
    sessions = FakeSessions()
    run_bench(monkeypatch, tmp_path, temp, sessions)
    other = HOT if temp == COLD else COLD
    sweep, overlap, elsewhere = sessions.calls

    states, _ = dco.sweep_states()
    group = dco.Code(dco.CENTRE.pvt, dco.CENTRE.acq, dco.CENTRE.trk + dco.TRACKING_GROUP)
    assert sweep == {"temp": temp, "states": len(states),
                     "transients": [dco.ALL_OFF, dco.ALL_ON, dco.CENTRE, group, *dco.ACQ_ENDS],
                     "settle": [dco.CENTRE]}
    assert overlap["temp"] == temp and overlap["states"] == 0 and len(overlap["transients"]) == 2
    assert elsewhere == {"temp": other, "states": 0, "transients": [dco.CENTRE, *dco.ACQ_ENDS],
                         "settle": [dco.CENTRE]}


def test_bench_figures_of_both_ends_agree(monkeypatch, tmp_path):
    cold = run_bench(monkeypatch, tmp_path, COLD, FakeSessions())
    hot = run_bench(monkeypatch, tmp_path, HOT, FakeSessions())
    for name in ("drift_mhz", "drift_cover", "acq_half_mhz"):
        assert cold[name] == pytest.approx(hot[name], rel=1e-12)
    assert cold["fmax_ghz"] > hot["fmax_ghz"]


@pytest.mark.parametrize("missing", [dco.ACQ_ENDS[0], dco.ACQ_ENDS[1]])
def test_bench_refuses_a_missing_acquisition_end(monkeypatch, tmp_path, missing):
    with pytest.raises(ValueError, match="acquisition ends"):
        run_bench(monkeypatch, tmp_path, COLD, FakeSessions(drop=(missing,)))
