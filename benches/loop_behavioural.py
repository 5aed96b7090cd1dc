#!/usr/bin/env python3
"""Loop on behavioural blocks with the loop filter RTL through d_cosim, at typical values."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import loop  # noqa: E402

VDD = 1.8
TRACKING_GAIN = 20e3
F_START = loop.F_NOM
PRESETS = loop.Presets(pvt=40, acq=32, trk=32)

# Both edges reach the ideal detector through equal bridges, and ref_clk
# crosses half a dac edge plus one logic delay after the reference event.
OFFSET = -(loop.DAC_EDGE / 2 + 1e-12)


def main():
    folder = loop.ROOT / "build" / "loop_behavioural"
    corner = loop.Corner("behavioural", VDD, 27.0, Path("/dev/null"), Path("/dev/null"))

    def deck(vvp, rising, falling, fit, release, stop, step):
        return loop.behavioural_deck(VDD, vvp, rising, falling, fit, release, stop, step)

    result = loop.settling_run(corner, folder, PRESETS, F_START, TRACKING_GAIN, OFFSET,
                               timeout=1200, max_step=10e-12, deck=deck,
                               top="loop_behavioural_cosim")
    locked = result["hold"]["ok"] and result["end"]["ok"]
    np.savetxt(folder / "trace.txt", result["trace"] * 1e12, fmt="%.4f",
               header="phase error at the BBPD in ps, one value a reference cycle (behavioural loop)")
    print(f"locked = {int(locked)}")
    print(f"peak_hold_ps = {np.max(np.abs(result['hold']['errors'])) * 1e12:.3f}")
    print(f"peak_end_ps = {np.max(np.abs(result['end']['errors'])) * 1e12:.3f}")
    print(f"changes_hold = {result['hold']['changes']}")
    print(f"changes_end = {result['end']['changes']}")
    print(f"start_error_ps = {result['start_error'] * 1e12:.3f}")
    print(f"seconds = {result['seconds']:.1f}")
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main())
