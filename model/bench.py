#!/usr/bin/env python3
"""The model benches: the model's figures from block simulations, and the model against transistors at every code."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import autotrim_model as model  # noqa: E402
import blocks  # noqa: E402
import gradient  # noqa: E402

SUPPLY_ENDS = (1.08, 1.32)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set (the model bench runs under signoff)")
    return value


def supply_shift(parameters_by_supply, codes):
    """Largest minus smallest trip point over the supplies, the worst over the codes."""
    shifts = []
    for code in codes:
        points = [model.trip(parameters, code) for parameters in parameters_by_supply]
        shifts.append(max(points) - min(points))
    return max(shifts)


def write_trip_points(path, transistors, normal, calibrating):
    lines = ["code,transistor_mv,model_mv,model_cal_mv"]
    lines += [f"{code},{1e3 * transistors[code]:.5f},{1e3 * normal[code]:.5f},{1e3 * calibrating[code]:.5f}"
              for code in range(model.CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def setting_from_environment():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    return blocks.Setting(header, netlist, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VTHR")))


def block_figures(folder):
    """The model's own figures from block parameters, and the placed arrays under a gradient."""
    nominal = setting_from_environment()

    # block parameters at the corner and at the supply ends
    parameters = blocks.wrap(lambda: blocks.characterise(nominal, folder / "blocks"))
    by_supply = [parameters]
    for end in SUPPLY_ENDS:
        if abs(end - nominal.supply) > 1e-6:
            setting = blocks.Setting(nominal.header, nominal.netlist, end, nominal.line)
            by_supply.append(blocks.wrap(lambda: blocks.characterise(setting, folder / f"blocks_{end:g}v", noise=False)))

    # model
    normal = model.trips(parameters)
    shape = model.linearity(normal)
    left, code = model.residual(parameters)
    figures = [("step_mv", 1e3 * shape["mean_step"]),
               ("largest_step_mv", 1e3 * shape["largest_step"]),
               ("smallest_step_mv", 1e3 * shape["smallest_step"]),
               ("dnl_steps", shape["worst_dnl"]),
               ("inl_steps", shape["worst_inl"]),
               ("range_low_mv", 1e3 * normal[0]),
               ("range_high_mv", 1e3 * normal[-1]),
               ("code", code),
               ("residual_mv", 1e3 * left),
               ("noise_uv", 1e6 * parameters.noise),
               ("supply_shift_mv", 1e3 * supply_shift(by_supply, (code, 0, model.CODES - 1))),
               ("systematic_offset_mv", 1e3 * parameters.offset),
               ("follower_gain", parameters.follower_gain)]

    # placed arrays under a threshold gradient
    gm_over_id = blocks.wrap(lambda: blocks.unit_gm_over_id(nominal, folder / "unit", parameters.master,
                                                             parameters.groups, parameters.fixed))
    units, fingers = layout_positions()
    figures.append(("unit_gm_over_id", gm_over_id))
    for profile in gradient.PROFILES:
        figures.append(("gradient_dnl_steps", gradient.gradient_dnl(parameters, units, gradient.THRESHOLD_GRADIENT,
                                                                    profile, gm_over_id)))
    for profile in gradient.PROFILES:
        figures.append(("group_order_dnl_steps", gradient.gradient_dnl(
            parameters, gradient.group_by_group(units), gradient.THRESHOLD_GRADIENT, profile, gm_over_id)))
    for axis in ("x", "y"):
        figures.append(("replica_offset_uv", 1e6 * gradient.replica_offset(fingers, gradient.THRESHOLD_GRADIENT, axis)))
    for axis in ("x", "y"):
        figures.append(("replica_side_by_side_uv", 1e6 * gradient.replica_offset(
            gradient.side_by_side(fingers, axis), gradient.THRESHOLD_GRADIENT, axis)))
    return figures


def layout_positions():
    """Unit sinks of the drawn DAC, with their groups from its generator, and fingers of the
    drawn replica pair, in um."""
    sys.path.insert(0, str(ROOT / "layout"))
    import bias_mirror  # noqa: E402
    import trim_dac  # noqa: E402
    units = gradient.placed_units(trim_dac.placement(), trim_dac.generator().devices())
    return units, bias_mirror.replica_fingers()


def channel_figures(folder):
    """The model against the whole channel on transistors at all 64 codes."""
    nominal = setting_from_environment()
    parameters = blocks.wrap(lambda: blocks.characterise(nominal, folder / "blocks", noise=False))

    drivers = "".join(blocks.kit_cell(name) for name in ("sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_dllrq_1"))
    blocks.run_deck(folder / "channel", "channel", blocks.channel_deck(nominal, drivers))
    transistors = blocks.wrap(lambda: blocks.channel_trips(folder / "channel"))

    normal, calibrating = model.trips(parameters), model.trips(parameters, calibrating=True)
    write_trip_points(folder / "trip_points.csv", transistors, normal, calibrating)
    return [("threshold_error_mv", 1e3 * model.worst_error(normal, transistors))]


PARTS = {"blocks": block_figures, "channel": channel_figures}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in PARTS:
        print(f"usage: bench.py {{{','.join(PARTS)}}}", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        figures = PARTS[arguments[0]](Path(environment("SIGNOFF_DIR")))
    except model.ModelError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"model bench: {cpu:.1f} s of CPU, {time.monotonic() - start:.1f} s of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
