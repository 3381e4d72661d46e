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
