import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_TARGET = 2.56e9
T_REF_PS = 12500
T_REF_US = T_REF_PS * 1e-6

# bit positions of the pins bus of logic_top
TRK_LSB, ACQ_LSB, PVT_LSB, IBIAS_LSB = 0, 64, 128, 136
DCO_EN_BIT, LOCKED_BIT, CAL_FAIL_BIT, MON_FLAG_BIT = 138, 139, 140, 141
PINS_WIDTH = 142
SEEN_LIMIT = 65536

# figures that several parts of one case give, and how they combine
PART_FIGURES = {"false_flags": sum, "ramp_cycles": min, "lanes_unlocked": sum, "lock_falls": sum,
                "lock_us_worst_of_locked": max}


class PinError(ValueError):
    pass


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Pins:
    pvt: int
    acq: int
    trk: int
    ibias: int
    dco_en: int
    locked: int
    cal_fail: int
    mon_flag: int


def thermometer_code(cells, width):
    if cells < 0 or cells >> width:
        raise PinError(f"{cells:#x} does not fit {width} cells")
    if cells & (cells + 1):
        raise PinError(f"cells {cells:#0{width // 4 + 2}x} are not thermometric")
    return cells.bit_count()


def pvt_code(cells):
    if cells < 0 or cells >> 8:
        raise PinError(f"{cells:#x} does not fit the 8 PVT cells")
    return (cells & 0xF) + 16 * thermometer_code(cells >> 4, 4)


def decode_pins(value):
    if value < 0 or value >> PINS_WIDTH:
        raise PinError(f"pins value {value:#x} is wider than {PINS_WIDTH} bits")
    mask64 = (1 << 64) - 1
    return Pins(pvt=pvt_code((value >> PVT_LSB) & 0xFF),
                acq=thermometer_code((value >> ACQ_LSB) & mask64, 64),
                trk=thermometer_code((value >> TRK_LSB) & mask64, 64),
                ibias=(value >> IBIAS_LSB) & 0x3,
                dco_en=(value >> DCO_EN_BIT) & 1,
                locked=(value >> LOCKED_BIT) & 1,
                cal_fail=(value >> CAL_FAIL_BIT) & 1,
                mon_flag=(value >> MON_FLAG_BIT) & 1)


def decode_bus(text, lanes, seen=None):
    """Pins of every lane from the binary string of the pins bus, most
    significant bit first, so lane 0 is last. seen maps lane words already
    decoded to their pins; in lock only a few words recur."""
    if len(text) != PINS_WIDTH * lanes:
        raise PinError(f"pins bus of {len(text)} bits, expected {PINS_WIDTH * lanes} for {lanes} lanes")
    seen = {} if seen is None else seen
    out = []
    unknown = []
    for lane in range(lanes):
        stop = len(text) - PINS_WIDTH * lane
        word = text[stop - PINS_WIDTH:stop]
        pins = seen.get(word)
        if pins is None:
            if word.count("0") + word.count("1") != PINS_WIDTH:
                unknown.append(lane)
                continue
            pins = decode_pins(int(word, 2))
            if len(seen) < SEEN_LIMIT:
                seen[word] = pins
        out.append(pins)
    if unknown:
        raise PinError(f"unknown output pins on lanes {unknown}")
    return out


def encode_pins(pins):
    """Inverse of decode_pins, used to build test vectors."""
    high = pins.pvt // 16
    value = (1 << pins.trk) - 1
    value |= ((1 << pins.acq) - 1) << ACQ_LSB
    value |= ((pins.pvt % 16) | (((1 << high) - 1) << 4)) << PVT_LSB
    value |= pins.ibias << IBIAS_LSB
    value |= pins.dco_en << DCO_EN_BIT
    value |= pins.locked << LOCKED_BIT
    value |= pins.cal_fail << CAL_FAIL_BIT
    value |= pins.mon_flag << MON_FLAG_BIT
    return value


def edge_delays(times, pending=()):
    """Feedback edge times of one reference cycle (s, from the edge that
    launches them) as whole picoseconds. An edge that rounds onto the next
    reference edge is handed on to that cycle, so that every edge lands in
    exactly one launch. Returns the delays of this launch and those handed on."""
    now = list(pending)
    later = []
    for time in times:
        delay = round(time * 1e12)
        if delay < 0:
            raise ValueError(f"feedback edge {time:.4g} s lies before its reference edge")
        if delay >= 2 * T_REF_PS:
            raise ValueError(f"feedback edge {time:.4g} s lies beyond the next reference cycle")
        if delay >= T_REF_PS:
            later.append(delay - T_REF_PS)
        else:
            now.append(delay)
    return sorted(now), later


