import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from pucon import dco, measure, spice

# every figure here is an estimate from simulated sensitivities and device noise, because ngspice
# has no periodic noise analysis and its devices are silent in transient

OFFSET = 1e6
# the band below OFFSET that the loop sees, four points a decade, where the noise of a device behind
# a filter (the bias mirror's gate filter) is read rather than extended from OFFSET
BAND = tuple(float(f) for f in np.geomspace(1e3, OFFSET, 13))
KICKS = 32
SPACING = 2
WARM = 2
KICK_CHARGE = 20e-15
START = 3.5e-9
PRERUN = dco.SETTLE + dco.WINDOW + 4 * dco.STEP
BIAS_POINTS = 32
FORCING = 1.0
TIMEOUT = 900
GRID = 1024

# a device whose noise at the tank at OFFSET (flicker and thermal) stays below this share of the
# largest gets no injection run: its flicker is counted at the bound mean(|isf| * |h|), and its
# thermal noise near dc at the density of the oscillation frequency
SIGN_SHARE = 1e-4

SOURCES = (
    ("pair_nmos", r"xdco\.xcore\.xpairn"),
    ("pair_pmos", r"xdco\.xcore\.xpairp"),
    ("tail", r"xdco\.xcore\.xtail\b"),
    ("bias", r"xdco\.xbias\."),
    ("coil", r"xdco\.xcoil\."),
    ("banks", r"xdco\.(xpvt|xacq|xcore)\."),
    ("tank_buffers", r"xbuf[pn]\."),
)

# onoise_rp at the top level, onoise_r.xdco.xcoil.rloss and onoise.m.xbufn.xmn1.msky130_... below it
NOISE_NAME = re.compile(r"^onoise[._](?:[a-z]\.)?(?P<path>.+)$")
TOTALS = ("onoise_spectrum", "inoise_spectrum", "onoise_total", "inoise_total")
FLICKER_SUFFIX = re.compile(r"[._]1overf$")
SOURCE_STEPPING = "Starting source stepping"


# hajimiri-lee

