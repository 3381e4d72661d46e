"""Trim DAC layout in SG13G2: unit array, cascodes, switches and the kit's inverters."""

import importlib.util
import sys
from pathlib import Path

from draw import METAL2, STDCELL_GDS, STRIP, TRACK_PITCH, TRACK_W, Drawing, Island

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["vdd", "vss", "idac"] + [f"code{bit}" for bit in range(6)] + ["cal", "trim_p", "trim_n"]
INVERTER = "sg13g2_inv_1"
INVERTER_WIDTH = 1440
INVERTER_PINS = {"A": (465, 1685), "Y": (970, 1690)}
INVERTER_RAILS = {"vss": 0, "vdd": 3780}
INVERTER_WELL_TOP = 4170
OUTPUT_DROP = 720

# array of unit cells, columns -HALF_COLUMNS..HALF_COLUMNS inside the end dummies
HALF_COLUMNS, HALF_ROWS = 6, 4
BREAK = 300
ROW_PITCH_GUESS = 6.5   # um, only to order the pair slots by distance
GROUP_NETS = ["sr", "s5", "s4", "s3", "s2", "s1", "s0", "sf", "sc"]


def generator():
    """cells/trim_dac.py, loaded under its own name (this module is trim_dac too)."""
    spec = importlib.util.spec_from_file_location("trim_dac_netlist", ROOT / "cells" / "trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


# array plan

def plan_array(devices):
    """Cells of the unit array, row -> column -> (name, drain, drain side) or None for a dummy.

    Every group's pairs come in couples that a half turn about the centre maps onto each
    other, so every group's centroid is the array's. Groups with two units left over take
    a single cell above and below the centre, and lone units sit in the centre row.
    """
    groups = {}
    for device in devices:
        if device.role == "unit":
            groups.setdefault(device.group, []).append(device)
    column_pitch = STRIP / 1000 + next(iter(groups.values()))[0].length
    queues = {group: list(units) for group, units in groups.items()}

    rows = range(-HALF_ROWS, HALF_ROWS + 1)
    columns = range(-HALF_COLUMNS, HALF_COLUMNS + 1)
    cells = {(row, column): "free" for row in rows for column in columns}

    def put(row, column, unit, side):
        cells[row, column] = (unit.name, unit.drain, side)

    def take(group):
        return queues[group].pop(0)

    # lone units in the centre row, bit 0 first
    order = sorted(groups, key=lambda group: {"0": 0, "fixed": 1, "centring": 2}.get(group, 3))
    lone = [group for group in order if len(groups[group]) % 2]
    spots = [0] + [sign * step for step in range(1, len(lone)) for sign in (-1, 1)][: len(lone) - 1]
    for group, column in zip(lone, spots):
        put(0, column, take(group), "right" if column == 0 else "left")
    if lone:
        cells[0, min(spots) - 1] = cells[0, max(spots) + 1] = None

    # two units left over: one above and one below the centre
    pairs_left = [group for group in groups if len(groups[group]) % 4 >= 2]
    assert len(pairs_left) <= HALF_ROWS, "more split groups than rows"
    for row, group in enumerate(pairs_left, start=1):
        put(row, 0, take(group), "left")
        put(-row, 0, take(group), "right")
        cells[row, -1] = cells[-row, 1] = None

    # pair slots of the upper half and the centre row's right half, nearest the centre first
    slots = []
    for row in range(0, HALF_ROWS + 1):
        run = []
        for column in list(columns) + [None]:
            if column is not None and cells[row, column] == "free" and (row > 0 or column > 0):
                run.append(column)
                continue
            # pairs from the run's inner end, a leftover cell at its outer end
            if row > 0 and run and run[0] < 0 and run[-1] < 0:
                run = run[::-1]
            for start in range(0, len(run) - 1, 2):
                left = min(run[start], run[start + 1])
                slots.append((row, left))
            run = []
    slots.sort(key=lambda slot: ((slot[1] + 0.5) * column_pitch) ** 2 + (slot[0] * ROW_PITCH_GUESS) ** 2)

    # couples dealt out in proportion, so every group spreads from the centre outwards
    couples = {group: len(groups[group]) // 4 for group in groups}
    total = sum(couples.values())
    assert total <= len(slots), "too few pair slots"
    dealt = {group: 0 for group in groups}
    for index, (row, left) in enumerate(slots[:total]):
        group = max((g for g in groups if dealt[g] < couples[g]),
                    key=lambda g: couples[g] * (index + 1) / total - dealt[g])
        dealt[group] += 1
        put(row, left, take(group), "right")
        put(row, left + 1, take(group), "left")
        put(-row, -left - 1, take(group), "right")
        put(-row, -left, take(group), "left")

    assert not any(queues.values()), "units left over"
    for key, value in cells.items():
        if value == "free":
            cells[key] = None
    return cells


def row_islands(row, cells, dummies, width, length):
    """One row's diffusions of unit fingers, split where two facing strips are on different nets.

    Returns the islands and, for every gate, (island, index, name).
    """
    sequence = [None] + [cells[row, column] for column in range(-HALF_COLUMNS, HALF_COLUMNS + 1)] + [None]
    islands, gates = [], []
    strips, fingers, names = None, [], []

    def close():
        island = Island(f"row{row}_{len(islands)}", "n", width, length, fingers, strips, tap="vss")
        islands.append(island)
        gates.extend((island, index, name) for index, name in enumerate(names))

    for cell in sequence:
        if cell is None:
            dummies.append(f"dummy{len(dummies) + 1}")
            left, right, gate, name = "vss", "vss", "vss", dummies[-1]
        else:
            name, drain, side = cell
            left, right = ("vss", drain) if side == "right" else (drain, "vss")
            gate = "idac"
        if strips is not None and strips[-1] != left:
            close()
            strips = None
        if strips is None:
            strips, fingers, names = [left], [], []
        fingers.append(gate)
        strips.append(right)
        names.append(name)
    close()
    return islands, gates


# cascodes and switches, drawn from the device list

def cascode(device):
    strips = [device.source if index % 2 == 0 else device.drain for index in range(device.fingers + 1)]
    return Island(device.name, "n", device.width / device.fingers, device.length,
                  [device.gate] * device.fingers, strips, tap="vss")


def switch_pair(devices):
    """Switches that share their source on one diffusion."""
    source = devices[0].source
    if all(device.fingers == 1 for device in devices) and len(devices) == 2:
        first, second = devices
        strips, gates = [first.drain, source, second.drain], [first.gate, second.gate]
    else:
        strips, gates = [source], []
        for device in devices:
            for finger in range(device.fingers):
                strips.append(device.drain if finger % 2 == 0 else source)
                gates.append(device.gate)
    width = devices[0].width / devices[0].fingers
    return Island("+".join(device.name for device in devices), "n", width, devices[0].length,
                  gates, strips, tap="vss")


def band(islands, gap):
    top, bottom = [], []
    for island in islands:
        for net in island.gates:
            if net not in top:
                top.append(net)
        for net in island.strips:
            if net != island.tap and net not in bottom:
                bottom.append(net)
    top.sort()
    return islands, [gap] * (len(islands) - 1), top, bottom


# the kit's inverters, with their input tracks above and output tracks below

def place_inverters(dac, inverters, y):
    count = len(inverters)
    origin_y = y - TRACK_PITCH * count - 500 - INVERTER_WELL_TOP
    left = -count * INVERTER_WIDTH // 2
    for index, (_, output, driven) in enumerate(inverters):
        x = left + index * INVERTER_WIDTH
        dac.instance(STDCELL_GDS, INVERTER, x, origin_y)

        # Tracks step up from left to right above and below the row, so that no stub
        # crosses the track of another inverter on its way to the spines either side.
        step = TRACK_PITCH * (count - 1 - index)
        for pin, net, track_y in (("A", driven, y - step), ("Y", output, origin_y - OUTPUT_DROP - step)):
            px, py = INVERTER_PINS[pin]
            px, py = x + px, origin_y + py
            dac.via1(px, py)
            dac.box(METAL2, px - TRACK_W // 2, min(py, track_y) - 150, px + TRACK_W // 2, max(py, track_y) + 150)
            dac.tracks.setdefault(net, []).append((track_y, px, px))

    for net, rail in INVERTER_RAILS.items():
        dac.taps.setdefault(net, []).append((origin_y + rail, left, left + count * INVERTER_WIDTH))


LEFT = ["vss", "idac"] + GROUP_NETS + [f"code{bit}" for bit in range(6)] + ["cal"]
RIGHT = (["vdd", "trim_p", "trim_n"] + [f"d{bit}" for bit in range(6)] + ["df", "dc"]
         + [f"code{bit}_b" for bit in range(6)] + ["cal_b"])


def build():
    netlist = generator()
    devices = netlist.devices()
    dac = Drawing("trim_dac", PORTS)

    # unit array, one band a row, every row as tall as the tallest
    cells = plan_array(devices)
    unit = next(device for device in devices if device.role == "unit")
    dummies, rows, gates = [], [], []
    for row in range(HALF_ROWS, -HALF_ROWS - 1, -1):
        islands, row_gates = row_islands(row, cells, dummies, unit.width, unit.length)
        rows.append(islands)
        gates += row_gates
    depth = max(len({net for island in islands for net in island.strips} - {"vss"}) for islands in rows)
    plan = []
    for islands in rows:
        nets = [net for net in GROUP_NETS if any(net in island.strips for island in islands)]
        nets += [f"spare{index}" for index in range(depth - len(nets))]
        plan.append((islands, [BREAK] * (len(islands) - 1), ["idac", "vss"], nets))

    # cascodes below the array, then the switches
    cascodes = {device.name: cascode(device) for device in devices if device.role == "cascode"}
    wide = [cascodes.pop("CR"), cascodes.pop("C5")]
    plan.append(band(wide, 1000))
    plan.append(band(list(cascodes.values()), 1000))
    by_source = {}
    for device in devices:
        if device.role == "switch":
            by_source.setdefault(device.source, []).append(device)
    plan.append(band([switch_pair(group) for group in by_source.values()], 1000))

    y = dac.stack(plan)
    place_inverters(dac, netlist.INVERTERS, y)
    dac.route(LEFT, RIGHT, PORTS)

    positions = [(name, island.gate_x(index) / 1000, (island.y + island.width / 2) / 1000)
                 for island, index, name in gates]
    return dac, positions


def placement():
    """(name, x_um, y_um) of the gate centre of every unit sink, reference units and dummies included."""
    return build()[1]


def main(path):
    dac, _ = build()
    dac.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
