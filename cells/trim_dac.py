#!/usr/bin/env python3
"""Types out cells/trim_dac.spice, whose 73 unit rows are too regular to keep by hand."""

import sys
from dataclasses import dataclass
from pathlib import Path

REFERENCE_UNITS = 32
UNIT_WIDTH, UNIT_LENGTH = 0.3, 13.5
CASCODE_WIDTH, CASCODE_LENGTH = 4.0, 1.0
SWITCH_WIDTH, SWITCH_LENGTH = 0.5, 0.13
END_DIFFUSION, SHARED_DIFFUSION = 0.34, 0.38


@dataclass(frozen=True)
class Device:
    """One NMOS of the DAC, with its netlist section (group) and its role (unit, cascode or switch)."""

    name: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int
    note: str
    group: str
    role: str


def devices():
    """Every NMOS of the DAC in netlist order, as layout/trim_dac.py draws them too."""
    found = []

    def add(name, drain, gate, source, width, length, fingers, note, group, role):
        found.append(Device(name, drain, gate, source, width, length, fingers, note, group, role))

    # reference diode
    add("CR", "idac", "idac", "sr", REFERENCE_UNITS * CASCODE_WIDTH, CASCODE_LENGTH, REFERENCE_UNITS,
        "4 um per unit, W/L 4 against the unit's 1/45 leaves it 0.2 V of Vds", "reference", "cascode")
    for index in range(1, REFERENCE_UNITS + 1):
        add(f"R{index}", "sr", "idac", "vss", UNIT_WIDTH, UNIT_LENGTH, 1,
            "4 um2, the least for matching, narrow so its Vgs stays above the cascode's" if index == 1 else "",
            "reference", "unit")

    # binary groups
    for bit in range(6):
        units, group = 2 ** bit, str(bit)
        for index in range(1, units + 1):
            add(f"U{bit}_{index}", f"s{bit}", "idac", "vss", UNIT_WIDTH, UNIT_LENGTH, 1,
                "unit sink" if bit == 0 else "", group, "unit")
        add(f"C{bit}", f"d{bit}", "idac", f"s{bit}", units * CASCODE_WIDTH, CASCODE_LENGTH, units,
            "cascode, one finger per unit" if bit == 0 else "", group, "cascode")
        switch_fingers = max(1, units // 4)
        add(f"SN{bit}", "trim_n", f"code{bit}", f"d{bit}", units * SWITCH_WIDTH, SWITCH_LENGTH, switch_fingers,
            "0.5 um per unit, so every group drops the same" if bit == 0 else "", group, "switch")
        add(f"SP{bit}", "trim_p", f"code{bit}_b", f"d{bit}", units * SWITCH_WIDTH, SWITCH_LENGTH, switch_fingers,
            "", group, "switch")

    # fixed and centring units
    add("UF", "sf", "idac", "vss", UNIT_WIDTH, UNIT_LENGTH, 1, "", "fixed", "unit")
    add("CF", "df", "idac", "sf", CASCODE_WIDTH, CASCODE_LENGTH, 1, "", "fixed", "cascode")
    add("SF", "trim_p", "vdd", "df", SWITCH_WIDTH, SWITCH_LENGTH, 1, "held on, matches the group switches",
        "fixed", "switch")
    add("UC", "sc", "idac", "vss", UNIT_WIDTH, UNIT_LENGTH, 1, "", "centring", "unit")
    add("CC", "dc", "idac", "sc", CASCODE_WIDTH, CASCODE_LENGTH, 1, "", "centring", "cascode")
    add("SC", "trim_p", "cal", "dc", SWITCH_WIDTH, SWITCH_LENGTH, 1, "", "centring", "switch")
    add("SV", "vdd", "cal_b", "dc", SWITCH_WIDTH, SWITCH_LENGTH, 1, "", "centring", "switch")
    return found


INVERTERS = [(f"inv{bit}", f"code{bit}_b", f"code{bit}") for bit in range(6)] + [("inv_cal", "cal_b", "cal")]


def junctions(width, fingers):
    """Drain and source areas and perimeters of a row of fingers, sources at both ends."""
    finger = width / fingers
    if fingers == 1:
        area, perimeter = finger * END_DIFFUSION, 2 * (finger + END_DIFFUSION)
        return f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u"
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (END_DIFFUSION + inner * SHARED_DIFFUSION)
        perimeter = 2 * (finger * (inner + 1) + END_DIFFUSION + inner * SHARED_DIFFUSION)
        return f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u"
    inner = (fingers - 2) / 2
    source_area = finger * (2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_area = finger * SHARED_DIFFUSION / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END_DIFFUSION + inner * SHARED_DIFFUSION)
    drain_perimeter = (finger + SHARED_DIFFUSION) * fingers
    return (f"ad={drain_area:.4g}p as={source_area:.4g}p "
            f"pd={drain_perimeter:.4g}u ps={source_perimeter:.4g}u")


def nmos(device):
    line = (f"X{device.name} {device.drain} {device.gate} {device.source} vss sg13_lv_nmos "
            f"w={device.width:g}u l={device.length:g}u ng={device.fingers} {junctions(device.width, device.fingers)}")
    return line + (f" ; {device.note}" if device.note else "")


HEADINGS = {
    "reference": f"* reference diode, {REFERENCE_UNITS} units",
    "fixed": "* fixed unit, always on trim_p",
    "centring": "* centring unit, to trim_p during calibration and to vdd after it",
}


def netlist():
    lines = ["* 6-bit steered current trim DAC, typed out by cells/trim_dac.py",
             ".subckt trim_dac vdd vss idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n",
             "",
             "* control complements"]
    lines += [f"X{name} {output} {driven} vdd vss sg13g2_inv_1" for name, output, driven in INVERTERS]
    lines += ["",
              "* Every group sits under a wide cascode on the idac line, because a plain long sink",
              "* reaches about 0.1 per volt of gds/I at 0.45 V in this kit. The reference diode has",
              "* the same cascode, so every sink works at the diode's own Vds.",
              "",
              "* The idac line must settle within about 1 us of the supply ramp, because the search",
              "* may start there. Its gate load is held near 850 um2 and its diode takes four times",
              "* the former reference current through four times the units, so the unit current",
              "* and the step are unchanged.",
              ""]
    group = None
    for device in devices():
        if device.group != group:
            if group is not None:
                lines.append("")
            group = device.group
            lines.append(HEADINGS.get(group, f"* bit {group}"))
        lines.append(nmos(device))
    lines.append(".ends trim_dac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_suffix(".spice")
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if target.read_text() == netlist() else f"{target} differs from what cells/trim_dac.py types out")
    target.write_text(netlist())
