import json
import math
import os
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pucon import measure, spice

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "spice" / "dco.spice"

F_TARGET = 2.56e9
F_AC = 2.56e9
STEP = 1.0 / (200 * F_TARGET)
PVT_CODES = 80
BANK_CELLS = 64
TEMPERATURES = (-40.0, 125.0)
TRACKING_GROUP = 16
TIMEOUT = 1200

# transient anchors
# The tank frequency follows its swing, and the steady swing differs from code to code and from
# corner to corner, so no single kick starts every code at its own swing. In the bench's runs at
# tt -40 and ss 125 C on the extracted core, a read over 3 to 4.5 ns differs from the read over 3 to
# 5 ns by 6 to 76 ppm, and below 2.67 GHz it can hold fewer than MIN_PERIODS whole periods.
KICK = 40e-3
SETTLE = 3e-9
WINDOW = 2e-9
MIN_PERIODS = 3

# the bank plates, the tracking taps and the tail bias drift for tens of ns after start-up,
# so settled frequencies come from an exponential fitted over a longer run. In the cold a slower
# part remains: at tt and ss -40 C a fit over 5 to 10 ns lands 7 to 10 ppm below one over 10 to
# 20 ns, and a fit that starts at 3 or 4 ns lands 5 to 10 ppm lower still.
LONG = 10e-9
FIT_START = 5e-9
TAU_LIMITS = (0.2e-9, 50e-9)
SETTLED_TOLERANCE = 20e-6

# div2 clock pin gates (about 5 um of 0.15 um gate) on the tank buffer output
DIV2_CLOCK_PIN = 9e-15
SUPPLY_NET = "vdd_dco"
# The transient and AC runs of the oscillator use KLU, the other sparse solver that ngspice
# carries: on the extracted core it gave the same tank waveform, step for step, to 1e-12 in
# frequency, and the same AC impedances to ten digits, in a fifth less time. The noise
# analysis stays on the default solver, because KLU breaks it.
KLU = ".options klu"


@dataclass(frozen=True)
class Code:
    pvt: int
    acq: int
    trk: int

    def __post_init__(self):
        for name, value, top in (("pvt", self.pvt, PVT_CODES - 1), ("acq", self.acq, BANK_CELLS),
                                 ("trk", self.trk, BANK_CELLS)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"{name} code must be an integer from 0 to {top}, got {value!r}")

    def pins(self):
        levels = {f"pvt{i}": on for i, on in enumerate(pvt_pins(self.pvt))}
        levels.update({f"acq{i}": on for i, on in enumerate(thermometer_pins(self.acq))})
        levels.update({f"trk{i}": on for i, on in enumerate(thermometer_pins(self.trk))})
        return levels

    def __str__(self):
        return f"pvt {self.pvt} acq {self.acq} trk {self.trk}"


CENTRE = Code(40, 32, 32)
SWEEP_BASE = Code(0, 0, 32)
ALL_OFF = Code(0, 0, 0)
ALL_ON = Code(PVT_CODES - 1, BANK_CELLS, BANK_CELLS)
ACQ_ENDS = (Code(CENTRE.pvt, 0, CENTRE.trk), Code(CENTRE.pvt, BANK_CELLS, CENTRE.trk))


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    vdd: float
    temp: float


@dataclass(frozen=True)
class Transient:
    code: Code
    temp: float
    frequency: float
    amplitude: float
    settled: float = math.nan
    tau: float = math.nan


# code arithmetic

def pvt_pins(code):
    """Levels of pvt0..pvt7 for a PVT code: the low four bits on the binary
    cells, then code // 16 thermometric cells."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < PVT_CODES:
        raise ValueError(f"PVT code must be an integer from 0 to {PVT_CODES - 1}, got {code!r}")
    binary, cells = code % 16, code // 16
    return [bool(binary >> bit & 1) for bit in range(4)] + [cell < cells for cell in range(4)]


def thermometer_pins(code, count=BANK_CELLS):
    """Levels of a thermometric bank, code n driving cells 0..n-1 high."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= count:
        raise ValueError(f"thermometric code must be an integer from 0 to {count}, got {code!r}")
    return [cell < code for cell in range(count)]


