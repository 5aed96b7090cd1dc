"""Model and loop benches of PUCON: block parameters for the phase-domain
model, and the settling and transistor runs held to the model."""

import json
import math
import os
import subprocess
import sys
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import ctrl, false_loss
from model import params as parameters
from model import run as model_run
from model.loop import falling_edge_count
from model.params import F_DCO
from model.plant import SinglePlant
from pucon import blocks, dco, dco_noise, loop, usage

TIMEOUT = 2400
SETTLE_TIMEOUT = 3600
# the settling run's length in reference cycles, its alignment included
SETTLE_LIMIT = model_run.SETTLE_RUN_CYCLES
TRANSISTOR_CYCLES = loop.TRANSISTOR_CYCLES

# A figure that is not finite is printed as this, which fails every max row.
NOT_FINITE = 1e9
# rows with a min limit only, which a large number would pass
MIN_ONLY = ("locked", "false_loss_years")

# The behavioural oscillator has no bias to settle, so the controller leaves
# SETTLE after one cycle. Gear 2 then starts from the 20 ps error itself,
# rather than from whatever the preset's residual frequency adds over 160 cycles.
SETTLE_BIAS_CYCLES = 1

# cosim wrapper of the transistor run: manual mode, then a warm start written over APB
WRAPPER_HOLD = ctrl.ctrl_word(mode=2, cal_en=0, recentre_en=0, gear1_fixed=1)
WRAPPER_WARM = ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0, gear1_fixed=1)
WRAPPER_GEAR1_CYCLES = 512


# figures

def figure_lines(figures, min_only=MIN_ONLY):
    """`name = value` lines. A value that is not finite becomes NOT_FINITE,
    except in a min-only row, where it raises."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        value = float(value)
        if not math.isfinite(value):
            if name in min_only:
                raise ValueError(f"{name} is not finite")
            value = NOT_FINITE
        lines.append(f"{name} = {value:.6g}")
    return lines


def share_name(source):
    return "jitter_" + "".join(c if c.isalnum() else "_" for c in source.lower()) + "_ps"


# step response against the model

def recovery_cycles(error, step_index, step):
    """Cycles from the step to the first sign change of the phase error.

    error[k] is the phase error at the edge that ends cycle k, and the step
    first reaches the edge that ends cycle step_index. A later reference makes
    the feedback early, so the error must turn negative for a positive step.
    The recovery is the number of cycles from step_index to the first edge
    whose error has the sign again that the step took away. In a noiseless
    run the sign of the error is the detector's decision.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or not 0 <= step_index < error.size:
        raise ValueError("the step lies outside the trajectory")
    if not np.all(np.isfinite(error[step_index:])):
        raise ValueError("the trajectory after the step is not finite")
    expected = -np.sign(step)
    if expected == 0 or np.sign(error[step_index]) != expected:
        raise ValueError(f"the step left an error of {error[step_index] * 1e12:.2f} ps, "
                         f"not of the step's opposite sign")
    back = np.flatnonzero(np.sign(error[step_index:]) == -expected)
    if back.size == 0:
        raise ValueError("the phase error never came back through zero after the step")
    return int(back[0])


def rms_difference(first, second, start, cycles):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if cycles < 1 or start < 0 or start + cycles > min(first.size, second.size):
        raise ValueError("the window lies outside a trajectory")
    a, b = first[start:start + cycles], second[start:start + cycles]
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a trajectory is not finite in the window")
    return float(np.sqrt(np.mean((a - b) ** 2)))


def step_agreement(settle, model, step_index, step):
    """Model error against the settling run over the recovery from the step,
    as percentages of the settling run's own recovery and rms error."""
    settle_cycles = recovery_cycles(settle, step_index, step)
    model_cycles = recovery_cycles(model, step_index, step)
    difference = rms_difference(settle, model, step_index, settle_cycles)
    own = rms_difference(settle, np.zeros_like(np.asarray(settle, dtype=float)), step_index, settle_cycles)
    recovery_pct = 100.0 * abs(model_cycles - settle_cycles) / settle_cycles
    rms_pct = 100.0 * difference / own
    return {"settle_recovery_cycles": settle_cycles, "model_recovery_cycles": model_cycles,
            "recovery_pct": recovery_pct, "rms_difference_ps": difference * 1e12, "rms_pct": rms_pct,
            "error_pct": max(recovery_pct, rms_pct)}


