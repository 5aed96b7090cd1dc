import math
import subprocess

import numpy as np
import pytest

from model import ctrl
from model import run as model_run
from model.params import F_DCO
from pucon import loop, pll_bench

PS = 1e-12
STEP = 20 * PS


def trajectory(slope_ps, before=40, after=400, step_at=30):
    """Limit cycle of +-0.5 ps, a 20 ps step at step_at, then a linear recovery."""
    error = np.tile([0.5, -0.5], before // 2) * PS
    error[step_at:] = 0.0
    n = np.arange(after)
    recovery = (-20.05 + slope_ps * n) * PS
    return np.concatenate([error[:step_at], recovery])


# recovery after the step

def test_recovery_counts_cycles_to_the_first_sign_change():
    assert pll_bench.recovery_cycles(trajectory(0.1), 30, STEP) == 201
    assert pll_bench.recovery_cycles(trajectory(0.2), 30, STEP) == 101


def test_recovery_refuses_a_step_of_the_wrong_sign():
    with pytest.raises(ValueError):
        pll_bench.recovery_cycles(trajectory(0.1), 30, -STEP)
    with pytest.raises(ValueError):
        pll_bench.recovery_cycles(-trajectory(0.1), 30, STEP)


def test_recovery_that_never_ends_or_is_not_finite_fails():
    with pytest.raises(ValueError):
        pll_bench.recovery_cycles(trajectory(0.01), 30, STEP)
    broken = trajectory(0.1)
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pll_bench.recovery_cycles(broken, 30, STEP)
    with pytest.raises(ValueError):
        pll_bench.recovery_cycles(trajectory(0.1), 500, STEP)


# rms difference and agreement

def test_rms_difference_over_a_window():
    first = np.array([0.0, 3.0, 3.0, -1.0, 9.0])
    second = np.array([5.0, 1.0, 5.0, 1.0, 0.0])
    assert pll_bench.rms_difference(first, second, 1, 3) == pytest.approx(2.0)
    assert pll_bench.rms_difference(second, first, 1, 3) == pytest.approx(2.0)


def test_rms_difference_outside_the_trajectory_or_with_nan_fails():
    with pytest.raises(ValueError):
        pll_bench.rms_difference(np.zeros(5), np.zeros(5), 3, 3)
    with pytest.raises(ValueError):
        pll_bench.rms_difference(np.zeros(5), np.zeros(4), 0, 5)
    with pytest.raises(ValueError):
        pll_bench.rms_difference(np.array([0.0, np.nan]), np.zeros(2), 0, 2)


def test_agreement_takes_the_larger_of_recovery_and_rms():
    settle = trajectory(0.1)
    # recovery 10% longer, trajectories close
    slower = trajectory(0.1 / 1.1)
    result = pll_bench.step_agreement(settle, slower, 30, STEP)
    assert result["settle_recovery_cycles"] == 201
    assert result["recovery_pct"] > result["rms_pct"]
    assert result["error_pct"] == result["recovery_pct"]
    # same recovery, trajectories 3 ps apart for most of it
    bent = settle.copy()
    bent[40:220] += 3 * PS
    result = pll_bench.step_agreement(settle, bent, 30, STEP)
    assert result["rms_pct"] > result["recovery_pct"]
    assert result["error_pct"] == result["rms_pct"]


def test_agreement_is_a_share_of_the_settling_run_own_figures():
    settle = trajectory(0.1)
    model = trajectory(0.2)
    result = pll_bench.step_agreement(settle, model, 30, STEP)
    assert result["recovery_pct"] == pytest.approx(100 * 100 / 201)
    swapped = pll_bench.step_agreement(model, settle, 30, STEP)
    assert swapped["recovery_pct"] == pytest.approx(100 * 100 / 101)


# code for code

def test_code_mismatch_is_counted():
    model = np.array([20, 20, 20, 15, 16, 16, 15, 16, 15, 15])
    measured = model + np.linspace(-0.05, 0.05, 10)
    assert pll_bench.code_mismatches(measured, model) == 0
    planted = measured.copy()
    planted[4] = 17.0
    assert pll_bench.code_mismatches(planted, model) == 1


def test_garbled_codes_fail():
    model = np.full(10, 20)
    with pytest.raises(ValueError):
        pll_bench.code_mismatches(np.full(10, 20.5), model)
    with pytest.raises(ValueError):
        pll_bench.code_mismatches(np.full(9, 20.0), model)
    with pytest.raises(ValueError):
        pll_bench.code_mismatches(np.append(np.full(9, 20.0), np.nan), model)


def test_one_code_mismatch_fails_the_agreement_row():
    assert pll_bench.model_error_pct(5.0, 0) == 5.0
    assert pll_bench.model_error_pct(5.0, 1) > 20
    assert pll_bench.model_error_pct(300.0, 1) == 300.0


# printed figures

def test_figures_that_are_not_finite_print_as_a_failing_number():
    lines = pll_bench.figure_lines({"jitter_ps": 0.25, "lock_us": math.inf, "spur_dbc": float("nan"),
                                    "locked": True})
    assert lines == ["jitter_ps = 0.25", "lock_us = 1e+09", "spur_dbc = 1e+09", "locked = 1"]


def test_a_min_only_figure_that_is_not_finite_raises():
    with pytest.raises(ValueError):
        pll_bench.figure_lines({"locked": float("nan")})


def test_share_names():
    assert pll_bench.share_name("dco:tail") == "jitter_dco_tail_ps"
    assert pll_bench.share_name("limit_cycle") == "jitter_limit_cycle_ps"


# model set-up

def test_linear_dco_is_f_dco_at_the_presets_and_falls_with_the_code():
    presets = loop.Presets(40, 30, 20)
    dco = pll_bench.linear_dco(60e3, presets)
    for temp in (-40.0, 27.0, 125.0):
        assert dco.frequency(40, 30, 20, temp) == pytest.approx(F_DCO, abs=1e-3)
        assert dco.frequency(40, 30, 21, temp) - F_DCO == pytest.approx(-60e3, rel=1e-6)
        assert dco.frequency(40, 30, 0, temp) - F_DCO == pytest.approx(1.2e6, rel=1e-6)
    with pytest.raises(ValueError):
        pll_bench.linear_dco(-60e3, presets)


def test_settle_resets_match_the_step_response_and_keep_the_shipping_lock_detector():
    resets = pll_bench.settle_resets(loop.Presets(41, 30, 20))
    assert resets["CTRL_RESET"] == ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0)
    assert (resets["GAINS_RESET"] >> 16) == ctrl.GEAR1_CYCLES
    assert resets["GAINS_RESET"] & 0xFFFF == ctrl.gains_word(*model_run.GEAR2) & 0xFFFF
    assert (resets["GAINS_RESET"] & 0xF) == 0xD  # KP 2^-3 with the quarter bit
    assert resets["PRESET_RESET"] == (20 << 16) | (30 << 8) | 41
    assert resets["LOCKCFG_RESET"] == ctrl.LOCKCFG_DEFAULT