def pvt_capacitance(cells, base):
    """Capacitance at each PVT code from the step of each PVT cell alone,
    cells[i] being the added capacitance of pvt<i>."""
    cells = np.asarray(cells, dtype=float)
    if cells.shape != (8,) or not np.all(np.isfinite(cells)):
        raise ValueError(f"eight finite cell steps are needed, got {cells}")
    return np.array([base + float(np.dot(cells, pvt_pins(code))) for code in range(PVT_CODES)])


def steps(frequencies):
    """Frequency fall at each code step, positive when a higher code lowers
    the frequency as it must."""
    frequencies = _finite_array(frequencies, "frequencies", minimum=2)
    return frequencies[:-1] - frequencies[1:]


def worst_step(frequencies):
    """Index and size of the largest step."""
    sizes = steps(frequencies)
    index = int(np.argmax(sizes))
    return index, float(sizes[index])


def overlap_codes(upper, lower):
    """Codes that two neighbouring acquisition ranges share in frequency.
    upper is the range at PVT code p, lower the range at p + 1. The count is
    taken from both sides and the smaller is returned, 0 for a gap."""
    upper = _finite_array(upper, "upper range", minimum=2)
    lower = _finite_array(lower, "lower range", minimum=2)
    inside_lower = np.count_nonzero((upper >= lower.min()) & (upper <= lower.max()))
    inside_upper = np.count_nonzero((lower >= upper.min()) & (lower <= upper.max()))
    return int(min(inside_lower, inside_upper))


def worst_overlap(ranges):
    """PVT code p and count of the PVT step p to p + 1 whose acquisition
    ranges share the fewest codes. Ties go to the smaller margin between the
    bottom of range p and the top of range p + 1."""
    ranges = [_finite_array(r, "acquisition range", minimum=2) for r in ranges]
    if len(ranges) < 2:
        raise ValueError("at least two acquisition ranges are needed")
    counts = [overlap_codes(upper, lower) for upper, lower in zip(ranges[:-1], ranges[1:])]
    margins = [lower.max() - upper.min() for upper, lower in zip(ranges[:-1], ranges[1:])]
    worst = min(range(len(counts)), key=lambda p: (counts[p], margins[p]))
    return worst, counts[worst]


def span_in_steps(tracking, acquisition):
    """Tracking range in units of the largest acquisition step."""
    tracking = _finite_array(tracking, "tracking frequencies", minimum=2)
    _, largest = worst_step(acquisition)
    if not largest > 0:
        raise ValueError(f"largest acquisition step is {largest} Hz, so the span can't be expressed in steps")
    return float((tracking[0] - tracking[-1]) / largest)


def acquisition_halves(top, centre, bottom):
    """Frequency span of each half of the acquisition bank about its centre
    code, from the frequencies at acq 0, 32 and 64: top - centre and
    centre - bottom. Both must be positive."""
    top, centre, bottom = _finite_array([top, centre, bottom], "acquisition frequencies", minimum=3)
    halves = (float(top - centre), float(centre - bottom))
    if not min(halves) > 0:
        raise ValueError(f"acquisition halves of {halves[0]:.4g} and {halves[1]:.4g} Hz, "
                         "a higher code must lower the frequency")
    return halves


def drift_cover(ends, drift):
    """Smallest acquisition half at either end of the temperature range over
    the magnitude of the centre drift. ends maps each of TEMPERATURES to the
    frequencies at acq 0, 32 and 64."""
    if sorted(ends) != sorted(TEMPERATURES):
        raise ValueError(f"acquisition frequencies are needed at {TEMPERATURES}, got {sorted(ends)}")
    drift = float(drift)
    if not (math.isfinite(drift) and drift != 0):
        raise ValueError(f"a centre drift of {drift} Hz gives no cover")
    smallest = min(min(acquisition_halves(*ends[temp])) for temp in TEMPERATURES)
    return smallest / abs(drift)


def trap_corrected(frequency, step):
    """Frequency of a tank whose trapezoidal simulation at a fixed step reads
    frequency. The trapezoidal rule keeps an LC ring's amplitude and turns
    its phase by 2 atan(w h / 2) a step, which is undone here."""
    frequency = float(frequency)
    step = float(step)
    if not (frequency > 0 and step > 0 and frequency * step < 0.25):
        raise ValueError(f"frequency {frequency} Hz at step {step} s is outside the correction")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


