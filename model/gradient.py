"""Trim DNL and replica-pair offset under a threshold gradient, from placed positions."""

from dataclasses import replace

import numpy as np

from autotrim_model import BITS, ModelError, linearity, trips

# A gradient this steep puts the group-by-group array well past 0.1 step in x, so the
# common-centroid array is judged against a placement that visibly fails. The compact
# array's rows span only 14 um, so in y the same placement stays near 0.07 step.
THRESHOLD_GRADIENT = 60e-6   # V/um, 60 mV/mm
PROFILES = ("x", "y", "bowl")

def unit_roles(devices):
    """Group of every unit sink in the generator's device list: its bit, or 'reference',
    'fixed' or 'centring'."""
    return {device.name: int(device.group) if device.group.isdigit() else device.group
            for device in devices if device.role == "unit"}


def placed_units(placement, devices):
    """(name, role, x, y) of every placed unit sink, in um, with the role from the
    generator's device list and None for a dummy.

    Groups are taken as placed, so a DAC built with a unit too few or too many is judged
    as it is drawn.
    """
    roles = unit_roles(devices)
    units = [(name, roles.get(name), float(x), float(y)) for name, x, y in placement]
    if not any(role == "reference" for _, role, _, _ in units):
        raise ModelError("the placement holds no reference unit")
    return units


def bowl_centre_and_radius(units):
    """Centre of the placed array's bounding box and its farthest site's distance from it, in um."""
    xs, ys = [unit[2] for unit in units], [unit[3] for unit in units]
    centre = (0.5 * (min(xs) + max(xs)), 0.5 * (min(ys) + max(ys)))
    radius = max(np.hypot(x - centre[0], y - centre[1]) for x, y in zip(xs, ys))
    if not radius > 0:
        raise ModelError("the placement has no extent")
    return centre, radius


def unit_shifts(units, gradient, axis):
    """Threshold of every unit against the reference units' mean, for a gradient along x or
    y, or a bowl ('bowl') about the array's centre.

    A linear gradient cancels for every placement whose groups share one centroid, so the
    bowl is there to see how far the groups' spreads differ. Its curvature is set so that its
    slope reaches the linear gradient at the farthest placed site and is gentler everywhere
    inside, which keeps it no steeper than the linear case anywhere on the array.
    """
    if axis == "bowl":
        (x0, y0), radius = bowl_centre_and_radius(units)
        curvature = gradient / (2 * radius)

        def shift(unit):
            return curvature * ((unit[2] - x0) ** 2 + (unit[3] - y0) ** 2)
    else:
        column = {"x": 2, "y": 3}[axis]

        def shift(unit):
            return gradient * unit[column]

    threshold = {unit[0]: (unit[1], shift(unit)) for unit in units if unit[1] is not None}
    reference = np.mean([value for role, value in threshold.values() if role == "reference"])
    return {name: (role, value - reference) for name, (role, value) in threshold.items()}


def scaled_parameters(parameters, units, gradient, axis, gm_over_id):
    """Each group, the fixed and the centring unit scaled by their units' mean current error.

    A unit's current moves by -gm/Id times its threshold shift against the reference diode,
    which is first order and right for shifts of a millivolt or less.
    """
    shifts = unit_shifts(units, gradient, axis).values()

    def scale(key):
        values = [value for role, value in shifts if role == key]
        return 1 - gm_over_id * float(np.mean(values)) if values else 1.0

    groups = tuple(current * scale(bit) for bit, current in enumerate(parameters.groups))
    return replace(parameters, groups=groups, fixed=parameters.fixed * scale("fixed"),
                   centring=parameters.centring * scale("centring"))


def gradient_dnl(parameters, units, gradient, axis, gm_over_id):
    """Largest change of a step under the gradient, in mean steps, with its sign."""
    nominal = linearity(trips(parameters))
    moved = linearity(trips(scaled_parameters(parameters, units, gradient, axis, gm_over_id)))
    change = moved["dnl"] - nominal["dnl"]
    return float(change[np.argmax(np.abs(change))])


def group_by_group(units):
    """The same sites, filled in rows group by group (reference, then bit 5 down to bit 0,
    the fixed and the centring unit), with the dummies where they were."""
    active = sorted((y, x) for _, role, x, y in units if role is not None)
    order = ["reference"] + list(reversed(range(BITS))) + ["fixed", "centring"]
    named = [(name, role) for key in order for name, role, _, _ in units if role == key]
    rearranged = [(name, role, x, y) for (name, role), (y, x) in zip(named, active)]
    return rearranged + [unit for unit in units if unit[1] is None]


def replica_offset(fingers, gradient, axis):
    """Threshold of XMA's fingers minus XMB's, in volts, under the gradient."""
    column = {"x": 0, "y": 1}[axis]
    shift = {"XMA": [], "XMB": []}
    for name, x, y in fingers:
        if name in shift:
            shift[name].append(gradient * float((x, y)[column]))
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
