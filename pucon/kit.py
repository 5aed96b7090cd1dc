"""A SKY130 model header for a process corner, supply, temperature and passive
corner, written the way the sign-off's own corner headers are: the kit's
combined models with the Monte-Carlo switches off."""

import os
from pathlib import Path

# the kit's names for the passive corners: its parameter files call the typical one "nom"
PASSIVES = {"typical": "nom", "low": "low", "high": "high"}


def models_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not root.is_dir():
        raise FileNotFoundError(f"no SKY130 models under {root}")
    return root


def model_files(process, passives):
    """The kit's model files for one process corner and one passive corner."""
    if passives not in PASSIVES:
        raise ValueError(f"unknown passive corner {passives!r}, expected one of {sorted(PASSIVES)}")
    level = PASSIVES[passives]
    return [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                          "capacitors")),
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{passives}__cap_{passives}.spice",
        f"rescap/res_{passives}__cap_{passives}__lin.spice",
    ]


def header(process, vdd, temp, passives, wire, title):
    """The header's text: models, temperature, the vdd and wire parameters."""
    root = models_root()
    files = model_files(process, passives)
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{root}: no {', '.join(missing)}")
    lines = [f"* {title}: {process} {vdd:g} V {temp:g} C, res and cap {passives}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {root / name}" for name in files]
    lines += [".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}", f".param wire={wire:g}"]
    return "\n".join(lines) + "\n"