@dataclass(frozen=True)
class FrequencyMap:
    """(F_TARGET / f)^2 as a polynomial in the tank capacitance, relative to
    reference and in fF, through the transient anchors, with the frequency
    then multiplied by scale."""
    reference: float
    coefficients: tuple
    curvature_ppm: float
    scale: float = 1.0

    @classmethod
    def fit(cls, capacitances, frequencies):
        x = _finite_array(capacitances, "anchor capacitances", minimum=2)
        f = _finite_array(frequencies, "anchor frequencies", minimum=2)
        if x.size != f.size or np.unique(x).size != x.size or np.any(f <= 0):
            raise ValueError("anchors need distinct capacitances and positive frequencies, one each")
        reference = float(np.median(x))
        x = (x - reference) * 1e15
        y = (F_TARGET / f) ** 2
        degree = min(2, x.size - 1)
        coefficients = tuple(float(c) for c in np.polyfit(x, y, degree))

        # middle anchor against the straight line through the ends
        curvature = 0.0
        if x.size >= 3:
            order = np.argsort(x)
            ends = np.polyfit(x[order[[0, -1]]], y[order[[0, -1]]], 1)
            middle = order[1:-1]
            straight = F_TARGET / np.sqrt(np.polyval(ends, x[middle]))
            curvature = float(np.max(np.abs(straight / f[middle] - 1)) * 1e6)
        return cls(reference, coefficients, curvature)

    def __call__(self, capacitance):
        x = (np.asarray(capacitance, dtype=float) - self.reference) * 1e15
        y = np.polyval(self.coefficients, x)
        if np.any(y <= 0):
            raise ValueError("capacitance lies outside the anchored map")
        result = self.scale * F_TARGET / np.sqrt(y)
        return float(result) if result.ndim == 0 else result


@dataclass
class CapacitanceMap:
    """Small-signal tank capacitance of every code, each bank along its own
    codes with the others at the codes of base."""
    pvt: np.ndarray
    acq: np.ndarray
    trk: np.ndarray
    base: Code = SWEEP_BASE

    def __call__(self, code):
        return (self.pvt[code.pvt] + (self.acq[code.acq] - self.acq[self.base.acq])
                + (self.trk[code.trk] - self.trk[self.base.trk]))


def _finite_array(values, name, minimum=1):
    values = np.asarray(values, dtype=float).ravel()
    if values.size < minimum:
        raise ValueError(f"{name}: at least {minimum} values are needed, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: a value is not finite")
    return values


# decks

def header_vdd(header):
    """Supply voltage set by a corner header (.param vdd=...)."""
    text = Path(header).read_text()
    found = []
    for line in re.findall(r"^\s*\.param\s.*$", text, re.IGNORECASE | re.MULTILINE):
        found += re.findall(r"\bvdd\s*=\s*([^\s{}]+)", line, re.IGNORECASE)
    if not found:
        raise ValueError(f"{header}: no .param vdd line")
    try:
        vdd = float(found[-1])
    except ValueError:
        raise ValueError(f"{header}: vdd is not a number ({found[-1]})") from None
    if not 1.0 < vdd < 2.5:
        raise ValueError(f"{header}: vdd {vdd} V is not a 1.8 V supply")
    return vdd


def setup_from_env(environ=None):
    """Corner of a sign-off command bench, from SIGNOFF_HEADER, _NETLIST,
    _TEMP and _VDD."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise RuntimeError("the bench needs " + ", ".join(missing))
    header = Path(environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")
    vdd = float(environ["SIGNOFF_VDD"])
    if abs(header_vdd(header) - vdd) > 1e-6:
        raise RuntimeError(f"SIGNOFF_VDD {vdd} disagrees with the header's vdd {header_vdd(header)}")
    return Setup(header, netlist, vdd, float(environ["SIGNOFF_TEMP"]))


def subckt_ports(path, name):
    """Port names of subcircuit name in a SPICE file, continuation lines
    joined."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ValueError(f"{path}: no .subckt {name}")


def dco_nodes(pins):
    """Nodes of the dco instance in the parent's own port order."""
    nodes = {"outp": "outp", "outn": "outn", "ibias0": "ibias0", "ibias1": "ibias1", "en": "en",
             "vdd": SUPPLY_NET, "vss": "0"}
    nodes.update({pin: pin for pin in pins})
    ports = subckt_ports(PARENT, "dco")
    unknown = [port for port in ports if port not in nodes]
    if unknown or sorted(ports) != sorted(nodes):
        raise ValueError(f"{PARENT}: dco ports differ from the bench's ({', '.join(unknown) or 'count'})")
    return [nodes[port] for port in ports]


