#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn GDS."""

import math
import sys

import klayout.db as db

# GDS layers of the kit (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b reach from a substrate tie, um
TIE_REACH = 20.0

# Wide-metal rules: width above, parallel run above, minimum space, in um
METAL1_WIDE = (0.3, 1.0, 0.22)
METALN_WIDE = (0.39, 1.0, 0.24)
METAL_VERY_WIDE = (10.0, 10.0, 0.6)
TOPMETAL2_WIDE = (5.0, 50.0, 5.0)

SPACING_RULES = [
    ("metal1", METAL1, [METAL1_WIDE, METAL_VERY_WIDE]),
    ("metal2", METAL2, [METALN_WIDE, METAL_VERY_WIDE]),
    ("metal3", METAL3, [METALN_WIDE, METAL_VERY_WIDE]),
    ("metal4", METAL4, [METALN_WIDE, METAL_VERY_WIDE]),
    ("metal5", METAL5, [METALN_WIDE, METAL_VERY_WIDE]),
    ("topmetal2", TOPMETAL2, [TOPMETAL2_WIDE]),
]

# The reach disk is inscribed in the true circle, so a point up to 1.5 nm inside
# the limit on a diagonal may still be flagged, never one outside it missed.
DISK_POINTS = 256


class RulesError(Exception):
    pass


def load_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RulesError(f"cannot read {path}: {error}") from None

    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RulesError(f"{path} has {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RulesError(f"top cell {top.name} in {path} is empty")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * i / DISK_POINTS)),
                 round(radius * math.sin(2 * math.pi * i / DISK_POINTS)))
        for i in range(DISK_POINTS)
    ])


def reach(ties, radius):
    """Everything within radius of a tie, in database units."""
    if radius <= 0:
        return ties.dup()

    # Manhattan ties are swept along each axis and get a disk at every corner.
    # That is the same shape as the Minkowski sum, and far quicker to merge.
    straight = ties.rectilinear()
    result = ties.non_rectilinear().minkowski_sum(disk(radius))
    result += straight.sized(radius, 0) + straight.sized(0, radius)
    shape = disk(radius)
    for polygon in straight.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            result.insert(shape.moved(corner.x, corner.y))
    return result.merged()


def worst_distance(areas, ties):
    """Largest distance from a point of areas to the nearest tie, in database units."""
    open_areas = areas - ties
    if open_areas.is_empty():
        return 0

    # Square bracket first
    # Mitred sizing reaches at least as far as the disk, and on Manhattan ties
    # no farther than a disk sqrt(2) times larger. Other ties may need more.
    box = areas.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (open_areas - ties.sized(middle, 5)).is_empty():
            high = middle
        else:
            low = middle
    high = math.ceil(high * math.sqrt(2)) + 1
    while not (open_areas - reach(ties, high)).is_empty():
        high *= 2

    # Euclidean bisection
    # Areas covered at the lower bound stay covered, and ties beyond the upper
    # bound from what is left can't matter, so both sets shrink as we go.
    open_areas -= reach(ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        window = db.Region(open_areas.bbox().enlarged(high, high))
        left = open_areas - reach(ties.interacting(window), middle)
        if left.is_empty():
            high = middle
        else:
            low = middle
            open_areas = left
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    nwell = flat_region(layout, top, NWELL)
    nsd = flat_region(layout, top, NSD)
    psd = flat_region(layout, top, PSD)
    poly = flat_region(layout, top, GATPOLY)
    cont = flat_region(layout, top, CONT)

    # N+ and P+ active as the kit derives them
    # Activ is N+ unless pSD covers it, and nSD wins where both are drawn.
    p_implant = psd - nsd
    nplus = (activ - p_implant).merged()
    pplus = (activ & p_implant).merged()

    # Substrate ties and the N+ areas they must reach
    # A tie is contacted P+ Activ outside the n-wells, less any part under poly.
    ties = (pplus - nwell - poly).merged().overlapping(cont)
    areas = (nplus - nwell).merged()

    limit = round(TIE_REACH / dbu)
    uncovered = areas - reach(ties, limit)
    figures = {
        "lub_violations": areas.interacting(uncovered).count(),
        "lub_n_plus_areas": areas.count(),
        "lub_ties": ties.count(),
    }

    if not areas.is_empty() and not ties.is_empty():
        figures["lub_worst_um"] = worst_distance(areas, ties) * dbu
    return figures


def wide_violations(metal, dbu, width, run, space):
    """Spaces (um) where a part wider than width faces metal nearer than space over more than run."""
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return []

    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None, None, None)

    # Run counted on the wide side only
    # A narrow line with a short wide stretch gets no credit for its narrow length.
    spaces = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(facing_run(piece, far) > run_dbu for piece in (db.Edges([near]) & wide).each()):
                spaces.append(pair.distance() * dbu)
                break
    return spaces


def facing_run(edge, other):
    """Length of edge's projection onto other, in database units."""
    direction = db.DVector(other.d())
    length = direction.length()
    if length == 0:
        return 0
    unit = direction * (1.0 / length)
    start = db.DVector(edge.p1 - other.p1)
    end = db.DVector(edge.p2 - other.p1)
    low = max(0.0, min(unit.sprod(start), unit.sprod(end)))
    high = min(length, max(unit.sprod(start), unit.sprod(end)))
    return max(0.0, high - low)


def metal_spacing(layout, top):
    dbu = layout.dbu
    figures = {}
    total = 0
    shortfall = 0.0
    for name, layer, checks in SPACING_RULES:
        metal = flat_region(layout, top, layer)
        count = 0
        for width, run, space in checks:
            spaces = wide_violations(metal, dbu, width, run, space)
            count += len(spaces)
            for found in spaces:
                shortfall = max(shortfall, space - found)
        figures[f"{name}_spacing_violations"] = count
        total += count
    figures["metal_spacing_violations"] = total
    figures["metal_spacing_worst_shortfall_um"] = shortfall
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, top = load_top(argv[1])
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    figures = {}
    figures.update(latchup(layout, top))
    figures.update(metal_spacing(layout, top))
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
