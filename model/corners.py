"""Corner headers and schematic netlists for model runs outside signoff."""

import os
import tomllib
from pathlib import Path

from autotrim_model import ModelError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "autotrim.limits.toml"
CONFIG = ROOT / "signoff" / "autotrim.toml"
CELLS = ("frontend", "trim_dac", "bias_mirror", "input_mux")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / MODELS).is_dir():
        raise ModelError(f"no kit models under {root}")
    return root


def corner(name, limits=LIMITS):
    with open(limits, "rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file).get("corner", [])}
    if name not in corners:
        raise ModelError(f"no corner {name} in {limits}")
    return corners[name]


def spice_options(config=CONFIG):
    with open(config, "rb") as file:
        return tomllib.load(file).get("spice", {}).get("options", "")


def header(entry, temperature=None, supply=None):
    """The corner's models, temperature and levels, as signoff gives them to its own decks."""
    models = pdk_root() / MODELS
    temperature = entry["temp"] if temperature is None else temperature
    supply = entry["vdd"] if supply is None else supply
    lines = [f"* {entry['name']}, written by model/corners.py",
             f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
             f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}"]
    options = spice_options()
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {temperature:g}", f".param vdd={supply:g}"]
    lines += [f".param {name}={value:g}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def schematic_netlist():
    lines = [f".include {pdk_root() / KIT_CELLS}"]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def prepare(folder, name, temperature=None):
    """Writes a header and a netlist for one corner into folder, and returns the corner entry."""
    entry = corner(name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry, temperature))
    (folder / "cells.spice").write_text(schematic_netlist())
    return entry
