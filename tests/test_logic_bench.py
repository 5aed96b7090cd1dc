import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

import logic_measure as lm  # noqa: E402


# bank pins

def test_thermometer_codes():
    assert lm.thermometer_code(0, 64) == 0
    assert lm.thermometer_code(1, 64) == 1
    assert lm.thermometer_code((1 << 37) - 1, 64) == 37
    assert lm.thermometer_code((1 << 64) - 1, 64) == 64


@pytest.mark.parametrize("cells", [0b101, 0b10, 1 << 63, (1 << 64) | 1, -1])
def test_thermometer_rejects_broken_patterns(cells):
    with pytest.raises(lm.PinError):
        lm.thermometer_code(cells, 64)


def test_pvt_code_weights():
    assert lm.pvt_code(0) == 0
    assert lm.pvt_code(0b0000_0001) == 1
    assert lm.pvt_code(0b0000_1000) == 8
    assert lm.pvt_code(0b0001_0000) == 16
    assert lm.pvt_code(0b0011_1000) == 40
    assert lm.pvt_code(0b1111_1111) == 79


def test_pvt_code_rejects_gapped_coarse_cells():
    with pytest.raises(lm.PinError):
        lm.pvt_code(0b0101_0000)
    with pytest.raises(lm.PinError):
        lm.pvt_code(1 << 8)


def test_pins_fields_land_in_their_places():
    pins = lm.Pins(pvt=40, acq=31, trk=9, ibias=2, dco_en=1, locked=0, cal_fail=1, mon_flag=0)
    assert lm.decode_pins(lm.encode_pins(pins)) == pins
    assert lm.decode_pins(1) == lm.Pins(0, 0, 1, 0, 0, 0, 0, 0)
    assert lm.decode_pins(1 << lm.ACQ_LSB).acq == 1
    assert lm.decode_pins(1 << lm.PVT_LSB).pvt == 1
    flags = lm.decode_pins(1 << lm.LOCKED_BIT)
    assert (flags.locked, flags.cal_fail, flags.mon_flag, flags.dco_en) == (1, 0, 0, 0)
    flags = lm.decode_pins(1 << lm.MON_FLAG_BIT)
    assert (flags.locked, flags.cal_fail, flags.mon_flag) == (0, 0, 1)
    assert lm.decode_pins(2 << lm.IBIAS_LSB).ibias == 2


def test_pins_too_wide_fail():
    with pytest.raises(lm.PinError):
        lm.decode_pins(1 << lm.PINS_WIDTH)


# feedback edges

def test_edge_delays_round_to_picoseconds():
    now, later = lm.edge_delays([1.2344e-9, 11.0006e-9])
    assert now == [1234, 11001]
    assert later == []


def test_edge_on_next_reference_edge_is_handed_on():
    now, later = lm.edge_delays([12.4999e-9, 12.5002e-9], pending=[300])
    assert now == [300]
    assert later == [0, 0]


@pytest.mark.parametrize("times", [[-2e-12], [25.1e-9]])
def test_edge_outside_its_cycle_fails(times):
    with pytest.raises(ValueError):
        lm.edge_delays(times)


# monitor measurements

def test_detection_time_of_a_known_trace():
    flags = [0] * 1000
    flags[412:] = [1] * 588
    assert lm.detection_cycles(flags, 100) == 312
    assert lm.detection_cycles(flags, 400) == 12


def test_detection_never_raised_is_none():
    assert lm.detection_cycles([0] * 50, 10) is None


@pytest.mark.parametrize("start", [-1, 50, 5])
def test_detection_bad_start_fails(start):
    flags = [0] * 50
    flags[5] = 1
    with pytest.raises(ValueError):
        lm.detection_cycles(flags, start)


def test_flag_rises_count_only_gated_ones():
    flags = [0, 1, 1, 0, 1, 0, 0, 1]
    locked = [1, 1, 1, 0, 0, 0, 1, 1]
    assert lm.flag_rises(flags) == 3
    assert lm.flag_rises(flags, locked) == 2
    assert lm.flag_rises(flags, [0, 0, 0, 1, 1, 1, 0, 0]) == 1
    with pytest.raises(ValueError):
        lm.flag_rises(flags, locked[:-1])


# sigma-delta

