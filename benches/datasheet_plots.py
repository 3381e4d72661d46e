#!/usr/bin/env python3
"""Plots of the megsense-autotrim datasheet, drawn from recorded run folders."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from measure import MeasureError, column, crossing, propagation_delay, read_table, trip_point  # noqa: E402
from autotrim_model import ModelError, signed_worst as worst  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLY_CASES = (("cal", "calibrated code"), ("code0", "code 0"), ("code63", "code 63"))
MODEL_HEADER = ["code", "transistor_mv", "model_mv", "model_cal_mv"]
MODEL_LIMIT_MV = 0.4
RESIDUAL_LIMIT_MV = 2.0
WIDTH_IN, DPI = 8.0, 100


# model bench records

def read_numbers(path, header, least_rows=1):
    """A CSV file with exactly this header and a finite number in every cell, as columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows or [name.strip() for name in rows[0]] != header:
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    if len(rows) - 1 < least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows of data")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: ragged or non-finite rows")
    return {name: values[:, index] for index, name in enumerate(header)}


def model_trip_points(folder):
    """Each corner's trip points at the 64 codes, with the model's error against the transistors."""
    corners = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "trip_points.csv"
        table = read_numbers(path, MODEL_HEADER, least_rows=64)
        if sorted(table["code"].tolist()) != list(range(64)):
            raise MeasureError(f"{path}: codes are not 0 to 63, once each")
        order = np.argsort(table["code"])
        table = {name: values[order] for name, values in table.items()}
        table["error_mv"] = table["model_mv"] - table["transistor_mv"]
        corners[corner] = table
    return corners


def model_residuals(folder):
    return {corner: read_numbers(Path(folder) / f"residual_{corner}.csv", ["residual_mv"], least_rows=10)["residual_mv"]
            for corner in CORNERS}


# transistor run folders

def delay_sweep(folder):
    """Rise and fall delay against the overdrive reached, from runs named CORNER_overdrive_VALUE."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing")
    pattern = re.compile(r"^(?P<corner>.+)_overdrive_(?P<value>[-+.0-9e]+)$")
    points = {corner: [] for corner in CORNERS}
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not match or match["corner"] not in points:
            continue
        nominal = float(match["value"])
        trip = trip_point(read_table(run / "trip_cal.dat"))
        point = {"nominal_mv": 1e3 * nominal}
        for edge, rising in (("rise", True), ("fall", False)):
            table = read_table(run / f"delay_{edge}.dat")
            reached = column(table, "v(sense)")[-1] - trip
            overdrive = reached if rising else -reached
            # The sense node settles to its source through 10 kOhm with no DC load, so the
            # overdrive reached must be the one asked for.
            if abs(overdrive - nominal) > max(0.05 * nominal, 1e-4):
                raise MeasureError(f"{run}: {edge} overdrive is {1e3 * overdrive:.3g} mV, the run asked for {1e3 * nominal:.3g} mV")
            point[f"{edge}_ns"] = 1e9 * propagation_delay(table, rising)
        points[match["corner"]].append(point)
    for corner, found in points.items():
        if len(found) < 2:
            raise MeasureError(f"{folder}: {len(found)} overdrive runs at {corner}, at least two needed")
        found.sort(key=lambda point: point["nominal_mv"])
    return points


def supply_sweep(folder):
    """Trip point against the line at each supply, for the calibrated code and codes 0 and 63."""
    corners = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        cases = {}
        for case, _ in SUPPLY_CASES:
            supplies, trips = [], []
            for index in range(5):
                table = read_table(run / f"supply_{case}_{index}.dat")
                supplies.append(float(np.median(column(table, "v(vdd)"))))
                trips.append(1e3 * (trip_point(table) - column(table, "v(thr)")[0]))
            if any(later <= earlier for earlier, later in zip(supplies, supplies[1:])):
                raise MeasureError(f"{run}: supply_{case} points do not rise with the index")
            cases[case] = {"vdd": np.array(supplies), "trip_mv": np.array(trips)}
        corners[corner] = cases
    return corners


def channel_run(folder):
    """The channel bench's waveforms, with the code bits read as a number against the settled rail."""
    table = read_table(Path(folder) / "channel.dat")
    time, supply = column(table, "time"), column(table, "v(vdd)")
    half = supply[-1] / 2
    code = sum((column(table, f"v(code{bit})") > half).astype(int) << bit for bit in range(6))
    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    return {"time_us": 1e6 * time, "vdd": supply, "rst_n": column(table, "v(rst_n)"),
            "cal": column(table, "v(cal)"), "done": column(table, "v(done)"), "out": column(table, "v(out)"), "code": code,
            "input_mv": 1e3 * (column(table, "v(sense)") - column(table, "v(thr)")),
            "release_us": 1e6 * release, "done_us": 1e6 * done}


