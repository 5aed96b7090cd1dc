import json
import sys
import time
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


def test_lock_point_inverts_the_offset():
    dco = lm.Dco(linear_params())
    for trk in (8.5, 32.0, 55.25):
        assert dco.lock_point(40, 32, dco.offset(40, 32, trk)) == pytest.approx(trk)
    # one acquisition step up lowers the frequency by 1.7 MHz, which 28.33 tracking codes less make up
    assert dco.lock_point(40, 33, dco.offset(40, 32, 40.5)) == pytest.approx(40.5 - 1.7e6 / 60e3)
    assert dco.lock_point(40, 31, dco.offset(40, 32, 10.0)) == pytest.approx(10.0 + 1.7e6 / 60e3)
    # a DCO 120 kHz faster needs two tracking codes more
    assert dco.lock_point(40, 32, dco.offset(40, 32, 20.0) + 120e3) == pytest.approx(22.0)


@pytest.mark.parametrize("trk", [-0.5, 64.5])
def test_lock_point_beyond_the_tracking_bank_fails(trk):
    dco = lm.Dco(linear_params())
    with pytest.raises(ValueError):
        dco.lock_point(40, 32, dco.offset(40, 32, 32.0) - trk * 60e3 + 32.0 * 60e3)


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


# pins bus of several lanes

def bus_text(*lanes):
    """Binary string of the pins bus, lane 0 given first and placed last."""
    return "".join(format(lm.encode_pins(pins), f"0{lm.PINS_WIDTH}b") for pins in reversed(lanes))


def test_bus_lanes_land_in_their_places():
    low = lm.Pins(pvt=12, acq=5, trk=60, ibias=1, dco_en=1, locked=0, cal_fail=0, mon_flag=1)
    high = lm.Pins(pvt=71, acq=40, trk=3, ibias=3, dco_en=1, locked=1, cal_fail=1, mon_flag=0)
    assert lm.decode_bus(bus_text(low, high), 2) == [low, high]
    assert lm.decode_bus(bus_text(high, low), 2) == [high, low]


def test_bus_words_seen_before_decode_alike():
    pins = [lm.Pins(pvt=40, acq=32, trk=trk, ibias=2, dco_en=1, locked=1, cal_fail=0, mon_flag=0)
            for trk in (31, 32, 31)]
    seen = {}
    assert lm.decode_bus(bus_text(*pins), 3, seen) == pins
    assert len(seen) == 2
    assert lm.decode_bus(bus_text(*reversed(pins)), 3, seen) == pins[::-1]


def test_bus_unknown_bits_name_their_lane():
    good = lm.Pins(pvt=40, acq=32, trk=32, ibias=2, dco_en=1, locked=1, cal_fail=0, mon_flag=0)
    text = bus_text(good, good, good)
    spoiled = text[:5] + "x" + text[6:]
    with pytest.raises(lm.PinError, match=r"lanes \[2\]"):
        lm.decode_bus(spoiled, 3)
    spoiled = text[:-1] + "z"
    with pytest.raises(lm.PinError, match=r"lanes \[0\]"):
        lm.decode_bus(spoiled, 3)


def test_bus_of_the_wrong_width_fails():
    good = lm.Pins(pvt=40, acq=32, trk=32, ibias=2, dco_en=1, locked=1, cal_fail=0, mon_flag=0)
    with pytest.raises(lm.PinError):
        lm.decode_bus(bus_text(good, good), 3)
    with pytest.raises(lm.PinError):
        lm.decode_bus(bus_text(good)[1:], 1)


def test_bus_broken_thermometer_fails():
    text = "0" * (lm.PINS_WIDTH - 3) + "101"
    with pytest.raises(lm.PinError):
        lm.decode_bus(text, 1)


# cases ended early on a failure

