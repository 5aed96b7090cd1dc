#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "logic"))
sys.path.insert(0, str(ROOT))

from pucon import usage  # noqa: E402
from logic_measure import ReportError, compare_results, load_case, merge_parts, parse_figures  # noqa: E402

# case, lanes
CASES = [
    ("registers", 1),
    ("twin_open_loop", 1),
    ("cold_start", 16),
    ("acquisition_wait", 4),
    ("calibration_fail", 2),
    ("recentre", 2),
    ("ratio_calibration", 7),
    ("relock", 2),
    ("mean_code", 2),
    ("monitor_detect", 8),
    ("stuck_detector", 9),
    ("frequency_loss", 7),
    ("calibration_rail", 10),
    ("calibration_middle", 9),
    ("twin_closed_loop", 2),
    ("temperature_ramp", 2),
]
# Simulations built, by their lanes. A case runs on the smallest that holds its lanes, and the lanes
# that it leaves out are held in reset with their clocks stopped, which costs the simulator little.
# The two-lane simulation runs the ramp, and the 16-lane one every case of more than two lanes,
# the cold start's 64 in four parts, so that no build is paid for a case of a few seconds.
BUILDS = (2, 16)
# The ramp steps 800,000 reference cycles on two lanes, more than twice the lane cycles of all the others
# together, so it runs in two parts, a lane each, and starts first with the cold start after it. The
# cold start's 64 lanes run in four parts of 16.
PARTS = {"temperature_ramp": 2, "cold_start": 4}
FIRST = ("temperature_ramp", "cold_start")
WORKERS = 2
RESET_TIMEOUT = 120
BUILD_TIMEOUT = 900
# The cases check through their own records and hold no assert, so cocotb's assertion rewriting is
# left out. Left in, it recompiles every module that the model imports, scipy too, in every case.
QUICK_IMPORTS = {"COCOTB_REWRITE_ASSERTION_FILES": ""}
# one thread a simulator, or the BLAS that numpy loads spins a thread on every core
ONE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
RESET_TEST = ROOT / "tb" / "tb_pucon_ctrl_reset.sv"
TOP = HERE / "logic" / "logic_top.sv"
CONTROL_FILE = HERE / "logic" / "logic_top.vlt"

SIMULATORS = ("verilator", "icarus")
# every variable starts at zero and nothing is drawn at random, so that runs repeat
VERILATOR_PLUSARGS = ["+verilator+seed+1", "+verilator+rand+reset+0"]
# The two-lane simulation runs the ramp, most of the bench's cycles, so it is compiled for speed.
# The others run so few cycles that they finish sooner with the lanes' code unoptimised. Their
# top level, which tests the clock triggers of every lane at every feedback edge of any lane, is
# optimised all the same: without it a 64-lane cold start that never locks took three minutes.
OPTIMISATION = {2: ("-O2", "-O2")}
QUICK_OPTIMISATION = ("-O1", "-O0")
# the model's C++ as two units, the top level's scheduling and the rest
UNITS = ("Vtop__Schedule", "Vtop__Lanes")


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pucon_ctrl.sv" for path in files):
        raise FileNotFoundError("rtl/pucon_ctrl.sv is missing")
    return files


def build_folder(folder, lanes):
    return folder / f"build_{lanes}"


def build_for(lanes):
    """The lanes of the simulation that a case of this many lanes runs on."""
    fits = [width for width in BUILDS if width >= lanes]
    if lanes < 1 or not fits:
        raise ValueError(f"no simulation holds a case of {lanes} lanes")
    return fits[0]


def build_icarus(folder, lanes):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    log = folder / f"build_{lanes}.log"
    try:
        runner.build(sources=[*sources(), TOP], hdl_toplevel="logic_top", parameters={"LANES": lanes},
                     build_dir=build_folder(folder, lanes), timescale=("1ps", "1ps"), always=True, log_file=log)
    except SystemExit as error:
        raise RuntimeError(f"build of {lanes} lanes exited with {error.code}, see {log}") from None


def run_logged(command, log, what):
    with open(log, "a") as stream:
        stream.write(" ".join(map(str, command)) + "\n")
        stream.flush()
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=BUILD_TIMEOUT)
    if done.returncode:
        raise RuntimeError(f"{what} exited with {done.returncode}, see {log}")