def recal_run(folder, slot=2, before=0.5e-6, after=3.0e-6):
    """Waveforms around one background slot of a recalibration run, time from its hold edge."""
    table = read_table(Path(folder) / "recal.dat")
    time, supply = column(table, "time"), column(table, "v(vdd)")
    half = supply[-1] / 2
    edge, holds = 0.0, []
    while len(holds) < slot:
        edge = crossing(time, column(table, "v(hold)"), half, rising=True, after=edge)
        holds.append(edge)
        edge += 1e-9
    valid = crossing(time, column(table, "v(valid)"), half, rising=True, after=holds[-1])
    window = (time >= holds[-1] - before) & (time <= holds[-1] + after)
    code = sum((column(table, f"v(code{bit})") > half).astype(int) << bit for bit in range(6))
    run = {"time_us": 1e6 * (time[window] - holds[-1]), "code": code[window],
           "input_mv": 1e3 * (column(table, "v(sense)") - column(table, "v(thr)"))[window],
           "blanking_us": 1e6 * (valid - holds[-1])}
    for name in ("hold", "cal", "valid", "decision", "out"):
        run[name] = column(table, f"v({name})")[window]
    return run


def pair_run(folder, before=0.3e-6, after=2.0e-6):
    """Waveforms of the pair bench around A's first slot, time from hold_a rising."""
    table = read_table(Path(folder) / "pair.dat")
    time, supply = column(table, "time"), column(table, "v(vdd)")
    half = supply[-1] / 2
    done = crossing(time, column(table, "v(done)"), half, rising=True)
    hold = crossing(time, column(table, "v(hold_a)"), half, rising=True, after=done)
    held = crossing(time, column(table, "v(hold_a)"), half, rising=False, after=hold)
    window = (time >= hold - before) & (time <= hold + after)
    run = {"time_us": 1e6 * (time[window] - hold), "held_us": 1e6 * (held - hold),
           "input_mv": 1e3 * (column(table, "v(sense_a_src)") - column(table, "v(thr_a_src)"))[window]}
    for name in ("hold_a", "hold_b", "valid_a", "out_a", "out_b"):
        run[name] = column(table, f"v({name})")[window]
    return run


# drawing

def figure(rows, columns, height_in, share_x=False, share_y=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(rows, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, squeeze=False,
                        sharex=share_x, sharey=share_y)


def save(fig, png):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


def draw_trip_points(folder, png):
    corners = model_trip_points(folder)
    fig, axes = figure(2, 3, 5.0, share_x=True)
    for index, corner in enumerate(CORNERS):
        table, top, bottom = corners[corner], axes[0][index], axes[1][index]
        top.plot(table["code"], table["transistor_mv"], "o", markersize=3, label="transistors")
        top.plot(table["code"], table["model_mv"], "-", label="model")
        top.plot(table["code"], table["model_cal_mv"], ":", label="model, cal mode")
        top.set_title(corner)
        bottom.plot(table["code"], table["error_mv"], ".-", markersize=3)
        for limit in (-MODEL_LIMIT_MV, MODEL_LIMIT_MV):
            bottom.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        bottom.set_xlabel("trim code")
        top.grid(True, alpha=0.3)
        bottom.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("trip point - line (mV)")
    axes[1][0].set_ylabel("model - transistors (mV)")
    axes[0][0].legend(fontsize=7)
    save(fig, png)
    return [(f"model_error_mv {corner}", worst(corners[corner]["error_mv"])) for corner in CORNERS]


def draw_residuals(folder, png):
    residuals = model_residuals(folder)
    fig, axes = figure(1, 3, 2.8, share_y=True)
    span = max(RESIDUAL_LIMIT_MV * 1.1, max(np.max(np.abs(values)) for values in residuals.values()) * 1.05)
    bins = np.linspace(-span, span, 41)
    figures = []
    for index, corner in enumerate(CORNERS):
        values, axis = residuals[corner], axes[0][index]
        axis.hist(values, bins=bins)
        for limit in (-RESIDUAL_LIMIT_MV, RESIDUAL_LIMIT_MV):
            axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}, {values.size} draws")
        axis.set_xlabel("residual offset (mV)")
        axis.text(0.03, 0.95, f"sigma {np.std(values):.3g} mV\nworst {worst(values):.3g} mV",
                  transform=axis.transAxes, va="top", fontsize=7)
        figures += [(f"residual_sigma_mv {corner}", float(np.std(values))), (f"residual_worst_mv {corner}", worst(values))]
    axes[0][0].set_ylabel("draws")
    save(fig, png)
    return figures