def code_mismatches(measured, model, tolerance=0.25):
    """Cycles whose tracking code differs. measured holds the code read from
    the deck (the sum of the bank pins over vdd), which must sit on a whole
    code."""
    measured, model = np.asarray(measured, dtype=float), np.asarray(model)
    if measured.size != model.size or measured.size == 0:
        raise ValueError(f"{measured.size} measured codes against {model.size} from the model")
    if not np.all(np.isfinite(measured)):
        raise ValueError("a measured code is not finite")
    whole = np.rint(measured)
    if np.any(np.abs(measured - whole) > tolerance):
        raise ValueError("a measured code lies between two codes")
    return int(np.sum(whole.astype(int) != model.astype(int)))


def model_error_pct(step_pct, mismatches):
    # Every code that differs from the model's in the ten transistor cycles
    # counts as a whole disagreement (100%), so a single mismatch fails the
    # agreement row. The share of mismatched cycles alone would give 10%.
    return max(float(step_pct), 100.0 * mismatches)


# model parameters for the step response

def linear_dco(gain, presets, temps=parameters.TEMPERATURES):
    """DCO whose frequency falls by gain a tracking code and is F_DCO at the
    presets, alike at both temperatures, as the behavioural oscillator of the
    settling run is. The pvt and acquisition tables are flat."""
    if not gain > 0:
        raise ValueError(f"tracking gain {gain!r} is not positive")
    reference = 1e-12
    codes = np.arange(parameters.BANK_CODES)
    frequency = F_DCO - gain * (codes - presets.trk)
    # the map is F_DCO / sqrt(1 + x), with x in fF above the reference
    x = (F_DCO / frequency) ** 2 - 1
    cap_map = parameters.CapacitanceMap((reference + x[32] * 1e-15,) * parameters.PVT_CODES,
                                        (reference,) * parameters.BANK_CODES,
                                        tuple(reference + (x - x[32]) * 1e-15), (0, 0, 32))
    frequency_map = parameters.FrequencyMap(reference, (1.0, 1.0))
    return parameters.Dco(*(parameters.DcoAtTemperature(float(t), cap_map, frequency_map) for t in temps))


def step_params(gain, presets, point, cycles, latch, corner=""):
    """Noiseless parameters for the step response: no block delay or jitter,
    which the behavioural dividers do not have either."""
    zero = {name: parameters.Block(0.0, 0.0) for name in parameters.BLOCKS}
    return parameters.Params(linear_dco(gain, presets), parameters.DcoNoise(()), zero,
                             parameters.Bbpd(point, 0.0, latch), parameters.Reference(),
                             parameters.Loop(cycles), corner, "loop bench, noiseless step response")


def settle_resets(presets, gains=model_run.GEAR2):
    """Register reset values of the settling run's controller, which the
    model's step response takes as well."""
    return {
        "CTRL_RESET": ctrl.ctrl_word(mode=1, cal_en=0, recentre_en=0),
        "GAINS_RESET": ctrl.gains_word(kp2=gains[0], ki2=gains[1]),
        "PRESET_RESET": ctrl.preset_word(presets.pvt, presets.acq, presets.trk),
        "RECENTRE_RESET": ctrl.RECENTRE_DEFAULT,
        "LOCKCFG_RESET": ctrl.LOCKCFG_DEFAULT,
        "SEARCH_RESET": ctrl.SEARCH_DEFAULT,
        "BIAS_CYCLES": SETTLE_BIAS_CYCLES,
    }


