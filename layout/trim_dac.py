"""Trim DAC layout in SG13G2: unit array, cascodes, switches and the kit's inverters."""

import importlib.util
import sys
from pathlib import Path

from draw import (ACTIV, CONT, GATPOLY, LABEL, METAL1, METAL2, METAL3, PIN, PSD, STDCELL_GDS, STRIP, VIA1, VIA2,
                  Drawing, Island)

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["vdd", "vss", "idac"] + [f"code{bit}" for bit in range(6)] + ["cal", "trim_p", "trim_n"]
INVERTER = "sg13g2_inv_1"
INVERTER_WIDTH = 1440
INVERTER_A = (465, 1685)
INVERTER_Y_X = 970
INVERTER_RAILS = {"vss": 0, "vdd": 3780}

METAL4, VIA3 = (50, 0), (49, 0)

# array of unit cells, columns -HALF_COLUMNS..HALF_COLUMNS inside the end dummies
HALF_COLUMNS, HALF_ROWS = 6, 4
BREAK = 300

# geometry in nm
LINE = 260           # Metal2 to Metal4 lines, Metal1 straps
CUT = 190            # every via
END = 145            # line end past a via's centre
GRID = 500           # least pitch of the Metal3 verticals and the Metal4 tracks
ROW_PITCH = 1560
TIE_GAP = 480        # unit active to tie: pSD 180 beyond the tie, then 300 to the gate
TIE_H = 300
HEAD_LINE = 630      # idac Metal2 line, from the active edge that faces it
CELL_PITCH = STRIP + 13500

# lower band, in nm above the bottom of its actives
CASCODE_H = 4000
HEAD_Y = -250        # gate bars and the inverter output line
INPUT_Y = 230        # inverter input line
LEVELS = {"source": 3600, "drain": 3100, "trim_n": 2600, "trim_p": 2100, "vdd": 1600}
BAND_GAP = 800       # last unit row to the top of the cascodes
CASCODE_TO_SWITCH = 1000
SWITCH_TO_INVERTER = 800
SLICE_GAP = 2200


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
    slots.sort(key=lambda slot: ((slot[1] + 0.5) * column_pitch) ** 2 + (slot[0] * ROW_PITCH / 1000) ** 2)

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


# plain shapes

def cut(dac, layer, x, y):
    half = CUT // 2
    dac.box(layer, x - half, y - half, x + half, y + half)


