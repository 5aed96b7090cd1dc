"""Delay and slew tables of an inverter and a TSPC divide-by-2 stage from ngspice transients."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from gmid import corner_vdd, header  # noqa: E402
from pucon import spice  # noqa: E402

LENGTH = 0.15
EDGE = 30e-12


def _fet(name, drain, gate, source, kind, width, multiplier=1):
    device = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    bulk = "vdd" if kind == "p" else "0"
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} {device} w={width:.4g} l={LENGTH} m={multiplier} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def _inverter(prefix, node_in, node_out, wn, ratio, multiplier=1):
    return [_fet(f"p{prefix}", node_out, node_in, "vdd", "p", wn * ratio, multiplier),
            _fet(f"n{prefix}", node_out, node_in, "0", "n", wn, multiplier)]


def _tspc(prefix, clock, out, scale):
    widths = dict(p1=1.5, p2=1.5, n1=0.6, p3=1.0, n2=1.5, n3=1.5, p4=3.0, n4=1.5, n5=1.5)
    w = {key: max(0.42, value * scale) for key, value in widths.items()}
    a, x, y, b, c = (f"{prefix}{name}" for name in "axybc")
    return [_fet(f"{prefix}p1", a, out, "vdd", "p", w["p1"]),
            _fet(f"{prefix}p2", x, clock, a, "p", w["p2"]),
            _fet(f"{prefix}n1", x, out, "0", "n", w["n1"]),
            _fet(f"{prefix}p3", y, clock, "vdd", "p", w["p3"]),
            _fet(f"{prefix}n2", y, x, b, "n", w["n2"]),
            _fet(f"{prefix}n3", b, clock, "0", "n", w["n3"]),
            _fet(f"{prefix}p4", out, y, "vdd", "p", w["p4"]),
            _fet(f"{prefix}n4", out, y, c, "n", w["n4"]),
            _fet(f"{prefix}n5", c, clock, "0", "n", w["n5"])]


def _run(deck, names):
    with tempfile.TemporaryDirectory(prefix="delay_") as folder:
        log = spice.run(deck, folder, timeout_s=600)
    return spice.measures(log, required=names)


def inverter(widths, fanouts, corner="tt", ratio=2.0, period=2e-9):
    """tpHL, tpLH, fall and rise (20 to 80%) in s, shaped (len(widths), len(fanouts)).

    Each case is a driver of the same size, the inverter under test and fanout copies of itself as load,
    so the input edge is one the inverter would see in a chain.
    """
    vdd = corner_vdd(corner)
    lines = [f"inverter delay table at {corner}", header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {period / 2 - EDGE} {period})"]
    cases = [(i, j) for i in range(len(widths)) for j in range(len(fanouts))]
    for i, j in cases:
        tag = f"{i}_{j}"
        lines += _inverter(f"d{tag}", "in", f"a{tag}", widths[i], ratio)
        lines += _inverter(f"u{tag}", f"a{tag}", f"z{tag}", widths[i], ratio)
        lines += _inverter(f"l{tag}", f"z{tag}", f"w{tag}", widths[i], ratio, fanouts[j])
    names = []
    lines += [".options method=trap", f".tran 0.5p {1.5 * period + 0.2e-9}", ".control", "run",
              f"let half = {vdd / 2}", f"let low = {0.2 * vdd}", f"let high = {0.8 * vdd}"]
    for i, j in cases:
        tag = f"{i}_{j}"
        lines += [f"meas tran hl{tag} trig v(a{tag}) val=half rise=1 targ v(z{tag}) val=half fall=1",
                  f"meas tran lh{tag} trig v(a{tag}) val=half fall=1 targ v(z{tag}) val=half rise=1",
                  f"meas tran tf{tag} trig v(z{tag}) val=high fall=1 targ v(z{tag}) val=low fall=1",
                  f"meas tran tr{tag} trig v(z{tag}) val=low rise=1 targ v(z{tag}) val=high rise=1"]
        names += [f"{kind}{tag}" for kind in ("hl", "lh", "tf", "tr")]
    lines += ["print " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
    lines += [".endc", ".end", ""]
    values = _run("\n".join(lines), names)
    shape = (len(widths), len(fanouts))
    result = {key: np.zeros(shape) for key in ("tphl", "tplh", "tfall", "trise")}
    for i, j in cases:
        tag = f"{i}_{j}"
        for key, kind in (("tphl", "hl"), ("tplh", "lh"), ("tfall", "tf"), ("trise", "tr")):
            result[key][i, j] = values[f"{kind}{tag}"]
    return result


def tspc(scales, fanouts, corner="tt", frequency=2.56e9):
    """Clock-to-output delays (rising and falling output) and output edges of a TSPC divide-by-2 stage.

    The stage is the div2 core scaled in width (no device below 0.42 um), clocked at the given
    frequency through 50 ohm with 30 ps edges, and loaded by fanout copies of itself as the next stage.
    """
    vdd = corner_vdd(corner)
    period = 1 / frequency
    lines = [f"tspc delay table at {corner}", header(corner), f"vdd vdd 0 {vdd}",
             f"vck sck 0 pulse(0 {vdd} 0.1n {EDGE} {EDGE} {period / 2 - EDGE} {period})", "rck sck ck 50"]
    cases = [(i, j) for i in range(len(scales)) for j in range(len(fanouts))]
    for i, j in cases:
        tag = f"{i}_{j}"
        lines += _tspc(f"t{tag}", "ck", f"q{tag}", scales[i])
        for k in range(int(fanouts[j])):
            lines += _tspc(f"l{tag}_{k}", f"q{tag}", f"r{tag}_{k}", scales[i])
    stop = 0.1e-9 + 12 * period
    lines += [".options method=trap", f".tran {period / 400:.4g} {stop:.4g}", ".control", "run",
              f"let half = {vdd / 2}", f"let low = {0.2 * vdd}", f"let high = {0.8 * vdd}"]
    names = []
    start = 0.1e-9 + 6 * period
    for i, j in cases:
        tag = f"{i}_{j}"
        lines += [f"meas tran ck{tag} when v(ck)=half rise=1 td={start:.4g}",
                  f"meas tran ua{tag} when v(q{tag})=half rise=1 td={start:.4g}",
                  f"meas tran ub{tag} when v(q{tag})=half rise=2 td={start:.4g}",
                  f"meas tran dn{tag} when v(q{tag})=half fall=1 td={start:.4g}",
                  f"meas tran tr{tag} trig v(q{tag}) val=low rise=1 td={start:.4g} targ v(q{tag}) val=high rise=1 td={start:.4g}",
                  f"meas tran tf{tag} trig v(q{tag}) val=high fall=1 td={start:.4g} targ v(q{tag}) val=low fall=1 td={start:.4g}"]
        names += [f"{kind}{tag}" for kind in ("ck", "ua", "ub", "dn", "tr", "tf")]
    lines += ["print " + " ".join(names[k:k + 6]) for k in range(0, len(names), 6)]
    lines += [".endc", ".end", ""]
    values = _run("\n".join(lines), names)
    shape = (len(scales), len(fanouts))
    result = {key: np.zeros(shape) for key in ("rise_delay", "fall_delay", "trise", "tfall")}
    for i, j in cases:
        tag = f"{i}_{j}"
        if abs(values[f"ub{tag}"] - values[f"ua{tag}"] - 2 * period) > 0.02 * period:
            raise RuntimeError(f"TSPC stage {scales[i]:g}x with fanout {fanouts[j]} does not divide at "
                               f"{frequency / 1e9:.3g} GHz at {corner}")

        # every output edge follows a rising clock edge by less than one period
        result["rise_delay"][i, j] = (values[f"ua{tag}"] - values[f"ck{tag}"]) % period
        result["fall_delay"][i, j] = (values[f"dn{tag}"] - values[f"ck{tag}"]) % period
        result["trise"][i, j] = values[f"tr{tag}"]
        result["tfall"][i, j] = values[f"tf{tag}"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a header file")
    parser.add_argument("--widths", nargs="+", type=float, default=[0.42, 1.0, 3.0], help="inverter nfet widths, um")
    parser.add_argument("--fanouts", nargs="+", type=float, default=[1, 2, 4, 8])
    parser.add_argument("--ratio", type=float, default=2.0, help="pfet to nfet width")
    parser.add_argument("--scales", nargs="+", type=float, default=[0.5, 1.0])
    parser.add_argument("--frequency", type=float, default=2.56e9, help="TSPC clock, Hz")
    args = parser.parse_args()

    table = inverter(args.widths, args.fanouts, args.corner, args.ratio)
    print(f"inverter at {args.corner}, pfet {args.ratio:g}x nfet, delays and 20-80% edges in ps")
    print(f"{'wn um':>6} {'fanout':>6} {'tphl':>6} {'tplh':>6} {'tfall':>6} {'trise':>6}")
    for i, width in enumerate(args.widths):
        for j, fanout in enumerate(args.fanouts):
            print(f"{width:6.2f} {fanout:6g} " + " ".join(
                f"{table[key][i, j] * 1e12:6.1f}" for key in ("tphl", "tplh", "tfall", "trise")))

    fanouts = [int(f) for f in args.fanouts if f <= 4]
    table = tspc(args.scales, fanouts, args.corner, args.frequency)
    print(f"tspc divide-by-2 at {args.corner}, clock {args.frequency / 1e9:g} GHz, delays from the clock edge in ps")
    print(f"{'scale':>6} {'fanout':>6} {'q up':>6} {'q down':>6} {'trise':>6} {'tfall':>6}")
    for i, scale in enumerate(args.scales):
        for j, fanout in enumerate(fanouts):
            print(f"{scale:6.2f} {fanout:6d} " + " ".join(
                f"{table[key][i, j] * 1e12:6.1f}" for key in ("rise_delay", "fall_delay", "trise", "tfall")))


if __name__ == "__main__":
    main()