def verilator_command(directory, lanes):
    from cocotb_tools import config

    libraries = config.libs_dir
    main = config.share_dir / "lib" / "verilator" / "verilator.cpp"
    # A register bank on a gated clock, whose clock stands still in reset, takes its reset values
    # only from the falling edge of rst_sync_n. Two-state, that reset starts low and never falls,
    # so the edge from the unknown start that Icarus sees is given to Verilator too.
    return ["verilator", "--cc", "--exe", "--vpi", "--timing", "--sched-zero-delay", "--x-initial-edge",
            "-Mdir", str(directory), "--top-module", "logic_top", "--prefix", "Vtop", "-o", "logic_top",
            "-LDFLAGS", f"-Wl,-rpath,{libraries} -L{libraries} -lcocotbvpi_verilator", "--timescale", "1ps/1ps",
            f"-GLANES={lanes}", str(CONTROL_FILE), str(main), *map(str, sources()), str(TOP)]


def verilate(folder, lanes):
    directory = build_folder(folder, lanes)
    shutil.rmtree(directory, ignore_errors=True)
    log = folder / f"build_{lanes}.log"
    log.unlink(missing_ok=True)
    run_logged(verilator_command(directory, lanes), log, f"Verilator on {lanes} lanes")


def class_lists(directory):
    """The lists of C++ files that Verilator wrote into Vtop_classes.mk."""
    text = (Path(directory) / "Vtop_classes.mk").read_text().replace("\\\n", " ")
    lists = {}
    for match in re.finditer(r"^(VM_[A-Z_]+)\s*\+?=(.*)$", text, re.M):
        lists.setdefault(match.group(1), []).extend(match.group(2).split())
    return lists


def runtime_objects(directory):
    """The objects of Verilator's run-time library that a model's makefile
    links."""
    lists = class_lists(directory)
    names = lists.get("VM_GLOBAL_FAST", []) + lists.get("VM_GLOBAL_SLOW", [])
    if not names:
        raise RuntimeError(f"no run-time library listed in {directory / 'Vtop_classes.mk'}")
    return [f"{name}.o" for name in names]


def split_model(directory, lanes):
    """Writes the model's files into the two units of UNITS, each with its
    own optimisation, and the makefile that sets it. Returns that makefile."""
    lists = class_lists(directory)
    files = [name for key in ("VM_CLASSES_FAST", "VM_SUPPORT_FAST", "VM_CLASSES_SLOW", "VM_SUPPORT_SLOW")
             for name in lists.get(key, [])]
    fast = lists.get("VM_CLASSES_FAST", [])
    schedule = [name for name in fast if name == "Vtop" or re.fullmatch(r"Vtop___024root__\d+", name)]
    if "Vtop" not in schedule or len(schedule) == len(files):
        raise RuntimeError(f"no top level and lanes to split in {directory / 'Vtop_classes.mk'}")
    parts = (schedule, [name for name in files if name not in schedule])
    for unit, names in zip(UNITS, parts):
        (Path(directory) / f"{unit}.cpp").write_text(
            "#define VL_INCLUDE_OPT include\n" + "".join(f'#include "{name}.cpp"\n' for name in names))
    flags = OPTIMISATION.get(lanes, QUICK_OPTIMISATION)
    rules = Path(directory) / "units.mk"
    rules.write_text("".join(f"{unit}.o: override OPT_FAST = {flag}\n" for unit, flag in zip(UNITS, flags)))
    return rules


def make_command(directory, prebuilt=(), targets=(), jobs=1, units=None):
    command = ["make", "-C", str(directory), "-f", "Vtop.mk", f"-j{jobs}", "VM_PARALLEL_BUILDS=0"]
    if units is not None:
        # the two units in place of Verilator's one, compiled without a precompiled header
        command += ["-f", units.name, f"VK_OBJS={' '.join(f'{unit}.o' for unit in UNITS)}"]
    return command + [f"--old-file={name}" for name in prebuilt] + list(targets)


def build_runtime(folder, lanes):
    """Verilator's run-time library is the same for every model, so it is
    compiled once, in the folder of the first model verilated."""
    directory = build_folder(folder, lanes)
    objects = runtime_objects(directory)
    run_logged(make_command(directory, targets=objects, jobs=WORKERS), folder / f"build_{lanes}.log",
               "the build of Verilator's run-time library")
    return [directory / name for name in objects]


def compile_model(folder, lanes, runtime):
    # Copied after Verilator wrote the makefile, the objects are newer than it, and --old-file
    # keeps make from rebuilding them whatever their times.
    directory = build_folder(folder, lanes)
    for path in runtime:
        if path.parent != directory:
            shutil.copy(path, directory / path.name)
    units = split_model(directory, lanes)
    run_logged(make_command(directory, prebuilt=[path.name for path in runtime], units=units),
               folder / f"build_{lanes}.log", f"the build of {lanes} lanes")
    if not (directory / "logic_top").is_file():
        raise RuntimeError(f"the build of {lanes} lanes left no simulator")


