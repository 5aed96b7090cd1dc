#!/usr/bin/env python3
"""Loop bench, two-run form: settling run on a fitted behavioural oscillator and
dividers, and ten reference cycles of the whole transistor deck started in lock."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import dco, loop  # noqa: E402

TIMEOUT = 2400


def main():
    start = time.monotonic()
    corner = loop.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])

    # preset codes and tracking gain from this corner's own DCO runs
    found = dco.preset_codes(corner.header, corner.netlist, folder / "dco", corner.temp)
    presets = loop.Presets(found["pvt"], found["acq"], found["trk"])
    gain = found["gain_hz"]

    offset, _ = loop.bbpd_offset(corner, folder / "bbpd", TIMEOUT)
    transistors = loop.transistor_runs(corner, folder / "transistor", presets, gain, found["acq_gain_hz"],
                                       offset, TIMEOUT)
    # the settling run starts from the tracking code that centres the frequency
    # the transistor run measured at its held codes
    settle_presets, f_settle = loop.centre_codes(transistors["centred"], transistors["f_centred"], gain)
    settling = loop.settling_run(corner, folder / "settle", settle_presets, f_settle, gain, offset, TIMEOUT)

    locked = (settling["hold"]["ok"] and settling["end"]["ok"]
              and transistors["count_ok"] and transistors["sign_ok"])
    np.savetxt(folder / "settle_trace.txt", settling["trace"] * 1e12, fmt="%.4f",
               header="phase error at the BBPD in ps, one value a reference cycle (settling run)")

    figures = {
        "locked": int(locked),
        "power_mw": transistors["power_w"] * 1e3,
        "seconds_per_cycle": transistors["seconds_per_cycle"],
        "settle_hold_ok": int(settling["hold"]["ok"]),
        "settle_end_ok": int(settling["end"]["ok"]),
        "settle_peak_hold_ps": np.max(np.abs(settling["hold"]["errors"])) * 1e12,
        "settle_peak_end_ps": np.max(np.abs(settling["end"]["errors"])) * 1e12,
        "settle_changes_hold": settling["hold"]["changes"],
        "settle_changes_end": settling["end"]["changes"],
        "settle_start_error_ps": settling["start_error"] * 1e12,
        "transistor_count_ok": int(transistors["count_ok"]),
        "transistor_sign_ok": int(transistors["sign_ok"]),
        "transistor_start_error_ps": transistors["errors"][0] * 1e12,
        "transistor_end_error_ps": transistors["errors"][-1] * 1e12,
        "transistor_code_start": transistors["codes"][0],
        "transistor_code_end": transistors["codes"][-1],
        "bbpd_offset_ps": offset * 1e12,
        "settle_decision_point_ps": settling["decision_point"] * 1e12,
        "preset_pvt": transistors["centred"].pvt,
        "preset_acq": transistors["centred"].acq,
        "preset_trk": transistors["centred"].trk,
        "settle_preset_trk": settle_presets.trk,
        "settle_f_start_ghz": f_settle / 1e9,
        "trk_gain_khz": gain / 1e3,
        "f_dco_ghz": transistors["f_centred"] / 1e9,
        "transistor_seconds": transistors["seconds"],
        "settle_seconds": settling["seconds"],
        "seconds": time.monotonic() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
