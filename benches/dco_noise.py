#!/usr/bin/env python3
import json
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import dco, dco_noise  # noqa: E402


def main():
    start = time.monotonic()
    setup = dco.setup_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    found = dco_noise.estimate(setup, folder)
    (folder / "dco_noise.json").write_text(json.dumps({"dco_noise": found}, indent=1) + "\n")

    # phase noise figures are estimates from simulated sensitivities and device noise
    with_flicker = found["total_l1m_dbc"] + 10 * math.log10(1 + found["total_corner_hz"] / dco_noise.OFFSET)
    figures = {
        "total_l1m_dbc": found["total_l1m_dbc"],
        "total_corner_hz": found["total_corner_hz"],
        "total_with_flicker_l1m_dbc": with_flicker,
        "isf_rms": found["isf_rms"],
        "isf_dc": found["isf_dc"],
        "frequency_ghz": found["frequency_hz"] / 1e9,
        "amplitude_v": found["amplitude_v"],
    }
    for name, source in sorted(found["sources"].items()):
        figures[f"{name}_l1m_dbc"] = source["l1m_dbc"]
        figures[f"{name}_corner_hz"] = source["corner_hz"]
    figures["seconds"] = time.monotonic() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