def test_early_end_needs_a_failed_check(tmp_path):
    checks = lm.Checks("relock")
    checks.check("locked before the kick", True)
    checks.figures["false_flags"] = 0
    with pytest.raises(ValueError):
        checks.save(tmp_path, ended="a lane was not locked before the kick")
    checks.check("case ran to its end", False, "ended early")
    checks.save(tmp_path, ended="a lane was not locked before the kick")
    data = lm.load_case(tmp_path, "relock")
    assert data["ended"] == "a lane was not locked before the kick" and data["complete"] is True


def test_case_result_without_an_early_end_loads_as_none(tmp_path):
    case_result(tmp_path)
    assert lm.load_case(tmp_path, "relock")["ended"] is None


@pytest.mark.parametrize("ended", ["", 3, ["early"]])
def test_garbled_early_end_fails(tmp_path, ended):
    case_result(tmp_path, ended=ended, checks=[{"name": "relocked", "ok": False, "detail": ""}])
    with pytest.raises(lm.ReportError):
        lm.load_case(tmp_path, "relock")


def test_early_end_with_every_check_passed_fails(tmp_path):
    case_result(tmp_path, ended="a lane was not locked before the kick")
    with pytest.raises(lm.ReportError):
        lm.load_case(tmp_path, "relock")


# choosing cases by name

def test_cases_chosen_by_name(load_script):
    logic = load_script("benches/logic.py")
    assert logic.arguments([]).case == []
    assert logic.arguments(["--case", "temperature_ramp"]).case == [("temperature_ramp", 2)]
    assert logic.arguments(["--case", "relock", "--case", "cold_start"]).case == [("relock", 2), ("cold_start", 16)]


def test_unknown_case_name_fails(load_script):
    logic = load_script("benches/logic.py")
    with pytest.raises(SystemExit):
        logic.arguments(["--case", "no_such_case"])


def test_simulator_is_verilator_unless_chosen(load_script):
    logic = load_script("benches/logic.py")
    assert logic.arguments([]).simulator == "verilator"
    assert logic.arguments(["--simulator", "icarus"]).simulator == "icarus"
    with pytest.raises(SystemExit):
        logic.arguments(["--simulator", "nosim"])


def test_each_case_runs_on_the_smallest_build_that_holds_it(load_script):
    logic = load_script("benches/logic.py")
    assert [logic.build_for(lanes) for lanes in (1, 2, 3, 9, 16)] == [2, 2, 16, 16, 16]
    assert {logic.build_for(lanes) for _, lanes in logic.CASES} == set(logic.BUILDS)
    # the cold start's parts hold its 64 lanes
    assert dict(logic.CASES)["cold_start"] * logic.PARTS["cold_start"] == 64
    for lanes in (0, 17):
        with pytest.raises(ValueError):
            logic.build_for(lanes)


def test_case_lanes_come_from_the_environment(monkeypatch):
    import logic_harness

    monkeypatch.delenv("LOGIC_LANES", raising=False)
    assert logic_harness.case_lanes(64) == 64
    monkeypatch.setenv("LOGIC_LANES", "9")
    assert logic_harness.case_lanes(64) == 9
    for lanes in ("0", "65"):
        monkeypatch.setenv("LOGIC_LANES", lanes)
        with pytest.raises(ValueError):
            logic_harness.case_lanes(64)
    monkeypatch.setenv("LOGIC_LANES", "nine")
    with pytest.raises(ValueError):
        logic_harness.case_lanes(64)


def test_calibration_step_at_a_rail_needs_four_codes_of_room():
    import logic_cases

    ratio = 28 << 10
    # I moved by the ratio and the room must stay below 64 at code 64, and at 0 or above at code 0
    assert logic_cases.step_fits(64, (32 << 10) - 1, ratio) and not logic_cases.step_fits(64, 32 << 10, ratio)
    assert logic_cases.step_fits(0, 32 << 10, ratio) and not logic_cases.step_fits(0, (32 << 10) - 1, ratio)
    with pytest.raises(ValueError):
        logic_cases.step_fits(32, 32 << 10, ratio)


# plants of the bench against the model's own

