#!/usr/bin/env python3
"""Records too long for CI: residual and trim DNL over mismatch draws, drift, heating, linearity."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import autotrim_model as model  # noqa: E402
import blocks  # noqa: E402
import corners  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURE_ENDS = (-20, 105)
SEED = 20261225

# Offset before trim, one sigma in volts: the sample deviation of the trim bench's
# offset_before_mv over its 20 fixed-seed samples at each corner, in the CI run of revision
# 647fa60 on 2026-12-25. Twenty samples leave the sigma uncertain by about 16%.
OFFSET_SIGMA = {"tt": 0.829e-3, "slow_cold": 0.836e-3, "fast_hot": 0.827e-3}

# The kit's mismatch figures for sg13_lv_nmos (sg13g2_moslv_mismatch.lib): threshold
# 3.9 mV um and current factor 0.5% um, each over the square root of the gate area.
NMOS_THRESHOLD_PELGROM = 3.9e-3
NMOS_FACTOR_PELGROM = 0.005
UNIT_AREA_UM2 = 0.3 * 13.5


def parameters_at(corner, folder, temperature=None, noise=True):
    folder = Path(folder).resolve()
    entry = corners.prepare(folder, corner, temperature)
    setting = blocks.Setting(str(folder / "header.spice"), str(folder / "cells.spice"),
                             entry["vdd"], entry["params"]["vthr"])
    return blocks.wrap(lambda: blocks.characterise(setting, folder / "blocks", noise=noise))


# DAC unit mismatch

def unit_deck(setting):
    """One reference-fed unit, for its gm/Id at the DAC's working point."""
    return (blocks.preamble(setting, "trim_dac unit gm/Id at the working point")
            + "Vdd vdd 0 {vsup}\n"
            "Ibias ibias 0 17u\n"
            "Xbias vdd 0 ibias vbn idac idac_open bias_mirror\n"
            "Xdac vdd 0 idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n trim_dac\n"
            "Vtp trim_p 0 {vsup-0.5}\n"
            "Vtn trim_n 0 {vsup-0.5}\n"
            + blocks.code_sources()
            + blocks.CONTROL_START
            + "save all @n.xdac.xu0_1.nsg13_lv_nmos[gm] @n.xdac.xu0_1.nsg13_lv_nmos[ids]\n"
            "op\n"
            "let unit_gm = @n.xdac.xu0_1.nsg13_lv_nmos[gm]\n"
            "let unit_id = @n.xdac.xu0_1.nsg13_lv_nmos[ids]\n"
            "wrdata unit.dat unit_gm unit_id\n"
            + blocks.CONTROL_END)


def unit_sigma(corner, folder):
    """Relative sigma of one unit's current, Pelgrom with the unit's simulated gm/Id."""
    folder = Path(folder).resolve()
    entry = corners.prepare(folder, corner)
    setting = blocks.Setting(str(folder / "header.spice"), str(folder / "cells.spice"),
                             entry["vdd"], entry["params"]["vthr"])
    blocks.run_deck(folder, "unit", unit_deck(setting))
    gm = blocks.wrap(lambda: blocks.read_scalar(folder / "unit.dat", "unit_gm"))
    current = blocks.wrap(lambda: blocks.read_scalar(folder / "unit.dat", "unit_id"))
    if not (gm > 0 and current > 0):
        raise model.ModelError(f"{folder}: unit gm {gm:g} S at {current:g} A")
    root_area = math.sqrt(UNIT_AREA_UM2)
    return math.hypot(gm / current * NMOS_THRESHOLD_PELGROM / root_area, NMOS_FACTOR_PELGROM / root_area), gm / current


# residual after calibration

def residual_draws(parameters, offset_sigma, mismatch, draws, seed):
    generator = np.random.default_rng(seed)
    residuals = np.empty(draws)
    for index in range(draws):
        drawn = model.with_unit_mismatch(parameters, mismatch, generator) if mismatch else parameters
        offset = offset_sigma * generator.standard_normal()
        noise = parameters.noise * generator.standard_normal(model.BITS)
        residuals[index], _ = model.residual(drawn, offset, noise)
    return residuals


