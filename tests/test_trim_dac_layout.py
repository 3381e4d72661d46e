import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import trim_dac  # noqa: E402

NETLIST = trim_dac.generator()


@pytest.fixture(scope="module")
def placed():
    return {name: (x, y) for name, x, y in trim_dac.placement()}


def groups():
    found = defaultdict(list)
    for device in NETLIST.devices():
        if device.role == "unit":
            found[device.group].append(device.name)
    return found


def test_every_unit_placed_once_and_the_rest_dummies(placed):
    units = {name for names in groups().values() for name in names}
    assert len(units) == 97
    assert units <= set(placed)
    assert all(name.startswith("dummy") for name in set(placed) - units)


def test_groups_of_two_or_more_share_the_array_centre(placed):
    dummies = [position for name, position in placed.items() if name.startswith("dummy")]
    centre_x = (min(x for x, _ in placed.values()) + max(x for x, _ in placed.values())) / 2
    centre_y = (min(y for _, y in placed.values()) + max(y for _, y in placed.values())) / 2
    assert dummies
    for group, names in groups().items():
        if len(names) < 2:
            continue
        x = sum(placed[name][0] for name in names) / len(names)
        y = sum(placed[name][1] for name in names) / len(names)
        assert abs(x - centre_x) < 0.002 and abs(y - centre_y) < 0.002, group


def test_bit_0_in_the_centre_cell_with_the_fixed_and_centring_units_beside_it(placed):
    centre_x = (min(x for x, _ in placed.values()) + max(x for x, _ in placed.values())) / 2
    centre_y = (min(y for _, y in placed.values()) + max(y for _, y in placed.values())) / 2
    lsb_x, lsb_y = placed["U0_1"]
    assert abs(lsb_x - centre_x) < 0.002 and abs(lsb_y - centre_y) < 0.002
    for name in ("UF", "UC"):
        x, y = placed[name]
        assert y == lsb_y and 13.8 < abs(x - lsb_x) < 15.0


def test_rows_end_on_dummies_except_at_a_lone_unit_drain():
    cells = trim_dac.plan_array(NETLIST.devices())
    lone = {names[0] for names in groups().values() if len(names) == 1} | set(groups()["1"])
    for row in range(-trim_dac.HALF_ROWS, trim_dac.HALF_ROWS + 1):
        islands, gates = trim_dac.row_islands(row, cells, [], 0.3, 13.5)
        names = defaultdict(list)
        for island, index, name in gates:
            names[island.name].append(name)
        assert names[islands[0].name][0].startswith("dummy")
        assert names[islands[-1].name][-1].startswith("dummy")
        for island in islands:
            for end in (names[island.name][0], names[island.name][-1]):
                assert end.startswith("dummy") or end in lone, (row, end)


def test_every_unit_drawn_on_its_own_drain_net():
    devices = NETLIST.devices()
    cells = trim_dac.plan_array(devices)
    drains = {cell[0]: cell[1] for cell in cells.values() if cell}
    assert all(drains[device.name] == device.drain for device in devices if device.role == "unit")


def test_rows_evenly_pitched_about_the_centre_row(placed):
    # Half-turn couples only share the centre if row r and row -r mirror about row 0.
    heights = sorted({round(y, 4) for _, y in placed.values()})
    assert len(heights) == 2 * trim_dac.HALF_ROWS + 1
    steps = {round(upper - lower, 4) for lower, upper in zip(heights, heights[1:])}
    assert steps == {trim_dac.ROW_PITCH / 1000}


def test_drawn_block_within_its_area():
    dac, _ = trim_dac.build()
    box = dac.top.dbbox()
    assert box.width() * box.height() <= 6000