def detection_cycles(flags, start):
    """Cycles from start to the first raised flag, or None if it never rises."""
    if start < 0 or start >= len(flags):
        raise ValueError(f"start cycle {start} lies outside a trace of {len(flags)} cycles")
    if flags[start]:
        raise ValueError(f"flag already raised at the start cycle {start}")
    for index in range(start + 1, len(flags)):
        if flags[index]:
            return index - start
    return None


def flag_rises(flags, gate=None):
    """Rising edges of flags, counted only where gate was high on the cycle
    before the rise when a gate trace is given."""
    if gate is not None and len(gate) != len(flags):
        raise ValueError("flag and gate traces differ in length")
    count = 0
    for index in range(1, len(flags)):
        if flags[index] and not flags[index - 1] and (gate is None or gate[index - 1]):
            count += 1
    return count


def sigma_delta_excess(codes, targets):
    """Largest accumulated difference between the codes and their targets."""
    if len(codes) != len(targets) or not codes:
        raise ValueError("codes and targets must be equal, non-empty traces")
    total = 0.0
    worst = 0.0
    for code, target in zip(codes, targets):
        total += code - target
        worst = max(worst, abs(total))
    return worst


class Dco:
    def __init__(self, params):
        self.params = params

    def frequency(self, pvt, acq, trk, temp=27.0):
        """Mean DCO frequency without offset, with a fractional tracking code
        taken as the dither between its two neighbours."""
        low = int(np.clip(np.floor(trk), 0, 63))
        share = trk - low
        dco = self.params.dco
        return float((1 - share) * dco.frequency(pvt, acq, low, temp) + share * dco.frequency(pvt, acq, low + 1, temp))

    def offset(self, pvt, acq, trk, temp=27.0):
        return F_TARGET - self.frequency(pvt, acq, trk, temp)

    def ratio(self, pvt, acq_from, acq_to, integral, temp=27.0):
        """Tracking codes that hold the frequency across an acquisition step
        taken at the mean tracking code integral."""
        goal = self.frequency(pvt, acq_from, integral, temp)
        values = [self.frequency(pvt, acq_to, code, temp) for code in range(65)]
        for code in range(64):
            high, low = values[code], values[code + 1]
            if low <= goal <= high and high > low:
                return abs(code + (high - goal) / (high - low) - integral)
        raise ValueError(f"{goal / 1e6:.3f} MHz lies outside the tracking bank at acquisition code {acq_to}")

    def lock_point(self, pvt, acq, offset, temp=27.0):
        """The mean tracking code that brings the DCO with this offset to the
        target at acquisition code acq."""
        goal = F_TARGET - offset
        values = [self.frequency(pvt, acq, code, temp) for code in range(65)]
        for code in range(64):
            high, low = values[code], values[code + 1]
            if low <= goal <= high and high > low:
                return code + (high - goal) / (high - low)
        raise ValueError(f"{goal / 1e6:.3f} MHz lies outside the tracking bank at acquisition code {acq}")

    def pvt_step(self, pvt=40, temp=27.0):
        dco = self.params.dco
        return float((dco.frequency(pvt - 1, 32, 32, temp) - dco.frequency(pvt + 1, 32, 32, temp)) / 2)

    def acq_step(self, pvt=40, temp=27.0):
        dco = self.params.dco
        return float((dco.frequency(pvt, 31, 32, temp) - dco.frequency(pvt, 33, 32, temp)) / 2)

    def trk_step(self, pvt=40, acq=32, temp=27.0):
        return self.params.tracking_step(temp, pvt, acq)


