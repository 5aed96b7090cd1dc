"""Closed-loop runs of PUCON in ngspice with the controller RTL through d_cosim.

The loop bench uses the two-run form of the specification: a settling run with
a behavioural oscillator and dividers fitted at the corner, and a short run of
the whole transistor deck started in lock.
"""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import run as model_run
from pucon import measure, spice

ROOT = Path(__file__).resolve().parents[1]

F_REF = 80e6
T_REF = 1.0 / F_REF
RATIO = 32
F_NOM = F_REF * RATIO

CELLS = {"pvt": 8, "acq": 64, "trk": 64}
PARENTS = [ROOT / "spice" / "dco.spice", ROOT / "spice" / "pucon_analog.spice"]
SDC = ROOT / "flow" / "pucon_ctrl.sdc"
REF_EDGE = 60e-12
REF_IMPEDANCE = 50.0
REF_PAD = 100e-15
CLK_LOAD = 250e-15
DAC_EDGE = 50e-12
LOGIC_LOAD = 1e-15
LOGIC_DELAY = 200e-12

# timeline, in reference cycles from the first reference edge
FIRST_EDGE = 2e-9
RESET_RELEASE = 0.5e-9
# the controller holds the presets from the third reference edge on
START_RELEASE = FIRST_EDGE + 3.5 * T_REF
# The first judged edge of both runs, in cycles after the first reference edge. The transistor
# run needs the five: at ss the tank frequency fell by 130 kHz, over two tracking steps, from
# cycle 2.5 to cycle 4.5 after the start and stayed within 16 kHz after that. Judged from
# cycle 3, the centred codes ran 1.5 steps slow and drifted by 30 kHz a cycle at first.
ALIGN_CYCLE = 5
# holds before and after the step of the all-behavioural loop, which has no plan from the model
HOLD_BEFORE_STEP = 1024
HOLD_AFTER_STEP = 1024

# The settling run's largest step. The edges at the detector take their own steps under the
# truncation error control, so the largest step only paces the flat stretches between them.
# Over the first 150 cycles of the settling deck at tt, the reference edges of 100 ps and 20 ps
# runs both lay 0.37 ps from those of a 5 ps run, spread by 0.07 and 0.05 ps rms, and the
# 100 ps run cost a third of the 20 ps run. 200 ps moved a feedback edge by 1.5 ps.
# Every PWL must sit on one time grid (spice.pwl), or a reference edge and a release meant
# as one instant become two breakpoints 1e-21 s apart.
SETTLE_STEP = 100e-12
# the lock window, the test that the model's plan of the settling run uses as well
WINDOW = model_run.STEP_WINDOW
TRANSISTOR_CYCLES = 10

START_ERROR = 20e-12
# bits of the tracking code's count that the settling wrapper drives
COUNT_BITS = 7
REFERENCE_STEP = 20e-12
LOCK_LIMIT = model_run.STEP_LIMIT
MIN_SIGN_CHANGES = model_run.STEP_CHANGES
OFFSET_STAGES = 4


def bits(name, count):
    return [f"{name}{i}" for i in range(count)]


def bus_nodes():
    return bits("pvt", 8) + bits("acq", 64) + bits("trk", 64)


@dataclass
class Presets:
    pvt: int
    acq: int
    trk: int


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path


def corner_from_env():
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise RuntimeError("loop bench needs " + ", ".join(missing))
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
    )


# logic

def build_logic(folder, name, presets, gear1_cycles=512, top="pucon_ctrl_cosim"):
    """Compile the controller for d_cosim, warm-started from this run's preset codes.

    The result lands in the run folder as NAME.vvp, and the returned bare
    file name is what a deck in that folder must give d_cosim: ngspice
    lowercases the deck, quoted strings too, so no path may carry capitals.
    """
    if name != name.lower() or "/" in name:
        raise ValueError(f"logic name {name!r} must be a lowercase file name")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{name}.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL found under rtl/")
    wrappers = sorted(str(p) for p in (ROOT / "benches" / "cosim").glob("*.v"))
    if not any(Path(p).stem == top for p in wrappers):
        raise RuntimeError(f"no cosim wrapper {top} under benches/cosim/")
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", top,
               "-P", f"{top}.PRESET_PVT={presets.pvt}",
               "-P", f"{top}.PRESET_ACQ={presets.acq}",
               "-P", f"{top}.PRESET_TRK={presets.trk}",
               "-P", f"{top}.GEAR1_CYCLES={gear1_cycles}",
               *sources, *wrappers]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp.name


def logic_outputs():
    """Bank pins in the order the cosim wrapper lists its outputs, most significant bit first."""
    return [f"{name}{i}" for name in ("pvt", "acq", "trk") for i in reversed(range(CELLS[name]))]


