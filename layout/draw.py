"""Drawing primitives for the SG13G2 analog blocks, on the kit's layers with klayout.db."""

import os

import klayout.db as db

# the kit's standard cells, placed as instances and never copied into the project
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}
PIN = {METAL2: (10, 2), METAL3: (30, 2)}

# geometry in nm
STRIP = 380          # source/drain strip between gates
CONT_SIZE = 160
CONT_PITCH = 340
STRIP_M1 = 260       # metal over a strip, also gate risers
POLY_END = 180
HEAD_GAP = 200       # gate contact above the active edge
TRACK_W = 260
TRACK_PITCH = 500
VIA_SIZE = 190
SPINE_PITCH = 500
TAP_H = 300
HEAD_PAD = 300       # poly pad under a gate contact on a gate shorter than this


def um(value):
    return int(round(value * 1000))


class Island:
    """One diffusion with its fingers, placed at x (left edge) in a band."""

    def __init__(self, name, kind, width, length, gates, strips, well=None, tap=None):
        assert len(strips) == len(gates) + 1
        self.name, self.kind = name, kind
        self.width, self.length = um(width), um(length)
        self.gates, self.strips = gates, strips
        self.well = well          # net of the NWell for PMOS
        self.tap = tap            # tap net joined by its strips
        self.x = self.y = 0

    @property
    def span(self):
        return len(self.strips) * STRIP + len(self.gates) * self.length

    def strip_x(self, index):
        return self.x + index * (STRIP + self.length) + STRIP // 2

    def gate_x(self, index):
        return self.x + STRIP + index * (STRIP + self.length) + self.length // 2


def interleave(pattern, units, source):
    """Fingers and strips for two-finger units around their drains, sources shared."""
    gates, strips = [], [source]
    for unit in pattern:
        gate, drain = units[unit]
        gates += [gate, gate]
        strips += [drain, source]
    return gates, strips


def with_dummies(gates, strips, net):
    """Dummy fingers at both ends, sharing the end strips, which must be on net."""
    assert strips[0] == strips[-1] == net
    return [net] + gates + [net], [net] + strips + [net]


def end_dummies(gates, strips, off):
    """Dummy fingers at both ends with their gates on off, each outer strip on its end strip's net.

    Unless the end strips are on off too, the dummies are not shorted and LVS keeps them,
    so the schematic must list them.
    """
    return [off] + gates + [off], [strips[0]] + strips + [strips[-1]]


def dummy(kind, width, length, net):
    """A dummy finger on its own diffusion, every terminal on net, so LVS drops it."""
    return Island("dummy", kind, width, length, [net], [net, net], well=net if kind == "p" else None, tap=net)


