"""Input switches in SG13G2, drawn on the kit's layers with klayout.db."""

import sys

from draw import STDCELL_GDS, Drawing, Island

PORTS = ["vdd", "vss", "sense", "thr", "cal", "inp", "inn"]
PROBED = ["cal_b"]

# gates: (PMOS gate, NMOS gate, input, output)
GATES = [
    ("cal", "cal_b", "sense", "inp"),
    ("cal_b", "cal", "thr", "inp"),
    ("vss", "vdd", "thr", "inn"),
]

# sg13g2_inv_1 pins in the cell's own nm: A, Y and the rails
INVERTER_WIDTH = 1440
INVERTER_PINS = {"cal": (470, 1690), "cal_b": (970, 2400), "vss": (200, 0), "vdd": (1240, 3780)}


def switch(name, kind, gate, source, drain):
    """One switch device between a dummy finger at each end, sharing the end strips."""
    off = "vdd" if kind == "p" else "vss"
    gates = [off, gate, off]
    strips = [source, source, drain, drain]
    return Island(name, kind, 1, 0.13, gates, strips, well="vdd" if kind == "p" else None, tap=off)


def build():
    mux = Drawing("input_mux", PORTS)

    # the three gates side by side, PMOS above NMOS, each in its own well and tie
    pmos = [switch(f"P{index + 1}", "p", p_gate, source, drain) for index, (p_gate, _, source, drain) in enumerate(GATES)]
    nmos = [switch(f"N{index + 1}", "n", n_gate, source, drain) for index, (_, n_gate, source, drain) in enumerate(GATES)]
    apart = 2000
    strips = ["sense", "thr", "inp", "inn"]
    plan = [
        (pmos, [apart] * 2, ["cal", "cal_b", "vss", "vdd"], strips),
        (nmos, [apart] * 2, ["cal_b", "cal", "vdd", "vss"], strips),
    ]
    return mux, plan


def place_inverter(mux, y):
    """The kit's inverter above the switches, its pins on Metal2 stubs that the spines pick up."""
    x = -INVERTER_WIDTH // 2
    mux.instance(STDCELL_GDS, "sg13g2_inv_1", x, y)
    for net, (pin_x, pin_y) in INVERTER_PINS.items():
        mux.via1(x + pin_x, y + pin_y)
        mux.tracks.setdefault(net, []).append((y + pin_y, x + pin_x, x + pin_x))


LEFT = ["sense", "thr", "cal", "vss"]
RIGHT = ["inp", "inn", "cal_b", "vdd"]


def main(path):
    mux, plan = build()

    # The inverter goes in first, so that the spines reach its pins. Its vss rail
    # sits 0.6 um above the top of the first band.
    place_inverter(mux, 600)
    mux.place(plan, LEFT, RIGHT, PORTS + PROBED)
    mux.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
