from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture(scope="module")
def flow(request):
    import importlib.util

    path = Path(__file__).resolve().parents[1] / "flow" / "run.py"
    spec = importlib.util.spec_from_file_location("flow_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


# slack of each corner

def test_corner_slacks_of_each_sign(flow):
    slacks = flow.corner_slacks(case("corners.rpt"))
    assert slacks[("setup", "slow")] == pytest.approx(-0.4213)
    assert slacks[("hold", "slow")] == pytest.approx(0.3127)
    assert slacks[("setup", "fast")] == pytest.approx(6.0518)
    assert slacks[("hold", "fast")] == pytest.approx(-0.0042)


def test_corner_slacks_keep_each_corner_apart(flow):
    text = "corner fast\nworst slack max 2.5\nworst slack min 0.1\ncorner slow\nworst slack max -1.5\nworst slack min 0.4\n"
    slacks = flow.corner_slacks(text)
    assert slacks[("setup", "slow")] == -1.5
    assert slacks[("setup", "fast")] == 2.5
    assert slacks[("hold", "slow")] == 0.4
    assert slacks[("hold", "fast")] == 0.1


def test_garbled_corner_report_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case("corners_garbled.rpt"))


def test_slack_before_any_corner_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks("worst slack max 1.0\n")


def test_missing_report_fails(flow, tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "6_corners.rpt")


# router and antenna counts

def test_router_count_is_the_last_pass(flow):
    log = case("route.log")
    assert flow.router_violations(log) == 0
    assert flow.antenna_violations(log) == 2


def test_router_count_keeps_a_late_rise(flow):
    log = ("[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0199]   Number of violations = 7.\n"
           "[INFO ANT-0002] Found 3 net violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n")
    assert flow.router_violations(log) == 7
    assert flow.antenna_violations(log) == 1