def record_residual(corner, out, draws, seed):
    target = out / f"residual_{corner}.csv"
    target.unlink(missing_ok=True)
    parameters = parameters_at(corner, out / "work" / corner / "nominal")
    mismatch, gm_over_id = unit_sigma(corner, out / "work" / corner / "unit")
    residuals = residual_draws(parameters, OFFSET_SIGMA[corner], mismatch, draws, seed)
    target.write_text("residual_mv\n" + "".join(f"{1e3 * value:.5f}\n" for value in residuals))
    millivolts = 1e3 * residuals
    print(f"residual {corner}: {draws} draws, seed {seed}, offset sigma {1e3 * OFFSET_SIGMA[corner]:.3f} mV, "
          f"unit sigma {100 * mismatch:.2f}% (gm/Id {gm_over_id:.2f}/V), decision noise {1e6 * parameters.noise:.0f} uV, "
          f"step {1e3 * model.linearity(model.trips(parameters))['mean_step']:.3f} mV: "
          f"mean {millivolts.mean():.3f} mV, sigma {millivolts.std(ddof=1):.3f} mV, "
          f"worst {model.signed_worst(millivolts):.3f} mV, beyond 1 mV {np.mean(np.abs(millivolts) > 1):.4%}, "
          f"beyond 2 mV {np.mean(np.abs(millivolts) > 2):.4%}; wrote {target}")


# trim DNL over unit mismatch

def dnl_spread(dnl_draws):
    """Mean, sigma and three-sigma DNL of each step over the draws, and the step whose
    three-sigma DNL is largest. Three sigma is taken away from zero on the mean's side."""
    draws = np.asarray(dnl_draws, dtype=float)
    if draws.ndim != 2 or draws.shape[0] < 2 or draws.shape[1] != model.CODES - 1:
        raise model.ModelError(f"expected at least two draws of {model.CODES - 1} steps, got {draws.shape}")
    if not np.all(np.isfinite(draws)):
        raise model.ModelError("a drawn DNL is not finite")
    mean, sigma = draws.mean(axis=0), draws.std(axis=0, ddof=1)
    three_sigma = np.where(mean >= 0, mean + 3 * sigma, mean - 3 * sigma)
    return mean, sigma, three_sigma, int(np.argmax(np.abs(three_sigma)))


def dnl_draws(parameters, mismatch, draws, seed):
    generator = np.random.default_rng(seed)
    return np.array([model.linearity(model.trips(model.with_unit_mismatch(parameters, mismatch, generator)))["dnl"]
                     for _ in range(draws)])


def record_dnl_mismatch(corner, out, draws, seed):
    target = out / f"dnl_mismatch_{corner}.csv"
    target.unlink(missing_ok=True)
    parameters = parameters_at(corner, out / "work" / corner / "nominal", noise=False)
    mismatch, gm_over_id = unit_sigma(corner, out / "work" / corner / "unit")
    nominal = model.linearity(model.trips(parameters))["dnl"]
    drawn = dnl_draws(parameters, mismatch, draws, seed)
    mean, sigma, three_sigma, worst = dnl_spread(drawn)
    with open(target, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "nominal_dnl_steps", "mean_dnl_steps", "sigma_dnl_steps", "three_sigma_dnl_steps"])
        for code in range(model.CODES - 1):
            writer.writerow([code, f"{nominal[code]:.4f}", f"{mean[code]:.4f}", f"{sigma[code]:.4f}", f"{three_sigma[code]:.4f}"])
    per_draw = np.abs(drawn).max(axis=1)
    print(f"dnl mismatch {corner}: {draws} draws, seed {seed}, unit sigma {100 * mismatch:.2f}% (gm/Id {gm_over_id:.2f}/V): "
          f"nominal worst {model.signed_worst(nominal):+.3f}, worst three-sigma {three_sigma[worst]:+.3f} steps "
          f"at code {worst} to {worst + 1} (mean {mean[worst]:+.3f}, sigma {sigma[worst]:.3f}), "
          f"worst of any draw {model.signed_worst(drawn.ravel()):+.3f}, draws beyond 0.5 step {np.mean(per_draw > 0.5):.2%}; "
          f"wrote {target}")


# drift over temperature

