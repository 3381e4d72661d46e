"""Frontend layout in SG13G2, drawn on the kit's layers with klayout.db."""

import sys

from draw import Drawing, Island, end_dummies, interleave, with_dummies

PORTS = ["vdd", "vss", "inp", "inn", "vbp", "vbn", "trim_p", "trim_n", "gain"]
PROBED = ["fp", "fn", "tail", "mir"]


def build():
    front = Drawing("frontend", PORTS)

    # band 1: masters M5 (a), M4 (b) and copies M11 (c), M12 (d), cascodes M15, M16 outside
    units = {"a": ("trim_p", "trim_p"), "b": ("trim_n", "trim_n"), "c": ("trim_p", "mid11"), "d": ("trim_n", "mid12")}
    gates, strips = interleave("acbddbcaacbddbca", units, "vdd")
    gates, strips = with_dummies(gates, strips, "vdd")
    masters = Island("masters", "p", 12, 0.5, gates, strips, well="vdd", tap="vdd")
    m15 = Island("M15", "p", 8, 0.5, ["vcp", "vcp"], ["mid11", "mir", "mid11"], well="vdd", tap="vdd")
    m16 = Island("M16", "p", 8, 0.5, ["vcp", "vcp"], ["mid12", "gain", "mid12"], well="vdd", tap="vdd")

    # Matched rows end in dummy fingers on their own diffusion, so that no device of a
    # pair owns a diffusion end. Those not shorted on every terminal are in the schematic.

    # band 2: current sources M9 (fp) and M10 (fn) abba twice, bias M19, M21
    gates, strips = end_dummies(["vbp"] * 8, ["fp", "vdd", "fn", "vdd"] * 2 + ["fp"], "vdd")
    sources = Island("sources", "p", 5, 4, gates, strips, well="vdd", tap="vdd")
    m19 = Island("M19", "p", 1, 1.5, ["vcp"], ["vdd", "vcp"], well="vdd", tap="vdd")
    m21 = Island("M21", "p", 5, 4, ["vbp"], ["vdd", "vcn"], well="vdd", tap="vdd")

    # band 3: followers, M7 halves in the outer wells and M8 in the middle one
    gates, strips = end_dummies(["inp"] * 5, ["fp", "vss", "fp", "vss", "fp", "vss"], "fp")
    m7_left = Island("M7a", "p", 10, 1, gates, strips, well="fp", tap="fp")
    m7_right = Island("M7b", "p", 10, 1, gates[::-1], strips[::-1], well="fp", tap="fp")
    gates, strips = end_dummies(["inn"] * 10, ["fn", "vss"] * 5 + ["fn"], "fn")
    m8 = Island("M8", "p", 10, 1, gates, strips, well="fn", tap="fn")

    # band 4: input pair M2 (a) and M3 (b), abba by finger around the shared tail
    gates = ["fp" if i % 4 in (0, 3) else "fn" for i in range(20)]
    strips = ["tail" if i % 2 else ("trim_p" if i % 4 == 0 else "trim_n") for i in range(21)]
    gates, strips = end_dummies(gates, strips, "vss")
    pair = Island("pair", "n", 10, 1, gates, strips, tap="vss")

    # band 5: tail M1A-D, M20, mirror M13 (a) and M14 (b) split in 4 um fingers, abba
    gates, strips = with_dummies(["vbn"] * 4, ["vss", "tail", "vss", "tail", "vss"], "vss")
    tail = Island("tail", "n", 4, 2, gates, strips, tap="vss")
    m20 = Island("M20", "n", 2, 2, ["vbn"], ["vss", "vcp"], tap="vss")
    gates, strips = end_dummies(["mir"] * 4, ["mid13", "vss", "mid14", "vss", "mid13"], "vss")
    mirror = Island("mirror", "n", 4, 4, gates, strips, tap="vss")

    # band 6: NMOS cascodes, the vcn self-cascode M25 over M22 and the bypass capacitors
    m23 = Island("M23", "p", 10, 10, ["vcp"], ["vdd", "vdd"], well="vdd", tap="vdd")
    m24 = Island("M24", "n", 10, 10, ["vcn"], ["vss", "vss"], tap="vss")
    m17 = Island("M17", "n", 7, 1, ["vcn", "vcn"], ["mid14", "mir", "mid14"], tap="vss")
    m18 = Island("M18", "n", 6, 1, ["vcn", "vcn"], ["mid13", "gain", "mid13"], tap="vss")
    m25 = Island("M25", "n", 2, 1, ["vcn"], ["vcn", "mid22"], tap="vss")
    m22 = Island("M22", "n", 1.5, 10, ["vcn"], ["mid22", "vss"], tap="vss")

    near, apart, well_apart, well_gap = 300, 1000, 1500, 3000
    plan = [
        ([m15, masters, m16], [apart] * 2, ["trim_p", "trim_n", "vdd", "vcp"],
         ["trim_p", "trim_n", "mid11", "mid12", "mir", "gain"]),
        ([m19, sources, m21], [apart] * 2, ["vbp", "vdd", "vcp"], ["fp", "fn", "vcn", "vcp"]),
        ([m7_left, m8, m7_right], [well_gap] * 2, ["inp", "inn", "fp", "fn"], ["vss", "fp", "fn"]),
        ([pair], [], ["fp", "fn", "vss"], ["tail", "trim_p", "trim_n"]),
        ([tail, m20, mirror], [apart] * 2, ["vbn", "vss", "mir"], ["tail", "vcp", "mid13", "mid14"]),
        ([m24, m17, m25, m22, m18, m23], [apart, apart, near, apart, well_apart], ["vcn", "vcp"],
         ["mid14", "mir", "mid13", "gain", "vcn", "mid22"]),
    ]
    return front, plan


# The gain spine is placed outermost, so it has a neighbour on one side only. Between mir
# and vcp it carried 35 fF of wiring, 20 fF once moved, and the far-end steps at fast_hot
# came out 5 ns faster.
LEFT = ["fp", "trim_p", "vss", "tail", "vcn", "mid14"]
RIGHT = ["fn", "trim_n", "vdd", "mir", "vcp", "mid13", "gain"]


def main(path):
    front, plan = build()
    front.place(plan, LEFT, RIGHT, PORTS + PROBED)
    front.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