def white_level(isf_rms, density, q_max, offset=OFFSET):
    """Single-sideband phase noise in dBc/Hz at offset from a white current
    noise density (A^2/Hz) weighted by the rms of the effective ISF."""
    return _dbc(isf_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def corner(flicker_corner, isf_dc, isf_rms):
    """1/f^3 corner of the phase noise from the flicker corner of the
    current noise."""
    if not isf_rms > 0:
        raise ValueError(f"ISF rms must be positive, got {isf_rms}")
    return flicker_corner * (isf_dc / isf_rms) ** 2


def leeson_level(temp_c, resistance, capacitance, amplitude, offset=OFFSET):
    """Leeson's 1/f^2 level (noise factor 1) of an LC tank with parallel
    resistance, kT/(R C^2 A^2 dw^2), A the peak voltage across it."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    return _dbc(kt / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2))


def _dbc(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise ValueError(f"phase noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


# isf

def _samples(phases, values):
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 4:
        raise ValueError("at least four phases with one value each are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sampled value is not finite")
    order = np.argsort(phases)
    return phases[order], values[order]


def periodic(phases, values, grid=GRID):
    """values sampled at phases (radians, any order) interpolated linearly
    and periodically onto grid uniform points from 0."""
    phases, values = _samples(phases, values)
    points = np.arange(grid) * 2 * math.pi / grid
    return np.interp(points, phases, values, period=2 * math.pi)


def smooth_periodic(phases, values, grid=GRID):
    """As periodic, through a periodic cubic spline, for smooth functions
    such as the ISF."""
    phases, values = _samples(phases, values)
    x = np.append(phases, phases[0] + 2 * math.pi)
    y = np.append(values, values[0])
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share a phase")
    points = np.arange(grid) * 2 * math.pi / grid
    points = np.where(points < x[0], points + 2 * math.pi, points)
    return CubicSpline(x, y, bc_type="periodic")(points)


def isf_statistics(phases, isf):
    """rms and dc of an ISF sampled at phases."""
    gamma = smooth_periodic(phases, isf)
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def kick_times(period, count=KICKS, spacing=SPACING, start=START, step=dco.STEP, warm=WARM):
    """Kick starts on the step grid, spacing periods plus 1/count of a period
    apart, so the kicks walk once through the cycle. The first warm kicks
    take the phases of the last ones and are not used."""
    times = start + np.arange(count + warm) * (spacing + 1.0 / count) * period
    return np.round(times / step) * step


def kick_card(times, charge, step=dco.STEP, name="iisf"):
    """Current source across the tank (into outp, out of outn) giving charge
    in a trapezoid of one step up, two flat and one down at each time. Every
    corner lies on the step grid, so the trapezoidal rule integrates the
    charge exactly."""
    level = charge / (3 * step)
    points = ["0", "0"]
    for start in times:
        for offset, value in ((0, 0.0), (1, level), (3, level), (4, 0.0)):
            points += [f"{start + offset * step:.12e}", f"{value:.6e}"]
    return spice.wrap(points + [")"], f"{name} outn outp pwl(")


def zero_crossings(t, v):
    """Rising and falling zero crossings in time order, with +1 for rising."""
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    times = np.concatenate((rises, falls))
    edges = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    order = np.argsort(times)
    return times[order], edges[order]


def isf_from_runs(t_plus, v_plus, t_minus, v_minus, kicks, charge, period, end, warm=WARM):
    """Phase at the kick centres (0 at the positive peak of the tank voltage)
    and phase shift per coulomb of each kick after the first warm ones, from
    two runs kicked with +charge and -charge at the same times. Half the
    difference of the crossing times gives the phase moved by +charge, and
    the shift of kick k is its change from the last crossing before kick k
    to the last crossing before kick k + 1 (end for the last kick).

    The amplitude disturbance of a kick turns into phase for a few periods
    after it, and what is left at the next kick is counted there. The kicks
    walk through the cycle in small phase steps and the warm kicks take the
    phases of the last ones, so this only smooths the ISF over a few kicks."""
    plus, edges_plus = zero_crossings(t_plus, v_plus)
    minus, edges_minus = zero_crossings(t_minus, v_minus)
    if plus.size != minus.size or np.any(edges_plus != edges_minus):
        raise ValueError(f"the kicked runs differ in their zero crossings ({plus.size} and {minus.size})")
    moved = (minus - plus) / 2
    if np.max(np.abs(moved)) > period / 8:
        raise ValueError("the kicks move the phase by more than 1/8 of a period, so they are not small")
    shift = 2 * math.pi / period * moved
    middle = (plus + minus) / 2
    rises = middle[edges_plus > 0]

    kicks = np.asarray(kicks, dtype=float)
    if kicks.size <= warm + 3 or np.any(np.diff(kicks) <= 0) or not end > kicks[-1]:
        raise ValueError("kick times must rise, end after the last, and leave at least four kicks")
    if rises.size == 0 or rises[0] > kicks[0] - period or middle[-1] < end:
        raise ValueError("the runs do not hold a whole period before the first kick and up to the end")

    marks = np.append(kicks, end)
    before = np.searchsorted(middle, marks) - 1
    steps = np.diff(shift[before])[warm:] / charge
    centres = kicks[warm:] + 2 * dco.STEP
    last_rise = rises[np.searchsorted(rises, centres) - 1]
    phases = np.mod(2 * math.pi * (centres - last_rise) / period - math.pi / 2, 2 * math.pi)
    return phases, steps


def peak_amplitude(t, v, start, stop):
    """Median over the whole periods between start and stop of the peak of
    |v|."""
    rises = measure.crossings(t, v, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise ValueError("fewer than two whole periods for the amplitude")
    t = np.asarray(t)
    v = np.abs(np.asarray(v))
    peaks = [np.max(v[(t >= a) & (t < b)]) for a, b in zip(rises[:-1], rises[1:])]
    return float(np.median(peaks))


# noise sweeps

def noise_table(path, frequencies):
    """Every vector of ngspice's noise1 plot at each of frequencies, one
    dict of name to value a frequency, from the plot written by wrdata
    with wr_singlescale and wr_vecnames (wrdata file all). A missing,
    truncated or garbled file raises, as does a frequency the file does
    not hold once."""
    path = Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is incomplete, so the file may be truncated")
    lines = text.rstrip().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    # the scale comes first, and all writes it once more as a vector
    names = lines[0].split()
    if names[:2] != ["frequency", "frequency"]:
        raise ValueError(f"{path}: the header does not begin with the frequency scale and vector")
    names = names[1:]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a vector appears more than once")
    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None
    if data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[1]} data columns under {len(names) + 1} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data contains a non-finite value")

    rows = []
    for frequency in frequencies:
        found = np.flatnonzero(np.isclose(data[:, 0], frequency, rtol=1e-9, atol=0))
        if found.size != 1:
            raise ValueError(f"{path}: {found.size} rows at {frequency:g} Hz")
        rows.append(dict(zip(names, data[found[0], 1:])))
    return rows


def noise_densities(values, source="noise sweep"):
    """Output noise density of each device, its flicker part and the totals
    from the vectors of ngspice's noise1 plot at one frequency (a row of
    noise_table). Returns (frequency, output total, input-referred total,
    {device: (total, flicker)}) in V/sqrt(Hz) and A/sqrt(Hz). The squared
    device totals must add up to the output total."""
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum") if name not in values]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    names = {}
    for name, value in values.items():
        match = NOISE_NAME.match(name)
        if match and name not in TOTALS:
            names[match["path"]] = value
    if not names:
        raise ValueError(f"{source}: no device noise")

    devices = {}
    for path, value in names.items():
        parent = _component_of(path, names)
        if parent is None:
            devices.setdefault(path, [0.0, 0.0])[0] = value
    for path, value in names.items():
        if FLICKER_SUFFIX.search(path):
            parent = _component_of(path, names)
            if parent is None:
                raise ValueError(f"{source}: flicker entry {path} has no device")
            devices[parent][1] = value

    total = values["onoise_spectrum"]
    added = math.sqrt(sum(value[0] ** 2 for value in devices.values()))
    if not abs(added / total - 1) < 1e-3:
        raise ValueError(f"{source}: device noise adds up to {added:.4g}, not the total {total:.4g}")
    return values["frequency"], total, values["inoise_spectrum"], {k: tuple(v) for k, v in devices.items()}


def _component_of(path, names):
    for index in range(len(path) - 1, 0, -1):
        if path[index] in "._" and path[:index] in names:
            return path[:index]
    return None


def source_of(device):
    for name, pattern in SOURCES:
        if re.match(pattern, device):
            return name
    return "other"


# the extracted core numbers its devices, so inside dco_core a device's source follows from its
# model and gate net rather than its name
CORE_ROLES = (
    ("pair_nmos", "sky130_fd_pr__nfet_01v8_lvt", None),
    ("pair_pmos", "sky130_fd_pr__pfet_01v8_lvt", None),
    ("tail", "sky130_fd_pr__nfet_01v8", "tail_gate"),
)


def source_in(device, cells, top):
    """The source of a device path, found through the hierarchy where it lies in dco_core."""
    found = _leaf(device, cells, top)
    if found is not None:
        parent, model, nodes, _ = found
        if parent == "dco_core":
            for name, kit_model, gate in CORE_ROLES:
                if model == kit_model and (gate is None or (len(nodes) > 1 and nodes[1] == gate)):
                    return name
            return "banks"
    return source_of(device)


def _leaf(device, cells, top):
    """(parent model, model, nodes in the parent's own names, nodes flattened) of the first
    instance on a device path whose model is not a subcircuit that cells holds."""
    instances, parent, mapping, prefix = top, None, {}, ""
    for part in device.split("."):
        match = [entry for entry in instances if entry[0] == part]
        if not match:
            return None
        _, nodes, model = match[0]
        flat = [mapping.get(node, node if not prefix or node == "0" else prefix + node) for node in nodes]
        if model not in cells:
            return parent, model, nodes, flat
        ports, children = cells[model]
        if len(ports) != len(flat):
            raise ValueError(f"{part} has {len(flat)} nodes for the {len(ports)} ports of {model}")
        mapping = dict(zip(ports, flat))
        prefix = prefix + part + "."
        parent, instances = model, children
    return None


# hierarchy

def read_cells(*texts):
    """Subcircuits of SPICE texts as {name: (ports, [(instance, nodes,
    model)])}, continuation lines joined and parameters dropped."""
    cells = {}
    for text in texts:
        current = None
        for line in _joined(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
                cells[current[0]] = current[1:]
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith(("x", "r")):
                current[2].append(_instance(head, words))
    return cells


def _instance(head, words):
    """(name, nodes, model) of a subcircuit instance, or of a plain resistor as model "resistor"."""
    plain = [w.lower() for w in words[1:] if "=" not in w]
    if head.startswith("r"):
        return head, plain[:2], "resistor"
    return head, plain[:-1], plain[-1]


def top_instances(text):
    """Instance lines outside any subcircuit of a deck."""
    found, depth = [], 0
    for line in _joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head.startswith(".ends"):
            depth -= 1
        elif depth == 0 and head.startswith(("x", "r")):
            found.append(_instance(head, words))
    return found


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device_terminals(device, cells, top):
    """Flattened nodes across which a device's noise current flows: drain
    and source of a kit MOSFET, the two ends of a kit or plain resistor.
    device is a path such as xdco.xcore.xpairn1.msky130_fd_pr__nfet_01v8_lvt
    or xdco.xcoil.rloss."""
    found = _leaf(device, cells, top)
    if found is None:
        return None
    _, model, _, flat = found
    if "fet" in model:
        return flat[0], flat[2]
    if "res" in model:
        return flat[0], flat[1]
    return None


# runs

def _control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def prerun(cards, folder, stop=PRERUN, step=dco.STEP):
    """Differential tank capacitance at the operating point, fitted with the
    coil's inductance to the impedance from 0.8 to 1.25 times F_AC, then
    the start-up transient of both tank nodes, and whether the operating
    point needed source stepping."""
    control = _control([
        f"ac lin 5 {0.8 * dco.F_AC} {1.25 * dco.F_AC}",
        "let zr = real(v(outp)-v(outn))",
        "let zi = imag(v(outp)-v(outn))",
        "wrdata ac.txt zr zi",
        "destroy all",
        "save v(outp) v(outn)",
        f"tran {step} {stop} 0 {step}",
        "wrdata start.txt v(outp) v(outn)",
    ])
    folder = Path(folder)
    for stale in ("ac.txt", "start.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = spice.run("\n".join(cards + [dco.KLU, ""] + control), folder, timeout_s=TIMEOUT)
    impedance = spice.read_wrdata(folder / "ac.txt")
    if not {"frequency", "zr", "zi"} <= impedance.keys() or impedance["frequency"].size < 3:
        raise ValueError(f"{folder}: the tank impedance sweep is incomplete")
    capacitance, _ = measure.tank_from_ac(impedance["frequency"], np.ones(impedance["zr"].size),
                                          impedance["zr"] + 1j * impedance["zi"])
    data = spice.read_wrdata(folder / "start.txt")
    return capacitance, data["time"], data["v(outp)"], data["v(outn)"], SOURCE_STEPPING in log


def kicked_run(cards, folder, kicks, charge, stop, step=dco.STEP):
    control = _control([
        "save v(outp) v(outn)",
        f"tran {step} {stop} 0 {step}",
        "let vd = v(outp)-v(outn)",
        "wrdata kicked.txt vd",
    ])
    folder = Path(folder)
    (folder / "kicked.txt").unlink(missing_ok=True)
    deck = cards + [dco.KLU, "", "* isf kicks", kick_card(kicks, charge, step)]
    spice.run("\n".join(deck + [""] + control), folder, timeout_s=TIMEOUT)
    data = spice.read_wrdata(folder / "kicked.txt")
    if "vd" not in data:
        raise ValueError(f"{folder}: no tank voltage")
    return data["time"], data["vd"]


def forcing_cards(inductance=FORCING):
    # the tank nodes are held at each bias point through inductors that are open at the noise
    # frequencies, so the device noise is not shorted. The points are quasi-static: every other node
    # settles to dc, so the lag of the tail node and the swing of the bank plates and of the tank
    # buffer inputs are not followed.
    return [
        "* bias point forcing",
        f"lforcep outp forcep {inductance}",
        "vforcep forcep 0 dc 0",
        f"lforcen outn forcen {inductance}",
        "vforcen forcen 0 dc 0",
    ]


def noise_run(cards, folder, bias, frequencies, band=None):
    """Device noise at each bias point (vp, vn) and frequency, with the
    tank's own probe source (iprobe) as the input, and at each frequency of
    band (optional) from a second, logarithmic sweep. Returns
    result[point][frequency index] as from noise_densities, the band's
    frequencies after the others."""
    folder = Path(folder)
    sweeps = [("noise", frequencies, sweep_card(frequencies))]
    if band is not None:
        sweeps.append(("band", band, band_card(band)))
    lines = []
    for index, (vp, vn) in enumerate(bias):
        lines += [f"alter vforcep dc = {vp:.6f}", f"alter vforcen dc = {vn:.6f}"]
        for stem, _, card in sweeps:
            name = f"{stem}_{index}.txt"
            (folder / name).unlink(missing_ok=True)
            lines += [f"noise v(outp,outn) iprobe {card} 1", "setplot noise1", f"wrdata {name} all", "destroy all"]
    # the default solver, since KLU breaks the noise analysis
    spice.run("\n".join(cards + [""] + forcing_cards() + [""] + _control(lines)), folder, timeout_s=TIMEOUT)
    return [[noise_densities(values, f"bias point {index}")
             for stem, wanted, _ in sweeps for values in noise_table(folder / f"{stem}_{index}.txt", wanted)]
            for index in range(len(bias))]


def sweep_card(frequencies):
    """A linear sweep through frequencies, which must be evenly spaced, so
    that one noise analysis, and one operating point, serves them all."""
    ordered = np.sort(np.asarray(frequencies, dtype=float))
    if ordered.size == 0 or not ordered[0] > 0 or np.any(np.diff(ordered) <= 0):
        raise ValueError(f"noise frequencies must be distinct and positive, got {frequencies}")
    if ordered.size > 2 and not np.allclose(np.diff(ordered), ordered[1] - ordered[0], rtol=1e-9, atol=0):
        raise ValueError(f"noise frequencies must be evenly spaced, got {frequencies}")
    return f"lin {ordered.size} {ordered[0]:.6e} {ordered[-1]:.6e}"


def band_card(frequencies):
    """A sweep by decades through frequencies, which must rise by a whole
    number of points a decade."""
    ordered = np.asarray(frequencies, dtype=float)
    if ordered.size < 2 or not ordered[0] > 0 or np.any(np.diff(ordered) <= 0):
        raise ValueError(f"band frequencies must rise from a positive one, got {frequencies}")
    per_decade = (ordered.size - 1) / math.log10(ordered[-1] / ordered[0])
    steps = np.log10(ordered[1:] / ordered[:-1])
    if abs(per_decade - round(per_decade)) > 1e-6 or not np.allclose(steps, 1 / per_decade, rtol=1e-9, atol=0):
        raise ValueError(f"band frequencies must take a whole number of even steps a decade, got {frequencies}")
    return f"dec {round(per_decade)} {ordered[0]:.6e} {ordered[-1]:.6e}"


def shared_injections(terminals):
    """Each distinct pair of terminals once, in the direction first met, and the column and
    direction (+1 or -1) of each device's pair. Devices across the same two nodes (the fingers of a
    drawn device, or a device drawn the other way round) share one injection, because the transfer
    of a current across b and a is exactly that across a and b negated."""
    unique, columns, directions = [], [], []
    for first, second in terminals:
        if (first, second) in unique:
            columns.append(unique.index((first, second)))
            directions.append(1)
        elif (second, first) in unique:
            columns.append(unique.index((second, first)))
            directions.append(-1)
        else:
            unique.append((first, second))
            columns.append(len(unique) - 1)
            directions.append(1)
    return unique, columns, directions


def injection_run(cards, folder, bias, terminals, frequency=OFFSET):
    """Signed differential tank voltage for 1 A injected across each pair of
    terminals at each bias point, as an array [point, device]."""
    folder = Path(folder)
    sources = [f"iinj{n} {a} {b} dc 0 ac 0" for n, (a, b) in enumerate(terminals)]
    lines = ["alter @iprobe[acmag] = 0"]
    for index, (vp, vn) in enumerate(bias):
        lines += [f"alter vforcep dc = {vp:.6f}", f"alter vforcen dc = {vn:.6f}"]
        for n in range(len(terminals)):
            lines += [f"alter @iinj{n}[acmag] = 1", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                      f"let h_{index}_{n} = real(v(outp)-v(outn))", f"print h_{index}_{n} >> injection.txt",
                      "destroy all", f"alter @iinj{n}[acmag] = 0"]
    (folder / "injection.txt").unlink(missing_ok=True)
    deck = cards + [dco.KLU, ""] + forcing_cards() + ["", "* sign injections at the offset"] + sources
    spice.run("\n".join(deck + [""] + _control(lines)), folder, timeout_s=TIMEOUT)
    names = [f"h_{index}_{n}" for index in range(len(bias)) for n in range(len(terminals))]
    values = spice.measures((folder / "injection.txt").read_text(), required=names)
    return np.array([[values[f"h_{index}_{n}"] for n in range(len(terminals))] for index in range(len(bias))])


# cycle

def cycle_bias(t, vp, vn, points=BIAS_POINTS):
    """Tank node voltages at points uniform phases of the last whole cycle
    of a run, phase 0 at the positive peak of vp - vn, and the period."""
    vd = vp - vn
    rises = measure.crossings(t, vd, 0.0, "rise")
    if rises.size < 3:
        raise ValueError("the start-up run holds fewer than two whole periods")
    period = rises[-1] - rises[-2]
    phases = np.arange(points) * 2 * math.pi / points
    times = rises[-2] + np.mod(phases + math.pi / 2, 2 * math.pi) / (2 * math.pi) * period
    return phases, list(zip(np.interp(times, t, vp), np.interp(times, t, vn))), period


def source_levels(phases, isf_per_coulomb, bias_phases, white, flicker, signs, low_white=None, offset=OFFSET,
                  roles=None):
    """Phase noise of each source from per-device current densities at the
    bias phases. white maps a device to its thermal density at the tank
    (A^2/Hz) at the oscillation frequency at each bias phase, flicker to its
    flicker density at offset, low_white (optional) to its thermal density at
    offset, and signs maps a device to the sign of its transfer at offset at
    each bias phase, or None. roles (optional) maps a device to its source
    where its name alone does not tell.

    The 1/f^2 level is mean(isf^2 * white) / (2 dw^2), with isf in rad/C,
    which takes the density at the oscillation frequency for the noise near
    dc and near every harmonic. For a device with a sign and a low_white, the
    part near dc, (mean(isf * sign * sqrt(white)))^2 / (2 dw^2), is taken out
    and the same term from the density at offset put in its place, because
    noise behind a filter, as in the bias mirror, is larger near dc than at
    the oscillation frequency. The sign of the transfer at the oscillation
    frequency is taken to be that at offset.

    The flicker term treats each device's noise as one slow process
    modulated along the cycle, (mean(isf * sign * sqrt(flicker)))^2 /
    (2 dw^2), and without a sign the bound mean(|isf| * sqrt(flicker))
    takes its place. The corner is where the two terms meet."""
    gamma = smooth_periodic(phases, isf_per_coulomb)
    scale = 2 * (2 * math.pi * offset) ** 2
    low_white = low_white or {}
    roles = roles or {}

    def signed_mean(values, sign):
        return float(np.mean(gamma * periodic(bias_phases, np.sqrt(np.asarray(values, dtype=float)) * sign)))

    totals = {}
    for device, density in white.items():
        name = roles.get(device) or source_of(device)
        level = float(np.mean(gamma ** 2 * periodic(bias_phases, density))) / scale
        sign = signs.get(device)
        if sign is None:
            amplitude = np.sqrt(np.asarray(flicker[device], dtype=float))
            weight = float(np.mean(np.abs(gamma) * periodic(bias_phases, amplitude)))
        else:
            sign = np.asarray(sign, dtype=float)
            weight = signed_mean(flicker[device], sign)
            if device in low_white:
                level += (signed_mean(low_white[device], sign) ** 2 - signed_mean(density, sign) ** 2) / scale
        white_total, flicker_total = totals.get(name, (0.0, 0.0))
        totals[name] = (white_total + level, flicker_total + weight ** 2 / scale)
    return totals


def device_densities(points_noise, points):
    """Per-device densities referred to a current across the tank, from the
    noise at the oscillation frequency and at offset of each bias
    point: thermal at the oscillation frequency, and flicker and thermal
    at offset, each an array over the bias points."""
    white, flicker, low_white = {}, {}, {}
    for index, (high, low) in enumerate(points_noise):
        _, out_high, in_high, devices_high = high
        _, out_low, in_low, devices_low = low
        for device, (total, flick) in devices_high.items():
            thermal = max(total ** 2 - flick ** 2, 0.0)
            white.setdefault(device, np.zeros(points))[index] = thermal * (in_high / out_high) ** 2
        for device, (total, flick) in devices_low.items():
            flicker.setdefault(device, np.zeros(points))[index] = flick ** 2 * (in_low / out_low) ** 2
            low_white.setdefault(device, np.zeros(points))[index] = (max(total ** 2 - flick ** 2, 0.0)
                                                                     * (in_low / out_low) ** 2)
    if white.keys() != flicker.keys():
        raise ValueError("the noise at the two frequencies lists different devices")
    return white, flicker, low_white


def band_densities(points_band, points):
    """Flicker and thermal densities referred to a current across the tank
    at each frequency of a band, from the band's rows of each bias point
    (points_band[point][frequency index]), each an array [frequency,
    point], and the band's frequencies."""
    frequencies = [row[0] for row in points_band[0]]
    flicker, low_white = {}, {}
    for index, rows in enumerate(points_band):
        if [row[0] for row in rows] != frequencies:
            raise ValueError(f"bias point {index} holds other band frequencies")
        for column, (_, out, referred, devices) in enumerate(rows):
            gain = (referred / out) ** 2
            for device, (total, flick) in devices.items():
                flicker.setdefault(device, np.zeros((len(frequencies), points)))[column, index] = flick ** 2 * gain
                low_white.setdefault(device, np.zeros((len(frequencies), points)))[column, index] = (
                    max(total ** 2 - flick ** 2, 0.0) * gain)
    return np.asarray(frequencies, dtype=float), flicker, low_white