def record_drift(corner, out, offsets):
    ends = {celsius: parameters_at(corner, out / "work" / corner / f"temp_{celsius}", celsius, noise=False)
            for celsius in TEMPERATURE_ENDS}
    rows, worst = [], 0.0
    for offset in offsets:
        for calibrated in TEMPERATURE_ENDS:
            measured = TEMPERATURE_ENDS[1] if calibrated == TEMPERATURE_ENDS[0] else TEMPERATURE_ENDS[0]
            at_calibration, code = model.residual(ends[calibrated], offset)
            moved = offset + model.trip(ends[measured], code)
            drift = moved - at_calibration
            rows.append((offset, calibrated, measured, code, drift))
            worst = drift if abs(drift) > abs(worst) else worst
    target = out / f"drift_{corner}.csv"
    with open(target, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["offset_mv", "calibrated_c", "measured_c", "code", "drift_mv"])
        for offset, calibrated, measured, code, drift in rows:
            writer.writerow([f"{1e3 * offset:.3f}", calibrated, measured, code, f"{1e3 * drift:.4f}"])
    print(f"drift {corner}: input offsets {1e3 * offsets[0]:.2f} to {1e3 * offsets[-1]:.2f} mV, "
          f"worst {1e3 * worst:.3f} mV; wrote {target}")


# heating die with background slots

HEATING_TEMPERATURES = (-20, 22, 64, 105)
HEATING_SECONDS = 10e-3
HEATING_OFFSETS = (12e-3, -12e-3)
HEATING_PERIOD = 9
HEATING_SAMPLE = 10e-6
CLOCK_HZ = 10e6
LAST_STRETCH = 1e-3


@dataclass(frozen=True)
class TripTable:
    """Trip points at a few temperatures, one row of 64 codes per temperature, and the
    decision noise there. Between the temperatures everything is interpolated linearly."""
    temperatures: np.ndarray
    calibrating: np.ndarray
    normal: np.ndarray
    noise: np.ndarray

    def __post_init__(self):
        for name in ("temperatures", "calibrating", "normal", "noise"):
            object.__setattr__(self, name, np.asarray(getattr(self, name), dtype=float))
        count = len(self.temperatures)
        if count < 2 or np.any(np.diff(self.temperatures) <= 0):
            raise model.ModelError(f"temperatures {list(self.temperatures)} do not rise, or fewer than two")
        for name in ("calibrating", "normal"):
            if np.shape(getattr(self, name)) != (count, model.CODES):
                raise model.ModelError(f"{name} trip points are {np.shape(getattr(self, name))}, not {(count, model.CODES)}")
        if np.shape(self.noise) != (count,):
            raise model.ModelError(f"{np.shape(self.noise)} noise figures for {count} temperatures")
        if not all(np.all(np.isfinite(getattr(self, name))) for name in ("calibrating", "normal", "noise")):
            raise model.ModelError("a trip point or noise figure is not finite")

    def at(self, celsius):
        """Calibration trip points, normal trip points and decision noise at one temperature."""
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low <= celsius <= high:
            raise model.ModelError(f"{celsius:g} C lies outside the characterised {low:g} to {high:g} C")
        upper = min(int(np.searchsorted(self.temperatures, celsius, side="right")), len(self.temperatures) - 1)
        lower = upper - 1
        weight = (celsius - self.temperatures[lower]) / (self.temperatures[upper] - self.temperatures[lower])
        blend = lambda rows: (1 - weight) * rows[lower] + weight * rows[upper]  # noqa: E731
        return blend(self.calibrating), blend(self.normal), float(blend(self.noise))


def trip_table(parameters_by_temperature):
    temperatures = sorted(parameters_by_temperature)
    return TripTable(temperatures=np.array(temperatures, dtype=float),
                     calibrating=np.array([model.trips(parameters_by_temperature[celsius], calibrating=True)
                                           for celsius in temperatures]),
                     normal=np.array([model.trips(parameters_by_temperature[celsius]) for celsius in temperatures]),
                     noise=np.array([parameters_by_temperature[celsius].noise for celsius in temperatures], dtype=float))


def ramp(time, duration=HEATING_SECONDS, ends=TEMPERATURE_ENDS):
    return ends[0] + (ends[1] - ends[0]) * time / duration


def slot_interval(period, clock=CLOCK_HZ):
    if not 2 <= period <= 15:
        raise model.ModelError(f"period {period} runs no slots")
    return (1 << (period + 4)) / clock


