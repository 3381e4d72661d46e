import math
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


def draw(path, shapes, turn=0, extra_top=False, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rotation = db.DCplxTrans(1.0, turn, False, 0.0, 0.0)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box).transformed(rotation))
    for layer, name, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)).transformed(rotation))
    if extra_top:
        other = layout.create_cell("other")
        other.shapes(layout.layer(*rules.METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True)
    return result


def figures(*paths):
    result = run(*paths)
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


# N-well spacing between different nets (NW.b1)

METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)


def well(x1, y1, x2, y2, tap=True, p_plus=False):
    """A 3 um n-well piece with a contacted tie on Metal1 at its centre."""
    shapes = [(NWELL, (x1, y1, x2, y2))]
    if tap:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes += [(ACTIV, (x - 0.3, y - 0.3, x + 0.3, y + 0.3)),
                   (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
                   (rules.METAL1, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))]
        if p_plus:
            shapes.append((PSD, (x - 0.5, y - 0.5, x + 0.5, y + 0.5)))
    return shapes


def label(name, box, layer=METAL1_TEXT):
    return (layer, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def wells_in_row(spaces, names):
    """3 um wells left to right, spaces[i] um between well i and i + 1, each tied and labelled."""
    shapes, texts, x = [], [], 0.0
    for index, name in enumerate(names):
        box = (x, 0, x + 3, 3)
        shapes += well(*box)
        texts.append(label(name, box))
        if index < len(spaces):
            x += 3 + spaces[index]
    return shapes, texts


@pytest.mark.parametrize("turn", TURNS)
@pytest.mark.parametrize("space, count", [(1.79, 1), (1.81, 0)])
def test_nwell_different_nets_at_limit(tmp_path, turn, space, count):
    shapes, texts = wells_in_row([space], ["fp", "fn"])
    values = figures(draw(tmp_path / "nw.gds", shapes, turn, texts=texts))
    assert values["nwell_spacing_violations"] == count
    assert values["nwell_spacing_worst_um"] == pytest.approx(space, abs=1e-3)
    assert values["nwell_wells"] == 2


@pytest.mark.parametrize("step, count", [(1.2, 1), (1.3, 0)])
def test_nwell_distance_is_euclidean(tmp_path, step, count):
    # corner to corner, step um across and step um up
    first, second = (0, 0, 3, 3), (3 + step, 3 + step, 6 + step, 6 + step)
    shapes = well(*first) + well(*second)
    texts = [label("a", first), label("b", second)]
    values = figures(draw(tmp_path / "diagonal.gds", shapes, texts=texts))
    assert values["nwell_spacing_violations"] == count
    assert values["nwell_spacing_worst_um"] == pytest.approx(step * math.sqrt(2), abs=1e-3)


@pytest.mark.parametrize("names", [("vdd", "vdd"), ("VDD", "vdd")])
def test_nwell_same_label_not_counted(tmp_path, names):
    shapes, texts = wells_in_row([1.0], names)
    values = figures(draw(tmp_path / "same.gds", shapes, texts=texts))
    assert values["nwell_spacing_violations"] == 0
    assert values["nwell_wells"] == 2
    assert "nwell_spacing_worst_um" not in values


def test_nwell_joined_by_metal_not_counted(tmp_path):
    # no labels, the two ties joined on Metal2 through Via1
    shapes, _ = wells_in_row([1.0], ["a", "b"])
    shapes += [(rules.VIA1, (1.405, 1.405, 1.595, 1.595)), (rules.VIA1, (5.405, 1.405, 5.595, 1.595)),
               (rules.METAL2, (1.3, 1.3, 5.7, 1.7))]
    values = figures(draw(tmp_path / "joined.gds", shapes))
    assert values["nwell_spacing_violations"] == 0


def test_nwell_label_on_upper_metal_names_the_net(tmp_path):
    # one well named on Metal2 above its tie, the other on Metal1, both vdd
    shapes, _ = wells_in_row([1.0], ["vdd", "vdd"])
    shapes += [(rules.VIA1, (1.405, 1.405, 1.595, 1.595)), (rules.METAL2, (1.3, 1.3, 1.7, 1.7))]
    texts = [(METAL2_TEXT, "vdd", 1.5, 1.5), (METAL1_TEXT, "vdd", 5.5, 1.5)]
    values = figures(draw(tmp_path / "upper.gds", shapes, texts=texts))
    assert values["nwell_spacing_violations"] == 0


def test_nwell_untied_wells_are_apart(tmp_path):
    shapes = well(0, 0, 3, 3, tap=False) + well(4, 0, 7, 3, tap=False)
    values = figures(draw(tmp_path / "untied.gds", shapes))
    assert values["nwell_spacing_violations"] == 1
    assert values["nwell_spacing_worst_um"] == pytest.approx(1.0, abs=1e-3)


def test_nwell_p_plus_in_well_is_no_tie(tmp_path):
    # P+ Activ under vdd's label ties nothing, so the right well is not on vdd
    shapes = well(0, 0, 3, 3) + well(4, 0, 7, 3, p_plus=True)
    texts = [label("vdd", (0, 0, 3, 3)), label("vdd", (4, 0, 7, 3))]
    values = figures(draw(tmp_path / "pplus.gds", shapes, texts=texts))
    assert values["nwell_spacing_violations"] == 1


@pytest.mark.parametrize("spaces", [(1.2, 2.5), (2.5, 1.2)])
def test_nwell_worst_of_two_spaces(tmp_path, spaces):
    shapes, texts = wells_in_row(spaces, ["a", "b", "c"])
    values = figures(draw(tmp_path / "three.gds", shapes, texts=texts))
    assert values["nwell_spacing_violations"] == 1
    assert values["nwell_spacing_worst_um"] == pytest.approx(1.2, abs=1e-3)
    assert values["nwell_wells"] == 3


def frontend_gds(path, well_space=None):
    """The frontend as layout/frontend.py draws it, or with its wells of different nets well_space um apart."""
    import frontend

    drawing, plan = frontend.build()
    if well_space is not None:
        # a well reaches 0.5 um past its islands on either side
        for islands, gaps, _, _ in plan:
            for index, (left, right) in enumerate(zip(islands, islands[1:])):
                if left.well and right.well and left.well != right.well:
                    gaps[index] = round(well_space * 1000) + 1000
    drawing.place(plan, frontend.LEFT, frontend.RIGHT, frontend.PORTS + frontend.PROBED)
    drawing.layout.write(str(path))
    return path


def test_frontend_follower_wells_clear(tmp_path):
    values = figures(frontend_gds(tmp_path / "frontend.gds"))
    assert values["nwell_spacing_violations"] == 0
    assert values["nwell_spacing_worst_um"] == pytest.approx(2.0, abs=1e-3)


def test_frontend_follower_wells_moved_together(tmp_path):
    values = figures(frontend_gds(tmp_path / "frontend.gds", well_space=1.0))
    assert values["nwell_spacing_violations"] >= 1
    assert values["nwell_spacing_worst_um"] == pytest.approx(1.0, abs=1e-3)


# Several blocks

def block_one(path):
    shapes, texts = wells_in_row([1.2], ["a", "b"])
    return draw(path, shapes + tie(-25, -5, -15, 5) + n_plus(-15 + 11, -3, -15 + 12, 3), texts=texts)


def block_two(path):
    shapes, texts = wells_in_row([1.5, 1.0], ["a", "b", "c"])
    return draw(path, shapes + tie(-45, -5, -35, 5) + n_plus(-35 + 24, -3, -35 + 25, 3), texts=texts)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_blocks_add_up(tmp_path, order):
    paths = [block_one(tmp_path / "one.gds"), block_two(tmp_path / "two.gds")]
    values = figures(*[paths[index] for index in order])
    assert values["one_nwell_spacing_violations"] == 1
    assert values["one_nwell_spacing_worst_um"] == pytest.approx(1.2, abs=1e-3)
    assert values["two_nwell_spacing_violations"] == 2
    assert values["two_nwell_spacing_worst_um"] == pytest.approx(1.0, abs=1e-3)
    assert values["nwell_spacing_violations"] == 3
    assert values["nwell_spacing_worst_um"] == pytest.approx(1.0, abs=1e-3)
    assert values["nwell_wells"] == 5
    assert values["one_lub_worst_um"] == pytest.approx(12.0, abs=0.003)
    assert values["two_lub_worst_um"] == pytest.approx(25.0, abs=0.003)
    assert values["lub_worst_um"] == pytest.approx(25.0, abs=0.003)
    assert values["lub_violations"] == 1
    assert values["lub_n_plus_areas"] == 2


# Bounding-box area

def test_area_of_one_box(tmp_path):
    # 12.5 by 8 um away from the origin: 100 um2, where half or twice the box would show
    values = figures(draw(tmp_path / "dac.gds", [(rules.METAL1, (-3, 2, 9.5, 10))]))
    assert values["dac_area_um2"] == pytest.approx(100.0, abs=1e-4)


def test_area_spans_every_layer(tmp_path):
    shapes = [(rules.METAL1, (0, 0, 4, 3)), (ACTIV, (6, -2, 10, 1)), (rules.METAL4, (1, 3, 2, 7))]
    values = figures(draw(tmp_path / "spread.gds", shapes))
    assert values["spread_area_um2"] == pytest.approx(10 * 9, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_areas_per_block_and_summed(tmp_path, order):
    paths = [draw(tmp_path / "small.gds", [(rules.METAL2, (0, 0, 2, 3))]),
             draw(tmp_path / "large.gds", [(rules.METAL2, (0, 0, 20, 5))])]
    values = figures(*[paths[index] for index in order])
    assert values["small_area_um2"] == pytest.approx(6.0, abs=1e-4)
    assert values["large_area_um2"] == pytest.approx(100.0, abs=1e-4)
    assert values["area_um2"] == pytest.approx(106.0, abs=1e-4)


def test_area_missing_gds_fails(tmp_path):
    result = run(draw(tmp_path / "dac.gds", [(rules.METAL1, (0, 0, 1, 1))]), tmp_path / "trim_dac.gds")
    assert result.returncode != 0
    assert "area_um2" not in result.stdout


def test_area_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "trim_dac.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 8)
    result = run(draw(tmp_path / "dac.gds", [(rules.METAL1, (0, 0, 1, 1))]), garbled)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "area_um2" not in result.stdout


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


def test_second_gds_missing_fails(tmp_path):
    result = run(block_one(tmp_path / "one.gds"), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_second_gds_garbled_fails(tmp_path):
    result = run(block_one(tmp_path / "one.gds"), CASES / "garbled_frontend.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not re.search(r"^[a-z0-9_]+ = ", result.stdout, re.M)


def test_block_given_twice_fails(tmp_path):
    path = block_one(tmp_path / "one.gds")
    result = run(path, path)
    assert result.returncode != 0
    assert "twice" in result.stderr


def test_no_gds_fails():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr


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
            "Metal4": rules.METAL4, "Metal5": rules.METAL5, "TopMetal1": rules.TOPMETAL1,
            "TopMetal2": rules.TOPMETAL2, "Via1": rules.VIA1, "Via2": rules.VIA2, "Via3": rules.VIA3,
            "Via4": rules.VIA4, "TopVia1": rules.TOPVIA1, "TopVia2": rules.TOPVIA2}
    for name, layer in ours.items():
        assert kit[f"{name}.drawing"] == layer, name
    for datatype in rules.LABEL_TYPES[1:]:
        assert kit["Metal1.pin" if datatype == 2 else "Metal1.text"] == (rules.METAL1[0], datatype)
