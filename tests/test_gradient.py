import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "layout"))
import gradient  # noqa: E402
import trim_dac  # noqa: E402
from autotrim_model import ModelError  # noqa: E402
from test_model import tanh_parameters  # noqa: E402

DEVICES = trim_dac.generator().devices()


def row_sites(msb_x=0.0):
    """Reference units and the small groups at x = 0, the MSB group at msb_x, two dummies."""
    units = [(f"R{index}", 0.0, float(index)) for index in range(1, 33)]
    for bit in range(5):
        units += [(f"U{bit}_{index}", 0.0, 100.0 + index) for index in range(1, (1 << bit) + 1)]
    units += [(f"U5_{index}", msb_x, float(index)) for index in range(1, 33)]
    return units + [("UF", 0.0, 0.0), ("UC", 0.0, 0.0), ("dummy1", 500.0, 0.0), ("dummy2", -500.0, 0.0)]


def row_placement(msb_x=0.0):
    return gradient.placed_units(row_sites(msb_x), DEVICES)


def test_roles():
    roles = gradient.unit_roles(DEVICES)
    assert roles["U5_12"] == 5
    assert roles["R7"] == "reference"
    assert roles["UF"] == "fixed"
    assert roles["UC"] == "centring"
    assert roles.get("dummy3") is None
    assert "CR" not in roles


def test_shifts_are_against_the_reference_and_ignore_dummies():
    shifts = gradient.unit_shifts(row_placement(msb_x=10.0), 1e-4, "x")
    assert shifts["U5_1"] == (5, pytest.approx(1e-3))
    assert shifts["R1"] == ("reference", pytest.approx(0.0))
    assert "dummy1" not in shifts
    assert gradient.unit_shifts(row_placement(msb_x=-10.0), 1e-4, "x")["U5_1"][1] == pytest.approx(-1e-3)


def test_msb_shift_moves_the_middle_step():
    # A 1 mV higher threshold at gm/Id 10 takes 1% from the MSB group, which the
    # middle step loses twice over against a two-unit step: about 32 x 1% of a step.
    change = gradient.gradient_dnl(tanh_parameters(), row_placement(msb_x=10.0), 1e-4, "x", 10.0)
    assert change == pytest.approx(-0.315, rel=0.05)
    raised = gradient.gradient_dnl(tanh_parameters(), row_placement(msb_x=-10.0), 1e-4, "x", 10.0)
    assert raised == pytest.approx(0.315, rel=0.05)


def test_no_gradient_along_the_other_axis():
    assert gradient.gradient_dnl(tanh_parameters(), row_placement(msb_x=10.0), 1e-4, "y", 10.0) != 0
    flat = [(name, role, x, 0.0) for name, role, x, _ in row_placement(msb_x=10.0)]
    assert gradient.gradient_dnl(tanh_parameters(), flat, 1e-4, "y", 10.0) == pytest.approx(0.0, abs=1e-9)


def test_group_by_group_keeps_sites_and_counts():
    placement = row_placement(msb_x=10.0)
    rearranged = gradient.group_by_group(placement)
    assert sorted((x, y) for _, _, x, y in rearranged) == sorted((x, y) for _, _, x, y in placement)
    assert Counter(role for _, role, _, _ in rearranged) == Counter(role for _, role, _, _ in placement)


def test_placement_without_reference_fails():
    sites = [site for site in row_sites() if not site[0].startswith("R")]
    with pytest.raises(ModelError):
        gradient.placed_units(sites, DEVICES)


def test_group_with_no_unit_keeps_its_current():
    # a DAC drawn without its bit 0 unit is judged as drawn
    units = [unit for unit in row_placement(msb_x=10.0) if unit[0] != "U0_1"]
    change = gradient.gradient_dnl(tanh_parameters(), units, 1e-4, "x", 10.0)
    assert change == pytest.approx(-0.315, rel=0.05)
    assert len(gradient.group_by_group(units)) == len(units)


def test_garbled_axis_fails():
    with pytest.raises(KeyError):
        gradient.unit_shifts(row_placement(), 1e-4, "z")