def heating(table, input_offset, seed, period=HEATING_PERIOD, duration=HEATING_SECONDS, sample=HEATING_SAMPLE):
    """A part searched at the cold end, then heated along the ramp, with and without slots.

    The search ends at time zero. Slots fall every 2^(period + 4) clock cycles after it,
    each deciding on the trip points at the temperature of its moment. Six noise draws
    go to the search and one to each slot, all from one generator.
    """
    generator = np.random.default_rng(seed)
    calibrating, _, noise = table.at(ramp(0.0, duration))
    start = model.search(calibrating, input_offset, noise * generator.standard_normal(model.BITS))

    slot_times = slot_interval(period) * np.arange(1, int(duration / slot_interval(period)) + 1)
    codes, code = [], start
    for index, time in enumerate(slot_times):
        calibrating, _, noise = table.at(ramp(time, duration))
        code = model.slot(calibrating, code, index % 2 == 0, input_offset, noise * generator.standard_normal())
        codes.append(code)

    times = sample * np.arange(int(round(duration / sample)) + 1)
    rows = []
    for time in times:
        celsius = ramp(time, duration)
        _, normal, _ = table.at(celsius)
        passed = int(np.searchsorted(slot_times, time, side="right"))
        code = codes[passed - 1] if passed else start
        rows.append((time, celsius, start, code, input_offset + normal[start], input_offset + normal[code]))
    columns = np.array(rows)
    return {"start": start, "slot_times": slot_times, "slot_codes": np.array(codes, dtype=int),
            "time": columns[:, 0], "temperature": columns[:, 1], "code_without": columns[:, 2].astype(int),
            "code_with": columns[:, 3].astype(int), "error_without": columns[:, 4], "error_with": columns[:, 5]}


def heating_summary(run, input_offset, last=LAST_STRETCH):
    late = run["time"] >= run["time"][-1] - last - 1e-12
    codes = np.concatenate(([run["start"]], run["slot_codes"]))
    return {"offset": input_offset, "worst_without": model.signed_worst(run["error_without"][late]),
            "worst_with": model.signed_worst(run["error_with"][late]), "start": run["start"],
            "end": int(codes[-1]), "changes": int(np.count_nonzero(np.diff(codes)))}


def record_heating(corner, out, seed):
    target = out / f"heating_{corner}.csv"
    target.unlink(missing_ok=True)
    table = trip_table({celsius: parameters_at(corner, out / "work" / corner / f"heating_{celsius}", celsius)
                        for celsius in HEATING_TEMPERATURES})
    runs = {offset: heating(table, offset, seed) for offset in HEATING_OFFSETS}
    with open(target, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["offset_mv", "time_us", "temperature_c", "code_without", "code_with",
                         "error_without_mv", "error_with_mv"])
        for offset, run in runs.items():
            for index, time in enumerate(run["time"]):
                writer.writerow([f"{1e3 * offset:.1f}", f"{1e6 * time:.1f}", f"{run['temperature'][index]:.3f}",
                                 run["code_without"][index], run["code_with"][index],
                                 f"{1e3 * run['error_without'][index]:.4f}", f"{1e3 * run['error_with'][index]:.4f}"])
    summaries = [heating_summary(run, offset) for offset, run in runs.items()]
    noise = ", ".join(f"{1e6 * value:.0f}" for value in table.noise)
    print(f"heating {corner}: {HEATING_TEMPERATURES[0]} to {HEATING_TEMPERATURES[-1]} C in "
          f"{1e3 * HEATING_SECONDS:g} ms, slots every {1e6 * slot_interval(HEATING_PERIOD):.1f} us (k = {HEATING_PERIOD}), "
          f"dead band {1e3 * model.SLOT_DEAD_BAND:.2f} mV, decision noise {noise} uV at "
          f"{', '.join(str(celsius) for celsius in HEATING_TEMPERATURES)} C, seed {seed}; wrote {target}")
    for summary in summaries:
        print(f"heating {corner} {1e3 * summary['offset']:+.0f} mV: last ms worst {1e3 * summary['worst_without']:+.3f} mV "
              f"without slots, {1e3 * summary['worst_with']:+.3f} mV with; code {summary['start']} to {summary['end']}, "
              f"{summary['changes']} changes")
    return runs, summaries