def deck_cards(setup, title, pins):
    if not PARENT.is_file():
        raise FileNotFoundError(f"{PARENT} does not exist")
    cards = [
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {PARENT}",
        f".temp {setup.temp:g}",
        "* an on bank switch with both ends near vss stalls plain newton in the cold, where gmin",
        "* stepping then takes about 1,200 iterations, so source stepping follows 30 plain ones",
        ".options method=trap itl1=30 gminsteps=0",
        "",
        "* supply, bias trim 2 and enable",
        "* the supply net is not called vdd because ngspice rewrites a node named like a .param",
        "* once an instance line passes about 100 nodes, which would leave the DCO unpowered",
        f"vsupply {SUPPLY_NET} 0 {setup.vdd}",
        "vibias0 ibias0 0 0",
        f"vibias1 ibias1 0 {setup.vdd}",
        f"ven en 0 {setup.vdd}",
        "",
        "* oscillator",
        spice.wrap(dco_nodes(pins) + ["dco"], "xdco"),
        "",
        "* tank buffers, the second one balances the tank",
        f"xbufp outp ckp {SUPPLY_NET} 0 tank_buffer",
        f"xbufn outn ckn {SUPPLY_NET} 0 tank_buffer",
        f"cdiv2 ckp 0 {DIV2_CLOCK_PIN}",
        "cwckp ckp 0 {wire*7f}",
        "cwckn ckn 0 {wire*2f}",
        "",
        "* ac drive across the tank, and the start-up kick",
        "iprobe outn outp dc 0 ac 1",
        f"ikick outn outp dc 0 pulse(0 {KICK} 10p 20p 20p 40p 1)",
        "",
        "* bank codes",
    ]
    cards += [f"v{pin} {pin} 0 dc {setup.vdd if on else 0}" for pin, on in pins.items()]
    return cards


def alter_cards(setup, before, after):
    return [f"alter v{pin} dc = {setup.vdd if on else 0}"
            for pin, on in after.items() if before[pin] != on]