@pytest.fixture
def typical_params():
    from model import params
    return params.load(Path(__file__).resolve().parent / "cases" / "model" / "params_tt.json")


def test_vector_plants_give_each_lane_its_edges(typical_params):
    import logic_harness
    from model import plant

    offsets = np.linspace(-2e6, 2e6, 8)
    bench = logic_harness.Plants(typical_params, 8, 0.0, offsets, seed=3)
    model = plant.Plant(typical_params, 8, np.zeros(8), offsets, True, 3)
    for trk in (20, 44):
        cycle = model.step(np.full(8, 40), np.full(8, 32), np.full(8, trk), np.full(8, 27.0))
        lanes = bench.step([40] * 8, [32] * 8, [trk] * 8, 27.0)
        for lane, (early, times, frequency) in enumerate(lanes):
            assert early == bool(cycle.early[lane])
            assert times == pytest.approx(list(cycle.times[lane, :cycle.count[lane]]))
            assert frequency == pytest.approx(cycle.frequency[lane])


def test_a_vector_plant_followed_on_some_lanes_gives_them_what_the_whole_bench_gets(typical_params):
    import logic_harness

    offsets = np.linspace(-2e6, 2e6, 8)
    whole = logic_harness.Plants(typical_params, 8, 0.0, offsets, seed=3)
    window = logic_harness.Plants(typical_params, 8, 0.0, offsets, seed=3, follow=[6, 2])
    assert window.lanes == 2 and window.offset(0) == offsets[6]
    for trk in (20, 44, 30):
        codes = [trk + lane for lane in range(8)]
        every = whole.step([40] * 8, [32] * 8, codes, 27.0)
        some = window.step([40, 40], [32, 32], [codes[6], codes[2]], 27.0)
        assert some == [every[6], every[2]]
    window.set_offset(1, 5e6)
    assert window.offset(1) == 5e6 and window.plant.offset[2] == 5e6
    with pytest.raises(ValueError):
        logic_harness.Plants(typical_params, 8, follow=[8])
    with pytest.raises(ValueError):
        logic_harness.Plants(typical_params, 8, follow=[1, 1])
    with pytest.raises(ValueError):
        logic_harness.Plants(typical_params, 2, follow=[1])


def test_single_plants_take_one_temperature_a_lane(typical_params):
    import logic_harness
    from model import plant

    bench = logic_harness.Plants(typical_params, 2, 0.0, 0.0, seed=5)
    cold, hot = (plant.SinglePlant(typical_params, 0.0, 0.0, True, seed) for seed in (5, 6))
    for _ in range(3):
        lanes = bench.step([40, 40], [32, 32], [32, 32], [-40.0, 125.0])
        for (early, times, frequency), single, temp in zip(lanes, (cold, hot), (-40.0, 125.0)):
            expected = single.step(40, 32, 32, temp)
            assert (early, times, frequency) == (bool(expected[0]), expected[2], expected[4])
    assert lanes[0][2] != pytest.approx(lanes[1][2], abs=1e6)


# cases run in parts

def part_result(part, checks, figures, complete=True, ended=None):
    return {"case": f"temperature_ramp.{part}", "checks": [{"name": name, "ok": ok, "detail": ""} for name, ok in checks],
            "figures": figures, "complete": complete, "ended": ended}


def test_parts_merge_in_part_order():
    first = part_result(0, [("held, lane 0", True), ("no flag, lane 0", True)], {"false_flags": 1, "ramp_cycles": 800})
    second = part_result(1, [("held, lane 1", False), ("no flag, lane 1", True)], {"false_flags": 2, "ramp_cycles": 300},
                         ended="every lane lost lock")
    merged = lm.merge_parts("temperature_ramp", [first, second])
    assert merged["case"] == "temperature_ramp"
    assert [item["name"] for item in merged["checks"]] == ["held, lane 0", "no flag, lane 0", "held, lane 1",
                                                           "no flag, lane 1"]
    assert merged["figures"] == {"false_flags": 3, "ramp_cycles": 300}
    assert merged["ended"] == "every lane lost lock" and merged["complete"] is True
    swapped = lm.merge_parts("temperature_ramp", [second, first])
    assert swapped["figures"] == {"false_flags": 3, "ramp_cycles": 300}
    assert swapped["checks"][0]["name"] == "held, lane 1"