def draw_heating(runs_by_corner, png):
    import datasheet_plots as plots
    fig, axes = plots.figure(1, len(runs_by_corner), 2.6, share_y=True)
    for index, (corner, runs) in enumerate(runs_by_corner.items()):
        axis = axes[0][index]
        for (offset, run), colour in zip(runs.items(), ("tab:blue", "tab:red")):
            axis.plot(1e3 * run["time"], 1e3 * run["error_without"], ":", color=colour, linewidth=1,
                      label=f"{1e3 * offset:+.0f} mV, no slots")
            axis.step(1e3 * run["time"], 1e3 * run["error_with"], "-", where="post", color=colour, linewidth=1,
                      label=f"{1e3 * offset:+.0f} mV, k = {HEATING_PERIOD}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time (ms), -20 to 105 C", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("trip error (mV)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    plots.save(fig, png)


def heating_table(summaries_by_corner):
    lines = ["corner     offset  worst, no slots  worst, slots  codes     changes"]
    for corner, summaries in summaries_by_corner.items():
        for summary in summaries:
            lines.append(f"{corner:<10} {1e3 * summary['offset']:+4.0f} mV  {1e3 * summary['worst_without']:+9.3f} mV"
                         f"     {1e3 * summary['worst_with']:+7.3f} mV  {summary['start']:2d} to {summary['end']:2d}"
                         f"  {summary['changes']:4d}")
    return "\n".join(lines) + "\n"


# linearity, model and transistors

def read_trip_points(path):
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if len(rows) != model.CODES:
        raise model.ModelError(f"{path}: {len(rows)} rows, not {model.CODES}")
    try:
        return np.array([float(row["transistor_mv"]) for row in rows]) * 1e-3
    except (KeyError, TypeError, ValueError) as error:
        raise model.ModelError(f"{path}: unreadable ({error})") from None


def record_linearity(corner, out, bench_runs):
    parameters = parameters_at(corner, out / "work" / corner / "nominal", noise=False)
    shapes = {"model": model.linearity(model.trips(parameters))}
    csv_path = Path(bench_runs) / corner / "spec" / "model" / corner / "trip_points.csv"
    shapes["transistors"] = model.linearity(read_trip_points(csv_path))
    target = out / f"linearity_{corner}.csv"
    with open(target, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "model_dnl_steps", "model_inl_steps", "transistor_dnl_steps", "transistor_inl_steps"])
        for code in range(model.CODES):
            dnl = [f"{shape['dnl'][code]:.4f}" if code < model.CODES - 1 else "" for shape in shapes.values()]
            writer.writerow([code, dnl[0], f"{shapes['model']['inl'][code]:.4f}", dnl[1], f"{shapes['transistors']['inl'][code]:.4f}"])
    for name, shape in shapes.items():
        print(f"linearity {corner} {name}: step {1e3 * shape['mean_step']:.4f} mV, "
              f"steps {1e3 * shape['smallest_step']:.4f} to {1e3 * shape['largest_step']:.4f} mV, "
              f"worst DNL {shape['worst_dnl']:+.3f}, worst INL {shape['worst_inl']:+.3f} steps")
    print(f"wrote {target}")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("residual", "dnl_mismatch", "drift", "heating", "linearity"))
    parser.add_argument("--out", default="build/model/records")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--bench-runs", default="build/model/records/bench",
                        help="folder of model bench runs, one --out per corner")
    parser.add_argument("--png", default="doc/plots/model_heating.png", help="heating plot")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    failed, heated = [], {}
    for corner in options.corners.split(","):
        try:
            if options.record == "residual":
                record_residual(corner, out, options.draws, options.seed)
            elif options.record == "dnl_mismatch":
                record_dnl_mismatch(corner, out, options.draws, options.seed)
            elif options.record == "drift":
                sigma = OFFSET_SIGMA[corner]
                record_drift(corner, out, np.linspace(-3 * sigma, 3 * sigma, 13))
            elif options.record == "heating":
                heated[corner] = record_heating(corner, out, options.seed)
            else:
                record_linearity(corner, out, options.bench_runs)
        except model.ModelError as error:
            print(f"model error at {corner}: {error}", file=sys.stderr)
            failed.append(corner)
    if failed:
        print(f"{options.record} failed at: {', '.join(failed)}", file=sys.stderr)
        return 1
    if heated:
        table = heating_table({corner: summaries for corner, (_, summaries) in heated.items()})
        (out / "heating_summary.txt").write_text(table)
        print(table, end="")
        Path(options.png).unlink(missing_ok=True)
        draw_heating({corner: runs for corner, (runs, _) in heated.items()}, options.png)
        print(f"wrote {out / 'heating_summary.txt'} and {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