def run_case(folder, simulator, name, lanes, part=None):
    """One case, or one part of it, in its own folder, on the simulation built
    for its lane count.

    Each case has its own runner, since a runner keeps the state of the test it runs."""
    from cocotb_tools.runner import get_runner

    runner = get_runner(simulator)
    results = folder / "results"
    label = name if part is None else f"{name}.{part}"
    case_folder = folder / label
    case_folder.mkdir(parents=True, exist_ok=True)
    (results / f"{label}.json").unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_LANES": str(lanes), **QUICK_IMPORTS, **ONE_THREAD}
    if part is not None:
        environment["LOGIC_PART"] = str(part)
    plusargs = VERILATOR_PLUSARGS if simulator == "verilator" else []
    started = time.monotonic()
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="logic_top", hdl_toplevel_lang="verilog",
                    testcase=name, build_dir=build_folder(folder, build_for(lanes)), test_dir=case_folder, seed=1,
                    plusargs=plusargs, log_file=case_folder / "sim.log", extra_env=environment)
    except SystemExit as error:
        raise RuntimeError(f"simulator exited with {error.code}, see {case_folder / 'sim.log'}") from None
    return load_case(results, label), time.monotonic() - started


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


def run_jobs(jobs, workers):
    """Runs (key, function, needs) jobs, each once every job that it needs
    has finished, at most workers at a time, taking the first ready job in
    list order. A function is called with the results of its needs. Returns
    {key: (result, error, seconds)}. A job whose need failed does not run and
    takes that need's error."""
    waiting = list(jobs)
    keys = [key for key, _, _ in waiting]
    unknown = {need for _, _, needs in waiting for need in needs} - set(keys)
    if unknown or len(set(keys)) != len(keys):
        raise ValueError(f"jobs need {sorted(unknown)} or repeat a key")
    outcome = {}
    running = {}

    def timed(function, arguments):
        started = time.monotonic()
        return function(*arguments), time.monotonic() - started

    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            for job in list(waiting):
                key, function, needs = job
                failed = [outcome[need][1] for need in needs if need in outcome and outcome[need][1] is not None]
                if failed:
                    outcome[key] = (None, failed[0], 0.0)
                    waiting.remove(job)
                elif len(running) < workers and all(need in outcome for need in needs):
                    running[pool.submit(timed, function, [outcome[need][0] for need in needs])] = key
                    waiting.remove(job)
            if not running:
                if waiting:
                    raise RuntimeError(f"jobs {[key for key, _, _ in waiting]} can never start")
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                key = running.pop(future)
                error = future.exception()
                if error is not None:
                    outcome[key] = (None, error, 0.0)
                else:
                    result, seconds = future.result()
                    outcome[key] = (result, None, seconds)
    return outcome


def build_jobs(folder, simulator, lane_counts):
    """Jobs that build a simulation of each lane count, the last of them
    keyed ("build", lanes), in the order of lane_counts."""
    if simulator == "icarus":
        return [(("build", lanes), lambda lanes=lanes: build_icarus(folder, lanes), []) for lanes in lane_counts]
    first = lane_counts[0]
    jobs = [(("verilate", first), lambda: verilate(folder, first), []),
            (("runtime",), lambda _: build_runtime(folder, first), [("verilate", first)])]
    jobs += [(("verilate", lanes), lambda lanes=lanes: verilate(folder, lanes), []) for lanes in lane_counts[1:]]
    jobs += [(("build", lanes), lambda _, runtime, lanes=lanes: compile_model(folder, lanes, runtime),
              [("verilate", lanes), ("runtime",)]) for lanes in lane_counts]
    return jobs


def parts(name):
    return range(PARTS[name]) if name in PARTS else [None]


def arguments(argv):
    parser = argparse.ArgumentParser(description="logic bench: pucon_ctrl against the model's plant")
    parser.add_argument("--case", action="append", default=[], metavar="NAME",
                        help="run only this case (repeatable), without the bench figures")
    parser.add_argument("--simulator", choices=SIMULATORS, default=SIMULATORS[0],
                        help="simulator of the cases; the reset test always runs in Icarus")
    parser.add_argument("--traces", action="store_true", help="keep each case's traces beside its result")
    parser.add_argument("--compare", nargs=2, metavar="RESULTS",
                        help="compare the case results of two runs and exit")
    options = parser.parse_args(argv)
    known = dict(CASES)
    unknown = [name for name in options.case if name not in known]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}; the cases are {', '.join(known)}")
    options.case = [(name, known[name]) for name in options.case]
    return options