def test_route_log_without_an_antenna_check_fails(flow):
    log = case("route.log")
    cut = "\n".join(line for line in log.splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(cut)


def test_route_log_without_the_router_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.router_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_garbled_router_count_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.router_violations("[INFO DRT-0199]   Number of violations = 1.5.\n")


# typical power

def test_total_power_in_milliwatts(flow):
    assert flow.total_power_mw(case("power_typical.rpt")) == pytest.approx(4.271219)


def test_power_report_without_total_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(case("power_no_total.rpt"))


def test_power_total_that_is_not_a_number_fails(flow):
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(case("power_garbled.rpt"))


def test_negative_power_fails(flow):
    text = case("power_typical.rpt").replace("4.271219e-03 100.0%", "-4.271219e-03 100.0%")
    with pytest.raises(flow.ReportError):
        flow.total_power_mw(text)


# final metrics

AREAS = {"fill_cell": 78298.8, "tap_cell": 2738.88, "antenna_cell": 505.485, "clock_buffer": 3656.01,
         "timing_repair_buffer": 10168.5, "inverter": 6266.01, "clock_inverter": 729.45, "clock_gate_cell": 367.853,
         "sequential_cell": 20885.0, "multi_input_combinational_cell": 41746.3}


def area_metrics(**changes):
    metrics = {f"finish__design__instance__area__class:{name}": area for name, area in AREAS.items()}
    metrics["finish__design__instance__area"] = 87063.5
    metrics.update(changes)
    return metrics


def test_cell_count_and_area(flow):
    metrics = dict(area_metrics(), **{"finish__design__instance__count": 15234, "finish__design__core__area": 128400.5,
                                      "finish__design__die__area": 135000.0})
    assert flow.cell_count(metrics) == 15234
    assert flow.core_area_um2(metrics) == pytest.approx(128400.5)
    assert flow.die_area_um2(metrics) == pytest.approx(135000.0)
    # the classes of a finished run, whose total instance area leaves the fill out
    assert flow.logic_area_um2(metrics) == pytest.approx(84324.6, abs=0.1)


def test_logic_area_without_the_fill_class_fails(flow):
    metrics = area_metrics()
    del metrics["finish__design__instance__area__class:fill_cell"]
    with pytest.raises(flow.ReportError):
        flow.logic_area_um2(metrics)


def test_logic_area_fails_when_the_classes_do_not_add_up(flow):
    for total in (87063.5 + 78298.8, 87063.5 - 2738.88):
        with pytest.raises(flow.ReportError):
            flow.logic_area_um2(area_metrics(**{"finish__design__instance__area": total}))
    with pytest.raises(flow.ReportError):
        flow.die_area_um2({"finish__design__die__area": "nan"})


def test_metrics_without_cell_count_fail(flow):
    with pytest.raises(flow.ReportError):
        flow.cell_count({"finish__design__core__area": 1.0})


# activity of the simulation

@pytest.fixture(scope="module")
def activity(flow):
    import activity

    return activity


def test_annotated_nets(flow):
    assert flow.annotated_nets(case("annotation.rpt")) == (10650, 10652)


@pytest.mark.parametrize("text", ["nets 10\n", "nets 10\nannotated 11\n", "nets 10\nannotated 2.5\n",
                                  "nets 10\nannotated 9\nannotated 9\n", "nets ten\nannotated 9\n", ""])
def test_garbled_annotation_report_fails(flow, text):
    with pytest.raises(flow.ReportError):
        flow.annotated_nets(text)


def test_vcd_activity_counts_transitions_per_cycle_and_time_high(activity):
    rates, cycles = activity.vcd_activity(CASES / "activity.vcd", "tb_pucon_ctrl_activity/dut", 12.5)
    assert cycles == pytest.approx(4.0)
    assert rates["clk_ref"] == pytest.approx((2.0, 0.5))
    assert rates["code[0]"] == pytest.approx((1.0, 0.5))
    assert rates["code[1]"] == pytest.approx((0.25, 0.5))
    assert rates["state[0]"] == pytest.approx((0.0, 1.0))
    assert rates["gate_acquire.gated"] == pytest.approx((0.5, 0.125))
    assert "outside" not in rates


def test_vcd_activity_scales_with_the_period(activity):
    rates, cycles = activity.vcd_activity(CASES / "activity.vcd", "tb_pucon_ctrl_activity/dut", 25.0)
    assert cycles == pytest.approx(2.0)
    assert rates["code[0]"] == pytest.approx((2.0, 0.5))


@pytest.mark.parametrize("cut", ["$timescale", "#", "$var"])
def test_vcd_without_timescale_time_or_signals_fails(activity, tmp_path, cut):
    text = case("activity.vcd")
    if cut == "$timescale":
        text = text.replace("$timescale\n\t1ps\n$end\n", "")
    elif cut == "#":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("#") or line == "#0") + "\n"
    else:
        text = text.replace("tb_pucon_ctrl_activity $end", "somewhere $end")
    path = tmp_path / "cut.vcd"
    path.write_text(text)
    with pytest.raises(activity.ActivityError):
        activity.vcd_activity(path, "tb_pucon_ctrl_activity/dut", 12.5)


def test_missing_vcd_fails(activity, tmp_path):
    with pytest.raises(activity.ActivityError):
        activity.vcd_activity(tmp_path / "none.vcd", "tb_pucon_ctrl_activity/dut", 12.5)


def test_outputs_equal_in_every_cycle(activity):
    lines = ["28 ff 3 2 1 1 0 0 0 0 0", "29 ff 7 2 1 1 0 0 0 1 0"]
    assert activity.first_difference(lines, list(lines)) is None
    assert activity.first_difference(lines, ["28 FF 3 2 1 1 0 0 0 0 0", lines[1]]) is None


def test_first_differing_cycle_is_reported(activity):
    lines = ["28 ff 3 2 1 1 0 0 0 0 0", "29 ff 7 2 1 1 0 0 0 1 0", "29 ff 7 2 1 1 0 0 0 0 0"]
    seen = [lines[0], "29 ff 3 2 1 1 0 0 0 1 0", "29 ff 3 2 1 1 0 0 0 0 0"]
    assert activity.first_difference(lines, seen)[0] == 1
    assert activity.first_difference(seen, lines)[0] == 1


