"""Trim DNL and replica-pair offset under a linear threshold gradient, from placed positions."""

import re
from dataclasses import replace

import numpy as np

from autotrim_model import BITS, ModelError, linearity, trips

# A gradient this steep puts the group-by-group array well past 0.1 step, so
# the common-centroid array is judged against a placement that visibly fails.
THRESHOLD_GRADIENT = 60e-6   # V/um, 60 mV/mm

UNIT_NAME = re.compile(r"^(?:U(?P<bit>\d)_\d+|(?P<reference>R)\d+|(?P<fixed>UF)|(?P<centring>UC))$")


def role(name):
    """What a unit sink does: a group's bit, 'reference', 'fixed', 'centring', or None for a dummy."""
    found = UNIT_NAME.match(name)
    if not found:
        return None
    if found["bit"] is not None:
        return int(found["bit"])
    return next(key for key in ("reference", "fixed", "centring") if found[key])


def check_placement(placement):
    """Unit sinks as (name, x, y) in um, which must hold the reference units.

    Groups are taken as placed, so a DAC built with a unit too few or too many is judged
    as it is drawn.
    """
    units = [(name, float(x), float(y)) for name, x, y in placement]
    if not any(role(name) == "reference" for name, _, _ in units):
        raise ModelError("the placement holds no reference unit")
    return units


def unit_shifts(placement, gradient, axis):
    """Threshold of every unit against the reference units' mean, for a gradient along x or y."""
    units = check_placement(placement)
    column = {"x": 1, "y": 2}[axis]
    threshold = {unit[0]: gradient * unit[column] for unit in units}
    reference = np.mean([value for name, value in threshold.items() if role(name) == "reference"])
    return {name: value - reference for name, value in threshold.items() if role(name) is not None}


def scaled_parameters(parameters, placement, gradient, axis, gm_over_id):
    """Each group, the fixed and the centring unit scaled by their units' mean current error.

    A unit's current moves by -gm/Id times its threshold shift against the reference diode,
    which is first order and right for shifts of a millivolt or less.
    """
    shifts = unit_shifts(placement, gradient, axis)

    def scale(key):
        values = [value for name, value in shifts.items() if role(name) == key]
        return 1 - gm_over_id * float(np.mean(values)) if values else 1.0

    groups = tuple(current * scale(bit) for bit, current in enumerate(parameters.groups))
    return replace(parameters, groups=groups, fixed=parameters.fixed * scale("fixed"),
                   centring=parameters.centring * scale("centring"))


def gradient_dnl(parameters, placement, gradient, axis, gm_over_id):
    """Largest change of a step under the gradient, in mean steps, with its sign."""
    nominal = linearity(trips(parameters))
    moved = linearity(trips(scaled_parameters(parameters, placement, gradient, axis, gm_over_id)))
    change = moved["dnl"] - nominal["dnl"]
    return float(change[np.argmax(np.abs(change))])


def group_by_group(placement):
    """The same sites, filled in rows group by group (reference, then bit 5 down to bit 0,
    the fixed and the centring unit), with the dummies where they were."""
    units = check_placement(placement)
    active = sorted((y, x) for name, x, y in units if role(name) is not None)
    order = ["reference"] + list(reversed(range(BITS))) + ["fixed", "centring"]
    names = []
    for key in order:
        names += sorted((name for name, _, _ in units if role(name) == key), key=natural)
    rearranged = [(name, x, y) for name, (y, x) in zip(names, active)]
    return rearranged + [(name, x, y) for name, x, y in units if role(name) is None]


def natural(name):
    """Sort key that puts R2 before R10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def replica_offset(fingers, gradient, axis):
    """Threshold of XMA's fingers minus XMB's, in volts, under the gradient."""
    column = {"x": 1, "y": 2}[axis]
    shift = {"XMA": [], "XMB": []}
    for name, x, y in fingers:
        if name in shift:
            shift[name].append(gradient * float((name, x, y)[column]))
    if not (shift["XMA"] and shift["XMB"]):
        raise ModelError("the replica placement lacks the fingers of XMA or XMB")
    if len(shift["XMA"]) != len(shift["XMB"]):
        raise ModelError(f"XMA has {len(shift['XMA'])} fingers and XMB {len(shift['XMB'])}")
    return float(np.mean(shift["XMA"]) - np.mean(shift["XMB"]))


def side_by_side(fingers, axis="x"):
    """The same finger sites with XMA on the lower half along the axis and XMB on the upper."""
    column = {"x": 0, "y": 1}[axis]
    matched = sorted(((x, y) for name, x, y in fingers if name in ("XMA", "XMB")), key=lambda site: site[column])
    half = len(matched) // 2
    return ([("XMA", x, y) for x, y in matched[:half]] + [("XMB", x, y) for x, y in matched[half:]]
            + [(name, x, y) for name, x, y in fingers if name not in ("XMA", "XMB")])
