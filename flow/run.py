#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from pucon import usage  # noqa: E402
DESIGN = "pucon_ctrl"
PLATFORM = "sky130hd"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
PERIOD_NS = 12.5
# The simulation dumps every net of the netlist, so all but a few (nets without a driver, such
# as tie cells' unused outputs) take their activity from it.
MIN_ANNOTATED = 0.95


class ReportError(ValueError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


# report parsers

def corner_slacks(text):
    """Worst setup and hold slack of each corner from the corner report, in ns."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "corner":
            corner = fields[1]
        elif fields[:2] == ["worst", "slack"]:
            if corner is None or len(fields) != 4 or fields[2] not in ("max", "min"):
                raise ReportError(f"corner report line not understood: '{line.strip()}'")
            kind = "setup" if fields[2] == "max" else "hold"
            slacks[(kind, corner)] = number(fields[3], f"{kind} slack at {corner}")
    return slacks


def count(text, where):
    value = number(text, where)
    if value != int(value) or value < 0:
        raise ReportError(f"{where} {text} is not a count")
    return int(value)


def last_count(log, pattern, what):
    """The count that pattern captures on its last line in the log."""
    counts = re.findall(pattern, log)
    if not counts:
        raise ReportError(f"the route log has no {what}")
    return count(counts[-1], what)


def router_violations(log):
    """The detailed router's count after its last pass."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.",
                      "violation count of the detailed router")


def antenna_violations(log):
    """Nets that break the antenna rule in the last antenna check of the route log."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\S+) net violations\.", "net count of the antenna check")


def total_power_mw(text):
    """Total power from OpenSTA's report_power, in mW."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE)
    if not header:
        raise ReportError("the power report has no table")
    for line in text[header.end():].splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ReportError(f"power total line is cut short: '{line.strip()}'")
            watts = number(fields[4], "total power")
            if watts < 0:
                raise ReportError(f"total power {fields[4]} W is negative")
            return watts * 1e3
    raise ReportError("the power report has no total")


def annotated_nets(text):
    """Nets of the design, and those that took their activity from the simulation, from power.tcl."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("nets", "annotated"):
            raise ReportError(f"annotation line not understood: '{line.strip()}'")
        if fields[0] in counts:
            raise ReportError(f"two '{fields[0]}' lines in the annotation report")
        counts[fields[0]] = count(fields[1], f"{fields[0]} count")
    if set(counts) != {"nets", "annotated"}:
        raise ReportError("the annotation report lacks the net or the annotated count")
    if counts["annotated"] > counts["nets"]:
        raise ReportError("more nets annotated than the design holds")
    return counts["annotated"], counts["nets"]


def cell_count(metrics):
    """Instances in the final design, fill and tap cells included, from the flow's metrics."""
    key = "finish__design__instance__count"
    if key not in metrics:
        raise ReportError(f"the final metrics have no {key}")
    return int(metrics[key])


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"the final metrics have no {key}")
    return number(str(metrics[key]), key)


def core_area_um2(metrics):
    return metric(metrics, "finish__design__core__area")


def die_area_um2(metrics):
    return metric(metrics, "finish__design__die__area")


AREA_CLASS = "finish__design__instance__area__class:"
# classes that fill the rows whatever the design holds
FILLER_CLASSES = ("fill_cell", "tap_cell")


def logic_area_um2(metrics):
    """Area of the instances that are logic, the sum of every instance class but the fill and
    tap cells. The flow's total instance area leaves the fill cells out and keeps the taps, so
    the classes without the fill must add up to it."""
    classes = {key[len(AREA_CLASS):]: metric(metrics, key) for key in metrics if key.startswith(AREA_CLASS)}
    for name in FILLER_CLASSES:
        if name not in classes:
            raise ReportError(f"the final metrics have no {AREA_CLASS}{name}")
    total = metric(metrics, "finish__design__instance__area")
    placed = sum(area for name, area in classes.items() if name != "fill_cell")
    if abs(placed - total) > 1.0:
        raise ReportError(f"the instance classes without fill add up to {placed:.1f} um2, "
                          f"not to the total instance area {total:.1f} um2")
    return sum(area for name, area in classes.items() if name not in FILLER_CLASSES)


# flow

# A make above this script, as in make -j3 check, hands its jobserver and flags down in these.
# Under them the stock flow's make stopped at once in a whole sign-off, finding no rule for
# 2_1_floorplan.sdc, so it runs as it would from a shell.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKE_TERMOUT", "MAKE_TERMERR")


def flow_environment(environ, work):
    """The environment of the stock flow's make: environ without the
    variables of a calling make, with TMPDIR and WORK_HOME set."""
    env = {key: value for key, value in environ.items() if key not in MAKE_VARIABLES}
    return dict(env, TMPDIR="/tmp", WORK_HOME=str(work))


