"""Bias mirror layout in SG13G2, drawn on the kit's layers with klayout.db and its rppd PCell."""

import os
import sys

import klayout.db as db

from draw import METAL1, METAL2, METAL3, TRACK_W, VIA_SIZE, Drawing, Island, um

PORTS = ["vdd", "vss", "ibias", "vbn", "idac", "idac_b"]
PROBED = ["upper", "lower", "level", "replica_tail", "difference", "side"]

# Finger sequences, one letter a finger, "-" a dummy inside the row. Every row also gets a
# dummy at each end on its end strip.
BIAS_P = "SPPFFFFPP"
MIRROR_P = "YCXCXYYRRQQXCQQRRCXCXYY"
BIAS_N = "TNNT"
REPLICA = ["ABB-", "BAAA", "ABB-"]

# letter: (device, gate, drain)
UNITS = {
    "P": ("XMP", "ibias", "ibias"),
    "F": ("XMF", "ibias", "vbn"),
    "S": ("XMS", "ibias", "upper"),
    "Y": ("XMY", "side", "side"),
    "C": ("XMYC", "side", "difference"),
    "X": ("XMX", "difference", "difference"),
    "Q": ("XMRB", "difference", "idac_b"),
    "R": ("XMR", "difference", "idac"),
    "N": ("XMN", "vbn", "vbn"),
    "T": ("XMT", "vbn", "replica_tail"),
    "A": ("XMA", "upper", "difference"),
    "B": ("XMB", "lower", "side"),
}

# schematic names of the replica dummies, by the net of their strips
REPLICA_DUMMIES = {
    "difference": ["XDA1", "XDA2", "XDA3"],
    "side": ["XDA4"],
    "replica_tail": ["XDA5", "XDA6", "XDA7", "XDA8"],
}

# w and l in um. XRC is folded once, and in the kit's model its two legs with the bend
# come to 100 um within 3 nm.
RESISTORS = {"XRD": (1.0, 26.0), "XRC": (0.5, 49.635)}


def row(sequence, source, dummy_gate):
    """Gates and strips of one diffusion, with its end dummies on the end strips.

    The row starts on the source strip, or on the first finger's drain where it must.
    """
    first = UNITS[sequence[0]][2] if sequence[0] != "-" else source
    for start in (source, first):
        gates, strips = [], [start]
        for index, letter in enumerate(sequence):
            here = strips[-1]
            if letter == "-":
                following = [unit for unit in sequence[index + 1:] if unit != "-"]
                gates.append(dummy_gate)
                strips.append(source if here != source or not following else UNITS[following[0]][2])
                continue
            _, gate, drain = UNITS[letter]
            if here not in (source, drain):
                break
            gates.append(gate)
            strips.append(drain if here == source else source)
        else:
            return [dummy_gate] + gates + [dummy_gate], [strips[0]] + strips + [strips[-1]]
    raise ValueError(f"no strips for {sequence}")


def load_pcells():
    """Register the kit's PyCell library with KLayout, once."""
    if db.Library.library_by_name("SG13_dev") is None:
        base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
        sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
        import sg13g2_pycell_lib  # noqa: F401


