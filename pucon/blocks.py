"""Delay and white jitter of the clock path blocks, for the phase-domain model.

Devices are silent in transient, so every jitter figure here is an estimate
from device noise. Each stage (a node that switches on the signal path) gets
its own copy of the block, in which sources drive the stage input and tie the
nodes that hold its state (x of a TSPC stage, for example), so that the stage
is a static gate. The input is swept to the point where the node crosses
vdd/2, and .noise gives the node's output noise there. The noise is
integrated from 1/(2 pi t_edge) to 100 GHz, where t_edge is vdd over the
slope of the node at its crossing in the transient. Slower noise is left
out, because at the trip point it is amplified by the full DC gain, which a
passing edge never sees. The rms noise over the slope is the stage's jitter,
the slower edge of the node sets the slope, and the stages of a block add
as independent sources (root sum of squares).
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pucon import loop, measure, spice

F_DCO = 2.56e9
F_HALF = F_DCO / 2
TANK_SWING = 0.6
TANK_IMPEDANCE = 160.0
CLOCK_EDGE = 60e-12
CLOCK_IMPEDANCE = 50.0
NOISE_START = 1e6
NOISE_STOP = 100e9
SLOPE_WINDOW = 1e-12
COARSE_STEP = 20e-3
FINE_STEP = 0.5e-3
BBPD_SKEW = 100e-12


# measurement

def crossing_slopes(t, v, level, edge, window=SLOPE_WINDOW):
    """Slope in V/s of v at each crossing of level on the given edge, from
    the values window before and after the crossing."""
    times = measure.crossings(t, v, level, edge)
    if times.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")
    window = float(window)
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    inside = (times - window >= t[0]) & (times + window <= t[-1])
    times = times[inside]
    if times.size == 0:
        raise ValueError("every crossing lies within the window of the record's ends")
    after = np.interp(times + window, t, v)
    before = np.interp(times - window, t, v)
    return (after - before) / (2 * window)


def slowest_slope(t, v, level, t_start=None):
    """Smallest slope magnitude over the rising and the falling crossings of
    v after t_start, in V/s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_start is not None:
        keep = t >= t_start
        t, v = t[keep], v[keep]
    slopes = [np.abs(crossing_slopes(t, v, level, edge)) for edge in ("rise", "fall")]
    return measure.worst(np.concatenate(slopes), "min")