def test_parts_keep_a_stopped_part():
    first = part_result(0, [("held, lane 0", True)], {"false_flags": 0})
    second = part_result(1, [("case ran to its end", False)], {}, complete=False)
    merged = lm.merge_parts("temperature_ramp", [first, second])
    assert merged["complete"] is False and merged["figures"] == {"false_flags": 0}


def test_parts_without_a_rule_for_a_shared_figure_fail():
    first = part_result(0, [("a", True)], {"false_flags": 0, "lock_us": 40.0})
    second = part_result(1, [("b", True)], {"false_flags": 0, "lock_us": 50.0})
    with pytest.raises(lm.ReportError):
        lm.merge_parts("temperature_ramp", [first, second])
    with pytest.raises(lm.ReportError):
        lm.merge_parts("temperature_ramp", [])


# verilator builds

CLASSES_MK = """# Verilated -*- Makefile -*-
VM_CLASSES_FAST += \\
  Vtop \\
  Vtop___024root__0 \\

VM_GLOBAL_FAST += \\
  verilated \\
  verilated_vpi \\
  verilated_timing \\

VM_GLOBAL_SLOW += \\
  verilated_extra \\

"""


def test_runtime_objects_come_from_the_class_lists(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    (tmp_path / "Vtop_classes.mk").write_text(CLASSES_MK)
    assert logic.runtime_objects(tmp_path) == ["verilated.o", "verilated_vpi.o", "verilated_timing.o",
                                               "verilated_extra.o"]


def test_runtime_objects_missing_fail(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    with pytest.raises(FileNotFoundError):
        logic.runtime_objects(tmp_path)
    (tmp_path / "Vtop_classes.mk").write_text("VM_CLASSES_FAST += \\\n  Vtop \\\n")
    with pytest.raises(RuntimeError):
        logic.runtime_objects(tmp_path)


MODEL_MK = """VM_CLASSES_FAST += \\
  Vtop \\
  Vtop___024root__0 \\
  Vtop___024root__1 \\
  Vtop_pucon_ctrl__0 \\

VM_CLASSES_SLOW += \\
  Vtop___024root__Slow \\
  Vtop___024root__0__Slow \\

VM_SUPPORT_FAST += \\
  Vtop__Dpi \\

VM_SUPPORT_SLOW += \\
  Vtop__Syms__Slow \\

VM_GLOBAL_FAST += \\
  verilated \\

"""


def included(path):
    return [line.split('"')[1] for line in path.read_text().splitlines() if line.startswith("#include")]


def test_model_splits_into_schedule_and_lanes(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    (tmp_path / "Vtop_classes.mk").write_text(MODEL_MK)
    rules = logic.split_model(tmp_path, 8)
    schedule, lanes = (tmp_path / f"{unit}.cpp" for unit in logic.UNITS)
    assert included(schedule) == ["Vtop.cpp", "Vtop___024root__0.cpp", "Vtop___024root__1.cpp"]
    assert included(lanes) == ["Vtop_pucon_ctrl__0.cpp", "Vtop__Dpi.cpp", "Vtop___024root__Slow.cpp",
                               "Vtop___024root__0__Slow.cpp", "Vtop__Syms__Slow.cpp"]
    assert rules.read_text() == "Vtop__Schedule.o: override OPT_FAST = -O1\nVtop__Lanes.o: override OPT_FAST = -O0\n"


def test_only_the_ramp_simulation_is_optimised_throughout(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    (tmp_path / "Vtop_classes.mk").write_text(MODEL_MK)
    assert logic.split_model(tmp_path, 2).read_text().count("-O2") == 2
    assert "-O2" not in logic.split_model(tmp_path, 64).read_text()
    assert not any("native" in flag for flags in [*logic.OPTIMISATION.values(), logic.QUICK_OPTIMISATION]
                   for flag in flags)


def test_model_without_a_top_level_fails_to_split(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    (tmp_path / "Vtop_classes.mk").write_text(MODEL_MK.replace("  Vtop \\\n", ""))
    with pytest.raises(RuntimeError):
        logic.split_model(tmp_path, 8)


def test_make_builds_the_two_units_and_keeps_the_library(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    command = logic.make_command(tmp_path, prebuilt=["verilated.o"], units=tmp_path / "units.mk")
    assert command[command.index("-C") + 1] == str(tmp_path)
    assert "VK_OBJS=Vtop__Schedule.o Vtop__Lanes.o" in command and "units.mk" in command
    assert "--old-file=verilated.o" in command and "VM_PARALLEL_BUILDS=0" in command
    library = logic.make_command(tmp_path, targets=["verilated.o"], jobs=2)
    assert library[-1] == "verilated.o" and "-j2" in library
    assert not any(part.startswith(("--old-file", "VK_OBJS")) for part in library)


def test_verilator_command_holds_the_lanes_and_the_timing(tmp_path, load_script):
    logic = load_script("benches/logic.py")
    command = logic.verilator_command(tmp_path / "build_7", 7)
    assert command[0] == "verilator"
    assert "-GLANES=7" in command and "--timing" in command
    assert "--x-initial-edge" in command
    assert command[command.index("-Mdir") + 1] == str(tmp_path / "build_7")
    assert str(logic.CONTROL_FILE) in command and command[-1] == str(logic.TOP)
    assert any(part.endswith("pucon_ctrl.sv") for part in command)
    assert not any(part.startswith("-Wno") for part in command)


def test_verilator_runs_repeat(load_script):
    logic = load_script("benches/logic.py")
    assert "+verilator+rand+reset+0" in logic.VERILATOR_PLUSARGS
    assert any(part.startswith("+verilator+seed+") for part in logic.VERILATOR_PLUSARGS)


# jobs

def test_jobs_wait_for_what_they_need(load_script):
    logic = load_script("benches/logic.py")
    started = []

    def job(key, value):
        def run(*needs):
            started.append(key)
            return value + sum(needs)
        return run

    jobs = [("case", job("case", 100), ["build"]), ("build", job("build", 5), ["verilate"]),
            ("verilate", job("verilate", 1), [])]
    outcome = logic.run_jobs(jobs, 1)
    assert started == ["verilate", "build", "case"]
    assert outcome["verilate"][0] == 1 and outcome["build"][0] == 6 and outcome["case"][0] == 106
    assert all(error is None for _, error, _ in outcome.values())


def test_jobs_take_the_first_ready_in_list_order(load_script):
    logic = load_script("benches/logic.py")
    started = []
    jobs = [(name, lambda *needs, name=name: started.append(name), needs)
            for name, needs in (("b", []), ("a", []), ("c", ["a"]), ("d", []))]
    logic.run_jobs(jobs, 1)
    assert started == ["b", "a", "c", "d"]


def test_a_failed_job_stops_what_needs_it(load_script):
    logic = load_script("benches/logic.py")
    ran = []

    def broken():
        raise RuntimeError("compiler exited with 1")

    jobs = [("build", broken, []), ("case", lambda _: ran.append("case"), ["build"]),
            ("other", lambda: ran.append("other"), [])]
    outcome = logic.run_jobs(jobs, 2)
    assert ran == ["other"]
    assert str(outcome["build"][1]) == "compiler exited with 1" and outcome["case"][1] is outcome["build"][1]
    assert outcome["other"][1] is None


def test_jobs_keep_to_the_workers(load_script):
    import threading

    logic = load_script("benches/logic.py")
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def job():
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1

    logic.run_jobs([(index, job, []) for index in range(6)], 2)
    assert state["most"] == 2


def test_jobs_with_an_unknown_need_fail(load_script):
    logic = load_script("benches/logic.py")
    with pytest.raises(ValueError):
        logic.run_jobs([("case", lambda _: None, ["nobuild"])], 2)
    with pytest.raises(ValueError):
        logic.run_jobs([("a", lambda: None, []), ("a", lambda: None, [])], 2)


# comparing two runs

def compared(tmp_path, changes=None, traces=None):
    """Two folders holding the same relock result, the second changed."""
    folders = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir(parents=True)
        data = {"case": "relock", "complete": True, "ended": None, "figures": {"false_flags": 0, "steps_0": 4},
                "checks": [{"name": "relocked, lane 0", "ok": True, "detail": "after 812 cycles"}],
                "pins_digest": {"cycles": 9000, "blake2b": "00ff"}}
        if name == "second" and changes:
            changes(data)
        (folder / "relock.json").write_text(json.dumps(data))
        if traces is not None:
            trk = np.array([[31, 32, 33, 32], [40, 40, 41, 41]])
            if name == "second":
                trk = traces(trk)
            np.savez_compressed(folder / "relock.traces.npz", trk=trk, locked=np.ones((2, 4), dtype=int))
        folders.append(folder)
    return folders


def test_identical_runs_compare_equal(tmp_path):
    assert lm.compare_results(*compared(tmp_path, traces=lambda trk: trk.copy())) == []


@pytest.mark.parametrize("change, seen", [
    (lambda data: data["checks"][0].update(detail="after 813 cycles"), "after 813 cycles"),
    (lambda data: data["checks"][0].update(ok=False), "False"),
    (lambda data: data["figures"].update(steps_0=5), "figures"),
    (lambda data: data["pins_digest"].update(blake2b="0100"), "pins_digest"),
    (lambda data: data.update(complete=False), "complete"),
    (lambda data: data["checks"].append({"name": "locked held", "ok": True, "detail": ""}), "1 checks against 2"),
    (lambda data: data.pop("pins_digest"), "no digest"),
])
def test_any_change_between_runs_is_reported(tmp_path, change, seen):
    first, second = compared(tmp_path, change)
    differences = lm.compare_results(first, second)
    assert len(differences) >= 1 and any(seen in line for line in differences)
    assert lm.compare_results(second, first)


def test_trace_differences_name_lane_and_cycle(tmp_path):
    def late(trk):
        trk = trk.copy()
        trk[1, 2] = 40
        return trk

    differences = lm.compare_results(*compared(tmp_path, traces=late))
    assert differences == ["relock: trace trk differs in 1 places, first lane 1 cycle 2: 41 against 40"]


def test_traces_kept_by_one_run_only_are_reported(tmp_path):
    first, second = compared(tmp_path, traces=lambda trk: trk)
    (second / "relock.traces.npz").unlink()
    assert lm.compare_results(first, second) == ["relock: traces kept by one run only"]


def test_a_case_missing_from_one_run_is_reported(tmp_path):
    first, second = compared(tmp_path)
    (second / "relock.json").rename(second / "mean_code.json")
    differences = lm.compare_results(first, second)
    assert any("relock.json: only in" in line for line in differences)
    assert any("mean_code.json: only in" in line for line in differences)


def test_comparing_empty_or_garbled_runs_fails(tmp_path):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    with pytest.raises(lm.ReportError):
        lm.compare_results(tmp_path / "first", tmp_path / "second")
    first, second = compared(tmp_path / "garbled")
    (second / "relock.json").write_text("{")
    with pytest.raises(lm.ReportError):
        lm.compare_results(first, second)


def test_saved_result_keeps_the_pins_digest(tmp_path):
    checks = lm.Checks("relock")
    checks.check("relocked", True)
    checks.figures["false_flags"] = 0
    checks.pins_digest = {"cycles": 3, "blake2b": "abcd"}
    checks.save(tmp_path)
    assert lm.load_case(tmp_path, "relock")["pins_digest"] == {"cycles": 3, "blake2b": "abcd"}
