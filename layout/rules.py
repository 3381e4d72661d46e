#!/usr/bin/env python3
"""Latch-up tie distance (LU.b), wide-metal spacing, n-well spacing (NW.b1) and area, measured on drawn GDS files."""

import math
import re
import sys
from pathlib import Path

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
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)

# metal stack from Metal1 up, each with the via above it
STACK = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4),
         (METAL5, TOPVIA1), (TOPMETAL1, TOPVIA2), (TOPMETAL2, None)]

# label datatypes on each metal: drawing, pin and text
LABEL_TYPES = (0, 2, 25)

# LU.b reach from a substrate tie, um
TIE_REACH = 20.0

# NW.b1 space between n-wells of different nets, um
NWELL_SPACE = 1.8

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


def well_nets(layout, top):
    """Merged n-well pieces, each with the names of its net and a key that is the same for one net."""
    flat = layout.dup()
    flat_top = flat.cell(top.name)
    flat.flatten(flat_top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))

    def layer(spec):
        return l2n.make_layer(flat.layer(*spec), f"{spec[0]}_{spec[1]}")

    # Well ties are N+ Activ in the well, off the gates. Device diffusion is left out,
    # since a transistor's channel would join its source to its drain.
    nwell = layer(NWELL)
    activ, psd, nsd, poly, cont = (layer(spec) for spec in (ACTIV, PSD, NSD, GATPOLY, CONT))
    ntap = (activ & nwell) - (psd - nsd) - poly
    l2n.register(ntap, "ntap")
    for shapes in (nwell, ntap, cont):
        l2n.connect(shapes)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)

    below = cont
    for metal_spec, via_spec in STACK:
        metal = layer(metal_spec)
        l2n.connect(metal)
        l2n.connect(below, metal)
        for datatype in LABEL_TYPES:
            texts = l2n.make_text_layer(flat.layer(metal_spec[0], datatype), f"{metal_spec[0]}_{datatype}_text")
            l2n.connect(metal, texts)
        if via_spec:
            below = layer(via_spec)
            l2n.connect(below)
            l2n.connect(metal, below)
    l2n.extract_netlist()

    # A layout with nothing to connect gives no circuit at all
    wells = []
    circuit = l2n.netlist().circuit_by_name(flat_top.name)
    if circuit is None:
        if not nwell.is_empty():
            raise RulesError(f"no net was extracted from the n-wells of {top.name}")
        return wells
    for net in circuit.each_net():
        pieces = l2n.shapes_of_net(net, nwell, True)
        if pieces.is_empty():
            continue
        names = frozenset(name.strip().lower() for name in net.name.split(",") if name.strip()) if net.name else frozenset()
        for polygon in pieces.merged().each():
            wells.append((polygon, names, net.cluster_id))
    return wells


def same_net(first, second):
    """Two wells are on one net when they share a net, or a label name across pieces the level above joins."""
    _, names_a, cluster_a = first
    _, names_b, cluster_b = second
    return cluster_a == cluster_b or bool(names_a & names_b)


def edges_of(polygon):
    return [(edge.p1, edge.p2) for edge in polygon.each_edge()]


def point_segment_squared(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    px, py = point.x - start.x, point.y - start.y
    length = dx * dx + dy * dy
    if length == 0:
        return px * px + py * py
    t = max(0.0, min(1.0, (px * dx + py * dy) / length))
    ex, ey = px - t * dx, py - t * dy
    return ex * ex + ey * ey


def polygon_distance(first, second):
    """Smallest distance between two disjoint polygons, in database units."""
    best = math.inf
    edges_b = edges_of(second)
    for a1, a2 in edges_of(first):
        for b1, b2 in edges_b:
            best = min(best,
                       point_segment_squared(a1, b1, b2), point_segment_squared(a2, b1, b2),
                       point_segment_squared(b1, a1, a2), point_segment_squared(b2, a1, a2))
    return math.sqrt(best)


def nwell_spacing(layout, top):
    dbu = layout.dbu
    wells = well_nets(layout, top)
    limit = round(NWELL_SPACE / dbu)

    violations = 0
    closest = None
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            if same_net(first, second):
                continue
            distance = polygon_distance(first[0], second[0])
            if distance < limit:
                violations += 1
            closest = distance if closest is None else min(closest, distance)

    figures = {"nwell_spacing_violations": violations, "nwell_wells": len(wells)}
    if closest is not None:
        figures["nwell_spacing_worst_um"] = closest * dbu
    return figures


def area(layout, top):
    box = top.dbbox()
    return {"area_um2": box.width() * box.height()}


def block_figures(layout, top):
    figures = area(layout, top)
    figures.update(latchup(layout, top))
    figures.update(metal_spacing(layout, top))
    figures.update(nwell_spacing(layout, top))
    return figures


# How the blocks' figures add up: counts sum, distances keep the worst
WORST_HIGH = {"lub_worst_um", "metal_spacing_worst_shortfall_um"}
WORST_LOW = {"nwell_spacing_worst_um"}


def combine(blocks):
    total = {}
    for figures in blocks.values():
        for name, value in figures.items():
            if name not in total:
                total[name] = value
            elif name in WORST_HIGH:
                total[name] = max(total[name], value)
            elif name in WORST_LOW:
                total[name] = min(total[name], value)
            else:
                total[name] += value
    return total


def block_name(path):
    name = Path(path).stem.lower()
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise RulesError(f"{path}: block name {name!r} is not a figure name")
    return name


def show(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.4f}")
    else:
        print(f"{name} = {value}")


def main(argv):
    if len(argv) < 2:
        print("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2

    # every block is read before anything is printed, so one bad file fails the whole run
    blocks = {}
    try:
        loaded = {}
        for path in argv[1:]:
            name = block_name(path)
            if name in loaded:
                raise RulesError(f"block {name} given twice")
            loaded[name] = load_top(path)
        for name, (layout, top) in loaded.items():
            blocks[name] = block_figures(layout, top)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in combine(blocks).items():
        show(name, value)
    for block, figures in blocks.items():
        for name, value in figures.items():
            show(f"{block}_{name}", value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