def test_sigma_delta_excess_of_a_true_dither():
    targets = [32.25] * 8
    codes = [32, 32, 32, 33, 32, 32, 32, 33]
    assert lm.sigma_delta_excess(codes, targets) == pytest.approx(0.75)


def test_sigma_delta_excess_grows_with_a_bias():
    targets = [32.25] * 64
    assert lm.sigma_delta_excess([32] * 64, targets) == pytest.approx(16.0)
    assert lm.sigma_delta_excess([33] * 64, targets) == pytest.approx(48.0)
    with pytest.raises(ValueError):
        lm.sigma_delta_excess([], [])


# dco ratio from a linear map

def linear_params(acq_hz=1.7e6, trk_hz=60e3):
    def frequency(pvt, acq, trk, temp):
        return 2.6e9 - 6e6 * (np.asarray(pvt) - 40) - acq_hz * (np.asarray(acq) - 32) - trk_hz * np.asarray(trk)

    return SimpleNamespace(dco=SimpleNamespace(frequency=frequency), tracking_step=lambda temp, pvt, acq: trk_hz)


def test_ratio_of_a_linear_dco():
    dco = lm.Dco(linear_params())
    assert dco.ratio(40, 32, 33, 40.5) == pytest.approx(1.7e6 / 60e3)
    assert dco.ratio(40, 32, 31, 10.0) == pytest.approx(1.7e6 / 60e3)
    assert dco.ratio(40, 32, 33, 40.5) == pytest.approx(2 * lm.Dco(linear_params(trk_hz=120e3)).ratio(40, 32, 33, 40.5))


def test_ratio_beyond_the_tracking_bank_fails():
    dco = lm.Dco(linear_params())
    with pytest.raises(ValueError):
        dco.ratio(40, 32, 33, 10.0)


def test_offset_puts_the_target_on_the_codes():
    dco = lm.Dco(linear_params())
    assert dco.frequency(40, 32, 32.5) + dco.offset(40, 32, 32.5) == pytest.approx(lm.F_TARGET)
    assert dco.frequency(40, 32, 32.5) == pytest.approx((dco.frequency(40, 32, 32) + dco.frequency(40, 32, 33)) / 2)


# results and report lines

def case_result(tmp_path, **changes):
    data = {"case": "relock", "complete": True, "figures": {"false_flags": 0},
            "checks": [{"name": "relocked", "ok": True, "detail": ""}]}
    data.update(changes)
    (tmp_path / "relock.json").write_text(json.dumps(data))


def test_case_result_loads(tmp_path):
    case_result(tmp_path)
    assert lm.load_case(tmp_path, "relock")["checks"][0]["ok"] is True


@pytest.mark.parametrize("changes", [{"checks": []}, {"figures": {}}, {"complete": "yes"}, {"case": "other"},
                                     {"checks": [{"name": "relocked", "ok": 1}]}])
def test_garbled_case_result_fails(tmp_path, changes):
    case_result(tmp_path, **changes)
    with pytest.raises(lm.ReportError):
        lm.load_case(tmp_path, "relock")


def test_missing_case_result_fails(tmp_path):
    with pytest.raises(lm.ReportError):
        lm.load_case(tmp_path, "relock")
    (tmp_path / "relock.json").write_text("{")
    with pytest.raises(lm.ReportError):
        lm.load_case(tmp_path, "relock")


def test_checks_count_failures(tmp_path):
    checks = lm.Checks("relock")
    checks.check("a", True)
    checks.check("b", False, "seen 3")
    checks.figures["false_flags"] = 0
    assert checks.failures() == 1
    checks.save(tmp_path, complete=False)
    data = lm.load_case(tmp_path, "relock")
    assert data["complete"] is False and [item["ok"] for item in data["checks"]] == [True, False]


def test_report_lines_parse():
    text = "noise\nreset_unknowns = 0\nfailures = 3\n"
    assert lm.parse_figures(text, ["reset_unknowns", "failures"]) == {"reset_unknowns": 0.0, "failures": 3.0}


@pytest.mark.parametrize("text", ["failures = 3\n", "reset_unknowns = 0\nreset_unknowns = 1\n",
                                  "reset_unknowns = nan\n", "reset_unknowns = x\n"])
def test_missing_or_bad_report_line_fails(text):
    with pytest.raises(lm.ReportError):
        lm.parse_figures(text, ["reset_unknowns"])