def count_nodes():
    """Bits of the tracking code's count in the order the settling wrapper lists them, most significant first."""
    return [f"count{i}" for i in reversed(range(COUNT_BITS))]


def bridge_models(vdd, vvp, delay):
    half = vdd / 2
    return [
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} "
        f"input_load={LOGIC_LOAD} t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
        f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay}',
    ]


def reset_card(vdd, reset_release):
    return spice.pwl("vrst", "rst_n 0", [(0, 0), (reset_release, 0), (reset_release + 100e-12, vdd)])


def bridge_cards(vdd, vvp, delay, manual_release, reset_release=RESET_RELEASE):
    """Bridge models, the d_cosim model, reset and manual mode."""
    return [
        *bridge_models(vdd, vvp, delay),
        reset_card(vdd, reset_release),
        spice.pwl("vmanual", "manual 0", [(0, vdd), (manual_release, vdd), (manual_release + 100e-12, 0)]),
    ]


def logic_cards(vvp, vdd, manual_release, reset_release=RESET_RELEASE, analog=None):
    """Reset, manual hold and the controller between adc and dac bridges.

    The logic drives its pins 200 ps after the clock edge, as a bank flop
    would. analog names the bank pins that reach analog nodes through a dac
    bridge, every pin when it is None; the others stay digital nodes that
    nothing reads.
    """
    outputs = logic_outputs()
    digital_out = [f"d_{name}" for name in outputs]
    bridged = outputs if analog is None else [name for name in outputs if name in set(analog)]
    if analog is not None and len(bridged) != len(set(analog)):
        raise ValueError(f"{sorted(set(analog) - set(outputs))} are not bank pins of the controller")
    cards = [
        "* controller through d_cosim",
        *bridge_cards(vdd, vvp, LOGIC_DELAY, manual_release, reset_release),
        spice.pwl("vstart", "start 0", [(0, vdd), (START_RELEASE, vdd), (START_RELEASE + 100e-12, 0)]),
        "abridge_in [fb_clk start manual early rst_n ref_clk] [d_fb d_start d_manual d_early d_rst d_clk] logic_in",
        spice.wrap(digital_out + ["]", "loop_logic"], "actrl [d_fb d_start d_manual d_early d_rst d_clk] ["),
        spice.wrap([f"d_{name}" for name in bridged] + ["]", "["] + bridged + ["]", "logic_out"], "abridge_out ["),
    ]
    return "\n".join(cards)


def count_cards(vvp, vdd, reset_release):
    """Reset and the settling run's controller, whose wrapper gives the
    tracking code as a binary count in place of the 64 bank pins.

    The bits ramp together over one dac edge, so the code that the oscillator
    reads moves from one value to the next along the same straight line as
    the sum of the pins would, through 7 bridges in place of 64.
    """
    digital = [f"d_{name}" for name in count_nodes()]
    return "\n".join([
        "* controller through d_cosim, the tracking code as a count",
        *bridge_models(vdd, vvp, LOGIC_DELAY),
        reset_card(vdd, reset_release),
        "abridge_in [fb_clk early rst_n ref_clk] [d_fb d_early d_rst d_clk] logic_in",
        spice.wrap(digital + ["]", "loop_logic"], "actrl [d_fb d_early d_rst d_clk] ["),
        spice.wrap(digital + ["]", "["] + count_nodes() + ["]", "logic_out"], "abridge_out ["),
    ])


def pin_code(vdd):
    """The tracking code as the sum of the bank pins."""
    return spice.wrap(["(" + "+".join(f"v(trk{i})" for i in range(CELLS["trk"])) + f")/{vdd}"], "bcode code 0 v =")


def count_code(vdd):
    """The tracking code from the bits of its count."""
    terms = "+".join(f"{1 << i}*v(count{i})" for i in range(COUNT_BITS))
    return f"bcode code 0 v = ({terms})/{vdd}"


# reference

def reference_edges(cycles, shift_from=None, shift=0.0, step_at=None, step=0.0):
    """Rising and falling edge times of the reference source.

    Edges from the falling edge before cycle shift_from are moved by shift, and
    edges from the falling edge before cycle step_at by step more.
    """
    rising, falling = [], []
    for k in range(cycles):
        for kind, t in (("rise", FIRST_EDGE + k * T_REF), ("fall", FIRST_EDGE + (k + 0.5) * T_REF)):
            owner = k if kind == "rise" else k + 1
            if shift_from is not None and owner >= shift_from:
                t += shift
            if step_at is not None and owner >= step_at:
                t += step
            (rising if kind == "rise" else falling).append(t)
    return np.array(rising), np.array(falling)


