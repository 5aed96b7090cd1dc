#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pucon import dco, usage  # noqa: E402


def main():
    setup = dco.setup_from_env()
    figures = dco.bench(setup, Path(os.environ["SIGNOFF_DIR"]).resolve())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(usage.processor_line())


if __name__ == "__main__":
    main()
