import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = rules.ACTIV, rules.GATPOLY, rules.CONT, rules.NSD, rules.PSD, rules.NWELL
METALS = {"metal1": rules.METAL1, "metal2": rules.METAL2, "metal3": rules.METAL3,
          "metal4": rules.METAL4, "metal5": rules.METAL5, "topmetal2": rules.TOPMETAL2}

# Quarter turns: wide line left of, below, right of and above its neighbour
TURNS = [0, 90, 180, 270]


def draw(path, shapes, turn=0, extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rotation = db.DCplxTrans(1.0, turn, False, 0.0, 0.0)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box).transformed(rotation))
    if extra_top:
        other = layout.create_cell("other")
        other.shapes(layout.layer(*rules.METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    return result


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = ([-+.0-9e]+)", line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


# Substrate tie and N+ areas

def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]
    if contact:
        shapes.append((CONT, (x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def area_at(far):
    """A 1 um by 6 um N+ area right of a 10 um tie, its far side at far um from the tie."""
    return n_plus(5 + far - 1, -3, 5 + far, 3)


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("far, count", [(19.9, 0), (20.1, 1)])
def test_lub_far_side_of_area(tmp_path, turn, far, count):
    path = draw(tmp_path / "lub.gds", tie(-5, -5, 5, 5) + area_at(far), turn)
    values = figures(path)
    assert values["lub_violations"] == count
    assert values["lub_worst_um"] == pytest.approx(far, abs=0.003)
    assert values["lub_n_plus_areas"] == 1
    assert values["lub_ties"] == 1


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("rise, far, count", [(15.0, 19.209, 0), (17.0, 20.809, 1)])
def test_lub_distance_is_euclidean(tmp_path, turn, rise, far, count):
    # Off the tie's corner, 12 um across and rise um up
    shapes = tie(-5, -5, 5, 5) + n_plus(5 + 11, 5 + rise - 1, 5 + 12, 5 + rise)
    values = figures(draw(tmp_path / "corner.gds", shapes, turn))
    assert values["lub_violations"] == count
    assert values["lub_worst_um"] == pytest.approx(far, abs=0.003)


@pytest.mark.parametrize("turn", [0, 180])
def test_lub_worst_of_two_areas(tmp_path, turn):
    shapes = tie(-5, -5, 5, 5) + area_at(12.0) + n_plus(-5 - 25.0, -3, -5 - 24.0, 3)
    values = figures(draw(tmp_path / "two.gds", shapes, turn))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.003)
    assert values["lub_n_plus_areas"] == 2


def test_lub_area_in_nwell_not_counted(tmp_path):
    shapes = tie(-5, -5, 5, 5) + area_at(30.0) + [(NWELL, (30, -10, 40, 10))]
    values = figures(draw(tmp_path / "well.gds", shapes))
    assert values["lub_violations"] == 0
    assert values["lub_n_plus_areas"] == 0


def test_lub_tie_without_contact_ties_nothing(tmp_path):
    shapes = tie(-5, -5, 5, 5, contact=False) + area_at(10.0)
    values = figures(draw(tmp_path / "open.gds", shapes))
    assert values["lub_ties"] == 0
    assert values["lub_violations"] == 1
    assert "lub_worst_um" not in values


def test_lub_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = tie(-5, -5, 5, 5) + area_at(25.0) + tie(20, -5, 25, 5) + [(NWELL, (19, -6, 26, 6))]
    values = figures(draw(tmp_path / "pmos.gds", shapes))
    assert values["lub_ties"] == 1
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.003)


def test_lub_nsd_over_psd_is_n_plus(tmp_path):
    shapes = tie(-5, -5, 5, 5) + area_at(25.0) + [(PSD, (28, -4, 31, 4))]
    values = figures(draw(tmp_path / "both.gds", shapes))
    assert values["lub_violations"] == 1
    assert values["lub_n_plus_areas"] == 1


def test_lub_area_inside_tie_ring(tmp_path):
    ring = [(ACTIV, (-20, -20, 20, -18)), (ACTIV, (-20, 18, 20, 20)),
            (ACTIV, (-20, -18, -18, 18)), (ACTIV, (18, -18, 20, 18)),
            (PSD, (-20.2, -20.2, 20.2, -17.8)), (PSD, (-20.2, 17.8, 20.2, 20.2)),
            (PSD, (-20.2, -17.8, -17.8, 17.8)), (PSD, (17.8, -17.8, 20.2, 17.8)),
            (CONT, (-19.08, -19.08, -18.92, -18.92))]
    values = figures(draw(tmp_path / "ring.gds", ring + n_plus(-2, -2, 2, 2)))
    assert values["lub_violations"] == 0
    assert values["lub_ties"] == 1
    assert values["lub_worst_um"] == pytest.approx(18.0, abs=0.003)


def test_lub_gate_splits_no_tie(tmp_path):
    # P+ under poly is no tie: the contacted part stays 19.9 um from the area's far side
    shapes = tie(-5, -5, 5, 5) + [(GATPOLY, (3, -6, 5, 6))] + area_at(19.9)
    values = figures(draw(tmp_path / "gate.gds", shapes))
    assert values["lub_violations"] == 1
    assert values["lub_worst_um"] == pytest.approx(21.9, abs=0.003)


# Wide-metal spacing

def pair(layer, wide, space, run, narrow=0.2, length=5.0):
    """A line of width wide and a neighbour of width narrow, space apart over run."""
    return [(layer, (0, 0, wide, length)),
            (layer, (wide + space, 1.0, wide + space + narrow, 1.0 + run))]


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("space, count", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, turn, space, count):
    values = figures(draw(tmp_path / "m1.gds", pair(rules.METAL1, 0.5, space, 1.5), turn))
    assert values["metal1_spacing_violations"] == count
    assert values["metal_spacing_violations"] == count
    assert values["metal_spacing_worst_shortfall_um"] == pytest.approx(0.01 * count, abs=1e-4)


@pytest.mark.parametrize("turn", TURNS)
def test_metal1_short_run_passes(tmp_path, turn):
    values = figures(draw(tmp_path / "short.gds", pair(rules.METAL1, 0.5, 0.21, 0.9), turn))
    assert values["metal_spacing_violations"] == 0


def test_metal1_line_of_exactly_limit_width_passes(tmp_path):
    shapes = pair(rules.METAL1, 0.3, 0.21, 1.5, narrow=0.3)
    values = figures(draw(tmp_path / "limit.gds", shapes))
    assert values["metal_spacing_violations"] == 0


@pytest.mark.parametrize("stretch, count", [(0.8, 0), (1.2, 1)])
def test_metal1_run_counts_only_wide_stretch(tmp_path, stretch, count):
    # A 0.2 um line that widens to 0.5 um away from its neighbour for stretch um
    shapes = [(rules.METAL1, (0, 0, 0.2, 5)), (rules.METAL1, (-0.3, 2, 0.0, 2 + stretch)),
              (rules.METAL1, (0.41, 0.5, 0.61, 4.5))]
    values = figures(draw(tmp_path / "stretch.gds", shapes))
    assert values["metal1_spacing_violations"] == count


@pytest.mark.parametrize("name", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("space, count", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line(tmp_path, name, space, count):
    values = figures(draw(tmp_path / "mn.gds", pair(METALS[name], 0.5, space, 1.5)))
    assert values[f"{name}_spacing_violations"] == count
    assert values["metal_spacing_violations"] == count


def test_metal2_width_limit_is_its_own(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    values = figures(draw(tmp_path / "m2.gds", pair(rules.METAL2, 0.35, 0.23, 1.5)))
    assert values["metal_spacing_violations"] == 0


@pytest.mark.parametrize("turn", [0, 180])
@pytest.mark.parametrize("name", ["metal1", "metal3"])
@pytest.mark.parametrize("space, run, count", [(0.59, 11.0, 1), (0.61, 11.0, 0), (0.59, 9.0, 0)])
def test_very_wide_line(tmp_path, turn, name, space, run, count):
    shapes = pair(METALS[name], 12.0, space, run, narrow=0.5, length=12.0)
    values = figures(draw(tmp_path / "vw.gds", shapes, turn))
    assert values[f"{name}_spacing_violations"] == count
    assert values["metal_spacing_worst_shortfall_um"] == pytest.approx(0.01 * count, abs=1e-4)


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, turn, space, count):
    shapes = pair(rules.TOPMETAL2, 6.0, space, 55.0, narrow=2.0, length=60.0)
    values = figures(draw(tmp_path / "tm2.gds", shapes, turn))
    assert values["topmetal2_spacing_violations"] == count
    assert values["metal_spacing_violations"] == count


@pytest.mark.parametrize("left, right", [(0.21, 0.15), (0.15, 0.21)])
def test_worst_of_two_spaces(tmp_path, left, right):
    shapes = [(rules.METAL1, (0, 0, 0.5, 5)),
              (rules.METAL1, (-left - 0.2, 1, -left, 3)),
              (rules.METAL1, (0.5 + right, 1, 0.7 + right, 3))]
    values = figures(draw(tmp_path / "both.gds", shapes))
    assert values["metal1_spacing_violations"] == 2
    assert values["metal_spacing_worst_shortfall_um"] == pytest.approx(0.07, abs=1e-4)


# Inputs that must fail

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails():
    result = run(CASES / "garbled_frontend.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", pair(rules.METAL1, 0.5, 0.21, 1.5) * 20)
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    result = run(cut)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_two_top_cells_fail(tmp_path):
    result = run(draw(tmp_path / "two.gds", pair(rules.METAL1, 0.5, 0.21, 1.5), extra_top=True))
    assert result.returncode != 0
    assert "top cells" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    result = run(draw(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "empty" in result.stderr


# Layer numbers against the kit's layer properties

def test_layers_match_kit():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = path.read_text()
    kit = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            kit[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    ours = {"Activ": ACTIV, "GatPoly": GATPOLY, "Cont": CONT, "nSD": NSD, "pSD": PSD, "NWell": NWELL,
            "Metal1": rules.METAL1, "Metal2": rules.METAL2, "Metal3": rules.METAL3,
            "Metal4": rules.METAL4, "Metal5": rules.METAL5, "TopMetal2": rules.TOPMETAL2}
    for name, layer in ours.items():
        assert kit[f"{name}.drawing"] == layer, name
