#!/usr/bin/env python3
"""Trip point against code for the logic testbench's comparator, one file per corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import autotrim_model as model  # noqa: E402
import blocks  # noqa: E402
import corners  # noqa: E402


def curve_text(corner, normal, calibrating):
    lines = [f"# megsense-autotrim trip point minus the line at {corner}, from the model with schematic "
             "block parameters: code, calibration mode (centring unit on) in uV, normal mode in uV"]
    lines += [f"{code} {round(1e6 * calibrating[code])} {round(1e6 * normal[code])}" for code in range(model.CODES)]
    return "\n".join(lines) + "\n"


def write_curve(corner, target, work):
    folder = (Path(work) / corner).resolve()
    entry = corners.prepare(folder, corner)
    setting = blocks.Setting(str(folder / "header.spice"), str(folder / "cells.spice"),
                             entry["vdd"], entry["params"]["vthr"])
    parameters = blocks.wrap(lambda: blocks.characterise(setting, folder / "blocks", noise=False))
    text = curve_text(corner, model.trips(parameters), model.trips(parameters, calibrating=True))
    Path(target).write_text(text)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/model")
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in options.corners:
        target = out / f"trip_{corner}.txt"
        target.unlink(missing_ok=True)
        try:
            write_curve(corner, target, out / "work")
        except model.ModelError as error:
            print(f"model error at {corner}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