class Checks:
    def __init__(self, case):
        self.case = case
        self.items = []
        self.figures = {}
        self.pins_digest = None

    def check(self, name, ok, detail=""):
        self.items.append({"name": name, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    def failures(self):
        return sum(not item["ok"] for item in self.items)

    def save(self, folder, complete=True, ended=None):
        """complete is False when the case stopped on an error. ended gives
        the reason when a case with a failed check was ended early on purpose."""
        if ended is not None and not self.failures():
            raise ValueError(f"case {self.case} ended early without a failed check")
        path = Path(folder) / f"{self.case}.json"
        data = {"case": self.case, "checks": self.items, "figures": self.figures, "complete": complete,
                "ended": ended}
        if self.pins_digest is not None:
            data["pins_digest"] = self.pins_digest
        path.write_text(json.dumps(data, indent=1) + "\n")
        return path


def load_case(folder, case):
    path = Path(folder) / f"{case}.json"
    if not path.is_file():
        raise ReportError(f"case {case} left no result")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"case {case}: unreadable result ({error})") from None
    if not isinstance(data, dict) or data.get("case") != case or not isinstance(data.get("complete"), bool):
        raise ReportError(f"case {case}: garbled result")
    ended = data.setdefault("ended", None)
    if ended is not None and not (isinstance(ended, str) and ended):
        raise ReportError(f"case {case}: garbled reason for an early end {ended!r}")
    checks = data.get("checks")
    if not isinstance(checks, list) or not checks:
        raise ReportError(f"case {case}: no checks recorded")
    for item in checks:
        if not isinstance(item, dict) or not isinstance(item.get("ok"), bool) or "name" not in item:
            raise ReportError(f"case {case}: garbled check {item!r}")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise ReportError(f"case {case}: no figures")
    if data["complete"] and "false_flags" not in figures:
        raise ReportError(f"case {case}: no count of monitor flags")
    if ended is not None and all(item["ok"] for item in checks):
        raise ReportError(f"case {case}: ended early with every check passed")
    return data


def merge_parts(case, parts):
    """One result from the results of a case's parts, given in part order.
    A figure that more than one part gives needs a rule in PART_FIGURES."""
    if not parts:
        raise ReportError(f"case {case}: no parts")
    values = {}
    for part in parts:
        for name, value in part["figures"].items():
            values.setdefault(name, []).append(value)
    figures = {}
    for name, seen in values.items():
        if len(seen) == 1:
            figures[name] = seen[0]
        elif name in PART_FIGURES:
            figures[name] = PART_FIGURES[name](seen)
        else:
            raise ReportError(f"case {case}: figure {name} comes from {len(seen)} parts and has no rule to merge")
    ended = "; ".join(part["ended"] for part in parts if part["ended"]) or None
    return {"case": case, "checks": [item for part in parts for item in part["checks"]], "figures": figures,
            "complete": all(part["complete"] for part in parts), "ended": ended}


REPORT_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """name = value lines, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = REPORT_LINE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise ReportError(f"{name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{name}: {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{name}: {match.group(2)!r} is not a finite number")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"no line for {', '.join(missing)}")
    return found


def compare_results(first, second):
    """Differences between two folders of case results, as lines. Checks,
    figures, the outcome, the digest of the pins and, where both runs kept
    them, the traces are compared."""
    first, second = Path(first), Path(second)
    names = {path.name for path in first.glob("*.json")}
    others = {path.name for path in second.glob("*.json")}
    if not names and not others:
        raise ReportError(f"no case results in {first} or {second}")
    differences = [f"{name}: only in {first}" for name in sorted(names - others)]
    differences += [f"{name}: only in {second}" for name in sorted(others - names)]
    for name in sorted(names & others):
        case = name[:-len(".json")]
        results = []
        for folder in (first, second):
            try:
                results.append(json.loads((folder / name).read_text()))
            except json.JSONDecodeError as error:
                raise ReportError(f"{folder / name}: unreadable ({error})") from None
        one, two = results
        if "pins_digest" not in one or "pins_digest" not in two:
            differences.append(f"{case}: no digest of the pins")
        for key in sorted(set(one) | set(two)):
            if key == "checks":
                continue
            if one.get(key) != two.get(key):
                differences.append(f"{case}: {key} {one.get(key)!r} against {two.get(key)!r}")
        checks = [one.get("checks", []), two.get("checks", [])]
        if len(checks[0]) != len(checks[1]):
            differences.append(f"{case}: {len(checks[0])} checks against {len(checks[1])}")
        for left, right in zip(*checks):
            if left != right:
                differences.append(f"{case}: check {left.get('name')!r} {left.get('ok')} {left.get('detail')!r} "
                                   f"against {right.get('name')!r} {right.get('ok')} {right.get('detail')!r}")
        differences += compare_traces(case, first / f"{case}.traces.npz", second / f"{case}.traces.npz")
    return differences


def compare_traces(case, first, second):
    if not first.is_file() and not second.is_file():
        return []
    if not (first.is_file() and second.is_file()):
        return [f"{case}: traces kept by one run only"]
    differences = []
    with np.load(first) as one, np.load(second) as two:
        for name in sorted(set(one.files) | set(two.files)):
            if name not in one.files or name not in two.files:
                differences.append(f"{case}: trace {name} kept by one run only")
                continue
            left, right = one[name], two[name]
            if left.shape != right.shape:
                differences.append(f"{case}: trace {name} of shape {left.shape} against {right.shape}")
                continue
            unequal = np.argwhere(left != right)
            if len(unequal):
                lane, cycle = unequal[0]
                differences.append(f"{case}: trace {name} differs in {len(unequal)} places, first lane {lane} "
                                   f"cycle {cycle}: {left[lane, cycle]} against {right[lane, cycle]}")
    return differences
