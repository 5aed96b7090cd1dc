"""gm/ID tables of the SKY130 1.8 V transistors from ngspice DC sweeps."""

import argparse
import functools
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pucon import kit, spice  # noqa: E402

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.3, 0.5)
MIN_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}

# process, vdd, temperature, res/cap, wire scale
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", 1.0),
    "ss": ("ss", 1.71, 125, "high", 1.1),
    "ff": ("ff", 1.89, -40, "low", 0.9),
}

SWEEP_WIDTH = 5.0
SWEEP_STEP = 0.01


def header(corner):
    """Model lines for a corner name, or the text of a header file given by path."""
    if os.path.isfile(corner):
        return Path(corner).read_text()
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)} or a header file")
    process, vdd, temp, rescap, wire = CORNERS[corner]
    return kit.header(process, vdd, temp, rescap, wire, corner)


def corner_vdd(corner):
    if corner in CORNERS:
        return CORNERS[corner][1]
    for line in header(corner).splitlines():
        words = line.lower().replace("=", " ").split()
        if words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise ValueError(f"header {corner} sets no vdd parameter")


def _deck(device, length, corner, vds, vdd):
    is_p = device.startswith("pfet")
    sign = -1.0 if is_p else 1.0
    width = SWEEP_WIDTH
    instance = f"m.xm1.msky130_fd_pr__{device}"
    saved = " ".join(f"@{instance}[{name}]" for name in ("gm", "gds", "cgg"))
    return f"""gm/id sweep {device} l={length}
{header(corner)}
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={0.29 * width:.4f} as={0.29 * width:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}
.save v(g) i(vd) {saved}
.control
dc vg 0 {sign * vdd} {sign * SWEEP_STEP}
let vgs = v(g)
let drain = i(vd)
let gm = @{instance}[gm]
let gds = @{instance}[gds]
let cgg = @{instance}[cgg]
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vgs drain gm gds cgg
.endc
.end
"""


@functools.lru_cache(maxsize=64)
def _sweep(device, length, corner, vds):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {DEVICES}")
    if length < MIN_LENGTH[device]:
        raise ValueError(f"{device} has no model below l={MIN_LENGTH[device]} um")
    vdd = corner_vdd(corner)
    if vds is None:
        vds = vdd / 2
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        spice.run(_deck(device, length, corner, vds, vdd), folder, timeout_s=300)
        data = spice.read_wrdata(Path(folder) / "sweep.txt")

    points = int(round(vdd / SWEEP_STEP)) + 1
    if len(data["vgs"]) != points:
        raise RuntimeError(f"sweep of {device} l={length} at {corner} has {len(data['vgs'])} points, not {points}")
    return tuple(np.abs(data[name]) for name in ("vgs", "drain", "gm", "gds", "cgg")) + (vds,)


def table(device, length, corner="tt", vds=None):
    """gm/ID, ID/W (A/um), gm/gds and Cgg/W (F/um) against |VGS| at |VDS| (default vdd/2)."""
    device = device.removeprefix("sky130_fd_pr__")
    vgs, drain, gm, gds, cgg, vds = _sweep(device, float(length), corner, vds)
    floor = 1e-15
    return {
        "vgs": vgs,
        "vds": vds,
        "gm_id": gm / np.maximum(drain, floor),
        "id_w": drain / SWEEP_WIDTH,
        "gm_gds": gm / np.maximum(gds, floor),
        "cgg_w": cgg / SWEEP_WIDTH,
        "ft": gm / (2 * np.pi * np.maximum(cgg, floor)),
    }


def at_gm_id(device, length, gm_id, corner="tt", vds=None):
    """Every table column interpolated at one gm/ID, on the strong-inversion side of the peak."""
    data = table(device, length, corner, vds)

    # walk down from the top of the sweep, because leakage bends the short pfet curve below threshold
    curve = data["gm_id"]
    peak = len(curve) - 1
    while peak > 0 and curve[peak - 1] > curve[peak]:
        peak -= 1
    falling = slice(peak, None)
    curve = data["gm_id"][falling]
    if not curve[-1] <= gm_id <= curve[0]:
        raise ValueError(f"gm/ID {gm_id} outside {curve[-1]:.2f}..{curve[0]:.2f} for {device} l={length}")
    order = np.argsort(curve)
    return {
        name: float(np.interp(gm_id, curve[order], data[name][falling][order]))
        for name in ("vgs", "id_w", "gm_gds", "cgg_w", "ft")
    }


def width_for(device, length, gm_id, current, corner="tt", vds=None):
    """Width in um that carries the current (A) at the given gm/ID."""
    return current / at_gm_id(device, length, gm_id, corner, vds)["id_w"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a header file")
    parser.add_argument("--vds", type=float, default=None, help="|VDS| in V, default vdd/2")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES))
    parser.add_argument("--lengths", nargs="+", type=float, default=list(LENGTHS))
    parser.add_argument("--points", nargs="+", type=float, default=[5, 8, 12, 16, 20])
    args = parser.parse_args()

    print(f"corner {args.corner}, |vds| = {args.vds if args.vds else corner_vdd(args.corner) / 2:.3f} V")
    print(f"{'device':>14} {'l um':>5} {'gm/id':>6} {'vgs V':>6} {'id/w uA/um':>11} {'gm/gds':>7} {'cgg/w fF/um':>12} {'ft GHz':>7}")
    for device in args.devices:
        for length in sorted({max(length, MIN_LENGTH[device]) for length in args.lengths}):
            for gm_id in args.points:
                try:
                    row = at_gm_id(device, length, gm_id, args.corner, args.vds)
                except ValueError:
                    continue
                print(f"{device:>14} {length:5.2f} {gm_id:6.1f} {row['vgs']:6.3f} {row['id_w'] * 1e6:11.2f} "
                      f"{row['gm_gds']:7.1f} {row['cgg_w'] * 1e15:12.3f} {row['ft'] / 1e9:7.1f}")


if __name__ == "__main__":
    main()
