#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "logic"))

from logic_measure import ReportError, load_case, parse_figures  # noqa: E402

# case, lanes
CASES = [
    ("registers", 1),
    ("twin_open_loop", 1),
    ("cold_start", 64),
    ("acquisition_wait", 4),
    ("calibration_fail", 2),
    ("recentre", 2),
    ("ratio_calibration", 7),
    ("relock", 2),
    ("mean_code", 2),
    ("monitor_detect", 8),
    ("twin_closed_loop", 2),
    ("temperature_ramp", 2),
]
# The ramp case steps 800,000 reference cycles and takes about 720 s, as long as all the
# others together three times over, so it runs beside them: two simulators at a time.
WORKERS = 2
RESET_TIMEOUT = 120
RESET_TEST = ROOT / "tb" / "tb_pucon_ctrl_reset.sv"


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pucon_ctrl.sv" for path in files):
        raise FileNotFoundError("rtl/pucon_ctrl.sv is missing")
    return files


def build(folder, lanes):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=[*sources(), HERE / "logic" / "logic_top.sv"], hdl_toplevel="logic_top",
                     parameters={"LANES": lanes}, build_dir=folder / f"build_{lanes}", timescale=("1ps", "1ps"),
                     always=True, log_file=folder / f"build_{lanes}.log")
    except SystemExit as error:
        log = folder / f"build_{lanes}.log"
        raise RuntimeError(f"build of {lanes} lanes exited with {error.code}, see {log}") from None
    return runner


def run_case(folder, name, lanes):
    """One case in its own folder, on the simulation built for its lane count.

    Each case has its own runner, since a runner keeps the state of the test it runs."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    results = folder / "results"
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    (results / f"{name}.json").unlink(missing_ok=True)
    started = time.monotonic()
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="logic_top", hdl_toplevel_lang="verilog",
                    testcase=name, build_dir=folder / f"build_{lanes}", test_dir=case_folder, seed=1,
                    log_file=case_folder / "sim.log", extra_env={"LOGIC_RESULTS": str(results)})
    except SystemExit as error:
        raise RuntimeError(f"simulator exited with {error.code}, see {case_folder / 'sim.log'}") from None
    return load_case(results, name), time.monotonic() - started


def reset_unknowns(folder):
    """Runs the Icarus reset test of pucon_ctrl and returns its count."""
    if not RESET_TEST.is_file():
        raise FileNotFoundError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    work = folder / "reset"
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", RESET_TEST.stem,
                               *map(str, sources()), str(RESET_TEST)],
                              capture_output=True, text=True, timeout=RESET_TIMEOUT)
    if compiled.returncode:
        raise RuntimeError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work,
                         timeout=RESET_TIMEOUT)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    figures = parse_figures(run.stdout, ["reset_unknowns"])
    if run.returncode and figures["reset_unknowns"] == 0:
        raise RuntimeError(f"reset test exited with {run.returncode} and no unknown output")
    return int(figures["reset_unknowns"])


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    shutil.rmtree(folder / "results", ignore_errors=True)
    (folder / "results").mkdir(parents=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(HERE / "logic"), str(ROOT),
                                                             os.environ.get("PYTHONPATH")]))
    os.environ.setdefault("TMPDIR", "/tmp")

    failures = 0
    broken = []
    results = {}
    built = set()
    for lanes in sorted({lanes for _, lanes in CASES}):
        try:
            build(folder, lanes)
            built.add(lanes)
        except (OSError, RuntimeError, subprocess.SubprocessError) as error:
            print(f"build of {lanes} lanes failed ({error})")

    def attempt(name, lanes):
        if lanes not in built:
            raise RuntimeError(f"the simulation of {lanes} lanes was not built")
        return run_case(folder, name, lanes)

    # longest first; the report keeps the order of CASES
    order = sorted(CASES, key=lambda item: item[0] != "temperature_ramp")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(attempt, name, lanes) for name, lanes in order}
    for name, _ in CASES:
        try:
            result, seconds = jobs[name].result()
        except (ReportError, OSError, RuntimeError, subprocess.SubprocessError) as error:
            broken.append(name)
            failures += 1
            print(f"case {name}: did not run ({error})")
            continue
        results[name] = result
        missed = [item for item in result["checks"] if not item["ok"]]
        failures += len(missed)
        if not result["complete"]:
            broken.append(name)
        print(f"case {name}: {len(result['checks']) - len(missed)} of {len(result['checks'])} checks pass "
              f"({seconds:.0f} s{'' if result['complete'] else ', stopped part-way'})")
        for item in missed:
            print(f"  miss: {item['name']}: {item['detail']}")
        for key, value in sorted(result["figures"].items()):
            print(f"  {key}: {value:.6g}")

    try:
        unknowns = reset_unknowns(folder)
    except (ReportError, OSError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"reset test did not run ({error})")
        unknowns = None
        broken.append("reset")

    figures = {"failures": failures}
    detect = results.get("monitor_detect", {"complete": False})
    if detect["complete"] and "detect_us_worst" in detect["figures"]:
        figures["monitor_detect_us"] = detect["figures"]["detect_us_worst"]
    if all(name in results and results[name]["complete"] for name, _ in CASES):
        figures["monitor_false_flags"] = sum(result["figures"]["false_flags"] for result in results.values())
    if unknowns is not None:
        figures["reset_unknowns"] = unknowns
    print(f"bench time: {time.monotonic() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    missing = [name for name in ("monitor_detect_us", "monitor_false_flags", "reset_unknowns") if name not in figures]
    if broken or missing:
        print(f"logic bench incomplete: cases not run {broken}, figures missing {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