def run_flow(work):
    env = flow_environment(os.environ, work)
    if "FLOW_HOME" not in os.environ:
        raise RuntimeError("FLOW_HOME, the flow folder of OpenROAD-flow-scripts, is not set")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise RuntimeError(f"the flow exited with {done.returncode}, see {work / 'flow.log'}")


def typical_power(work, results):
    """Power at the typical corner under OpenSTA's default activity, and under the activity of a
    simulation of the routed netlist in locked tracking gear 2, in mW, with the nets annotated.

    The stock flow reports power at its slow and fast corners only, so power.tcl reads the final
    database, its SPEF and SDC with the typical Liberty. The simulation replays a cold start of
    the twin around the model's typical plant on the netlist, with the kit's cell models, and
    its outputs must equal the twin's in every cycle."""
    import activity

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    folder = work / "activity"
    lines, start, expected = activity.gear2_stimulus()
    # the flip-flops switch one ns after the clock, and every clock buffer at once
    sources = [kit / "verilog" / "primitives.v", kit / "verilog" / "sky130_fd_sc_hd.v", results / "6_final.v"]
    vcd, seen = activity.simulate(folder, sources, lines, start, defines=("FUNCTIONAL", "UNIT_DELAY=#1"), depth=1)
    difference = activity.first_difference(expected, seen)
    if difference is not None:
        cycle, want, got = difference
        raise ReportError(f"the routed netlist differs from the twin at cycle {cycle}: twin '{want}', netlist '{got}'")
    rates, _ = activity.vcd_activity(vcd, activity.SCOPE, PERIOD_NS)
    activity.write_activity(folder / "activity.txt", rates)

    reports = {name: work / f"power_{name}.rpt" for name in ("vectorless", "gear2", "annotation")}
    env = dict(os.environ, POWER_LIB=str(kit / "lib" / TYPICAL_LIB), POWER_RESULTS=str(results),
               POWER_VCD=str(vcd), POWER_SCOPE=activity.SCOPE, POWER_ACTIVITY=str(folder / "activity.txt"),
               **{f"POWER_{name.upper()}": str(path) for name, path in reports.items()})
    with open(work / "power_typical.log", "w") as log:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "power.tcl")],
                              cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise RuntimeError(f"the power step exited with {done.returncode}, see {work / 'power_typical.log'}")
    annotated, nets = annotated_nets(read_report(reports["annotation"]))
    if annotated < MIN_ANNOTATED * nets:
        raise ReportError(f"the simulation annotated {annotated} of {nets} nets")
    return (total_power_mw(read_report(reports["vectorless"])), total_power_mw(read_report(reports["gear2"])),
            annotated, nets)


def main():
    started = time.monotonic()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    failed = []
    try:
        run_flow(work)
    except (OSError, RuntimeError) as error:
        print(f"flow did not finish ({error})")
        failed.append("flow")

    figures = {}
    try:
        slacks = corner_slacks(read_report(reports / "6_corners.rpt"))
        for kind in ("setup", "hold"):
            for corner in ("slow", "fast"):
                if (kind, corner) not in slacks:
                    raise ReportError(f"the corner report has no {kind} slack at {corner}")
                figures[f"{kind}_slack_{corner}_ns"] = slacks[(kind, corner)]
    except ReportError as error:
        print(f"slacks not read ({error})")
        failed.append("slacks")

    try:
        route_log = read_report(logs / "5_2_route.log")
        router, antenna = router_violations(route_log), antenna_violations(route_log)
        print(f"router violations {router}, antenna nets {antenna}")
        figures["route_violations"] = router + antenna
    except ReportError as error:
        print(f"route violations not read ({error})")
        failed.append("route")

    try:
        vectorless, gear2, annotated, nets = typical_power(work, results)
        print(f"simulation annotated {annotated} of {nets} nets")
        figures["power_vectorless_mw"] = vectorless
        figures["power_mw"] = gear2
    except (OSError, RuntimeError, ReportError, ValueError) as error:
        print(f"typical power not read ({error})")
        failed.append("power")

    try:
        metrics = json.loads(read_report(logs / "6_report.json"))
        print(f"cells = {cell_count(metrics)}")
        print(f"cell area without fill and taps = {logic_area_um2(metrics):.0f} um2")
        print(f"core area = {core_area_um2(metrics):.0f} um2")
        print(f"die area = {die_area_um2(metrics):.0f} um2")
    except (ReportError, json.JSONDecodeError) as error:
        print(f"cell count not read ({error})")
        failed.append("cells")

    print(f"bench time: {time.monotonic() - started:.0f} s")
    print(usage.processor_line())
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    if "route_violations" in figures:
        print(f"route_violations = {figures['route_violations']}")
    if "power_mw" in figures:
        print(f"power_vectorless_mw = {figures['power_vectorless_mw']:.4f}")
        print(f"power_mw = {figures['power_mw']:.4f}")

    if failed:
        print(f"flow bench incomplete: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