def source_spectra(phases, isf_per_coulomb, bias_phases, white, band, signs, roles=None, offset=OFFSET):
    """L(f) (1/Hz) of each source at each frequency of band = (frequencies,
    flicker, low_white), whose densities are arrays [frequency, point] and
    whose last frequency is offset, the other arguments as in
    source_levels.

    The part upconverted from the harmonics stays a 1/f^2 level from the
    density at the oscillation frequency. The part near dc is read at each
    frequency, (mean(isf * sign * sqrt(flicker)))^2 + (mean(isf * sign *
    sqrt(thermal)))^2 over 2 (2 pi f)^2, so that noise behind a filter keeps
    the filter's shape. A device without a sign takes the bound
    mean(|isf| * sqrt(flicker)) for its flicker and keeps its thermal
    noise near dc at the density of the oscillation frequency, as in
    source_levels, whose levels at offset these spectra meet."""
    frequencies, flicker, low_white = band
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or not frequencies[0] > 0:
        raise ValueError("the band's frequencies must rise from a positive one")
    if not math.isclose(frequencies[-1], offset, rel_tol=1e-9):
        raise ValueError(f"the band ends at {frequencies[-1]:g} Hz, not at the offset {offset:g} Hz")
    gamma = smooth_periodic(phases, isf_per_coulomb)
    scale = 2 * (2 * math.pi * offset) ** 2
    scales = 2 * (2 * math.pi * frequencies) ** 2
    roles = roles or {}

    def mean_of(values, sign):
        return np.array([np.mean(gamma * periodic(bias_phases, np.sqrt(np.asarray(row, dtype=float)) * sign))
                         for row in np.atleast_2d(values)])

    spectra = {}
    for device, density in white.items():
        if device not in flicker or device not in low_white:
            raise ValueError(f"{device} has no noise in the band")
        name = roles.get(device) or source_of(device)
        harmonics = float(np.mean(gamma ** 2 * periodic(bias_phases, density))) / scale
        sign = signs.get(device)
        if sign is None:
            near_dc = np.array([np.mean(np.abs(gamma) * periodic(bias_phases, np.sqrt(np.asarray(row, dtype=float))))
                                for row in flicker[device]]) ** 2
        else:
            sign = np.asarray(sign, dtype=float)
            harmonics -= float(mean_of(density, sign)[0]) ** 2 / scale
            near_dc = mean_of(flicker[device], sign) ** 2 + mean_of(low_white[device], sign) ** 2
        spectrum = harmonics * (offset / frequencies) ** 2 + near_dc / scales
        spectra[name] = spectra.get(name, 0.0) + spectrum
    return spectra


