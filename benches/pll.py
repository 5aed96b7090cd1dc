#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import pll_bench  # noqa: E402

if __name__ == "__main__":
    sys.exit(pll_bench.main())