def build():
    bias = Drawing("bias_mirror", PORTS)

    # band 1: PMOS bias units, diode P, copies F into vbn and S into the replica chain
    gates, strips = row(BIAS_P, "vdd", "vdd")
    bias_p = Island("bias_p", "p", 5, 4, gates, strips, well="vdd", tap="vdd")

    # band 2: replica loads Y, YC, X and the DAC copies R and Q
    gates, strips = row(MIRROR_P, "vdd", "vdd")
    mirror = Island("mirror", "p", 4, 2, gates, strips, well="vdd", tap="vdd")

    # band 3: NMOS diode N and replica tail T, then the replica pair and XML
    gates, strips = row(BIAS_N, "vss", "vss")
    bias_n = Island("bias_n", "n", 4, 2, gates, strips, tap="vss")

    # replica pair, common centroid over three rows side by side
    replica = []
    for index, sequence in enumerate(REPLICA):
        gates, strips = row(sequence, "replica_tail", "vss")
        replica.append(Island(f"replica{index}", "n", 10, 1, gates, strips, tap="vss"))

    # XML in a well of its own
    level = Island("XML", "p", 10, 1, ["vss"] * 5, ["level", "vss"] * 3, well="level", tap="level")

    # The common centroid needs the three replica rows at equal gaps.
    near, apart, well_apart = 300, 1000, 1500
    plan = [
        ([bias_p], [], ["ibias", "vdd"], ["ibias", "vbn", "upper"]),
        ([mirror], [], ["side", "difference", "vdd"], ["side", "difference", "idac", "idac_b"]),
        ([bias_n] + replica + [level], [apart, near, near, well_apart], ["vbn", "vss", "upper", "lower"],
         ["vbn", "replica_tail", "difference", "side", "vss", "level"]),
    ]
    return bias, plan, replica


# The DAC references leave on the outer spines, idac to the left and idac_b to the right,
# so that each channel's DAC meets its own at the block edge on its side.
LEFT = ["difference", "vbn", "ibias", "vss", "idac"]
RIGHT = ["side", "vdd", "lower", "level", "upper", "idac_b"]


def resistor(bias, name, bends, trans):
    """One rppd PCell, placed by trans, returning its pad centres from left to right."""
    width, length = RESISTORS[name]
    variant = bias.layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": bends})
    assert variant is not None, name
    cell = bias.layout.cell(bias.layout.convert_cell_to_static(variant.cell_index()))
    cell.name = name
    bias.top.insert(db.CellInstArray(cell.cell_index(), trans))
    pads = db.Region(cell.shapes(bias.layout.layer(*METAL1))).transformed(trans)
    return sorted((pad.bbox().center().x, pad.bbox().center().y) for pad in pads.each())


def tie(bias, net, pad):
    """Pad to its spine: Via1 on the pad, Metal2 across, Via2 and Metal3 down the spine."""
    x, y = pad
    spine = bias.spines[net]
    bias.via1(x, y)
    reach = VIA_SIZE // 2 + 50
    bias.box(METAL2, min(x, spine) - reach, y - TRACK_W // 2, max(x, spine) + reach, y + TRACK_W // 2)
    bias.via2(spine, y)
    top = max(track for track, _, _ in bias.tracks[net])
    bias.box(METAL3, spine - TRACK_W // 2, top, spine + TRACK_W // 2, y)


def place_resistors(bias):
    """Both resistors lie across the top of the block, pads to the right, XRC folded once."""
    load_pcells()
    right = max(bias.spines.values()) + 1000

    # one PCell at a time
    xrd = resistor(bias, "XRD", 0, db.Trans(db.Trans.R90, right, um(1.0)))
    xrc = resistor(bias, "XRC", 1, db.Trans(db.Trans.R90, right, um(3.0)))
    tie(bias, "lower", xrd[0])
    tie(bias, "upper", xrd[1])
    tie(bias, "lower", xrc[0])
    tie(bias, "level", xrc[1])


def replica_fingers():
    """Gate centres of every replica finger and dummy, as (device, x_um, y_um)."""
    bias, plan, replica = build()
    bias.place(plan, LEFT, RIGHT, [])
    names = {net: list(devices) for net, devices in REPLICA_DUMMIES.items()}
    fingers = []
    for island, sequence in zip(replica, REPLICA):
        letters = "-" + sequence + "-"
        for index, letter in enumerate(letters):
            device = UNITS[letter][0] if letter != "-" else names[island.strips[index]].pop(0)
            fingers.append((device, island.gate_x(index) / 1000, (island.y + island.width / 2) / 1000))
    return fingers


def main(path):
    bias, plan, _ = build()
    bias.place(plan, LEFT, RIGHT, PORTS + PROBED)
    place_resistors(bias)
    bias.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
