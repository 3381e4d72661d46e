import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import bias_mirror  # noqa: E402


def centroid(fingers, device):
    points = [(x, y) for name, x, y in fingers if name == device]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_row_shares_strips_and_ends_on_dummies():
    gates, strips = bias_mirror.row("SPPFFFFPP", "vdd", "vdd")
    assert gates == ["vdd"] + ["ibias"] * 9 + ["vdd"]
    assert strips == ["upper", "upper", "vdd", "ibias", "vdd", "vbn", "vdd", "vbn", "vdd", "ibias", "vdd", "vdd"]


def test_row_starts_on_a_drain_where_it_must():
    gates, strips = bias_mirror.row("TNNT", "vss", "vss")
    assert strips[0] == strips[1] == "replica_tail"
    assert strips[-1] == strips[-2] == "replica_tail"


def test_row_refuses_fingers_that_cannot_share_strips():
    with pytest.raises(ValueError):
        bias_mirror.row("ABA", "replica_tail", "vss")


def test_replica_fingers_are_common_centroid():
    fingers = bias_mirror.replica_fingers()
    assert [name for name, _, _ in fingers].count("XMA") == 5
    assert [name for name, _, _ in fingers].count("XMB") == 5
    a, b = centroid(fingers, "XMA"), centroid(fingers, "XMB")
    assert a == pytest.approx(b, abs=1e-6)


def test_replica_offset_under_a_gradient_is_zero():
    fingers = bias_mirror.replica_fingers()

    # 1 mV/um along x and 2 mV/um along y, mean threshold shift of each device
    def shift(device):
        values = [1e-3 * x + 2e-3 * y for name, x, y in fingers if name == device]
        return sum(values) / len(values)

    assert shift("XMA") - shift("XMB") == pytest.approx(0, abs=1e-9)
    # The same gradient on one row alone does move the pair.
    row = [finger for finger in fingers if finger[1] < fingers[6][1]]
    a = [1e-3 * x for name, x, _ in row if name == "XMA"]
    b = [1e-3 * x for name, x, _ in row if name == "XMB"]
    assert abs(sum(a) / len(a) - sum(b) / len(b)) > 1e-4


def test_replica_dummies_are_the_schematic_ones():
    fingers = bias_mirror.replica_fingers()
    drawn = sorted(name for name, _, _ in fingers if name.startswith("XDA"))
    schematic = (ROOT / "cells" / "bias_mirror.spice").read_text()
    listed = sorted(re.findall(r"^(XDA\d+) ", schematic, flags=re.M))
    assert drawn == listed
    xs = [x for _, x, _ in fingers]
    assert len(set(xs)) == len(xs)


def mirror_positions(sequence):
    return {device: [index for index, letter in enumerate(sequence) if letter == key]
            for key, (device, _, _) in bias_mirror.UNITS.items() if key in sequence}


def test_mirror_row_finger_counts_are_the_schematic_ones():
    schematic = (ROOT / "cells" / "bias_mirror.spice").read_text()
    for device, indices in mirror_positions(bias_mirror.MIRROR_P).items():
        fingers = re.search(rf"^{device} .* ng=(\d+) ", schematic, flags=re.M)
        assert fingers is not None, device
        assert len(indices) == int(fingers.group(1)), device


def test_mirror_row_strips():
    gates, strips = bias_mirror.row(bias_mirror.MIRROR_P, "vdd", "vdd")
    assert gates[0] == gates[-1] == "vdd"
    # XDY sits on the side strip at the left end, the right end dummy is all vdd
    assert strips[:3] == ["side", "side", "vdd"]
    assert strips[-2:] == ["vdd", "vdd"]
    # strips[index + 1] and strips[index + 2] lie either side of finger index, past the left dummy
    for letter, drain in (("Q", "idac_b"), ("R", "idac")):
        sides = {strips[index + offset] for index, key in enumerate(bias_mirror.MIRROR_P) if key == letter
                 for offset in (1, 2)}
        assert sides == {"vdd", drain}


def test_dac_copies_share_a_centroid():
    positions = mirror_positions(bias_mirror.MIRROR_P)
    mean = {device: sum(indices) / len(indices) for device, indices in positions.items()}
    assert mean["XMRB"] == mean["XMR"]
    # both copies within half a finger of the diode they mirror, and the replica loads alike
    assert abs(mean["XMX"] - mean["XMR"]) <= 0.5
    assert abs(mean["XMY"] - mean["XMYC"]) <= 0.5


def test_dac_copy_mismatch_under_a_gradient():
    # 1 mV per finger along the row, mean threshold shift of each copy
    def shift(sequence, device):
        indices = mirror_positions(sequence)[device]
        return sum(1e-3 * index for index in indices) / len(indices)

    assert shift(bias_mirror.MIRROR_P, "XMRB") - shift(bias_mirror.MIRROR_P, "XMR") == pytest.approx(0, abs=1e-12)

    # Swapping the left XMR pair with its XMRB neighbour moves each copy by a finger, apart by two.
    swapped = bias_mirror.MIRROR_P.replace("RRQQ", "QQRR")
    bias_mirror.row(swapped, "vdd", "vdd")
    assert shift(swapped, "XMRB") - shift(swapped, "XMR") == pytest.approx(-2e-3, abs=1e-12)