def sign_devices(white, flicker, low_white, cells, top):
    """The devices whose noise at offset matters, for which the sign of the
    transfer is injected, and the terminals of each. top holds the deck's
    top-level instances (top_instances)."""
    slow = {device: flicker[device] + low_white[device] for device in flicker}
    largest = max(float(np.max(values)) for values in slow.values())
    chosen, terminals = [], []
    for device, values in slow.items():
        if largest > 0 and np.max(values) >= SIGN_SHARE * largest:
            pair = device_terminals(device, cells, top)
            if pair is None:
                raise ValueError(f"{device} is noisy at {OFFSET:g} Hz but its terminals can't be found")
            chosen.append(device)
            terminals.append(pair)
    return chosen, terminals


def estimate(setup, folder, code=dco.CENTRE, kicks=KICKS, points=BIAS_POINTS):
    """DCO phase noise at setup's corner and temperature for code, from the
    dco bench's deck (tank buffers as load). Returns the dict that the
    phase-domain model reads."""
    cards = dco.deck_cards(setup, f"pucon dco noise at {setup.temp:g} C", code.pins())
    cells = read_cells(Path(setup.netlist).read_text(), dco.PARENT.read_text())
    return phase_noise(cards, folder, cells, kicks, points)


def phase_noise(cards, folder, cells, kicks=KICKS, points=BIAS_POINTS):
    """Phase noise of the oscillator in cards, whose tank nodes are outp and
    outn and whose current source iprobe (ac 1) drives the tank. cells holds
    the subcircuits (read_cells) through which flicker devices are found."""
    folder = Path(folder)
    for sub in ("start", "plus", "minus", "noise", "injection"):
        (folder / sub).mkdir(parents=True, exist_ok=True)

    # the bias points come from the last cycle of the start-up run, while the tail bias is still
    # creeping, so they can differ slightly from the swing during the later kicks
    capacitance, t, vp, vn, stepped = prerun(cards, folder / "start")
    frequency, _ = dco.tank_frequency(t, vp - vn)
    bias_phases, bias, period = cycle_bias(t, vp, vn, points)
    times = kick_times(period, kicks)
    end = times[-1] + (SPACING + 1.0 / kicks) * period
    stop = end + period
    top = top_instances("\n".join(cards))

    # Where plain newton fails at the start-up run's operating point (the cold corner, see
    # deck_cards), it fails at the bias points too, and source stepping follows 30 lost
    # iterations. Going straight to source stepping there gives the same points in half the
    # iterations.
    point_cards = cards + [".options noopiter"] if stepped else cards

    # One session at a time: an ngspice that shares its core with another costs more processor
    # time than the same run alone, and the bench that calls this runs beside others.
    t_plus, v_plus = kicked_run(cards, folder / "plus", times, KICK_CHARGE, stop)
    t_minus, v_minus = kicked_run(cards, folder / "minus", times, -KICK_CHARGE, stop)
    points_noise = noise_run(point_cards, folder / "noise", bias, [dco.F_AC], band=BAND)
    white, flicker, low_white = device_densities([(rows[0], rows[-1]) for rows in points_noise], points)
    band = band_densities([rows[1:] for rows in points_noise], points)
    chosen, terminals = sign_devices(white, flicker, low_white, cells, top)
    signs = {}
    if chosen:
        unique, columns, directions = shared_injections(terminals)
        transfer = injection_run(point_cards, folder / "injection", bias, unique)
        signs = {device: direction * np.sign(transfer[:, column])
                 for device, column, direction in zip(chosen, columns, directions)}

    phases, per_coulomb = isf_from_runs(t_plus, v_plus, t_minus, v_minus, times, KICK_CHARGE, period, end)
    amplitude = peak_amplitude(t_plus, v_plus, times[WARM], end)
    q_max = capacitance * amplitude
    isf = per_coulomb * q_max
    isf_rms, isf_dc = isf_statistics(phases, isf)

    roles = {device: source_in(device, cells, top) for device in white}
    totals = source_levels(phases, per_coulomb, bias_phases, white, flicker, signs, low_white, roles=roles)
    silent = [name for name, (level, flick) in totals.items() if not level > 0 and flick > 0]
    if silent:
        raise ValueError(f"{', '.join(silent)} show flicker noise but no white noise")
    spectra = source_spectra(phases, per_coulomb, bias_phases, white, band, signs, roles)
    sources = {name: {"l1m_dbc": _dbc(level), "corner_hz": OFFSET * flick / level,
                      "band_dbc": [_dbc(value) for value in spectra[name]]}
               for name, (level, flick) in totals.items() if level > 0}
    white_sum = sum(level for level, _ in totals.values())
    flicker_sum = sum(flick for _, flick in totals.values())
    return {
        "sources": sources,
        "total_l1m_dbc": _dbc(white_sum),
        "total_corner_hz": OFFSET * flicker_sum / white_sum,
        "band_hz": [float(f) for f in band[0]],
        "total_band_dbc": [_dbc(sum(spectrum[column] for name, spectrum in spectra.items() if name in sources))
                           for column in range(len(band[0]))],
        "isf_rms": isf_rms,
        "isf_dc": isf_dc,
        "isf": [float(value) for value in isf[np.argsort(phases)]],
        "isf_phases": [float(value) for value in np.sort(phases)],
        "frequency_hz": frequency,
        "amplitude_v": amplitude,
        "q_max_c": q_max,
        "capacitance_f": capacitance,
        "estimate": "from simulated sensitivities and device noise",
    }