def run_session(setup, folder, title, states, transients, settle=(), timeout=TIMEOUT):
    """One ngspice session: an AC point at each pin state in states, then a
    transient at each code in transients, run to LONG for the codes in
    settle. Returns the AC differential impedances and the transient
    records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [folder / "ac.txt"] + list(folder.glob("tran*.txt")):
        stale.unlink(missing_ok=True)
    levels = states[0] if states else transients[0].pins()
    cards = deck_cards(setup, title, levels) + [KLU]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)"]

    # operating points to 1 ppm, because at 1e-3 the pvt cells of a cold corner differ by
    # 30 aF from code to code, about one tracking step
    if states:
        control.append("option reltol=1e-6")

    # ac results go to a file, because ngspice's notes on stderr can split a line of the log
    for index, state in enumerate(states):
        control += alter_cards(setup, levels, state)
        levels = state
        control += [
            f"ac lin 1 {F_AC} {F_AC}",
            f"let z{index}r = real(v(outp)-v(outn))",
            f"let z{index}i = imag(v(outp)-v(outn))",
            f"print z{index}r z{index}i >> ac.txt",
            "destroy all",
        ]

    if transients:
        control.append("option reltol=1e-3")
    for index, code in enumerate(transients):
        control += alter_cards(setup, levels, code.pins())
        levels = code.pins()
        stop = (LONG if code in settle else SETTLE + WINDOW) + 4 * STEP
        control += [
            f"tran {STEP} {stop} 0 {STEP}",
            "let vd = v(outp)-v(outn)",
            f"wrdata tran{index}.txt vd",
            "destroy all",
        ]
    control += [".endc", ".end"]

    spice.run("\n".join(cards + [""] + control), folder, timeout_s=timeout)
    impedances = ac_impedances((folder / "ac.txt").read_text() if states else "", len(states))
    records = [tank_transient(folder / f"tran{i}.txt", code, setup.temp, code in settle)
               for i, code in enumerate(transients)]
    return impedances, records


# measurements

def ac_impedances(text, count):
    """Differential impedances printed as z<k>r and z<k>i by the AC sweep."""
    if count == 0:
        return np.zeros(0, dtype=complex)
    names = [f"z{k}{part}" for k in range(count) for part in "ri"]
    values = spice.measures(text, required=names)
    return np.array([complex(values[f"z{k}r"], values[f"z{k}i"]) for k in range(count)])


def capacitances(impedances):
    """Tank capacitance from the differential impedance seen by a 1 A AC
    current into outp and out of outn."""
    impedances = np.asarray(impedances, dtype=complex)
    if impedances.size == 0:
        raise ValueError("no AC points")
    return np.atleast_1d(measure.capacitance_from_ac(np.full(impedances.shape, F_AC), 1.0, impedances))


def _rising_edges(t, v, step, start, stop):
    t = _finite_array(t, "time", minimum=2)
    v = _finite_array(v, "tank voltage", minimum=2)
    if t.size != v.size:
        raise ValueError("time and tank voltage differ in length")
    if t[-1] < stop:
        raise ValueError(f"run ends at {t[-1]:.4g} s, before the window closes at {stop:.4g} s")

    # fixed steps only, so that codes are compared at identical steps
    lead = start - 0.1 * (stop - start)
    inside = (t[1:] >= lead) & (t[:-1] <= stop)
    gaps = np.diff(t)[inside]
    if gaps.size == 0 or np.max(np.abs(gaps / step - 1)) > 1e-3:
        raise ValueError(f"steps between {lead:.4g} and {stop:.4g} s are not all {step:.4g} s")

    keep = (t >= lead) & (t <= stop)
    edges = measure.crossings(t[keep], v[keep], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_PERIODS + 1:
        raise ValueError(f"{edges.size} rising crossings in the window, {MIN_PERIODS + 1} are needed")
    return edges


def tank_frequency(t, v, step=STEP, start=SETTLE, stop=SETTLE + WINDOW):
    """Frequency of the differential tank voltage v over the whole periods
    between start and stop, corrected for the trapezoidal rule, and the
    peak differential amplitude there. Every step in and just before the
    window must equal step."""
    edges = _rising_edges(t, v, step, start, stop)
    read = (edges.size - 1) / (edges[-1] - edges[0])
    window = (np.asarray(t) >= start) & (np.asarray(t) <= stop)
    return trap_corrected(read, step), float(np.max(np.abs(np.asarray(v)[window])))


def settled_frequency(t, v, step=STEP, start=FIT_START, stop=LONG):
    """Frequency that the tank settles to, and its time constant, from
    f_inf + B exp(-t / tau) fitted to the frequency of each period between
    start and stop. A fit that wants a time constant at TAU_LIMITS[1] finds
    a trend rather than settling, which passes only while it moves the
    frequency by less than SETTLED_TOLERANCE over the window."""
    edges = _rising_edges(t, v, step, start, stop)
    if edges.size < 9:
        raise ValueError(f"{edges.size - 1} periods between {start:.4g} and {stop:.4g} s, 8 are needed")
    middle = (edges[1:] + edges[:-1]) / 2 - start
    rates = np.array([trap_corrected(1 / period, step) for period in np.diff(edges)])

    best = None
    for tau in np.geomspace(*TAU_LIMITS, 300):
        design = np.column_stack((np.ones_like(middle), np.exp(-middle / tau)))
        coefficients, *_ = np.linalg.lstsq(design, rates, rcond=None)
        residual = float(np.sum((rates - design @ coefficients) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(coefficients[1]), float(tau))
    _, settled, offset, tau = best
    if tau < TAU_LIMITS[1] * 0.999:
        return settled, tau

    # a slow trend that stays within the tolerance counts as settled at its end
    span = stop - start
    end = settled + offset * math.exp(-span / tau)
    if abs(offset) * (1 - math.exp(-span / tau)) > SETTLED_TOLERANCE * end:
        raise ValueError(f"the tank frequency drifts without settling between {start:.4g} and {stop:.4g} s")
    return end, tau


def tank_transient(path, code, temp, long=False):
    data = spice.read_wrdata(path)
    if "vd" not in data:
        raise ValueError(f"{path}: no tank voltage")
    frequency, amplitude = tank_frequency(data["time"], data["vd"])
    if not long:
        return Transient(code, temp, frequency, amplitude)
    settled, tau = settled_frequency(data["time"], data["vd"])
    return Transient(code, temp, frequency, amplitude, settled, tau)


# sweeps

def sweep_states():
    """Pin states of the AC sweep and the slices that pick each bank out."""
    states, slices = [], {}

    def add(name, group):
        slices[name] = slice(len(states), len(states) + len(group))
        states.extend(group)

    # pvt and acq switches that are on slow the operating point in the cold, so few are on
    add("trk", [Code(SWEEP_BASE.pvt, SWEEP_BASE.acq, n).pins() for n in range(BANK_CELLS + 1)])
    add("acq", [Code(SWEEP_BASE.pvt, n, SWEEP_BASE.trk).pins() for n in range(BANK_CELLS + 1)])

    # pvt cells one at a time, summed afterwards
    base = SWEEP_BASE.pins()
    cells = []
    for cell in range(8):
        state = dict(base)
        state[f"pvt{cell}"] = True
        cells.append(state)
    add("pvt", cells)
    add("checks", [ALL_OFF.pins(), ALL_ON.pins(), CENTRE.pins()])
    return states, slices


def capacitance_map(impedances, slices):
    """Capacitance map from the AC sweep, with the largest miss of the summed
    map against the codes checked directly."""
    c = capacitances(impedances)
    acq, trk = c[slices["acq"]], c[slices["trk"]]
    base = float(trk[SWEEP_BASE.trk])
    cells = c[slices["pvt"]] - base
    cap_map = CapacitanceMap(pvt_capacitance(cells, base), acq, trk)
    checks = c[slices["checks"]]
    superposition = max(abs(cap_map(code) - value) for code, value in zip((ALL_OFF, ALL_ON, CENTRE), checks))
    return cap_map, float(superposition)


def characterise(setup, folder, tracking_group=True, settle_centre=True, extra=()):
    """AC sweep of every bank plus the transient anchors at setup.temp: every
    bank off, every bank on, the centre codes and, optionally, the centre
    codes with one tracking group more. The map goes through the anchors as
    read 3 to 5 ns after the kick, and with settle_centre it is scaled to the
    settled frequency of the centre codes. The codes in extra are run in the
    same session, read like the anchors, and land in anchored too."""
    states, slices = sweep_states()
    anchors = [ALL_OFF, ALL_ON, CENTRE]
    if tracking_group:
        anchors.append(Code(CENTRE.pvt, CENTRE.acq, CENTRE.trk + TRACKING_GROUP))
    anchors += [code for code in extra if code not in anchors]
    settle = (CENTRE,) if settle_centre else ()
    impedances, records = run_session(setup, folder, f"pucon dco sweep at {setup.temp:g} C", states, anchors,
                                      settle)
    cap_map, superposition = capacitance_map(impedances, slices)
    anchored = {record.code: record for record in records}
    frequency_map = FrequencyMap.fit([cap_map(code) for code in anchors[:3]],
                                     [anchored[code].frequency for code in anchors[:3]])
    if settle_centre:
        centre = anchored[CENTRE]
        frequency_map = replace(frequency_map, scale=centre.settled / centre.frequency)
    return {"cap_map": cap_map, "map": frequency_map, "transients": records,
            "anchored": anchored, "superposition": superposition}


def mapped(found, codes):
    """Frequency of each code from the anchored capacitance map."""
    return found["map"](np.array([found["cap_map"](code) for code in codes]))


def bank_codes(bank, pvt=CENTRE.pvt, acq=CENTRE.acq, trk=CENTRE.trk):
    """Every code of one bank ("pvt", "acq" or "trk") with the others fixed."""
    if bank == "pvt":
        return [Code(p, acq, trk) for p in range(PVT_CODES)]
    if bank == "acq":
        return [Code(pvt, a, trk) for a in range(BANK_CELLS + 1)]
    if bank == "trk":
        return [Code(pvt, acq, t) for t in range(BANK_CELLS + 1)]
    raise ValueError(f"no bank called {bank!r}")


def acquisition_ends(centre, records):
    """Frequencies at acq 0, 32 and 64 with the centre PVT and tracking codes,
    from transients read like the centre and scaled to its settled frequency."""
    if centre.code != CENTRE or not math.isfinite(centre.settled):
        raise ValueError(f"acquisition ends need the settled frequency at {CENTRE}, got {centre.code}")
    found = {record.code: record.frequency for record in records}
    missing = [str(code) for code in ACQ_ENDS if code not in found]
    if missing:
        raise ValueError(f"acquisition ends: no transient at {', '.join(missing)}")
    scale = centre.settled / centre.frequency
    return tuple(frequency * scale for frequency in (found[ACQ_ENDS[0]], centre.frequency, found[ACQ_ENDS[1]]))


def acquisition_ranges(found):
    return [mapped(found, bank_codes("acq", pvt=p)) for p in range(PVT_CODES)]


def write_tuning(path, temp, vdd, curves, every_bank_off, every_bank_on):
    """Frequency of every code of each bank with the others at CENTRE, as a
    JSON table, with the frequencies with every bank off and on."""
    table = {"temp": float(temp), "vdd": float(vdd),
             "centre": {"pvt": CENTRE.pvt, "acq": CENTRE.acq, "trk": CENTRE.trk},
             "every_bank_off_hz": float(every_bank_off), "every_bank_on_hz": float(every_bank_on)}
    for bank in ("pvt", "acq", "trk"):
        frequencies = _finite_array(curves[bank], f"{bank} frequencies")
        if frequencies.size != len(bank_codes(bank)):
            raise ValueError(f"{bank}: {len(bank_codes(bank))} frequencies are needed, got {frequencies.size}")
        table[bank] = {"code": list(range(frequencies.size)), "frequency_hz": frequencies.tolist()}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def bench(setup, folder):
    """Every figure of the DCO bench at setup.temp. drift_mhz, drift_cover and
    acq_half_mhz take both ends of the temperature range, so they are the
    same at either run."""
    start = time.monotonic()
    folder = Path(folder)
    found = characterise(setup, folder / f"sweep_{setup.temp:g}", extra=ACQ_ENDS)
    anchored = found["anchored"]
    centre = anchored[CENTRE]

    # tracking group against the map, both as read 3 to 5 ns after the kick
    scale = found["map"].scale
    group = Code(CENTRE.pvt, CENTRE.acq, CENTRE.trk + TRACKING_GROUP)
    expected = float(-np.diff(mapped(found, [CENTRE, group]))[0]) / scale
    simulated = centre.frequency - anchored[group].frequency
    if not expected > 0:
        raise ValueError(f"the map gives no frequency fall over a tracking group ({expected:.4g} Hz)")
    ratio = simulated / expected

    # tracking steps at the centre, scaled to the simulated group
    tracking = mapped(found, bank_codes("trk"))
    tracking = tracking[CENTRE.trk] + (tracking - tracking[CENTRE.trk]) * ratio
    trk_steps = steps(tracking)
    acquisition = mapped(found, bank_codes("acq"))
    _, acq_largest = worst_step(acquisition)
    lsb = mapped(found, [CENTRE, Code(CENTRE.pvt + 1, CENTRE.acq, CENTRE.trk)])

    # worst acquisition overlap confirmed by transient, and the acquisition ends
    ranges = acquisition_ranges(found)
    counts = [overlap_codes(upper, lower) for upper, lower in zip(ranges[:-1], ranges[1:])]
    worst, _ = worst_overlap(ranges)
    ends = [Code(worst, BANK_CELLS, CENTRE.trk), Code(worst + 1, 0, CENTRE.trk)]
    _, confirm = run_session(setup, folder / f"overlap_{setup.temp:g}",
                             f"pucon dco overlap at {setup.temp:g} C", [], ends)
    margin_map = ranges[worst + 1][0] - ranges[worst][-1]
    margin = (confirm[1].frequency - confirm[0].frequency) * scale
    counts[worst] = overlap_codes(ranges[worst], ranges[worst + 1] + (margin - margin_map))

    # drift and acquisition ends at both temperatures, each scaled to its own settled centre. The
    # other temperature needs only the centre and the two ends, so it has no sweep of its own.
    at_temp, acq_ends = {}, {}
    for temp in TEMPERATURES:
        if temp == setup.temp:
            at_centre, records = centre, found["transients"]
        else:
            _, records = run_session(replace(setup, temp=temp), folder / f"centre_{temp:g}",
                                     f"pucon dco centre and acquisition ends at {temp:g} C", [],
                                     [CENTRE] + list(ACQ_ENDS), [CENTRE])
            at_centre, records = records[0], records[1:]
        at_temp[temp] = at_centre.settled
        acq_ends[temp] = acquisition_ends(at_centre, records)
    drift = at_temp[TEMPERATURES[1]] - at_temp[TEMPERATURES[0]]

    # every code of each bank for the datasheet
    write_tuning(folder / f"tuning_{setup.temp:g}.json", setup.temp, setup.vdd,
                 {"pvt": mapped(found, bank_codes("pvt")), "acq": acquisition, "trk": tracking},
                 anchored[ALL_OFF].frequency, anchored[ALL_ON].frequency)

    return {
        "fmin_ghz": anchored[ALL_ON].frequency / 1e9,
        "fmax_ghz": anchored[ALL_OFF].frequency / 1e9,
        "acq_overlap_codes": min(counts),
        "fine_step_khz": float(np.max(trk_steps)) / 1e3,
        "trk_span_acq": span_in_steps(tracking, acquisition),
        "drift_mhz": drift / 1e6,
        "drift_cover": drift_cover(acq_ends, drift),
        "acq_half_mhz": min(min(acquisition_halves(*acq_ends[temp])) for temp in TEMPERATURES) / 1e6,
        "f_centre_ghz": centre.settled / 1e9,
        "pvt_lsb_mhz": float(lsb[0] - lsb[1]) / 1e6,
        "acq_step_khz_max": acq_largest / 1e3,
        "trk_step_khz_min": float(np.min(trk_steps)) / 1e3,
        "trk_group_ratio": ratio,
        "overlap_pvt_code": worst,
        "overlap_margin_mhz": margin / 1e6,
        "overlap_map_mhz": margin_map / 1e6,
        "map_curvature_ppm": found["map"].curvature_ppm,
        "superposition_af": found["superposition"] * 1e18,
        "settle_mhz": (centre.settled - centre.frequency) / 1e6,
        "settle_tau_ns": centre.tau * 1e9,
        "amplitude_v": centre.amplitude,
        "seconds": time.monotonic() - start,
    }


def preset_codes(header, netlist, folder, temp, vdd=None):
    """Codes nearest F_TARGET at a corner: the PVT code whose range centre
    (acq 32, trk 32) is nearest, then the nearest acquisition code, with trk
    at 32. The codes chosen from the map are run to their settled frequency,
    which rescales the map, and the codes are chosen again. gain_hz is the
    fall in frequency a tracking code over trk 24 to 40 by transient,
    acq_gain_hz the fall an acquisition code over four codes each side, and
    f_hz the frequency at the final codes."""
    vdd = header_vdd(header) if vdd is None else float(vdd)
    setup = Setup(Path(header), Path(netlist), vdd, float(temp))
    folder = Path(folder)
    # the map is taken unscaled and the group is run at the chosen codes below
    found = characterise(setup, folder / "sweep", tracking_group=False, settle_centre=False)

    def nearest(pvt=None):
        if pvt is None:
            centres = mapped(found, bank_codes("pvt"))
            pvt = int(np.argmin(np.abs(centres - F_TARGET)))
        along = mapped(found, bank_codes("acq", pvt=pvt))
        return pvt, int(np.argmin(np.abs(along - F_TARGET)))

    # settled frequency and a tracking group at the first choice
    pvt, acq = nearest()
    half = TRACKING_GROUP // 2
    chosen = Code(pvt, acq, CENTRE.trk)
    group = [Code(pvt, acq, CENTRE.trk - half), Code(pvt, acq, CENTRE.trk + half)]
    _, records = run_session(setup, folder / "preset", f"pucon dco preset codes at {temp:g} C", [],
                             [chosen] + group, [chosen])
    settled, low, high = records[0].settled, records[1].frequency, records[2].frequency
    if not low > high:
        raise ValueError(f"tracking group at pvt {pvt} acq {acq} does not lower the frequency")
    gain = (low - high) / TRACKING_GROUP * settled / records[0].frequency

    found["map"] = replace(found["map"], scale=found["map"].scale * settled / mapped(found, [chosen])[0])
    pvt, acq = nearest(pvt)
    along = mapped(found, bank_codes("acq", pvt=pvt))
    lower, upper = max(acq - 4, 0), min(acq + 4, len(along) - 1)
    return {"pvt": pvt, "acq": acq, "trk": CENTRE.trk, "gain_hz": float(gain),
            "acq_gain_hz": float((along[lower] - along[upper]) / (upper - lower)),
            "f_hz": float(mapped(found, [Code(pvt, acq, CENTRE.trk)])[0])}
