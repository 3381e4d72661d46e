"""Figures of the calibration logic's flow run, read from its timing, routing and cell reports."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:.*$"),
    re.compile(r"^\s+bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$"),
)
CELL_ROW = re.compile(r"^(\S+) (\S+) (\d+) (\d+\.\d+)$")

# Both slack sources print four decimals.
AGREEMENT_NS = 2e-4


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text}, so no path was timed")
    return value


def sections(text):
    """Split a report at its '== name' lines."""
    parts = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].split()[0]
            if name in parts:
                raise ReportError(f"section {name} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return parts


def worst_path_slack(lines, what):
    slacks = [number(m.group(1), what) for m in map(SLACK_LINE.match, lines) if m]
    if not slacks:
        raise ReportError(f"{what}: no path in the report")
    return min(slacks)


def parse_slack(text):
    """Worst setup and hold slack (ns) of one corner's report from slack.tcl."""
    parts = sections(text)
    for name in ("check_setup", "slack", "setup_paths", "hold_paths"):
        if name not in parts:
            raise ReportError(f"no section {name}")

    issues = [line for line in parts["check_setup"] if line.strip()]
    if issues:
        raise ReportError("check_setup is not clean: " + issues[0].strip())

    worst = {}
    for line in parts["slack"]:
        if not line.strip():
            continue
        match = WORST_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unread line in the slack section: '{line.strip()}'")
        kind = match.group(1)
        if kind in worst:
            raise ReportError(f"worst slack {kind} given twice")
        worst[kind] = number(match.group(2), f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"no worst slack {kind}")

    # The worst path of every group has to agree with the timer's own worst
    # slack, so a group left out of either report shows up.
    setup = worst_path_slack(parts["setup_paths"], "setup paths")
    hold = worst_path_slack(parts["hold_paths"], "hold paths")
    if abs(setup - worst["max"]) > AGREEMENT_NS:
        raise ReportError(f"worst setup path {setup} against worst slack max {worst['max']}")
    if abs(hold - worst["min"]) > AGREEMENT_NS:
        raise ReportError(f"worst hold path {hold} against worst slack min {worst['min']}")
    return setup, hold


def parse_drc(text):
    """Violations in the detailed router's report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise ReportError(f"unread line in the router's report: '{line.strip()}'")
        if line.startswith("violation type:"):
            count += 1
    return count


def parse_route_log(text):
    """Violations the router counted after its last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    return int(counts[-1])


def parse_cells(text):
    """Placed cells and their area (um2), fill cells left out."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("unplaced ") or lines[1] != "master type count cell_area_um2":
        raise ReportError("the cell report has no header")
    unplaced = number(lines[0].split()[1], "unplaced")
    if unplaced:
        raise ReportError(f"{unplaced:.0f} cells are not placed")
    cells = 0
    area = 0.0
    for line in lines[2:]:
        match = CELL_ROW.match(line)
        if not match:
            raise ReportError(f"unread line in the cell report: '{line}'")
        master, kind, count, cell_area = match.groups()
        if kind == "CORE_SPACER":
            continue
        cells += int(count)
        area += int(count) * float(cell_area)
    if cells == 0:
        raise ReportError("no cells placed")
    return cells, area


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    for corner in CORNERS:
        parser.add_argument(f"--slack-{corner}", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--cells", required=True)
    args = parser.parse_args(argv)

    try:
        figures = []
        for corner in CORNERS:
            setup, hold = parse_slack(read(getattr(args, f"slack_{corner}")))
            figures.append((f"setup_slack_{corner}_ns", f"{setup:.4f}"))
            figures.append((f"hold_slack_{corner}_ns", f"{hold:.4f}"))

        reported = parse_drc(read(args.drc))
        counted = parse_route_log(read(args.route_log))
        if reported != counted:
            raise ReportError(f"the router's report lists {reported} violations, its log {counted}")
        figures.append(("route_violations", str(reported)))

        cells, area = parse_cells(read(args.cells))
        figures.append(("cells", str(cells)))
        figures.append(("area_um2", f"{area:.1f}"))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