def reference_cards(vdd, rising, falling):
    points = [(0.0, 0.0)]
    for t_rise, t_fall in zip(rising, falling):
        points += [(t_rise, 0.0), (t_rise + REF_EDGE, vdd), (t_fall, vdd), (t_fall + REF_EDGE, 0.0)]
    return "\n".join([
        "* reference through the source impedance into the pad net",
        spice.pwl("vrefsrc", "refsrc 0", points),
        f"rrefsrc refsrc ref_in {REF_IMPEDANCE}",
        f"cpad ref_in 0 {REF_PAD}",
    ])


# behavioural oscillator and dividers

def behavioural_dco_cards(vdd, f_start, gain, preset_trk, phase_cycles, edge_gain=60, code=None):
    """DCO and divide-by-32 as a phase integrator, fitted at the corner.

    f = f_start - gain * (code - preset_trk), code read from the tracking pins
    unless code gives another card for node code.
    The excess phase is integrated in DCO cycles on a 1 F node, relative to
    the nominal 2.56 GHz, so that the node stays small and integrates exactly.
    """
    return "\n".join([
        "* behavioural oscillator and dividers",
        pin_code(vdd) if code is None else code,
        f"bphase 0 excess i = {f_start - F_NOM:.6e} - {gain:.6e}*(v(code)-{preset_trk})",
        "cphase excess 0 1",
        "rphase excess 0 1e15",
        f"bfb fbsrc 0 v = {vdd / 2}*(1+tanh({edge_gain}*sin(2*pi*({F_REF:.6e}*time"
        f" + {phase_cycles:.9f} + v(excess)/{RATIO}))))",
        "rfb fbsrc fb_clk 1k",
        "cfb fb_clk 0 {wire*10f}",
    ])


# decks

def written(out, vectors):
    """The control lines that keep and write only the vectors that a bench
    reads. Without the save, ngspice keeps every node and branch of the
    deck at every time point: about 4 GB for a settling run."""
    names = " ".join(vectors)
    return [f"save {names}", f"wrdata {out} {names}"]


def deck_head(title, corner):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
    ])


SETTLE_VECTORS = ("v(ref_clk)", "v(fb_clk)", "v(early)", "v(code)")
ALIGN_VECTORS = ("v(ref_clk)", "v(fb_clk)")


def settling_deck(corner, vvp, rising, falling, fit, reset_release, stop, max_step, out, vectors=SETTLE_VECTORS):
    """The controller leaves reset at reset_release and starts from its own
    reset values. Its wrapper gives the tracking code as a 7-bit count, which
    is all that the behavioural oscillator reads. At 20 ps steps the 64
    bridges of the tracking pins took a third of the run's time."""
    saved = written(out, vectors)
    cards = [
        deck_head("pucon settling run, behavioural oscillator and dividers", corner),
        reference_cards(corner.vdd, rising, falling),
        "xref ref_in ref_clk vdd vss ref_buffer",
        "xbbpd fb_clk ref_clk early vdd vss bbpd",
        "cwref ref_clk vss {wire*10f}",
        behavioural_dco_cards(corner.vdd, fit["f_start"], fit["gain"], fit["preset_trk"], fit["phase"],
                              code=count_code(corner.vdd)),
        count_cards(vvp, corner.vdd, reset_release),
        ".ic v(excess)=0",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        saved[0],
        f"tran {max_step} {stop} 0 {max_step}",
        "rusage trantime",
        saved[1],
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


def transistor_deck(corner, vvp, rising, falling, manual_release, stop, max_step, out, dco_nodes, vectors=None):
    """vectors are the ones that the run writes, by default every one that
    the judged run reads."""
    outp, outn = dco_nodes
    half = corner.vdd / 2
    if vectors is None:
        vectors = ["v(ref_clk)", "v(fb_clk)", "v(early)", "v(code)", f"v({outp})", f"v({outn})", "i(vdd)"]
    saved = written(out, vectors)
    cards = [
        deck_head("pucon whole loop on transistors", corner),
        *[f".include {parent}" for parent in PARENTS],
        reference_cards(corner.vdd, rising, falling),
        spice.wrap(["vdd vss ref_in clk_out ref_clk fb_clk early"] + bus_nodes() + ["ibias0 ibias1 en pucon_analog"],
             "xana"),
        f"cload clk_out 0 {CLK_LOAD}",
        "* bias trim code 2 and enable, tied",
        "vibias0 ibias0 0 0",
        f"vibias1 ibias1 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        logic_cards(vvp, corner.vdd, manual_release),
        pin_code(corner.vdd),
        f".ic v({outp})={half + 0.2} v({outn})={half - 0.2}",
        ".options method=trap",
        "* KLU: a fifth less time on the whole deck than the default solver, with the same tank",
        "* frequency to 1e-11. The settling deck keeps the default, which was faster there.",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        saved[0],
        f"tran {max_step} {stop} 0 {max_step}",
        "rusage trantime",
        saved[1],
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


# measurements on a run

def rising_times(t, v, level):
    return measure.crossings(t, v, level, edge="rise")


def phase_errors(t, ref, fb, level, ref_edges, offset):
    """Phase error at the BBPD for each given reference edge, less the detector's offset."""
    fb_edges = rising_times(t, fb, level)
    if len(fb_edges) == 0:
        raise RuntimeError("no feedback edge in the run")
    errors = []
    for t_ref in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - t_ref))]
        errors.append(nearest - t_ref - offset)
    return np.array(errors)