def wrapper_source(resets, name="pucon_ctrl_settle"):
    """d_cosim wrapper around pucon_ctrl with every reset value given. It
    takes {fb_clk, early, rst_n, clk_ref} and gives the number of tracking
    cells that are on, which is all that the settling oscillator reads."""
    words = "\n".join(f"      .{key}(32'h{value:08x})," for key, value in resets.items() if key != "BIAS_CYCLES")
    return f"""`timescale 1ps/1ps
module {name} (
    input  wire [3:0] in,
    output reg  [{loop.COUNT_BITS - 1}:0] count
);

  wire [63:0] trk;
  integer i;

  always @* begin
    count = 0;
    for (i = 0; i < 64; i = i + 1)
      count = count + trk[i];
  end

  pucon_ctrl #(
{words}
      .BIAS_CYCLES({int(resets["BIAS_CYCLES"])})
  ) ctrl (
      .clk_ref (in[0]),
      .rst_n   (in[1]),
      .fb_clk  (in[3]),
      .early   (in[2]),
      .psel    (1'b0),
      .penable (1'b0),
      .pwrite  (1'b0),
      .paddr   (6'h00),
      .pwdata  (32'h0),
      .prdata  (),
      .pready  (),
      .pslverr (),
      .pvt     (),
      .acq     (),
      .trk     (trk),
      .ibias   (),
      .dco_en  (),
      .locked  (),
      .cal_fail(),
      .mon_flag()
  );

endmodule
"""


