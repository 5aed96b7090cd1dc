#!/usr/bin/env python3
"""Delay and white jitter of the clock path blocks at one corner. The jitter
figures are estimates from device noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import blocks, loop  # noqa: E402

TIMEOUT = 600


def main():
    corner = loop.corner_from_env()
    folder = Path(os.environ["SIGNOFF_DIR"])
    results = blocks.measure_blocks(corner, folder, TIMEOUT)
    for block, figures in results.items():
        for key, value in figures.items():
            print(f"{block}_{key.removesuffix('_s')}_ps = {value * 1e12:.5g}")


if __name__ == "__main__":
    main()
