#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import dco  # noqa: E402


def setup_from_env():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise RuntimeError("the dco bench needs " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    vdd = dco.header_vdd(header)
    if os.environ.get("SIGNOFF_VDD") and abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
        raise RuntimeError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} disagrees with the header's vdd {vdd}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    return dco.Setup(header, netlist, vdd, float(os.environ["SIGNOFF_TEMP"]))


def main():
    setup = setup_from_env()
    figures = dco.bench(setup, Path(os.environ["SIGNOFF_DIR"]).resolve())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
