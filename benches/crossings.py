#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pucon import dco, kit  # noqa: E402

CELLS = ("coil", "dco_core", "dco_pvt_bank", "dco_acq_bank", "dco_bias", "tank_buffer")
WIRE = {"low": 0.9, "typical": 1.0, "high": 1.1}

# the range ends keep 1% of margin here, the other rows are held to their own limits
FMIN_GHZ = 2.50 * 0.99
FMAX_GHZ = 2.62 * 1.01
DRIFT_COVER = 1.25
OVERLAP_CODES = 1
FINE_STEP_KHZ = (10.0, 100.0)
TRK_SPAN = 2.0


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str

    def header(self):
        return kit.header(self.process, self.vdd, self.temp, self.rescap, WIRE[self.rescap], self.name)


# the last two swap the passives of the sign-off corners (ss high, ff low). low passives raise the
# frequencies, so fmin is judged cold there, and high passives lower them, so fmax is judged hot
CROSSINGS = (
    Crossing("slow_cold", "ss", 1.71, -40.0, "high"),
    Crossing("fast_hot_low_supply", "ff", 1.71, 125.0, "low"),
    Crossing("ss_low_passives", "ss", 1.71, -40.0, "low"),
    Crossing("ff_high_passives", "ff", 1.89, 125.0, "high"),
)


# the drawn core as signoff extracts it (signoff extract signoff/dco_core.toml dco_core)
EXTRACTED = {"dco_core": ROOT / "build" / "extracted" / "dco_core.spice"}


def netlist(folder):
    """The leaf cells of the DCO bench in one file, without the size notes, as sign-off lists them,
    with the drawn core's extraction in place of its schematic."""
    text = []
    for cell in CELLS:
        path = EXTRACTED.get(cell, ROOT / "spice" / f"{cell}.spice")
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")
        lines = [re.sub(r"\s\$.*$", "", line) for line in path.read_text().splitlines()]
        text.append("\n".join([f"* {cell}"] + lines) + "\n")
    path = Path(folder) / "cells.spice"
    path.write_text("".join(text))
    return path


def misses(figures):
    found = []
    if not figures["fmin_ghz"] <= FMIN_GHZ:
        found.append(f"fmin above {FMIN_GHZ:.4g} GHz")
    if not figures["fmax_ghz"] >= FMAX_GHZ:
        found.append(f"fmax below {FMAX_GHZ:.4g} GHz")
    if not figures["drift_cover"] >= DRIFT_COVER:
        found.append(f"drift_cover below {DRIFT_COVER:g}")
    if not figures["acq_overlap_codes"] >= OVERLAP_CODES:
        found.append("no acquisition overlap")
    if not FINE_STEP_KHZ[0] <= figures["fine_step_khz"] <= FINE_STEP_KHZ[1]:
        found.append("fine step outside 10 to 100 kHz")
    if not figures["trk_span_acq"] >= TRK_SPAN:
        found.append(f"tracking span below {TRK_SPAN:g} steps")
    return found


def run(crossing, folder):
    folder = Path(folder) / crossing.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossing.header())
    setup = dco.Setup(header, netlist(folder), crossing.vdd, crossing.temp)
    return dco.bench(setup, folder)


def main():
    parser = argparse.ArgumentParser(description="DCO bench at the crossings of the corners")
    parser.add_argument("--only", nargs="+", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--jobs", type=int, default=1, help="crossings run at once, one ngspice each")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    args = parser.parse_args()
    chosen = [crossing for crossing in CROSSINGS if not args.only or crossing.name in args.only]
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    with ProcessPoolExecutor(max_workers=min(args.jobs, len(chosen))) as pool:
        futures = [pool.submit(run, crossing, args.folder.resolve()) for crossing in chosen]
        results = []
        for crossing, future in zip(chosen, futures):
            try:
                results.append((crossing, future.result(), None))
            except Exception as failure:
                results.append((crossing, None, failure))

    print("| crossing | process | vdd | temp | res/cap | fmin GHz | fmax GHz | drift_cover | overlap "
          "| fine step kHz | trk span | drift MHz | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = False
    for crossing, figures, failure in results:
        where = (f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} V | {crossing.temp:g} C "
                 f"| {crossing.rescap} |")
        if failure is not None:
            failed = True
            print(f"{where} | | | | | | | run failed: {failure} |")
            continue
        found = misses(figures)
        failed |= bool(found)
        print(f"{where} {figures['fmin_ghz']:.4f} | {figures['fmax_ghz']:.4f} | {figures['drift_cover']:.3f} "
              f"| {figures['acq_overlap_codes']} | {figures['fine_step_khz']:.1f} | {figures['trk_span_acq']:.2f} "
              f"| {figures['drift_mhz']:.1f} | {'; '.join(found) or 'pass'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
