import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Loaded by path, because benches/measure.py is imported as "measure" too
spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
ReportError = figures.ReportError


# The cases are reports of our own flow runs. flow_route_drc.rpt and flow_route.log
# come from a detailed route stopped after its second iteration, with 3 violations left.
def case(name):
    return (CASES / name).read_text()


def path_block(group, kind, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a\nEndpoint: b\nPath Group: {group}\nPath Type: {kind}\n\n"
            f"   12.0000   data required time\n   -3.0000   data arrival time\n"
            f"-----\n{slack:14.4f}   slack ({verdict})\n\n")


def slack_report(setups, holds, worst_max=None, worst_min=None, check_setup=""):
    worst_max = min(setups) if worst_max is None else worst_max
    worst_min = min(holds) if worst_min is None else worst_min
    return ("== corner test.lib rc_scale 1.0\n== check_setup\n" + check_setup
            + f"== slack\nworst slack max {worst_max:.4f}\nworst slack min {worst_min:.4f}\n"
            + "== setup_paths\n" + "".join(path_block(f"g{i}", "max", s) for i, s in enumerate(setups))
            + "== hold_paths\n" + "".join(path_block(f"g{i}", "min", s) for i, s in enumerate(holds))
            + "== electrical\n")


# slack

def test_slack_known_answer():
    setup, hold = figures.parse_slack(case("flow_slack_slow.rpt"))
    assert setup == pytest.approx(8.9623, abs=1e-6)
    assert hold == pytest.approx(0.3962, abs=1e-6)


@pytest.mark.parametrize("setups", [(48.7445, -1.25), (-1.25, 48.7445)])
def test_slack_worst_setup_group_either_order(setups):
    setup, hold = figures.parse_slack(slack_report(setups, (0.2,)))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(0.2)


@pytest.mark.parametrize("holds", [(0.75, 0.0123), (0.0123, 0.75)])
def test_slack_worst_hold_group_either_order(holds):
    setup, hold = figures.parse_slack(slack_report((30.0,), holds))
    assert hold == pytest.approx(0.0123)
    assert setup == pytest.approx(30.0)


def test_slack_violated_keeps_sign():
    setup, hold = figures.parse_slack(slack_report((-2.5,), (-0.04,)))
    assert (setup, hold) == (pytest.approx(-2.5), pytest.approx(-0.04))


def test_slack_disagreeing_with_timer_fails():
    with pytest.raises(ReportError, match="against worst slack max"):
        figures.parse_slack(slack_report((3.5, 7.0), (0.2,), worst_max=1.0))


def test_slack_infinite_fails():
    text = slack_report((3.5,), (0.2,)).replace("worst slack max 3.5000", "worst slack max INF")
    with pytest.raises(ReportError, match="no path"):
        figures.parse_slack(text)


def test_slack_check_setup_warning_fails():
    text = slack_report((3.5,), (0.2,), check_setup="Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(ReportError, match="check_setup"):
        figures.parse_slack(text)


@pytest.mark.parametrize("section", ["check_setup", "slack", "setup_paths", "hold_paths"])
def test_slack_missing_section_fails(section):
    text = case("flow_slack_slow.rpt").replace(f"== {section}\n", "== other\n")
    with pytest.raises(ReportError):
        figures.parse_slack(text)


def test_slack_missing_worst_line_fails():
    text = case("flow_slack_slow.rpt").replace("worst slack min 0.3962\n", "")
    with pytest.raises(ReportError, match="no worst slack min"):
        figures.parse_slack(text)


def test_slack_garbled_line_fails():
    text = case("flow_slack_slow.rpt").replace("worst slack max 8.9623", "worst slack max 8.9x23")
    with pytest.raises(ReportError):
        figures.parse_slack(text)


def test_slack_no_paths_fails():
    text = slack_report((3.5,), (0.2,))
    text = text.split("== hold_paths\n")[0] + "== hold_paths\nNo paths found.\n"
    with pytest.raises(ReportError, match="no path"):
        figures.parse_slack(text)


def test_slack_empty_report_fails():
    with pytest.raises(ReportError):
        figures.parse_slack("")


# routing

def test_drc_known_answer():
    assert figures.parse_drc(case("flow_route_drc.rpt")) == 3


def test_drc_clean_report_is_zero():
    assert figures.parse_drc("") == 0


def test_drc_garbled_fails():
    text = case("flow_route_drc.rpt").replace("\tbbox = (46.1800, 67.8950)", "\tbbox = (46.18")
    with pytest.raises(ReportError, match="unread line"):
        figures.parse_drc(text)


def test_route_log_known_answer():
    assert figures.parse_route_log(case("flow_route.log")) == 3


@pytest.mark.parametrize("counts", [(36, 2), (2, 36)])
def test_route_log_takes_last_iteration(counts):
    text = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    assert figures.parse_route_log(text) == counts[-1]


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        figures.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


# cells

def test_cells_known_answer():
    cells, area = figures.parse_cells(case("flow_cells.rpt"))
    assert cells == 92
    assert area == pytest.approx(1796.256, abs=0.01)


def test_cells_leave_fill_out():
    text = case("flow_cells.rpt").replace("sg13g2_fill_2 CORE_SPACER 922", "sg13g2_fill_2 CORE_SPACER 9")
    assert figures.parse_cells(text) == figures.parse_cells(case("flow_cells.rpt"))


def test_cells_unplaced_fails():
    text = case("flow_cells.rpt").replace("unplaced 0", "unplaced 4")
    with pytest.raises(ReportError, match="not placed"):
        figures.parse_cells(text)


def test_cells_garbled_fails():
    text = case("flow_cells.rpt").replace("sg13g2_inv_1 CORE 5 5.4432", "sg13g2_inv_1 CORE five 5.4432")
    with pytest.raises(ReportError, match="unread line"):
        figures.parse_cells(text)


def test_cells_missing_header_fails():
    text = case("flow_cells.rpt").replace("master type count cell_area_um2\n", "")
    with pytest.raises(ReportError, match="header"):
        figures.parse_cells(text)


# whole script

def arguments(folder, **files):
    paths = {"slack-slow": CASES / "flow_slack_slow.rpt", "slack-fast": CASES / "flow_slack_slow.rpt",
             "drc": folder / "clean_drc.rpt", "route-log": folder / "clean_route.log",
             "cells": CASES / "flow_cells.rpt"}
    (folder / "clean_drc.rpt").write_text("")
    (folder / "clean_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    paths.update(files)
    return [item for name, path in paths.items() for item in (f"--{name}", str(path))]


def test_main_prints_every_figure(tmp_path, capsys):
    assert figures.main(arguments(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"setup_slack_slow_ns": "8.9623", "hold_slack_slow_ns": "0.3962",
                       "setup_slack_fast_ns": "8.9623", "hold_slack_fast_ns": "0.3962",
                       "route_violations": "0", "cells": "92", "area_um2": "1796.3"}


def test_main_missing_report_prints_nothing(tmp_path, capsys):
    assert figures.main(arguments(tmp_path, **{"slack-fast": tmp_path / "none.rpt"})) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot read" in output.err


def test_main_route_counts_disagreeing_fail(tmp_path, capsys):
    assert figures.main(arguments(tmp_path, drc=CASES / "flow_route_drc.rpt")) == 1
    assert capsys.readouterr().out == ""