def test_settle_wrapper_compiles_with_its_reset_values(tmp_path):
    resets = pll_bench.settle_resets(loop.Presets(41, 30, 20))
    name = pll_bench.build_settle_logic(tmp_path, resets)
    assert (tmp_path / name).stat().st_size > 0
    text = (tmp_path / "pucon_ctrl_settle.v").read_text()
    assert f".PRESET_RESET(32'h{resets['PRESET_RESET']:08x})" in text
    assert ".BIAS_CYCLES(1)" in text


@pytest.mark.parametrize("trk", [0, 20, 45, 64])
def test_settle_wrapper_gives_the_tracking_code_as_its_count(tmp_path, trk):
    # held in reset, the controller drives its preset tracking code
    resets = pll_bench.settle_resets(loop.Presets(41, 30, trk))
    pll_bench.build_settle_logic(tmp_path, resets)
    bench = tmp_path / "count_bench.v"
    bench.write_text("""`timescale 1ps/1ps
module count_bench;
  reg [3:0] in;
  wire [6:0] count;
  pucon_ctrl_settle wrapper (.in(in), .count(count));
  initial begin
    in = 4'b0010;
    #10 in = 4'b0000;
    #1000 $display("count %0d", count);
    $finish;
  end
endmodule
""")
    sources = sorted(str(p) for p in (loop.ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), "-s", "count_bench", *sources,
                            str(tmp_path / "pucon_ctrl_settle.v"), str(bench)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, cwd=tmp_path)
    assert f"count {trk}\n" in run.stdout


def test_wrapper_twin_corrects_a_late_start_downward_after_the_warm_start():
    presets = loop.Presets(40, 30, 20)
    params = pll_bench.step_params(60e3, presets, 5 * PS, 1, 100 * PS)
    codes, errors = pll_bench.wrapper_twin_codes(params, 27.0, presets, 20 * PS, 0.0)
    assert len(codes) == 10
    first = int(np.flatnonzero(codes != 20)[0])
    assert first >= 1
    # gear 1 moves by KP of four codes, down for a late feedback edge
    assert codes[first] in (15, 16)
    assert errors[-1] < errors[0]
    codes, _ = pll_bench.wrapper_twin_codes(params, 27.0, presets, -20 * PS, 0.0)
    assert codes[first] in (24, 25)


# environment

def test_missing_environment_or_files_fail(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        pll_bench.corner_from_env()
    (tmp_path / "missing.spice").write_text("* cells\n")
    corner, folder = pll_bench.corner_from_env()
    assert corner.name == "tt" and folder == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RuntimeError):
        pll_bench.corner_from_env()


def test_unknown_mode_is_refused():
    assert pll_bench.main(["jitter"]) == 2
    assert pll_bench.main([]) == 2


def test_raised_maps_keep_every_frequency_and_suit_the_model():
    from model.params import DcoAtTemperature
    from pucon import dco

    # a tank read above resonance: every capacitance negative
    pvt = dco.pvt_capacitance(np.full(8, 5e-15), -480e-15)
    acq = -480e-15 + 2.6e-15 * np.arange(65)
    trk = -480e-15 + 0.11e-15 * np.arange(65)
    cap_map = dco.CapacitanceMap(pvt, acq, trk)
    anchors = [dco.ALL_OFF, dco.ALL_ON, dco.CENTRE]
    frequency_map = dco.FrequencyMap.fit([cap_map(code) for code in anchors], [2.9e9, 2.3e9, 2.6e9])
    found = {"cap_map": cap_map, "map": frequency_map}
    lifted = pll_bench.raised(found)
    codes = [dco.CENTRE, dco.ALL_OFF, dco.ALL_ON, dco.Code(39, 37, 31)]
    assert dco.mapped(lifted, codes) == pytest.approx(dco.mapped(found, codes), rel=1e-12)
    assert min(float(np.min(getattr(lifted["cap_map"], bank))) for bank in ("pvt", "acq", "trk")) == \
        pytest.approx(1e-12)
    model_map = DcoAtTemperature.from_characterised(-40.0, lifted)
    assert model_map.frequency(40, 32, 32) == pytest.approx(dco.mapped(found, [dco.CENTRE])[0], rel=1e-12)