def launch_times(out_times, in_times):
    """For each output edge, the latest input edge before it. An output edge
    with no input edge before it raises."""
    out_times = np.asarray(out_times, dtype=float)
    in_times = np.sort(np.asarray(in_times, dtype=float))
    if out_times.size == 0 or in_times.size == 0:
        raise ValueError("no edges to pair")
    index = np.searchsorted(in_times, out_times, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an output edge comes before every input edge")
    return in_times[index]


def chain_delays(out_times, *stages):
    """Delay of each output edge from the edge that launched it, going back
    through the given edge times one stage at a time (nearest stage first,
    block input last)."""
    if not stages:
        raise ValueError("at least the input edges are needed")
    out_times = np.asarray(out_times, dtype=float)
    launched = out_times
    for edges in stages:
        launched = launch_times(launched, edges)
    return out_times - launched


def noise_rms(freq, density, f_low, f_high):
    """Rms value of a noise density (units per root hertz) between f_low and
    f_high, integrated over log frequency with log-log interpolation at the
    band ends."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be 1-D, of equal length, with at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density contains a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("density must not be negative")
    f_low, f_high = float(f_low), float(f_high)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is empty or outside the sweep "
                         f"{freq[0]:g} to {freq[-1]:g} Hz")

    power = np.maximum(density, 1e-300) ** 2
    log_f = np.log(freq)
    ends = np.log([f_low, f_high])
    inside = (log_f > ends[0]) & (log_f < ends[1])
    grid = np.concatenate(([ends[0]], log_f[inside], [ends[1]]))
    values = np.exp(np.interp(grid, log_f, np.log(power)))
    integrand = values * np.exp(grid)
    return math.sqrt(float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid))))


def edge_jitter(freq, density, slope, vdd):
    """Jitter in seconds of one stage: its output noise from 1/(2 pi t_edge)
    up, over the slope at its crossing, with t_edge = vdd/slope."""
    slope = abs(float(slope))
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"slope must be finite and non-zero, got {slope}")
    f_low = slope / (2 * math.pi * float(vdd))
    return noise_rms(freq, density, f_low, NOISE_STOP) / slope


def root_sum_square(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("root sum of squares needs finite values")
    return float(np.sqrt(np.sum(values**2)))


# bench description

@dataclass
class Stage:
    """A switching node, as named in copy {s} of the circuit. sweep is the
    node that the DC source drives (None where the node rests at its own
    trip point), held the nodes tied to a level ("vdd" or volts)."""
    node: str
    sweep: object = None
    held: dict = field(default_factory=dict)


@dataclass
class Bench:
    circuit: object
    drive: str
    stages: list
    settle: float
    stop: float
    step: float
    probes: list


def level(corner, value):
    return corner.vdd if value == "vdd" else float(value)


def transient_deck(corner, bench, name):
    probes = sorted(set(bench.probes) | {stage.node.format(s="") for stage in bench.stages})
    cards = [
        loop.deck_head(f"pucon {name} delay and edges", corner),
        bench.drive,
        bench.circuit(""),
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {bench.step} {bench.stop} 0 {bench.step}",
        spice.wrap([f"v({probe})" for probe in probes], "wrdata @OUT@"),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


def noise_deck(corner, bench, name, stage, out):
    """A copy of the circuit swept to the point where the stage's node
    crosses vdd/2, then .noise at that node."""
    half = corner.vdd / 2
    cards = [loop.deck_head(f"pucon {name} stage noise at {stage.node.format(s='')}", corner), bench.circuit("1")]
    sources = []
    for number, (node, value) in enumerate(stage.held.items()):
        sources.append(f"vheld{number}")
        cards.append(f"{sources[-1]} {node.format(s='1')} vss dc {level(corner, value)} ac 1")
    node = stage.node.format(s="1")
    control = []
    if stage.sweep is not None:
        source = "vsweep"
        cards.append(f"{source} {stage.sweep.format(s='1')} vss dc {half} ac 1")

        # coarse sweep, then a fine one around the crossing
        control += [
            f"dc {source} 0 {corner.vdd} {COARSE_STEP}",
            f"meas dc rough when v({node})={half}",
            f"let low = rough - {COARSE_STEP}",
            f"let high = rough + {COARSE_STEP}",
            'set low = "$&low"',
            'set high = "$&high"',
            f"dc {source} $low $high {FINE_STEP}",
            f"meas dc trip when v({node})={half}",
            'set trip = "$&trip"',
            f"alter {source} dc = $trip",
        ]
    elif sources:
        source = sources[0]
    else:
        raise ValueError(f"{name}: stage {stage.node} has neither a sweep nor a held node for the noise input")

    # the shunt gives the floating nodes of the dynamic loads a DC value, and its noise is negligible
    cards += [
        ".options sparse rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        f"noise v({node}) {source} dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot previous",
        f"wrdata {out} onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(cards) + "\n"


def stage_jitters(corner, bench, name, folder, run, timeout):
    """Jitter of each stage in seconds, keyed by its node."""
    folder = Path(folder)
    jitters = {}
    for index, stage in enumerate(bench.stages, start=1):
        deck = folder / f"{name}_noise_{index}.sp"
        out = folder / f"{name}_noise_{index}.dat"
        # the output by its name, since ngspice runs in folder, so that the same session elsewhere is the same deck
        deck.write_text(noise_deck(corner, bench, name, stage, out.name))
        log = spice.run(deck, folder, timeout_s=timeout)
        spice.measures(log)
        spectrum = spice.read_wrdata(out)
        if "onoise_spectrum" not in spectrum or "frequency" not in spectrum:
            raise spice.SpiceError(f"{name}: stage {index} wrote no noise spectrum", log)
        node = stage.node.format(s="")
        slope = slowest_slope(run["time"], run[f"v({node})"], corner.vdd / 2, bench.settle)
        jitters[node] = edge_jitter(spectrum["frequency"], spectrum["onoise_spectrum"], slope, corner.vdd)
    return jitters


def crossing_times(run, node, vdd, edge, t_start):
    times = measure.crossings(run["time"], run[f"v({node})"], vdd / 2, edge)
    times = times[times >= t_start]
    if times.size == 0:
        raise RuntimeError(f"no {edge} crossing of {node} after {t_start:g} s")
    return times


def both_edges(run, node, vdd, t_start):
    return np.sort(np.concatenate([crossing_times(run, node, vdd, edge, t_start) for edge in ("rise", "fall")]))


def measured(corner, bench, name, folder, timeout, delay):
    """Transient, then stage noise. delay(run) gives the delays of the block
    in seconds."""
    folder = Path(folder)
    run = loop.simulate(transient_deck(corner, bench, name), folder, name, timeout)
    delays = np.asarray(delay(run), dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise RuntimeError(f"{name}: delays are missing or not positive")
    jitters = stage_jitters(corner, bench, name, folder, run, timeout)
    return {"delay_s": float(np.mean(delays)), "jitter_s": root_sum_square(list(jitters.values())),
            "stages": jitters}


# drives

def tank_drive(vdd, sides=("in",)):
    cards = ["* tank sides in antiphase through the tank's own loss resistance"]
    for side, phase in zip(sides, (0, 180)):
        cards += [
            f"vtank_{side} tank_{side} 0 sin({vdd / 2} {TANK_SWING} {F_DCO} 0 0 {phase})",
            f"rtank_{side} tank_{side} {side} {TANK_IMPEDANCE}",
        ]
    return "\n".join(cards)


def clock_drive(vdd, node, frequency, edge=CLOCK_EDGE, delay=0.2e-9):
    period = 1 / frequency
    return "\n".join([
        f"vclock_{node} source_{node} 0 pulse(0 {vdd} {delay} {edge} {edge} {period / 2 - edge} {period})",
        f"rclock_{node} source_{node} {node} {CLOCK_IMPEDANCE}",
    ])


# blocks

def tank_buffer(corner, folder, timeout):
    """One tank side into the div2 clock pin."""
    def circuit(s):
        return "\n".join([
            f"xdut{s} in{s} ck{s} vdd vss tank_buffer",
            f"xdiv{s} ck{s} q{s} qb{s} vdd vss div2",
            f"cwire{s} ck{s} vss {{wire*4f}}",
            f"cq{s} q{s} vss 10f",
        ])

    # the coupling capacitor blocks DC, so the inverter rests at its own trip point
    stages = [Stage("ck{s}", held={"in{s}": corner.vdd / 2})]
    bench = Bench(circuit, tank_drive(corner.vdd), stages, settle=4e-9, stop=8e-9, step=0.5e-12,
                  probes=["in", "ck"])

    def delay(run):
        delays = []
        for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
            out = crossing_times(run, "ck", corner.vdd, edge_out, bench.settle)
            delays.append(chain_delays(out, crossing_times(run, "in", corner.vdd, edge_in, 0.0)))
        return np.concatenate(delays)

    return measured(corner, bench, "tank_buffer", folder, timeout, delay)


def div2(corner, folder, timeout):
    """Clocked by tank_buffer from one tank side, loaded as in pucon_analog."""
    def circuit(s):
        return "\n".join([
            f"xdut{s} ck{s} q{s} qb{s} vdd vss div2",
            f"xout{s} q{s} out{s} vdd vss out_buffer",
            f"xfb{s} q{s} fb{s} vdd vss div16",
            f"cload{s} out{s} vss 250f",
            f"cwck{s} ck{s} vss {{wire*4f}}",
            f"cwhalf{s} q{s} vss {{wire*6f}}",
            f"cwfb{s} fb{s} vss {{wire*10f}}",
            f"cpd{s} fb{s} vss 5f",
        ])

    # each stage swept at its own input with the clock high, so y, n3 and q are static inverters
    # the falling n3 discharges a precharged node with no DC trip point, so it is taken as the rising one
    stages = [
        Stage("xdut{s}.y", "ck{s}", {"xdut{s}.x": "vdd"}),
        Stage("xdut{s}.n3", "xdut{s}.y", {"ck{s}": "vdd"}),
        Stage("q{s}", "xdut{s}.n3", {"ck{s}": "vdd"}),
    ]
    drive = "\n".join([
        tank_drive(corner.vdd, sides=("tank",)),
        "xbuf tank ck vdd vss tank_buffer",
    ])
    bench = Bench(circuit, drive, stages, settle=4e-9, stop=8e-9, step=0.5e-12, probes=["ck", "q"])

    def delay(run):
        out = both_edges(run, "q", corner.vdd, bench.settle)
        return chain_delays(out, crossing_times(run, "ck", corner.vdd, "rise", 0.0))

    return measured(corner, bench, "div2", folder, timeout, delay)


def div16(corner, folder, timeout):
    """A 1.28 GHz clock with real edges, fb loaded by the bbpd d pin and its wire."""
    def circuit(s):
        return "\n".join([
            f"xdut{s} ck{s} fb{s} vdd vss div16",
            f"xpd{s} fb{s} ref{s} early{s} vdd vss bbpd",
            f"cwfb{s} fb{s} vss {{wire*10f}}",
            f"cearly{s} early{s} vss 5f",
            f"vref{s} ref{s} vss dc 0",
        ])

    # each stage alone, as in div2
    stages = []
    clock = "ck{s}"
    for k in range(1, 5):
        stages += [Stage(f"xdut{{s}}.y{k}", clock, {f"xdut{{s}}.x{k}": "vdd"}),
                   Stage(f"xdut{{s}}.d{k}", f"xdut{{s}}.y{k}", {clock: "vdd"})]
        clock = f"xdut{{s}}.d{k}"
    stages.append(Stage("fb{s}", clock, {"ck{s}": "vdd"}))
    drive = clock_drive(corner.vdd, "ck", F_HALF)
    bench = Bench(circuit, drive, stages, settle=2e-9, stop=2e-9 + 1.2 * loop.T_REF, step=1e-12, probes=["ck", "fb"])

    def delay(run):
        out = both_edges(run, "fb", corner.vdd, bench.settle)
        spacing = np.diff(out) * F_HALF
        if out.size < 2 or np.any(np.abs(spacing - 8) > 0.1):
            raise RuntimeError(f"div16 does not divide by 16: fb edges {spacing} clock periods apart")
        vdd = corner.vdd
        return chain_delays(out, both_edges(run, "xdut.d4", vdd, 0.0),
                            *[crossing_times(run, f"xdut.d{k}", vdd, "rise", 0.0) for k in (3, 2, 1)],
                            crossing_times(run, "ck", vdd, "rise", 0.0))

    return measured(corner, bench, "div16", folder, timeout, delay)


def ref_buffer(corner, folder, timeout):
    """From the pad net, loaded by the bbpd clock pin and the logic clock root."""
    def circuit(s):
        return "\n".join([
            f"xdut{s} ref_in{s} ref_clk{s} vdd vss ref_buffer",
            f"xpd{s} fb{s} ref_clk{s} early{s} vdd vss bbpd",
            f"cwref{s} ref_clk{s} vss {{wire*10f}}",
            f"clogic{s} ref_clk{s} vss 5f",
            f"cearly{s} early{s} vss 5f",
            f"vfb{s} fb{s} vss dc 0",
        ])

    rising, falling = loop.reference_edges(3)
    stages = [Stage("xdut{s}.mid", "ref_in{s}"), Stage("ref_clk{s}", "xdut{s}.mid")]
    bench = Bench(circuit, loop.reference_cards(corner.vdd, rising, falling), stages, settle=1e-9,
                  stop=falling[-1] + 2e-9, step=1e-12, probes=["ref_in", "ref_clk"])

    def delay(run):
        delays = []
        for edge in ("rise", "fall"):
            out = crossing_times(run, "ref_clk", corner.vdd, edge, bench.settle)
            delays.append(chain_delays(out, crossing_times(run, "ref_in", corner.vdd, edge, 0.0)))
        return np.concatenate(delays)

    return measured(corner, bench, "ref_buffer", folder, timeout, delay)


def bbpd(corner, folder, timeout, detector=None):
    """Decision point from the skew sweep of the loop bench, delay from
    alternate early and late feedback edges, and the aperture as the d
    stage's noise over its slope (jitter of x at its trip point, with ck low
    so that x follows d). detector(), when given, returns the decision point
    and the ref_buffer delay of a sweep already run at the corner."""
    folder = Path(folder)
    if detector is None:
        decision, reference_delay = loop.bbpd_offset(corner, folder / "decision", timeout)
    else:
        decision, reference_delay = detector()

    # alternate decisions, far from the decision point
    offsets = [decision + sign * BBPD_SKEW for sign in (-1, 1, -1, 1, -1, 1)]
    deck, rising = loop.bbpd_offset_deck(corner, offsets, reference_delay, extra=["v(xbbpd.x)"])
    run = loop.simulate(deck, folder, "bbpd", timeout)
    ref_clk = crossing_times(run, "ref_clk", corner.vdd, "rise", 0.0)
    delays = []
    for edge in ("rise", "fall"):
        out = crossing_times(run, "early", corner.vdd, edge, rising[1])
        delays.append(out - launch_times(out, ref_clk))
    delays = np.concatenate(delays)
    if delays.size < 4:
        raise RuntimeError(f"bbpd: {delays.size} decisions changed, at least 4 were expected")

    def circuit(s):
        return "\n".join([
            f"xbbpd{s} d{s} ck{s} early{s} vdd vss bbpd",
            f"cwfb{s} d{s} vss {{wire*10f}}",
            f"cearly{s} early{s} vss {{wire*10f}}",
        ])

    stage = Stage("xbbpd{s}.x", "d{s}", {"ck{s}": 0.0})
    bench = Bench(circuit, "", [stage], settle=rising[1], stop=0.0, step=0.0, probes=[])
    jitters = stage_jitters(corner, bench, "bbpd", folder, run, timeout)
    return {"decision_s": float(decision), "aperture_s": jitters["xbbpd.x"], "delay_s": measure.worst(delays, "max"),
            "reference_delay_s": float(reference_delay)}


FIGURES = {
    "tank_buffer": ("delay_s", "jitter_s"),
    "div2": ("delay_s", "jitter_s"),
    "div16": ("delay_s", "jitter_s"),
    "ref_buffer": ("delay_s", "jitter_s"),
    "bbpd": ("decision_s", "aperture_s", "delay_s"),
}


def measure_blocks(corner, folder, timeout, detector=None):
    """Every block at the corner, one after another, with the figures that
    the phase-domain model reads. detector is handed to bbpd."""
    folder = Path(folder)
    functions = {"tank_buffer": tank_buffer, "div2": div2, "div16": div16, "ref_buffer": ref_buffer,
                 "bbpd": lambda *args: bbpd(*args, detector=detector)}
    results = {}
    for name, keys in FIGURES.items():
        figures = functions[name](corner, folder / name, timeout)
        results[name] = {key: float(figures[key]) for key in keys}
        if not all(math.isfinite(value) for value in results[name].values()):
            raise RuntimeError(f"{name}: a figure is not finite: {results[name]}")
    return results