def draw_delay(folder, png):
    points = delay_sweep(folder)
    fig, axes = figure(1, 3, 3.0, share_y=True)
    figures = []
    for index, corner in enumerate(CORNERS):
        axis, found = axes[0][index], points[corner]
        overdrive = [point["nominal_mv"] for point in found]
        for edge in ("rise", "fall"):
            delays = [point[f"{edge}_ns"] for point in found]
            axis.plot(overdrive, delays, "o-", markersize=4, label=f"output {edge}")
            figures += [(f"delay_{edge}_ns {corner} {value:g}mV", delay) for value, delay in zip(overdrive, delays)]
        axis.set_xscale("log")
        axis.set_xticks(overdrive, [f"{value:g}" for value in overdrive])
        axis.minorticks_off()
        axis.set_title(corner)
        axis.set_xlabel("overdrive (mV)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("delay into 50 fF (ns)")
    axes[0][0].legend(fontsize=7)
    save(fig, png)
    return figures


def draw_supply(folder, png):
    corners = supply_sweep(folder)
    fig, axes = figure(1, 3, 3.0, share_y=True)
    figures = []
    for index, corner in enumerate(CORNERS):
        axis = axes[0][index]
        for case, label in SUPPLY_CASES:
            sweep = corners[corner][case]
            # Each case is drawn as its change from 1.2 V, because codes 0 and 63 sit about
            # 22 mV off the line and would flatten the sub-millivolt shift.
            nominal = float(np.interp(1.2, sweep["vdd"], sweep["trip_mv"]))
            axis.plot(sweep["vdd"], sweep["trip_mv"] - nominal, "o-", markersize=3,
                      label=f"{label} ({nominal:+.1f} mV)")
            figures.append((f"supply_shift_mv {corner} {case}", float(np.ptp(sweep["trip_mv"]))))
        axis.set_title(corner)
        axis.set_xlabel("supply (V)")
        axis.legend(fontsize=6)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("trip point change from 1.2 V (mV)")
    save(fig, png)
    return figures


def draw_channel(folder, png):
    run = channel_run(folder)
    fig, axes = figure(4, 1, 7.0, share_x=True)
    time = run["time_us"]
    rails, code, output, sense = (row[0] for row in axes)
    rails.plot(time, run["vdd"], label="vdd")
    rails.plot(time, run["rst_n"], label="rst_n")
    rails.plot(time, run["cal"], label="cal")
    rails.plot(time, run["done"], label="done")
    rails.set_ylabel("V")
    rails.legend(fontsize=7, loc="center right")
    code.step(time, run["code"], where="post")
    code.set_ylabel("trim code")
    code.set_ylim(-2, 65)
    code.set_yticks([0, 16, 32, 48, 63])
    output.plot(time, run["out"])
    output.set_ylabel("out (V)")
    sense.plot(time, run["input_mv"])
    sense.set_ylabel("sense - thr (mV)")
    sense.set_xlabel("time (us)")
    for axis in (rails, code, output, sense):
        axis.axvline(run["release_us"], color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(run["done_us"], color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    rails.set_title("channel at tt: reset release and done dashed")
    save(fig, png)
    return [("final_code", int(run["code"][-1])), ("cal_us", run["done_us"] - run["release_us"])]


def draw_recal(folder, png):
    run = recal_run(folder)
    fig, axes = figure(4, 1, 6.0, share_x=True)
    time = run["time_us"]
    control, code, output, sense = (row[0] for row in axes)
    for offset, name in enumerate(("hold", "cal", "valid")):
        control.plot(time, run[name] + 1.5 * offset, label=name)
    control.set_yticks([])
    control.legend(fontsize=7, loc="center right")
    code.step(time, run["code"], where="post")
    code.set_ylabel("trim code")
    output.plot(time, run["decision"], label="decision")
    output.plot(time, run["out"], label="out", linestyle="--")
    output.set_ylabel("V")
    output.legend(fontsize=7, loc="center right")
    sense.plot(time, run["input_mv"])
    sense.set_ylabel("sense - thr (mV)")
    sense.set_xlabel("time from hold rising (us)")
    for axis in (control, code, output, sense):
        axis.axvline(0, color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(run["blanking_us"], color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    control.set_title("background slot: hold rising and valid rising dashed")
    save(fig, png)
    return [("blanking_us", run["blanking_us"])]


def draw_pair(folder, png):
    run = pair_run(folder)
    fig, axes = figure(3, 1, 4.8, share_x=True)
    time = run["time_us"]
    control, output, sense = (row[0] for row in axes)
    for offset, name in enumerate(("hold_a", "valid_a", "hold_b")):
        control.plot(time, run[name] + 1.5 * offset, label=name)
    control.set_yticks([])
    control.legend(fontsize=7, loc="center right")
    output.plot(time, run["out_a"], label="out_a")
    output.plot(time, run["out_b"], label="out_b", linestyle="--")
    output.set_ylabel("V")
    output.legend(fontsize=7, loc="center right")
    sense.plot(time, run["input_mv"])
    sense.set_ylabel("sense - thr (mV)")
    sense.set_xlabel("time from hold_a rising (us)")
    for axis in (control, output, sense):
        axis.axvline(0, color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(run["held_us"], color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    control.set_title("pair mode: out_a shows channel B while hold_a is high (dashed)")
    save(fig, png)
    return [("held_us", run["held_us"])]


PLOTS = {"trip_points": draw_trip_points, "residual": draw_residuals, "delay": draw_delay,
         "supply": draw_supply, "channel": draw_channel, "recal": draw_recal, "pair": draw_pair}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        print(f"usage: datasheet_plots.py {{{','.join(PLOTS)}}} FOLDER PNG", file=sys.stderr)
        return 2
    plot, folder, png = arguments
    Path(png).unlink(missing_ok=True)
    try:
        figures = PLOTS[plot](folder, png)
    except (MeasureError, ModelError) as error:
        print(f"plot error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{plot} {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
