"""Plots for the datasheet, from the run folder of a loop bench.

usage: python3 doc/plots.py RUN_FOLDER RUN_NAME

RUN_FOLDER is the loop bench's folder for the typical corner, which `make loop`
leaves in build/signoff/pucon.sim.loop/spec/loop/tt and the whole sign-off in
build/signoff/pucon/spec/loop/tt. The plot is written to doc/lock_transient.png
and names the run given as the second argument.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import loop, measure, spice  # noqa: E402


def transistor_trace(folder):
    run = spice.read_wrdata(folder / "transistor" / "transistor_lock.dat")
    t = run["time"]
    ref = measure.crossings(t, run["v(ref_clk)"], 0.9)
    fb = measure.crossings(t, run["v(fb_clk)"], 0.9)
    tank = measure.crossings(t, run["v(xana.outp)"] - run["v(xana.outn)"], 0.0)
    cycles = [k for k in range(len(ref) - 1) if ref[k] > loop.FIRST_EDGE + (loop.ALIGN_CYCLE - 0.5) * loop.T_REF]
    skew, code, frequency = [], [], []
    for k in cycles[:loop.TRANSISTOR_CYCLES]:
        skew.append(fb[np.argmin(np.abs(fb - ref[k]))] - ref[k])
        code.append(np.interp(ref[k] + 0.9 * loop.T_REF, t, run["v(code)"]))
        inside = tank[(tank > ref[k]) & (tank < ref[k + 1])]
        frequency.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(skew), np.array(code), np.array(frequency)


def step_cycle(folder):
    """The settling run's step cycle, from the figures that the bench printed."""
    found = [line.split("=")[1] for line in (folder / "command.log").read_text().splitlines()
             if line.startswith("settle_step_cycle =")]
    if len(found) != 1:
        raise ValueError(f"{folder / 'command.log'} gives no single settle_step_cycle")
    return int(float(found[0]))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/plots.py RUN_FOLDER RUN_NAME")
    folder, run_name = Path(sys.argv[1]), sys.argv[2]
    trace = np.loadtxt(folder / "settle_trace.txt", ndmin=2)
    if trace.shape[1] < 2:
        raise ValueError("settle_trace.txt needs the settling run's and the model's phase error")
    settle, model = trace[:, 0], trace[:, 1]
    skew, code, frequency = transistor_trace(folder)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    axes[0].plot(np.arange(len(settle)), settle, lw=0.9, label="settling run")
    axes[0].plot(np.arange(len(model)), model, lw=0.7, ls="--", color="tab:orange", label="model, noiseless")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].axvline(step_cycle(folder), color="grey", lw=0.6, ls="--")
    axes[0].axhspan(-10, 10, color="green", alpha=0.08)
    axes[0].set_xlabel("reference cycle")
    axes[0].set_ylabel("phase error at the BBPD (ps)")
    axes[0].set_title("tracking gears 1 and 2: behavioural DCO and dividers", fontsize=9)

    cycles = np.arange(len(skew))
    axes[1].plot(cycles, skew * 1e12, "o-", ms=3, label="fb less ref_clk (ps)")
    axes[1].set_xlabel("reference cycle")
    axes[1].set_ylabel("skew at the BBPD pins (ps)")
    second = axes[1].twinx()
    second.step(cycles, (frequency - loop.F_NOM) / 1e3, where="mid", color="tab:red", label="DCO less 2.56 GHz (kHz)")
    second.set_ylabel("DCO offset (kHz)", color="tab:red")
    axes[1].set_title("tracking gear 1: whole deck, started 20 ps late", fontsize=9)

    figure.suptitle(f"Loop bench at tt, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent / "lock_transient.png")


if __name__ == "__main__":
    main()