class Drawing:
    """One top cell drawn in bands, with Metal2 tracks and Metal3 spines."""

    def __init__(self, name, ports):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.ports = ports
        self.tracks = {}          # net -> list of (y, xmin, xmax) on Metal2
        self.taps = {}            # net -> list of (y, xmin, xmax) on Metal1
        self.spines = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def via1(self, x, y):
        half = VIA_SIZE // 2
        self.box(VIA1, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - STRIP_M1 // 2, y - half - 50, x + STRIP_M1 // 2, y + half + 50)

    def via2(self, x, y):
        half = VIA_SIZE // 2
        self.box(VIA2, x - half, y - half, x + half, y + half)
        self.box(METAL3, x - TRACK_W // 2, y - half - 50, x + TRACK_W // 2, y + half + 50)
        self.box(METAL2, x - half - 50, y - TRACK_W // 2, x + half + 50, y + TRACK_W // 2)

    # one band: islands side by side, gate tracks above, strip tracks and tap below
    def band(self, y0, islands, gap, top_nets, bottom_nets):
        total = sum(island.span for island in islands) + sum(gap[: len(islands) - 1])
        x = -total // 2
        for index, island in enumerate(islands):
            island.x, island.y = x, y0
            x += island.span + (gap[index] if index < len(gap) else 0)
        height = max(island.width for island in islands)

        bottom_y = [y0 - 600 - TRACK_PITCH * i for i in range(len(bottom_nets))]
        tap_y = (bottom_y[-1] if bottom_y else y0) - 700
        top_y = [y0 + height + HEAD_GAP + CONT_SIZE + 70 + 450 + TRACK_PITCH * i for i in range(len(top_nets))]
        bottom = dict(zip(bottom_nets, bottom_y))
        top = dict(zip(top_nets, top_y))
        hits = {}

        for island in islands:
            self.draw_island(island, y0, top, bottom, tap_y, hits)

        for net, points in hits.items():
            for kind, rows in (("top", top), ("bottom", bottom)):
                xs = [x for k, x in points if k == kind]
                if xs:
                    self.tracks.setdefault(net, []).append((rows[net], min(xs), max(xs)))
        return height, tap_y

    def draw_island(self, island, y0, top, bottom, tap_y, hits):
        width = island.width
        x1, x2 = island.x, island.x + island.span
        pmos = island.kind == "p"

        self.box(ACTIV, x1, y0, x2, y0 + width)
        if pmos:
            self.box(PSD, x1 - 180, y0 - 300, x2 + 180, y0 + width + 500)

        # gates with their contact heads and risers to the gate tracks
        head_bottom = y0 + width + HEAD_GAP
        for index, net in enumerate(island.gates):
            gx = island.gate_x(index)
            gl = island.length
            self.box(GATPOLY, gx - gl // 2, y0 - POLY_END, gx + gl // 2, head_bottom + CONT_SIZE + 70)
            if gl < HEAD_PAD:
                self.box(GATPOLY, gx - HEAD_PAD // 2, head_bottom - 70, gx + HEAD_PAD // 2, head_bottom + CONT_SIZE + 70)
            self.box(CONT, gx - 80, head_bottom, gx + 80, head_bottom + CONT_SIZE)
            ty = top[net]
            self.box(METAL1, gx - STRIP_M1 // 2, head_bottom - 50, gx + STRIP_M1 // 2, ty + VIA_SIZE // 2 + 50)
            self.via1(gx, ty)
            hits.setdefault(net, []).append(("top", gx))

        # strips: contacts down the active, metal down to their track or the tap
        # a 0.3 um finger takes one contact at the least enclosure
        count = max(1, (width - 240 + 180) // CONT_PITCH)
        first = y0 + 120 + ((width - 240) - (count * CONT_PITCH - 180)) // 2
        for index, net in enumerate(island.strips):
            sx = island.strip_x(index)
            for row in range(count):
                cy = first + row * CONT_PITCH
                self.box(CONT, sx - 80, cy, sx + 80, cy + CONT_SIZE)
            upper = first + (count - 1) * CONT_PITCH + CONT_SIZE + 50
            lower = first - 50
            assert net in bottom or net == island.tap, (island.name, net)
            if net in bottom:
                lower = min(lower, bottom[net] - VIA_SIZE // 2 - 50)
                self.via1(sx, bottom[net])
                hits.setdefault(net, []).append(("bottom", sx))
            if net == island.tap:
                lower = tap_y - TAP_H // 2 + 20
            self.box(METAL1, sx - STRIP_M1 // 2, lower, sx + STRIP_M1 // 2, upper)

    def tap(self, x1, x2, y, kind):
        """Substrate (p) or well (n) tie strip with its metal."""
        self.box(ACTIV, x1, y - TAP_H // 2, x2, y + TAP_H // 2)
        if kind == "p":
            self.box(PSD, x1 - 180, y - TAP_H // 2 - 180, x2 + 180, y + TAP_H // 2 + 180)
        x = x1 + 120
        while x + CONT_SIZE + 120 <= x2:
            self.box(CONT, x, y - 80, x + CONT_SIZE, y + 80)
            x += 2 * CONT_PITCH
        self.box(METAL1, x1, y - 130, x2, y + 130)

    def instance(self, library, name, x, y):
        """A cell of a library GDS placed at x, y (its origin), read from the library at build time."""
        cell = self.layout.cell(name)
        if cell is None:
            source = db.Layout()
            source.read(library)
            master = source.cell(name)
            assert master is not None, (library, name)
            cell = self.layout.create_cell(name)
            cell.copy_tree(master)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        return cell

    def nwell(self, x1, y1, x2, y2):
        self.box(NWELL, x1, y1, x2, y2)

    def spine(self, net, x):
        spans = self.tracks.get(net, []) + self.taps.get(net, [])
        ys = [y for y, _, _ in spans]
        # a spine on one track is drawn 0.6 um long, for the Metal3 minimum area
        reach = VIA_SIZE // 2 + 50 if max(ys) > min(ys) else 300
        self.box(METAL3, x - TRACK_W // 2, min(ys) - reach, x + TRACK_W // 2, max(ys) + reach)
        for y, xmin, xmax in self.tracks.get(net, []):
            self.box(METAL2, min(x, xmin) - 150, y - TRACK_W // 2, max(x, xmax) + 150, y + TRACK_W // 2)
            self.via2(x, y)
        for y, xmin, xmax in self.taps.get(net, []):
            self.box(METAL1, min(x - 150, xmin), y - 130, max(x + 150, xmax), y + 130)
            self.via1(x, y)
            self.via2(x, y)
            self.box(METAL2, x - 300, y - TRACK_W // 2, x + 300, y + TRACK_W // 2)
        self.spines[net] = x

    def local(self, net):
        for y, xmin, xmax in self.tracks[net]:
            reach = 150 if xmax - xmin > 400 else 300
            self.box(METAL2, xmin - reach, y - TRACK_W // 2, xmax + reach, y + TRACK_W // 2)

    def label(self, net):
        if net in self.spines:
            x = self.spines[net]
            y = max(y for y, _, _ in self.tracks[net])
            layer = METAL3
        else:
            y, xmin, xmax = self.tracks[net][0]
            x, layer = (xmin + xmax) // 2, METAL2
        if net in self.ports:
            self.text(PIN[layer], net, x, y)
        self.text(LABEL[layer], net, x, y)

    def place(self, plan, left, right, labelled):
        """Bands from the top down, then ties, wells, spines either side and labels."""
        self.stack(plan)
        self.route(left, right, labelled)

    def stack(self, plan, y=0):
        """Bands from y down, with their ties and wells; returns the y below the last tie."""
        for islands, gap, top_nets, bottom_nets in plan:
            height = max(island.width for island in islands)
            top_extent = HEAD_GAP + CONT_SIZE + 70 + 450 + TRACK_PITCH * len(top_nets)
            y0 = y - top_extent - height
            height, tap_y = self.band(y0, islands, gap, top_nets, bottom_nets)

            # ties and wells, one for each run of islands on the same substrate
            groups = [[islands[0]]]
            for island, space in zip(islands[1:], gap):
                if space > 1000 or island.well != groups[-1][-1].well:
                    groups.append([])
                groups[-1].append(island)
            for group in groups:
                x1, x2 = group[0].x, group[-1].x + group[-1].span
                well = group[0].well
                self.tap(x1, x2, tap_y, "n" if well else "p")
                if well:
                    self.nwell(x1 - 500, tap_y - 150 - 500, x2 + 500, y0 + height + 500)
                net = well or "vss"
                if net in ("vdd", "vss"):
                    self.taps.setdefault(net, []).append((tap_y, x1, x2))
            y = tap_y - 600
        return y

    def route(self, left, right, labelled):
        """Spines either side of everything drawn, local tracks and labels."""
        # spines outside the widest band, pairs mirrored
        edge = max(max(abs(x1), abs(x2)) for spans in self.tracks.values() for _, x1, x2 in spans)
        edge = max([edge] + [max(abs(x1), abs(x2)) for spans in self.taps.values() for _, x1, x2 in spans])
        for side, nets in ((-1, left), (1, right)):
            for index, net in enumerate(nets):
                self.spine(net, side * (edge + 1000 + SPINE_PITCH * index))
        for net in self.tracks:
            if net not in self.spines:
                self.local(net)
        for net in labelled:
            self.label(net)