def test_replica_offset_sign_and_size():
    fingers = [("XMA", 0.0, 0.0), ("XMA", 10.0, 0.0), ("XMB", 5.0, 0.0), ("XMB", 15.0, 0.0), ("dummy", 20.0, 0.0)]
    assert gradient.replica_offset(fingers, 1e-3, "x") == pytest.approx(-5e-3)
    swapped = [("XMB" if name == "XMA" else "XMA" if name == "XMB" else name, x, y) for name, x, y in fingers]
    assert gradient.replica_offset(swapped, 1e-3, "x") == pytest.approx(5e-3)
    assert gradient.replica_offset(fingers, 1e-3, "y") == pytest.approx(0.0)


def test_side_by_side_splits_the_sites():
    fingers = [("XMA", 0.0, 0.0), ("XMB", 10.0, 0.0), ("XMB", 20.0, 0.0), ("XMA", 30.0, 0.0)]
    assert gradient.replica_offset(fingers, 1e-3, "x") == pytest.approx(0.0)
    assert gradient.replica_offset(gradient.side_by_side(fingers), 1e-3, "x") == pytest.approx(-20e-3)


def test_replica_without_one_device_fails():
    with pytest.raises(ModelError):
        gradient.replica_offset([("XMA", 0.0, 0.0)], 1e-3, "x")


def test_side_by_side_along_y():
    fingers = [("XMA", 0.0, 0.0), ("XMB", 0.0, 10.0), ("XMB", 5.0, 0.0), ("XMA", 5.0, 10.0)]
    assert gradient.replica_offset(gradient.side_by_side(fingers, "y"), 1e-3, "y") == pytest.approx(-10e-3)
    assert gradient.replica_offset(gradient.side_by_side(fingers, "x"), 1e-3, "x") == pytest.approx(-5e-3)


def ring_placement(msb_radius=20.0, others_radius=0.0):
    """The MSB group split at +-msb_radius along x, every other unit (references, small
    groups, fixed and centring) at +-others_radius along y, and two dummies that set the
    array's extent to 50 um either side."""
    def site(index):
        return 0.0, others_radius * (1 if index % 2 else -1)

    units = [(f"R{index}", *site(index)) for index in range(1, 33)]
    for bit in range(5):
        units += [(f"U{bit}_{index}", *site(index)) for index in range(1, (1 << bit) + 1)]
    units += [(f"U5_{index}", msb_radius * (1 if index % 2 else -1), 0.0) for index in range(1, 33)]
    sites = units + [("UF", *site(1)), ("UC", *site(1)), ("dummy1", 50.0, 0.0), ("dummy2", -50.0, 0.0)]
    return gradient.placed_units(sites, DEVICES)


def test_linear_gradient_cancels_for_a_point_symmetric_placement():
    for axis in ("x", "y"):
        change = gradient.gradient_dnl(tanh_parameters(), ring_placement(), 1e-4, axis, 10.0)
        assert change == pytest.approx(0.0, abs=1e-9)


def test_bowl_size():
    # slope 1e-4 V/um at the 50 um edge: curvature 1e-6 V/um2, so 0.4 mV at 20 um
    centre, radius = gradient.bowl_centre_and_radius(ring_placement())
    assert centre == pytest.approx((0.0, 0.0))
    assert radius == pytest.approx(50.0)
    shifts = gradient.unit_shifts(ring_placement(), 1e-4, "bowl")
    assert shifts["U5_1"] == (5, pytest.approx(0.4e-3))
    assert shifts["U3_2"] == (3, pytest.approx(0.0))


def test_bowl_moves_the_middle_step_with_its_sign():
    # The MSB group 20 um out sits 0.4 mV above the rest, so at gm/Id 10 it loses 0.4%
    # against them and the middle step about 32 x 0.4% of a step. With the MSB group at
    # the centre and the rest 20 um out, the middle step grows as much.
    outer = gradient.gradient_dnl(tanh_parameters(), ring_placement(msb_radius=20.0), 1e-4, "bowl", 10.0)
    assert outer == pytest.approx(-0.126, rel=0.05)
    inner = gradient.gradient_dnl(tanh_parameters(), ring_placement(msb_radius=0.0, others_radius=20.0),
                                  1e-4, "bowl", 10.0)
    assert inner == pytest.approx(0.126, rel=0.05)


def test_placement_without_extent_fails():
    sites = [(name, 0.0, 0.0) for name, _, _ in row_sites()]
    with pytest.raises(ModelError, match="no extent"):
        gradient.unit_shifts(gradient.placed_units(sites, DEVICES), 1e-4, "bowl")