def build_settle_logic(folder, resets, name="pucon_ctrl_settle"):
    """Compile the controller with its reset values into folder; returns the
    bare file name that a deck in folder gives d_cosim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{name}.v"
    wrapper.write_text(wrapper_source(resets, name))
    sources = sorted(str(p) for p in (loop.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL found under rtl/")
    vvp = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", name, *sources, str(wrapper)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp.name


def wrapper_twin_codes(params, temp, presets, start_error, offset, cycles=TRANSISTOR_CYCLES,
                       align=loop.ALIGN_CYCLE):
    """Tracking codes of the controller's twin over the transistor run's
    judged cycles, driven as pucon_ctrl_cosim drives the RTL: manual mode up
    to the first judged edge, then the warm-start write. The plant starts at
    that edge with the feedback start_error late and offset (Hz) above
    F_DCO at the presets. Returns the code acting over each cycle and the
    phase error at its end."""
    twin = ctrl.Ctrl(CTRL_RESET=WRAPPER_HOLD,
                     GAINS_RESET=ctrl.gains_word(gear1_cycles=WRAPPER_GEAR1_CYCLES),
                     PRESET_RESET=ctrl.preset_word(presets.pvt, presets.acq, presets.trk))
    released = False

    def edge(early, count, manual):
        nonlocal released
        write = not manual and bool(twin.pready)
        twin.step(int(bool(early)), count, 1, int(not released), int(write), 1, ctrl.CTRL, WRAPPER_WARM)
        released = released or write

    # reset is released before the first reference edge, and manual falls after edge align
    for _ in range(align + 1):
        edge(False, 0, True)

    plant = SinglePlant(params, phase=start_error, offset=offset, noise_on=False)
    samples = deque([bool(plant.initial_early()[0])] * (params.loop.delay_cycles + 1),
                    maxlen=params.loop.delay_cycles + 1)
    codes, errors, edges = [], [], 0
    for _ in range(cycles):
        pvt, acq, trk = twin.pvt_code, twin.acq_code, twin.trk_code
        codes.append(int(trk))
        early, count, times, error, _, _ = plant.step(pvt, acq, trk, temp)
        errors.append(error)
        half = falling_edge_count(edges, times)
        edges += count
        samples.append(early)
        edge(samples[0], half, False)
    return np.array(codes), np.array(errors)


# corner set-up

def corner_from_env():
    corner = loop.corner_from_env()
    if not os.environ.get("SIGNOFF_DIR"):
        raise RuntimeError("the bench needs SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = corner.header.resolve(), corner.netlist.resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: not found")
    vdd = dco.header_vdd(header)
    if abs(vdd - corner.vdd) > 1e-6:
        raise RuntimeError(f"SIGNOFF_VDD {corner.vdd} disagrees with the header's vdd {vdd}")
    return loop.Corner(corner.name, corner.vdd, corner.temp, header, netlist), folder


# model mode

def dco_at(corner, folder, temp):
    """The DCO at one end of the temperature range. The model takes every
    step from the map, so the tracking-group transient is not run."""
    setup = dco.Setup(corner.header, corner.netlist, corner.vdd, temp)
    found = dco.characterise(setup, folder / f"dco_{temp:g}", tracking_group=False)
    return parameters.DcoAtTemperature.from_characterised(temp, raised(found))


def raised(found, floor=1e-12):
    """The DCO maps with every capacitance and the map's reference raised
    alike, so that the lowest capacitance is floor. The tank's capacitance
    read at 2.56 GHz takes in the coil's susceptance and is negative, which
    the model's maps refuse. The maps only take differences, so every
    frequency stays the same."""
    cap_map, frequency_map = found["cap_map"], found["map"]
    tables = [np.asarray(getattr(cap_map, bank), dtype=float) for bank in ("pvt", "acq", "trk")]
    lift = max(0.0, floor - min(float(table.min()) for table in tables))
    return dict(found, cap_map=dco.CapacitanceMap(*(table + lift for table in tables), cap_map.base),
                map=replace(frequency_map, reference=frequency_map.reference + lift))


# Two ngspice at a time, each with one thread. With four or more on two cores each run took
# about 40% more processor time than with two, so more side by side only shortens the wall time.
PARAMETER_WORKERS = 2


def model_parameters(corner, folder, timeout=TIMEOUT, workers=PARAMETER_WORKERS):
    """Every parameter of the model from this corner's own runs, workers of
    them side by side. Each job runs one ngspice at a time."""
    folder = Path(folder)
    setup = dco.Setup(corner.header, corner.netlist, corner.vdd, corner.temp)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # longest first, so that the shorter ones fill in beside it, and the detector's
        # sweep ahead of the blocks, whose last one waits for it
        noise_job = pool.submit(dco_noise.estimate, setup, folder / "dco_noise")
        dco_jobs = [pool.submit(dco_at, corner, folder, temp) for temp in parameters.TEMPERATURES]
        # The model counts the detector's delay from the latch edge, half a cycle
        # after the sample, where the block bench counts it from the sample. The block bench
        # takes the decision point from the same sweep, which it reaches last.
        detector_job = pool.submit(loop.bbpd_figures, corner, folder / "loop_delay", timeout)

        def detector():
            found = detector_job.result()
            return found["decision_point"], found["ref_delay"]

        blocks_job = pool.submit(blocks.measure_blocks, corner, folder / "blocks", timeout, detector)
        # a failed job raises here, and the pool waits for the others before it leaves
        measured, detector = blocks_job.result(), detector_job.result()
        dco_found = parameters.Dco(*(job.result() for job in dco_jobs))
        noise = parameters.DcoNoise.from_estimate(noise_job.result())
    block_found = {name: parameters.Block.from_measured(measured[name], name) for name in parameters.BLOCKS}
    bbpd = parameters.Bbpd(measured["bbpd"]["decision_s"], measured["bbpd"]["aperture_s"], detector["latch_delay"])
    return parameters.Params(dco_found, noise, block_found, bbpd, parameters.Reference(),
                             parameters.Loop(detector["delay_cycles"]), corner.name,
                             f"block benches at corner {corner.name}, {corner.temp:g} C")


def model_bench(corner, folder):
    began = time.monotonic()
    params = model_parameters(corner, folder)
    path = folder / f"pucon_model_{corner.name}.json"
    params.save(path)
    # check that the file reads back as the model would read it
    params = parameters.load(path)
    with open(folder / "model_report.txt", "w") as report:
        result = model_run.run(params, corner.temp, out=report)
    with open(folder / "model_result.json", "w") as handle:
        json.dump(result, handle, indent=1, default=float)

    figures = {name: result[name] for name in ("jitter_ps", "spur_dbc", "bandwidth_mhz", "lock_us", "ramp_slips",
                                               "ramp_phase_ps")}
    for source, value in result["jitter_shares_ps"].items():
        figures[share_name(source)] = value
    figures.update({
        "peaking_db": result["peaking_db"],
        "calibration_peak_ps": result["calibration_peak_ps"],
        "lock_drops": result["lock_drops"],
        "ramp_lock_drops": result["ramp_lock_drops"],
        "longest_run_cycles": result["longest_run"],
        "loss_run_cycles": result["loss_run"],
        "loss_run_margin": result["loss_run_margin"],
        "jitter_linear_ps": result["jitter_linear_ps"],
        "jitter_time_domain_ps": result["jitter_time_domain_ps"],
        "jitter_time_domain_edges_ps": result["jitter_time_domain_edges_ps"],
        "bandwidth_linear_mhz": result["bandwidth_linear_mhz"],
        "detector_jitter_ps": result["detector_jitter_ps"],
        "loop_delay_cycles": params.loop.delay_cycles,
        "model_cpu_seconds": result["cpu_s"],
        "seconds": time.monotonic() - began,
    })

    # runs of equal decisions in a held lock, and the mean time between falls of locked
    held = false_loss.false_loss(params, corner.temp)
    (folder / "false_loss_report.txt").write_text("\n".join(false_loss.report(held)) + "\n")
    figures.update({"false_loss_years": held["years"], "false_loss_longest_run": held["longest_run"],
                    "false_loss_half_test": held["half_test"], "false_loss_cpu_seconds": held["cpu_s"],
                    "seconds": time.monotonic() - began})
    return figures


# loop mode

def loop_bench(corner, folder):
    began = time.monotonic()

    # preset codes and tracking gain from this corner's own DCO runs, beside the detector's runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        found_job = pool.submit(dco.preset_codes, corner.header, corner.netlist, folder / "dco", corner.temp)
        detector_job = pool.submit(loop.bbpd_figures, corner, folder / "bbpd", TIMEOUT)
        found, detector = found_job.result(), detector_job.result()
    presets = loop.Presets(found["pvt"], found["acq"], found["trk"])
    gain, acq_gain = found["gain_hz"], found["acq_gain_hz"]
    point = detector["decision_point"]

    # the settling oscillator is centred on its own presets, so it needs nothing from the transistor run
    settle_presets, f_settle = loop.centre_codes(presets, found["f_hz"], gain, acq_gain)
    resets = settle_resets(settle_presets)

    # the step's cycle and the run's length from the model's noiseless run of the same sequence
    params = step_params(gain, settle_presets, point, detector["delay_cycles"], detector["latch_delay"],
                         corner.name)
    codes = (settle_presets.pvt, settle_presets.acq, settle_presets.trk)
    plan = model_run.step_response(params, corner.temp, presets=codes, start_error=loop.START_ERROR,
                                   step=loop.REFERENCE_STEP, offset=f_settle - F_DCO, resets=resets)["plan"]

    def settle():
        return loop.settling_run(corner, folder / "settle", settle_presets, f_settle, gain, point, SETTLE_TIMEOUT,
                                 logic=lambda where: build_settle_logic(where, resets), hold=plan["step_cycle"],
                                 after=plan["cycles"] - plan["step_cycle"])

    def transistors():
        return loop.transistor_runs(corner, folder / "transistor", presets, gain, acq_gain, point, TIMEOUT)

    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job, transistor_job = pool.submit(settle), pool.submit(transistors)
        settling, transistor = settle_job.result(), transistor_job.result()
    if settling["cycles_run"] > SETTLE_LIMIT:
        raise RuntimeError(f"the settling run took {settling['cycles_run']:.1f} reference cycles, "
                           f"more than {SETTLE_LIMIT}")

    locked = (settling["hold"]["ok"] and settling["end"]["ok"]
              and transistor["count_ok"] and transistor["sign_ok"])

    # the model from the settling run's own start error, with the measured gain, decision point and loop delay
    hold = settling["step_index"]
    response = model_run.step_response(params, corner.temp, presets=codes, start_error=settling["start_error"],
                                       step=loop.REFERENCE_STEP, plan=plan, offset=f_settle - F_DCO, resets=resets)
    model_error = np.array(response["error_ps"]) * 1e-12
    settle_error = settling["cycles"][:model_error.size]
    try:
        agreement = step_agreement(settle_error, model_error, hold, loop.REFERENCE_STEP)
    except ValueError as error:
        # printed as a failing figure, so that the other figures of the run still reach the table
        print(f"step response not compared: {error}", file=sys.stderr)
        agreement = dict.fromkeys(("settle_recovery_cycles", "model_recovery_cycles", "recovery_pct",
                                   "rms_difference_ps", "rms_pct", "error_pct"), math.inf)

    centred = transistor["centred"]
    transistor_params = step_params(gain, centred, point, detector["delay_cycles"], detector["latch_delay"],
                                    corner.name)
    twin_codes, _ = wrapper_twin_codes(transistor_params, corner.temp, centred, transistor["errors"][0],
                                       transistor["f_centred"] - F_DCO)
    try:
        mismatches = code_mismatches(transistor["codes"], twin_codes)
    except ValueError as error:
        print(f"transistor codes not compared: {error}", file=sys.stderr)
        mismatches = math.inf

    np.savetxt(folder / "settle_trace.txt",
               np.column_stack([settle_error * 1e12, model_error * 1e12, settling["codes"][:model_error.size],
                                response["trk"]]),
               fmt="%.4f", header="per reference cycle: phase error at the BBPD in ps (settling run, model), "
                                  "tracking code (settling run, model)")
    np.savetxt(folder / "transistor_codes.txt", np.column_stack([transistor["codes"], twin_codes]), fmt="%.3f",
               header="tracking code per cycle: transistor run, model")

    return {
        "locked": int(locked),
        "power_mw": transistor["power_w"] * 1e3,
        "model_error_pct": model_error_pct(agreement["error_pct"], mismatches),
        "seconds_per_cycle": transistor["seconds_per_cycle"],
        "step_error_pct": agreement["error_pct"],
        "recovery_error_pct": agreement["recovery_pct"],
        "rms_error_pct": agreement["rms_pct"],
        "settle_recovery_cycles": agreement["settle_recovery_cycles"],
        "model_recovery_cycles": agreement["model_recovery_cycles"],
        "rms_difference_ps": agreement["rms_difference_ps"],
        "transistor_code_mismatches": mismatches,
        "model_gear2_cycle": response["gear2_cycle"] if response["gear2_cycle"] is not None else math.inf,
        "settle_cycles": settling["cycles_run"],
        "settle_step_cycle": plan["step_cycle"],
        "model_settled_cycle": plan["settled_cycle"],
        "model_end_cycle": plan["end_cycle"],
        "settle_hold_ok": int(settling["hold"]["ok"]),
        "settle_end_ok": int(settling["end"]["ok"]),
        "settle_peak_hold_ps": np.max(np.abs(settling["hold"]["errors"])) * 1e12,
        "settle_peak_end_ps": np.max(np.abs(settling["end"]["errors"])) * 1e12,
        "settle_changes_hold": settling["hold"]["changes"],
        "settle_changes_end": settling["end"]["changes"],
        "settle_start_error_ps": settling["start_error"] * 1e12,
        "settle_decision_point_ps": settling["decision_point"] * 1e12,
        "settle_preset_trk": settle_presets.trk,
        "settle_f_start_ghz": f_settle / 1e9,
        "settle_seconds_per_cycle": settling["cpu_seconds"] / (settling["trace"].size + loop.ALIGN_CYCLE),
        "transistor_count_ok": int(transistor["count_ok"]),
        "transistor_sign_ok": int(transistor["sign_ok"]),
        "transistor_start_error_ps": transistor["errors"][0] * 1e12,
        "transistor_end_error_ps": transistor["errors"][-1] * 1e12,
        "transistor_code_start": transistor["codes"][0],
        "transistor_code_end": transistor["codes"][-1],
        "bbpd_offset_ps": point * 1e12,
        "bbpd_latch_delay_ps": detector["latch_delay"] * 1e12,
        "bbpd_latch_shortest_ps": detector["latch_shortest"] * 1e12,
        "loop_delay_cycles": detector["delay_cycles"],
        "preset_pvt": centred.pvt,
        "preset_acq": centred.acq,
        "preset_trk": centred.trk,
        "trk_gain_khz": gain / 1e3,
        "f_dco_ghz": transistor["f_centred"] / 1e9,
        "transistor_seconds": transistor["seconds"],
        "settle_seconds": settling["seconds"],
        "seconds": time.monotonic() - began,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        print("usage: benches/pll.py model|loop", file=sys.stderr)
        return 2
    corner, folder = corner_from_env()
    folder.mkdir(parents=True, exist_ok=True)
    figures = model_bench(corner, folder) if argv[0] == "model" else loop_bench(corner, folder)
    for line in figure_lines(figures):
        print(line)
    print(usage.processor_line())
    return 0