def window_ok(errors, signs, ref_count, fb_count):
    """Lock over a window: every phase error within the limit, enough sign
    changes of the detector's decisions, and equal edge counts."""
    inside = bool(np.all(np.abs(errors) <= LOCK_LIMIT))
    changes = measure.sign_changes(signs)
    return inside and changes >= MIN_SIGN_CHANGES and ref_count == fb_count, changes


def transient_seconds(log):
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise RuntimeError("ngspice printed no transient analysis time")
    return float(match.group(1))


# runs

@dataclass
class Run:
    data: dict
    log: str
    seconds: float = 0.0

    def __getitem__(self, name):
        return self.data[name]


def simulate(deck, folder, name, timeout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{name}.dat"
    # the output by its name, since ngspice runs in folder, so that the same session in another
    # folder is the same deck, which an earlier bench of the build may have simulated already
    text = deck.replace("@OUT@", out.name)
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    log = spice.run(folder / f"{name}.sp", folder, timeout_s=timeout)
    return Run(spice.read_wrdata(out), log, time.monotonic() - start)


def bbpd_offset_deck(corner, offsets, rough_delay, extra=()):
    """The detector alone: reference through ref_buffer, feedback edges at
    set offsets. The run writes v(ref_clk), v(fb_clk), v(early) and the
    vectors in extra."""
    cycles = len(offsets) + 2
    rising, falling = reference_edges(cycles)
    points = [(0.0, 0.0)]
    for k, offset in enumerate(offsets, start=1):
        t_edge = rising[k] + rough_delay + offset
        points += [(t_edge - REF_EDGE / 2, 0.0), (t_edge + REF_EDGE / 2, corner.vdd),
                   (t_edge + T_REF / 2, corner.vdd), (t_edge + T_REF / 2 + REF_EDGE, 0.0)]
    stop = rising[-1]
    saved = written("@OUT@", ["v(ref_clk)", "v(fb_clk)", "v(early)", *extra])
    cards = [
        deck_head("pucon phase detector offset", corner),
        reference_cards(corner.vdd, rising, falling),
        "xref ref_in ref_clk vdd vss ref_buffer",
        "xbbpd fb_clk ref_clk early vdd vss bbpd",
        "cwref ref_clk vss {wire*10f}",
        spice.pwl("vfbsrc", "fbsrc 0", points),
        "rfb fbsrc fb_clk 1k",
        "cfb fb_clk 0 {wire*10f}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        saved[0],
        f"tran 1e-12 {stop:.6e} 0 5e-12",
        saved[1],
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n", rising


def decisions(t, early, ref_edges, vdd):
    """BBPD output for each reference edge, read three quarters of a cycle later."""
    samples = np.interp(np.asarray(ref_edges) + 0.75 * T_REF, t, early)
    return samples > vdd / 2


def bbpd_offset(corner, folder, timeout):
    """Skew (fb edge less ref_clk edge) at which the detector's decision flips.

    Returns the skew and the ref_buffer delay. The first stage reads the
    delay at the first three reference edges, and each later stage sweeps 25
    skews and narrows the sweep around the flip.
    """
    rough_delay = 0.0
    centre, span, bias = 0.0, 60e-12, 0.0
    for stage in range(OFFSET_STAGES):
        offsets = centre + bias + np.linspace(-span, span, 25)
        if stage == 0:
            # the first two skews of the full sweep, so that its first three edges are alike
            offsets = offsets[:2]
        deck, rising = bbpd_offset_deck(corner, offsets, rough_delay)
        run = simulate(deck, folder, f"bbpd_offset_{stage}", timeout)
        t = run["time"]
        ref_clk = rising_times(t, run["v(ref_clk)"], corner.vdd / 2)
        fb_clk = rising_times(t, run["v(fb_clk)"], corner.vdd / 2)
        if stage == 0:
            rough_delay = float(np.median(ref_clk[:3] - rising[:3] - REF_EDGE / 2))
            continue
        skews, early = [], []
        for k in range(1, len(offsets) + 1):
            t_ref = ref_clk[np.argmin(np.abs(ref_clk - rising[k] - rough_delay))]
            t_fb = fb_clk[np.argmin(np.abs(fb_clk - t_ref))]
            skews.append(t_fb - t_ref)
            early.append(decisions(t, run["v(early)"], [t_ref], corner.vdd)[0])
        skews, early = np.array(skews), np.array(early)
        bias = float(np.median(offsets - skews))
        order = np.argsort(skews)
        skews, early = skews[order], early[order]
        if not early[0] or early[-1]:
            raise RuntimeError(f"phase detector never flips across {skews[0]*1e12:.1f} to {skews[-1]*1e12:.1f} ps")
        flip = int(np.argmax(~early))
        if np.any(~early[:flip]) or np.any(early[flip:]):
            raise RuntimeError("phase detector decisions are not monotonic in the skew")
        centre = 0.5 * (skews[flip - 1] + skews[flip])
        span = 4 * (skews[flip] - skews[flip - 1]) + 1e-12
    return centre, rough_delay


def latch_delays(t, ref_clk, early, vdd):
    """Shortest and longest delay from a falling edge of ref_clk to the next
    change of the detector's output, read over a run."""
    falls = measure.crossings(t, ref_clk, vdd / 2, edge="fall")
    changes = np.sort(np.concatenate([measure.crossings(t, early, vdd / 2, edge) for edge in ("rise", "fall")]))
    delays = []
    for change in changes:
        before = falls[falls < change]
        if before.size:
            delays.append(change - before[-1])
    if not delays:
        raise RuntimeError("the detector's output never changed after a falling reference edge")
    return float(np.min(delays)), float(np.max(delays))


EARLY_DELAY = re.compile(r"^set_input_delay\s+-(max|min)\s+(\S+)\s+(.*)\[get_ports early\]\s*$")


def early_window(sdc_text):
    """The shortest and longest delay of early after the falling edge of
    clk_ref that the SDC gives the logic (s)."""
    window = {}
    for line in sdc_text.splitlines():
        match = EARLY_DELAY.match(line.strip())
        if not match:
            continue
        kind, value, options = match.groups()
        if options.split() != ["-clock", "clk_ref", "-clock_fall"]:
            raise ValueError(f"early is not timed from the falling edge of clk_ref: '{line.strip()}'")
        if kind in window:
            raise ValueError(f"the SDC gives early two {kind} delays")
        try:
            window[kind] = float(value) * 1e-9
        except ValueError:
            raise ValueError(f"the SDC's {kind} delay of early is not a number: '{value}'") from None
    if set(window) != {"min", "max"}:
        raise ValueError("the SDC lacks the min or the max delay of early")
    if not 0 <= window["min"] <= window["max"] < T_REF / 2:
        raise ValueError(f"the SDC's delays of early, {window['min']} and {window['max']} s, are out of order")
    return window["min"], window["max"]


def delay_cycles(latch, period=T_REF):
    """Reference edges from the one that samples to the one that first reads
    the latched decision, for a latch that opens half a period after the
    sampling edge."""
    if not latch > 0:
        raise ValueError(f"latch delay {latch!r} is not positive")
    return int(math.floor((period / 2 + latch) / period)) + 1


def bbpd_figures(corner, folder, timeout, sdc=SDC):
    """Decision point and ref_buffer delay from the offset sweep, and the latch
    delays and loop delay in cycles read from the sweep's last run. The
    latch's delays must lie inside the window that the logic's SDC gives
    early, which sets both its setup and its hold check."""
    point, reference = bbpd_offset(corner, folder, timeout)
    run = spice.read_wrdata(Path(folder) / f"bbpd_offset_{OFFSET_STAGES - 1}.dat")
    shortest, latch = latch_delays(run["time"], run["v(ref_clk)"], run["v(early)"], corner.vdd)
    low, high = early_window(Path(sdc).read_text())
    if not low <= shortest <= latch <= high:
        raise RuntimeError(f"early left the detector's latch {shortest * 1e12:.0f} to {latch * 1e12:.0f} ps after "
                           f"the falling edge, outside the {low * 1e12:.0f} to {high * 1e12:.0f} ps of the SDC")
    return {"decision_point": point, "ref_delay": reference, "latch_delay": latch, "latch_shortest": shortest,
            "delay_cycles": delay_cycles(latch)}


# alignment

def reference_delay(t, ref_clk, rising, vdd):
    """ref_buffer delay from the source edge's midpoint to ref_clk."""
    edges = rising_times(t, ref_clk, vdd / 2)
    delays = [edges[np.argmin(np.abs(edges - r))] - r - REF_EDGE / 2 for r in rising if r < t[-1] - T_REF / 4]
    if not delays:
        raise RuntimeError("no reference edge reached ref_clk")
    return float(np.median(delays))


def alignment_shift(fb_edges, delay, offset, cycle, error=START_ERROR):
    """Shift of the reference edges from this cycle on that starts the loop `error` late."""
    nominal = FIRST_EDGE + cycle * T_REF
    shifts = np.asarray(fb_edges) - offset - error - delay - REF_EDGE / 2 - nominal
    usable = shifts[(shifts >= -T_REF / 4) & (shifts < 3 * T_REF / 4)]
    if len(usable) == 0:
        raise RuntimeError("no feedback edge to align the reference to")
    return float(usable[0])


def extended_edges(edges, period, until):
    """edges, followed by edges one period apart after the last one up to until."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise RuntimeError("no edge to extend")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    count = max(0, int(math.floor((until - edges[-1]) / period)))
    return np.concatenate([edges, edges[-1] + period * np.arange(1, count + 1)])


def tank_frequency(t, outp, outn, start, stop):
    differential = np.asarray(outp) - np.asarray(outn)
    keep = (t >= start) & (t <= stop)
    return measure.frequency(t[keep], differential[keep], 0.0)


def decision_point(skews, early):
    """Skew at which the detector's decisions flip, read from a run.

    The point lies between the largest skew decided early and the smallest
    decided late. Where the two overlap (noise or memory in the detector),
    their midpoint is taken all the same.
    """
    skews, early = np.asarray(skews, dtype=float), np.asarray(early, dtype=bool)
    if not early.any() or early.all():
        raise RuntimeError("the detector decided one way only, so its decision point is not in the run")
    return 0.5 * (float(np.max(skews[early])) + float(np.min(skews[~early])))


def window_figures(t, run, vdd, ref_edges, offset):
    """Phase errors, sign changes and counts over a run of reference edges at ref_clk."""
    level = vdd / 2
    errors = phase_errors(t, run["v(ref_clk)"], run["v(fb_clk)"], level, ref_edges, offset)
    lo, hi = ref_edges[0] - T_REF / 2, ref_edges[-1] + T_REF / 2
    ref_all = rising_times(t, run["v(ref_clk)"], level)
    fb_all = rising_times(t, run["v(fb_clk)"], level)
    ref_count = int(np.sum((ref_all >= lo) & (ref_all < hi)))
    fb_count = int(np.sum((fb_all >= lo) & (fb_all < hi)))
    signs = np.where(decisions(t, run["v(early)"], ref_edges, vdd), -1, 1)
    ok, changes = window_ok(errors, signs, ref_count, fb_count)
    return {"ok": ok, "errors": errors, "changes": changes, "ref_count": ref_count, "fb_count": fb_count}


# the bench

def clamp(value, low, high):
    return max(low, min(high, value))


def centre_codes(presets, f_measured, gain, acq_gain=None):
    """Codes that bring the deck's own transient frequency to 2.56 GHz: whole
    acquisition steps first (unless acq_gain is None), then tracking steps for
    the rest. A higher code lowers the frequency."""
    error = f_measured - F_NOM
    acq = presets.acq if acq_gain is None else clamp(presets.acq + int(round(error / acq_gain)), 0, 64)
    acq_gain = 0.0 if acq_gain is None else acq_gain
    rest = error - acq_gain * (acq - presets.acq)
    trk = clamp(presets.trk + int(round(rest / gain)), 8, 56)
    f_centred = f_measured - acq_gain * (acq - presets.acq) - gain * (trk - presets.trk)
    return Presets(presets.pvt, acq, trk), f_centred


def transistor_runs(corner, folder, presets, gain, acq_gain, offset, timeout, lead=ALIGN_CYCLE):
    """Whole deck on transistors: an alignment run, then ten cycles started in
    lock, the first judged edge lead cycles after the first reference edge."""
    vdd = corner.vdd
    max_step = 1.0 / F_NOM / 50
    dco_nodes = ("xana.outp", "xana.outn")
    tank = [f"v({node})" for node in dco_nodes]
    judged = FIRST_EDGE + lead * T_REF
    loaded = judged - T_REF

    # The alignment run ends just past the nominal first judged edge. Its last feedback
    # edges are carried on at the centred frequency, rather than simulated for one more cycle.
    vvp = build_logic(folder, "logic_align", presets)
    rising, falling = reference_edges(lead + 2)
    stop = judged + T_REF / 8
    deck = transistor_deck(corner, vvp, rising, falling, stop + 1e-9, stop, max_step, "@OUT@", dco_nodes,
                           vectors=[*ALIGN_VECTORS, *tank])
    align = simulate(deck, folder, "transistor_align", timeout)
    t = align["time"]
    f_align = tank_frequency(t, align[tank[0]], align[tank[1]], loaded, judged)
    delay = reference_delay(t, align["v(ref_clk)"], rising, vdd)

    # centre the codes on the frequency this deck runs at
    centred, f_centred = centre_codes(presets, f_align, gain, acq_gain)
    fb_edges = rising_times(t, align["v(fb_clk)"], vdd / 2)
    # the codes differ from time zero on, since the bench holds the presets from the start
    fb_edges = fb_edges - (f_centred - f_align) / f_align * fb_edges
    fb_edges = extended_edges(fb_edges, RATIO / f_centred, judged + T_REF)
    shift = alignment_shift(fb_edges, delay, offset, lead)

    vvp = build_logic(folder, "logic_lock", centred)
    rising, falling = reference_edges(lead + TRANSISTOR_CYCLES + 2, shift_from=lead, shift=shift)
    release = falling[lead]
    stop = rising[lead + TRANSISTOR_CYCLES] + T_REF / 4
    deck = transistor_deck(corner, vvp, rising, falling, release, stop, max_step, "@OUT@", dco_nodes)
    lock = simulate(deck, folder, "transistor_lock", timeout)
    t = lock["time"]

    ref_edges = rising_times(t, lock["v(ref_clk)"], vdd / 2)
    first = int(np.argmin(np.abs(ref_edges - rising[lead] - delay)))
    window = ref_edges[first:first + TRANSISTOR_CYCLES]
    if len(window) < TRANSISTOR_CYCLES:
        raise RuntimeError("the transistor run ended before ten reference cycles")
    figures = window_figures(t, lock, vdd, window, offset)
    codes = np.interp(window + 0.9 * T_REF, t, lock["v(code)"])
    bounds = np.append(window, window[-1] + T_REF)
    dco = [tank_frequency(t, lock[tank[0]], lock[tank[1]], a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    errors = figures["errors"]
    direction = 1 if errors[0] > 0 else -1
    moved = np.flatnonzero(np.abs(codes - centred.trk) > 0.5)
    if len(moved) == 0 or moved[0] + 2 >= TRANSISTOR_CYCLES:
        raise RuntimeError("the tracking code never moved in the transistor run")
    if moved[0] == 0:
        raise RuntimeError("the tracking code moved before the first cycle of the transistor run")
    first = int(moved[0])
    # A late feedback edge must lower the code, raise the DCO frequency and turn
    # the phase error's slope down. Whether the error itself shrinks within ten
    # cycles depends on the frequency error the run starts with, so the slope is judged.
    code_moved = direction * (centred.trk - codes[first]) > 0
    frequency_moved = direction * (dco[first + 1] - dco[0]) > 0
    slope_before = errors[first] - errors[0]
    slope_after = errors[-1] - errors[first + 1]
    error_shrank = direction * (slope_after / (TRANSISTOR_CYCLES - first - 2) - slope_before / first) < 0
    power = measure.average_power(t, np.full_like(t, vdd), lock["i(vdd)"], window[0], window[-1] + T_REF)
    return {
        "count_ok": figures["ref_count"] == figures["fb_count"] == TRANSISTOR_CYCLES,
        "sign_ok": bool(code_moved and frequency_moved and error_shrank),
        "errors": errors,
        "codes": codes,
        "dco": np.array(dco),
        "power_w": power,
        "seconds_per_cycle": transient_seconds(lock.log) / (stop / T_REF),
        "centred": centred,
        "f_centred": tank_frequency(t, lock[tank[0]], lock[tank[1]], loaded, rising[lead]),
        "seconds": align.seconds + lock.seconds,
    }


def settling_run(corner, folder, presets, f_start, gain, offset, timeout, max_step=SETTLE_STEP, deck=None,
                 top="pucon_ctrl_cosim", logic=None, hold=HOLD_BEFORE_STEP, after=HOLD_AFTER_STEP):
    """Settling run: behavioural oscillator and dividers, transistor ref_buffer and BBPD.

    The feedback is START_ERROR late at the first judged reference edge
    (cycle ALIGN_CYCLE), and the reference steps by REFERENCE_STEP at the
    edge that ends the hold-th cycle after it. logic(folder) returns the
    name of a compiled controller that gives the tracking code as a count,
    which is held in reset until the first judged edge has passed and starts
    from its own reset values. The settling deck needs it.

    deck(vvp, rising, falling, fit, release, stop, max_step) may replace the
    settling deck, as the all-behavioural loop does. Without logic, the cosim
    wrapper of top is then built with the presets and leaves manual mode at
    the first judged edge.

    In the result, cycles[k], decisions[k] and codes[k] belong to the k-th
    cycle after the first judged edge, as the model counts them: the code
    acting over the cycle, and the phase error and decision at the edge
    that ends it.
    """
    vdd = corner.vdd
    align_deck = deck
    if deck is None:
        if logic is None:
            raise ValueError("the settling deck needs a controller that gives the tracking code as a count")

        def deck(vvp, rising, falling, fit, release, stop, step, vectors=SETTLE_VECTORS):
            return settling_deck(corner, vvp, rising, falling, fit, release, stop, step, "@OUT@", vectors)

        # the alignment reads only the two clocks
        def align_deck(*arguments):
            return deck(*arguments, vectors=ALIGN_VECTORS)
    if logic is None:
        vvp = build_logic(folder, "logic_settle", presets, top=top)
    else:
        vvp = logic(folder)
    fit = {"f_start": f_start, "gain": gain, "preset_trk": presets.trk, "phase": 0.0}

    rising, falling = reference_edges(ALIGN_CYCLE + 2)
    stop = FIRST_EDGE + (ALIGN_CYCLE + 1) * T_REF
    pre = simulate(align_deck(vvp, rising, falling, fit, stop + 1e-9, stop, max_step), folder, "settle_align",
                   timeout)
    delay = reference_delay(pre["time"], pre["v(ref_clk)"], rising, vdd)
    shift = alignment_shift(rising_times(pre["time"], pre["v(fb_clk)"], vdd / 2), delay, offset, ALIGN_CYCLE)

    # the step moves the edge that ends cycle hold, so edge hold + 1 after the first judged one
    step_cycle = ALIGN_CYCLE + hold + 1
    last = step_cycle + after
    rising, falling = reference_edges(last + 1, shift_from=ALIGN_CYCLE, shift=shift,
                                      step_at=step_cycle, step=REFERENCE_STEP)
    stop = rising[last] + T_REF / 4
    run = simulate(deck(vvp, rising, falling, fit, falling[ALIGN_CYCLE], stop, max_step), folder, "settle", timeout)
    t = run["time"]
    ref_edges = rising_times(t, run["v(ref_clk)"], vdd / 2)
    first = int(np.argmin(np.abs(ref_edges - rising[ALIGN_CYCLE] - delay)))
    ref_edges = ref_edges[first:first + hold + after + 1]
    if len(ref_edges) < hold + after + 1:
        raise RuntimeError("the settling run ended early")

    # the phase error is taken from the detector's decision point in this run
    hold_edges = ref_edges[hold + 1 - WINDOW:hold + 1]
    end_edges = ref_edges[hold + after + 1 - WINDOW:]
    both = np.concatenate([hold_edges, end_edges])
    skews = phase_errors(t, run["v(ref_clk)"], run["v(fb_clk)"], vdd / 2, both, 0.0)
    point = decision_point(skews, decisions(t, run["v(early)"], both, vdd))
    hold_figures = window_figures(t, run, vdd, hold_edges, point)
    end_figures = window_figures(t, run, vdd, end_edges, point)
    trace = phase_errors(t, run["v(ref_clk)"], run["v(fb_clk)"], vdd / 2, ref_edges, point)
    return {"hold": hold_figures, "end": end_figures, "trace": trace, "seconds": pre.seconds + run.seconds,
            "start_error": trace[0], "decision_point": point, "cycles": trace[1:],
            "decisions": decisions(t, run["v(early)"], ref_edges[1:], vdd),
            "codes": np.interp(ref_edges[:-1] + 0.9 * T_REF, t, run["v(code)"]),
            "step_index": hold, "cpu_seconds": transient_seconds(run.log), "cycles_run": stop / T_REF}


def behavioural_deck(vdd, vvp, rising, falling, fit, manual_release, stop, max_step):
    """Every block behavioural: the detector sits with the controller in the logic."""
    outputs = logic_outputs()
    digital_out = [f"d_{name}" for name in outputs]
    saved = written("@OUT@", ["v(ref_clk)", "v(fb_clk)", "v(early)", "v(code)"])
    cards = [
        "pucon loop on behavioural blocks",
        f"vdd vdd 0 {vdd}",
        ".param wire=1",
        reference_cards(vdd, rising, falling),
        behavioural_dco_cards(vdd, fit["f_start"], fit["gain"], fit["preset_trk"], fit["phase"]),
        "* ideal detector and controller through d_cosim",
        *bridge_cards(vdd, vvp, 1e-12, manual_release),
        "abridge_in [manual fb_clk rst_n ref_in] [d_manual d_fb d_rst d_ref] logic_in",
        spice.wrap(["d_early"] + digital_out + ["]", "loop_logic"], "alogic [d_manual d_fb d_rst d_ref] ["),
        spice.wrap(["d_ref", "d_early"] + digital_out + ["]", "[", "ref_clk", "early"] + outputs + ["]", "logic_out"],
             "abridge_out ["),
        ".ic v(excess)=0",
        ".options method=trap trtol=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        saved[0],
        f"tran {max_step} {stop} 0 {max_step}",
        "rusage trantime",
        saved[1],
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"