def hline(dac, layer, y, x1, x2):
    low, high = min(x1, x2) - END, max(x1, x2) + END
    if high - low < 600:
        middle = (low + high) // 2
        low, high = middle - 300, middle + 300
    dac.box(layer, low, y - LINE // 2, high, y + LINE // 2)


def vline(dac, layer, x, y1, y2):
    low, high = min(y1, y2) - END, max(y1, y2) + END
    if high - low < 600:
        middle = (low + high) // 2
        low, high = middle - 300, middle + 300
    dac.box(layer, x - LINE // 2, low, x + LINE // 2, high)


def strip_contacts(dac, x, bottom, width):
    """Contacts down a strip at the least enclosure; returns the lowest and highest contact edge."""
    count = max(1, (width - 240 + 180) // 340)
    first = bottom + 120 + ((width - 240) - (count * 340 - 180)) // 2
    for row in range(count):
        dac.box(CONT, x - 80, first + row * 340, x + 80, first + row * 340 + 160)
    return first, first + (count - 1) * 340 + 160


def tie(dac, x1, x2, bottom):
    """Substrate tie, 0.3 um of P+ with a Metal1 strap over its contacts."""
    dac.box(ACTIV, x1, bottom, x2, bottom + TIE_H)
    dac.box(PSD, x1 - 180, bottom - 180, x2 + 180, bottom + TIE_H + 180)
    x = x1 + 120
    while x + 160 + 120 <= x2:
        dac.box(CONT, x, bottom + 70, x + 160, bottom + 230)
        x += 680
    dac.box(METAL1, x1, bottom + 20, x2, bottom + 280)


# Metal3 verticals and Metal4 tracks

class Router:
    """Metal3 verticals, each on its own x for the whole block, joined per net by one Metal4 track."""

    def __init__(self, dac):
        self.dac = dac
        self.lines = {}          # x -> [net, low y, high y]

    def free(self, net, low, high, prefer):
        """x of a vertical of net in [low, high]: one of its own there, else the free x nearest prefer."""
        own = [x for x, line in self.lines.items() if line[0] == net and low <= x <= high]
        if own:
            return min(own, key=lambda x: abs(x - prefer))
        low, high = -(-low // 10) * 10, high // 10 * 10
        prefer = min(max(prefer // 10 * 10, low), high)
        for step in range(0, high - low + 10, 10):
            for x in (prefer - step, prefer + step):
                if low <= x <= high and all(abs(x - other) >= GRID for other in self.lines):
                    return x
        raise AssertionError(f"no room for a vertical of {net} in {low}..{high}")

    def claim(self, net, x, y):
        """Via2 at (x, y) onto the vertical of net at x."""
        line = self.lines.setdefault(x, [net, y, y])
        assert line[0] == net, (net, line[0], x)
        line[1], line[2] = min(line[1], y), max(line[2], y)
        cut(self.dac, VIA2, x, y)

    def finish(self, tracks):
        """Verticals up or down to their net's track, and the tracks; returns the verticals' x of every net."""
        reach = {}
        for x, (net, low, high) in sorted(self.lines.items()):
            y = tracks[net]
            vline(self.dac, METAL3, x, min(low, y), max(high, y))
            cut(self.dac, VIA3, x, y)
            reach.setdefault(net, []).append(x)
        for net, xs in reach.items():
            hline(self.dac, METAL4, tracks[net], min(xs), max(xs))
        return reach


def label(dac, layer, net, x, y):
    dac.text(PIN[layer], net, x, y)
    dac.text(LABEL[layer], net, x, y)


# unit array

def draw_row(dac, islands, bottom, flipped, pins):
    """Unit fingers of one row with their gate heads toward the idac line and their ties away from it.

    Every drain strip ends in a Via1 and adds (net, x, y, direction) to pins. The direction
    points over the unit that owns the strip, where its stub may run.
    """
    width = islands[0].width
    top = bottom + width
    head = -1 if flipped else 1
    face, back = (bottom, top) if flipped else (top, bottom)

    for island in islands:
        dac.box(ACTIV, island.x, bottom, island.x + island.span, top)
        for index, net in enumerate(island.gates):
            gx = island.gate_x(index)
            column_x = round(gx / CELL_PITCH) * CELL_PITCH
            half = island.length // 2
            if net == "vss":
                # dummy: contact on the tie side, strapped to the tie
                reach = back - head * 390
                y1, y2 = back - head * 320, back - head * 160
                dac.box(GATPOLY, gx - half, min(bottom - 180, reach), gx + half, max(top + 180, reach))
                dac.box(CONT, column_x - 80, min(y1, y2), column_x + 80, max(y1, y2))
                strap = back - head * 630
                dac.box(METAL1, column_x - 130, min(strap, y2), column_x + 130, max(strap, y2))
            else:
                reach = face + head * 370
                y1, y2 = face + head * 140, face + head * 300
                dac.box(GATPOLY, gx - half, min(bottom - 180, reach), gx + half, max(top + 180, reach))
                dac.box(CONT, column_x - 80, min(y1, y2), column_x + 80, max(y1, y2))
                line_y = face + head * HEAD_LINE
                far = line_y + head * END
                dac.box(METAL1, column_x - 130, min(y1, far), column_x + 130, max(y1, far))
                cut(dac, VIA1, column_x, line_y)

        last = len(island.strips) - 1
        for index, net in enumerate(island.strips):
            sx = island.strip_x(index)
            dac.box(CONT, sx - 80, bottom + 70, sx + 80, bottom + 230)
            if net == "vss":
                strap = back - head * 630
                near = back + head * 280
                dac.box(METAL1, sx - 130, min(strap, near), sx + 130, max(strap, near))
                continue
            dac.box(METAL1, sx - 160, bottom + 5, sx + 160, bottom + 295)
            cut(dac, VIA1, sx, bottom + 150)
            direction = 1 if index == 0 else -1 if index == last else 1
            pins.append((net, sx, bottom + 150, direction))


def array_rows(cells, unit):
    """Islands of every row from the top, placed and centred, with the names at each gate."""
    dummies, rows, gates = [], [], []
    for row in range(HALF_ROWS, -HALF_ROWS - 1, -1):
        islands, row_gates = row_islands(row, cells, dummies, unit.width, unit.length)
        total = sum(island.span for island in islands) + BREAK * (len(islands) - 1)
        x = -total // 2
        bottom = row * ROW_PITCH
        for island in islands:
            island.x, island.y = x, bottom
            x += island.span + BREAK
        rows.append((row, islands))
        gates += row_gates
    return rows, gates


def draw_array(dac, rows):
    """Unit rows in pairs that face each other across their idac line, a tie between pairs.

    Returns the drain pins, the idac line heights, the tie bottoms and the array's x extent.
    """
    pins, lines, ties = [], set(), set()
    left = min(island.x for _, islands in rows for island in islands)
    right = max(island.x + island.span for _, islands in rows for island in islands)
    for row, islands in rows:
        flipped = row % 2 == 0
        bottom = row * ROW_PITCH
        top = bottom + islands[0].width
        draw_row(dac, islands, bottom, flipped, pins)
        lines.add(bottom - HEAD_LINE if flipped else top + HEAD_LINE)
        ties.add(top + TIE_GAP if flipped else bottom - TIE_GAP - TIE_H)
    for bottom in ties:
        tie(dac, left, right, bottom)
    for y in lines:
        hline(dac, METAL2, y, left + END, right - END)
    return pins, sorted(lines), sorted(ties), (left, right)


# lower band: a slice per group, cascode, switches and inverter side by side

def draw_lower_island(dac, island, x, bottom, levels):
    """Fingers with their gate heads below the active and each strip on the Metal2 line of its net.

    Returns the gate runs as (net, first x, last x) and the strip x of every net.
    """
    island.x, island.y = x, bottom
    width, length = island.width, island.length
    dac.box(ACTIV, x, bottom, x + island.span, bottom + width)

    runs = []
    for index, net in enumerate(island.gates):
        gx = island.gate_x(index)
        dac.box(GATPOLY, gx - length // 2, bottom - 370, gx + length // 2, bottom + width + 180)
        if length < 300:
            dac.box(GATPOLY, gx - 150, bottom - 370, gx + 150, bottom - 70)
        dac.box(CONT, gx - 80, bottom - 300, gx + 80, bottom - 140)
        if runs and runs[-1][0] == net:
            runs[-1][2] = gx
        else:
            runs.append([net, gx, gx])
    for net, first, last in runs:
        # a bar over one head alone is drawn taller, for the Metal1 minimum area
        reach = 360 if last > first else 500
        dac.box(METAL1, first - 150, bottom - reach, last + 150, bottom - 140)

    strips = {}
    for index, net in enumerate(island.strips):
        sx = island.strip_x(index)
        low, high = strip_contacts(dac, sx, bottom, width)
        y = bottom + levels[net]
        dac.box(METAL1, sx - 130, low - 50, sx + 130, max(high + 50, y + END))
        cut(dac, VIA1, sx, y)
        strips.setdefault(net, []).append(sx)
    return runs, strips


class Band:
    """The lower band's shapes and the Metal2 pins that the router lifts to the tracks."""

    def __init__(self, dac, bottom):
        self.dac = dac
        self.bottom = bottom
        self.pins = []           # (net, y, line low x, line high x, allowed low x, allowed high x)

    def pin(self, net, y, line, allowed):
        self.pins.append((net, y, line[0], line[1], allowed[0], allowed[1]))

    def cascode(self, device, x):
        island = cascode(device)
        levels = {device.source: LEVELS["source"], device.drain: LEVELS["drain"]}
        runs, strips = draw_lower_island(self.dac, island, x, self.bottom, levels)
        source = strips[device.source]
        hline(self.dac, METAL2, self.bottom + LEVELS["source"], source[0], source[-1])
        self.pin(device.source, self.bottom + LEVELS["source"], (source[0], source[-1]),
                 (island.x, island.x + island.span))

        # gate heads up to an idac line under the cascode
        head = self.bottom + HEAD_Y
        (_, first, last), = runs
        for index in range(len(island.gates)):
            cut(self.dac, VIA1, island.gate_x(index), head)
        hline(self.dac, METAL2, head, first, last)
        self.pin("idac", head, (first, last), (island.x, island.x + island.span))
        return island, strips[device.drain]

    def switches(self, devices, x, drains, inverter):
        """One group's switches after its cascode, the drain line joined, the kit's inverter after them."""
        island = switch_pair(devices)
        levels = {devices[0].source: LEVELS["drain"]}
        for device in devices:
            levels[device.drain] = LEVELS[device.drain]
        runs, strips = draw_lower_island(self.dac, island, x, self.bottom, levels)
        source = strips[devices[0].source]
        hline(self.dac, METAL2, self.bottom + LEVELS["drain"], drains[0], source[-1])

        # output strips on their own lines, lifted over the cascode if need be
        reach = (drains[0] - 1000, island.x + island.span)
        for net, xs in strips.items():
            if net == devices[0].source:
                continue
            y = self.bottom + LEVELS[net]
            hline(self.dac, METAL2, y, xs[0], xs[-1])
            self.pin(net, y, (xs[0], xs[-1]), reach)

        head = self.bottom + HEAD_Y
        end = island.x + island.span
        if inverter is None:
            # the fixed unit's switch is held on from vdd
            (net, first, _), = runs
            cut(self.dac, VIA1, first, head)
            hline(self.dac, METAL2, head, first, first)
            self.pin(net, head, (first, first), (first, end + 1500))
            return end

        name, output, driven = inverter
        cell_x = end + SWITCH_TO_INVERTER
        cell_y = self.bottom + INPUT_Y - INVERTER_A[1]
        self.dac.instance(STDCELL_GDS, INVERTER, cell_x, cell_y)
        input_x, output_x = cell_x + INVERTER_A[0], cell_x + INVERTER_Y_X
        input_y = self.bottom + INPUT_Y
        for net, _, last in runs:
            # Each run leaves from its head nearest the cell. The input's line is set by
            # the A pin, and an output left of the input passes above that line.
            if net == driven:
                y, pin_x = input_y, input_x
            else:
                assert net == output, (name, net)
                y = head if last == runs[-1][2] else 2 * input_y - head
                pin_x = output_x
            cut(self.dac, VIA1, last, head)
            if y != head:
                self.dac.box(METAL2, last - LINE // 2, head - END, last + LINE // 2, y + LINE // 2)
            hline(self.dac, METAL2, y, last, pin_x)
            cut(self.dac, VIA1, pin_x, y)
            if net == driven:
                label(self.dac, METAL2, net, (last + pin_x) // 2, y)

        # rails, each lifted from its own end of the cell
        for net, rail in INVERTER_RAILS.items():
            y = cell_y + rail
            self.pins.append((net, y, None, None, cell_x + 200, cell_x + 1240))
        return cell_x + INVERTER_WIDTH


def slices(devices, inverters):
    """Cascode, switches and inverter of every group, the reference first."""
    by_group = {}
    for device in devices:
        if device.role != "unit":
            by_group.setdefault(device.group, []).append(device)
    drives = {driven: (name, output, driven) for name, output, driven in inverters}
    order = ["reference", "5", "4", "3", "2", "1", "0", "fixed", "centring"]
    assert set(order) == set(by_group), sorted(by_group)
    for group in order:
        cascodes = [device for device in by_group[group] if device.role == "cascode"]
        switches = [device for device in by_group[group] if device.role == "switch"]
        inverter = next((drives[device.gate] for device in switches if device.gate in drives), None)
        yield cascodes[0], switches, inverter


def slice_width(cascode_device, switches, inverter):
    width = cascode(cascode_device).span
    if switches:
        width += CASCODE_TO_SWITCH + switch_pair(switches).span
        width += SWITCH_TO_INVERTER + INVERTER_WIDTH if inverter else 0
    return width


def draw_band(dac, devices, inverters, bottom):
    band = Band(dac, bottom)
    plan = list(slices(devices, inverters))
    total = sum(slice_width(*item) for item in plan) + SLICE_GAP * (len(plan) - 1)
    x = -total // 2
    for cascode_device, switches, inverter in plan:
        island, drains = band.cascode(cascode_device, x)
        end = island.x + island.span
        if switches:
            end = band.switches(switches, end + CASCODE_TO_SWITCH, drains, inverter)
        else:
            # the reference diode's drain is idac
            y = bottom + LEVELS["drain"]
            hline(dac, METAL2, y, drains[0], drains[-1])
            band.pin(cascode_device.drain, y, (drains[0], drains[-1]), (drains[0], drains[-1]))
        x = end + SLICE_GAP
    return band


# the whole block

def build():
    netlist = generator()
    devices = netlist.devices()
    dac = Drawing("trim_dac", PORTS)
    router = Router(dac)

    cells = plan_array(devices)
    unit = next(device for device in devices if device.role == "unit")
    rows, gates = array_rows(cells, unit)
    pins, lines, ties, (left, right) = draw_array(dac, rows)

    # lower band under the last row, whose idac line faces it
    last_bottom = -HALF_ROWS * ROW_PITCH
    band_bottom = last_bottom - BAND_GAP - CASCODE_H
    band = draw_band(dac, devices, netlist.INVERTERS, band_bottom)

    # band pins first, since their room is the least
    for net, y, low, high, allowed_low, allowed_high in band.pins:
        x = router.free(net, allowed_low, allowed_high, (allowed_low + allowed_high) // 2)
        if low is None:
            cut(dac, VIA1, x, y)
            hline(dac, METAL2, y, x, x)
        else:
            hline(dac, METAL2, y, min(low, x), max(high, x))
        router.claim(net, x, y)

    # drain strips of the array, each on a Metal2 stub over its own unit
    for net, x, y, direction in pins:
        near, far = x + direction * 600, x + direction * 12800
        target = router.free(net, min(near, far), max(near, far), x + direction * 1000)
        hline(dac, METAL2, y, x, target)
        router.claim(net, target, y)

    # idac lines and ties down both end columns
    end_column = HALF_COLUMNS + 1
    for side in (-1, 1):
        centre = side * end_column * CELL_PITCH
        for net, heights, offset in (("idac", lines, -2000), ("vss", [tie + TIE_H // 2 for tie in ties], 2000)):
            x = router.free(net, centre - 6000, centre + 6000, centre + offset)
            for y in heights:
                if net == "vss":
                    cut(dac, VIA1, x, y)
                    hline(dac, METAL2, y, x, x)
                router.claim(net, x, y)

    # one Metal4 track a net over the array
    nets = sorted({line[0] for line in router.lines.values()})
    first = -HALF_ROWS * ROW_PITCH + 500
    tracks = {net: first + GRID * index for index, net in enumerate(nets)}
    assert max(tracks.values()) < HALF_ROWS * ROW_PITCH, "more tracks than the array holds"
    reach = router.finish(tracks)
    for net in PORTS:
        if net in reach:
            x = reach[net][0]
            label(dac, METAL3, net, x, tracks[net])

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