@pytest.mark.parametrize("seen", [["28 ff 3 2 1 1 0 0 0 0 0"], ["28 ff 3 2 1 1 0 0 0 0 0", "29 ff x 2 1 1 0 0 0 1 0"],
                                  ["28 ff 3 2 1 1 0 0 0 0 0", "29 ff 7 2 1 1 0 0 0 1"]])
def test_short_or_unknown_outputs_differ(activity, seen):
    lines = ["28 ff 3 2 1 1 0 0 0 0 0", "29 ff 7 2 1 1 0 0 0 1 0"]
    assert activity.first_difference(lines, seen) is not None


def test_recorder_gives_each_line_the_edges_that_the_next_edge_counts(activity):
    class Twin:
        def __init__(self):
            from model import ctrl

            self.ctrl = ctrl.Ctrl()

        def edge(self, early, count):
            self.ctrl.step(early, count)
            return 0, 0, 0

    twin = Twin()
    recorder = activity.Recorder(twin)
    recorder.edge(True, 5)
    recorder.edge(False, 6)
    recorder.edge(True, 8)
    assert [line[:3] for line in recorder.lines] == [(1, 1, 1), (1, 0, 2), (1, 1, 0)]
    assert len(recorder.expected) == 3
    # the counts run from the first edge's
    assert twin.ctrl.fb_sync == 8 - 5
    with pytest.raises(activity.ActivityError):
        recorder.edge(True, 8 + activity.MAX_EDGES + 1)
    with pytest.raises(activity.ActivityError):
        recorder.edge(True, 7)


def test_stimulus_lines_match_the_testbench(activity, tmp_path):
    path = tmp_path / "gear2.stim"
    activity.write_stimulus(path, [(0, 0, 0, 0, 0, 0, 0, 0), (1, 1, 2, 1, 1, 1, 12, 0x70007000)])
    assert path.read_text() == "0 0 0 0 0 0 0 0\n1 1 2 1 1 1 12 70007000\n"


def test_the_stock_flow_runs_without_the_flags_of_a_calling_make(flow, tmp_path):
    calling = {"PATH": "/usr/bin", "MAKEFLAGS": " -j3 --jobserver-auth=fifo:/tmp/x --output-sync=target",
               "MFLAGS": "-j3", "MAKELEVEL": "1", "FLOW_HOME": "/opt/orfs/flow", "TMPDIR": "/var/tmp"}
    env = flow.flow_environment(calling, tmp_path)
    assert not set(flow.MAKE_VARIABLES) & set(env)
    assert env["PATH"] == "/usr/bin" and env["FLOW_HOME"] == "/opt/orfs/flow"
    assert env["TMPDIR"] == "/tmp" and env["WORK_HOME"] == str(tmp_path)
    assert calling["MAKELEVEL"] == "1"


# configuration

def configured(tmp_path, goal):
    """NUM_CORES and SKIP_REPORT_METRICS as the stock flow's make sees them for one step's goal."""
    import subprocess

    config = Path(__file__).resolve().parents[1] / "flow" / "config.mk"
    probe = tmp_path / "probe.mk"
    probe.write_text(f"include {config}\ndo-%:\n\t@echo $(NUM_CORES) $(SKIP_REPORT_METRICS)\n")
    done = subprocess.run(["make", "--no-print-directory", "-f", str(probe), goal], capture_output=True, text=True,
                          check=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    return done.stdout.split()


def test_only_the_detailed_router_takes_threads(tmp_path):
    assert configured(tmp_path, "do-5_2_route")[0] == "2"
    for goal in ("do-3_3_place_gp", "do-4_1_cts", "do-5_1_grt", "do-6_report"):
        assert configured(tmp_path, goal)[0] == "1"


def test_metrics_are_reported_at_the_final_step_alone(tmp_path):
    assert configured(tmp_path, "do-6_report")[1] == "0"
    for goal in ("do-4_1_cts", "do-5_1_grt", "do-5_2_route"):
        assert configured(tmp_path, goal)[1] == "1"