def compare(first, second):
    try:
        differences = compare_results(first, second)
    except ReportError as error:
        print(f"no comparison: {error}")
        return 1
    for line in differences:
        print(line)
    cases = len(list(Path(first).glob("*.json")))
    print(f"{len(differences)} differences over {cases} case results")
    return 1 if differences else 0


def main(argv=None):
    options = arguments(argv)
    if options.compare:
        return compare(*options.compare)
    chosen = options.case
    simulator = options.simulator
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    shutil.rmtree(folder / "results", ignore_errors=True)
    (folder / "results").mkdir(parents=True)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(HERE / "logic"), str(ROOT),
                                                             os.environ.get("PYTHONPATH")]))
    os.environ.setdefault("TMPDIR", "/tmp")
    if options.traces:
        os.environ["LOGIC_TRACES"] = "1"

    cases = chosen or CASES
    failures = 0
    broken = []
    results = {}

    # longest first, each build just before the first case that needs it; the report keeps the order of CASES
    order = sorted(cases, key=lambda item: FIRST.index(item[0]) if item[0] in FIRST else len(FIRST))
    lane_counts = list(dict.fromkeys(build_for(lanes) for _, lanes in order))
    builds = build_jobs(folder, simulator, lane_counts)
    finals = {key[1]: (key, function, needs) for key, function, needs in builds if key[0] == "build"}
    jobs = [job for job in builds if job[0][0] != "build"]
    for name, lanes in order:
        if build_for(lanes) in finals:
            jobs.append(finals.pop(build_for(lanes)))
        for part in parts(name):
            jobs.append(((name, part), lambda _, name=name, lanes=lanes, part=part:
                         run_case(folder, simulator, name, lanes, part), [("build", build_for(lanes))]))
    outcome = run_jobs(jobs, WORKERS)
    steps = [(key, seconds, error) for key, (_, error, seconds) in outcome.items()
             if key[0] in ("verilate", "runtime", "build")]
    for key, seconds, error in steps:
        label = "run-time library" if key == ("runtime",) else f"{key[0]} {key[1]} lanes"
        print(f"{simulator} {label}: " + (f"failed ({error})" if error is not None else f"{seconds:.1f} s"))
    print(f"build time: {sum(seconds for _, seconds, _ in steps):.1f} s summed over the steps")

    for name, _ in cases:
        keys = [(name, part) for part in parts(name)]
        errors = [outcome[key][1] for key in keys if outcome[key][1] is not None]
        try:
            if errors:
                raise errors[0]
            done = [outcome[key][0] for key in keys]
            result = done[0][0] if len(done) == 1 else merge_parts(name, [part for part, _ in done])
        except Exception as error:
            broken.append(name)
            failures += 1
            print(f"case {name}: did not run ({error})")
            continue
        seconds = " + ".join(f"{part_seconds:.1f}" for _, part_seconds in done)
        results[name] = result
        missed = [item for item in result["checks"] if not item["ok"]]
        failures += len(missed)
        if not result["complete"]:
            broken.append(name)
        note = "" if result["complete"] else ", stopped part-way"
        if result["ended"]:
            note += ", ended early on a failure"
        print(f"case {name}: {len(result['checks']) - len(missed)} of {len(result['checks'])} checks pass "
              f"({seconds} s{note})")
        for item in missed:
            print(f"  miss: {item['name']}: {item['detail']}")
        for key, value in sorted(result["figures"].items()):
            print(f"  {key}: {value:.6g}")

    if chosen:
        print(f"bench time: {time.monotonic() - started:.0f} s")
        print(f"failures = {failures}")
        if broken:
            print(f"logic bench incomplete: cases not run {broken}", file=sys.stderr)
        return 1 if broken or failures else 0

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
    # times to the fall of locked on a real loss, printed without a row of their own
    stuck = results.get("stuck_detector", {"complete": False})
    if stuck["complete"] and "stuck_detect_us_worst" in stuck["figures"]:
        figures["stuck_detect_us"] = stuck["figures"]["stuck_detect_us_worst"]
    loss = results.get("frequency_loss", {"complete": False})
    if loss["complete"]:
        figures.update({name: value for name, value in loss["figures"].items() if name.startswith("loss_us_")})
    if all(name in results and results[name]["complete"] for name, _ in CASES):
        figures["monitor_false_flags"] = sum(result["figures"]["false_flags"] for result in results.values())
    if unknowns is not None:
        figures["reset_unknowns"] = unknowns
    print(f"bench time: {time.monotonic() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(usage.processor_line())

    missing = [name for name in ("monitor_detect_us", "monitor_false_flags", "reset_unknowns") if name not in figures]
    if broken or missing:
        print(f"logic bench incomplete: cases not run {broken}, figures missing {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
