#!/usr/bin/env python3
"""Figures of the megsense-autotrim benches, read from the data files that each deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# data files

def read_table(path, least_rows=2):
    """A wrdata file written with wr_singlescale and wr_vecnames, as columns by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: ragged or non-finite rows")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name} (have {', '.join(table)})")
    return table[name]


# waveform primitives

def crossing(x, y, level, rising=True, after=None):
    """First x where y passes level in the given direction, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    above = np.asarray(y, dtype=float) - np.asarray(level, dtype=float)
    start = 0 if after is None else int(np.searchsorted(x, after))
    for index in range(max(start, 1), len(x)):
        before, now = above[index - 1], above[index]
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return x[index - 1] + (x[index] - x[index - 1]) * before / (before - now)
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing" + ("" if after is None else f" after {after:g}"))


def trip_point(table, sense="v(sense)", out="v(out)", supply="v(vdd)"):
    """Sense voltage at which the output rises through half its local supply."""
    return crossing(column(table, sense), column(table, out), column(table, supply) / 2, rising=True)


def propagation_delay(table, rising):
    """Input midpoint to output at half supply, for one step of the sense input."""
    time, sense = column(table, "time"), column(table, "v(sense)")
    middle = (sense[0] + sense[-1]) / 2
    if abs(sense[-1] - sense[0]) < 1e-4:
        raise MeasureError("the input does not step")
    if (sense[-1] > sense[0]) != rising:
        raise MeasureError("the input steps the wrong way for this edge")
    start = crossing(time, sense, middle, rising=rising)
    end = crossing(time, column(table, "v(out)"), column(table, "v(vdd)") / 2, rising=rising, after=start)
    return end - start


def ripple_margin(table, output_high, start, stop):
    """Least distance by which the output stays on its correct side of half the local supply."""
    time = column(table, "time")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasureError("fewer than ten samples in the ripple window")
    distance = column(table, "v(out)")[window] - column(table, "v(vdd)")[window] / 2
    return float(np.min(distance if output_high else -distance))


def mean_over(table, name, start, stop):
    """Time average of a column over a window, by the trapezoid rule."""
    time = column(table, "time")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"no samples of {name} between {start:g} and {stop:g}")
    values = column(table, name)[window]
    return float(np.trapezoid(values, time[window]) / (time[window][-1] - time[window][0]))


def value_at(table, name, when):
    time = column(table, "time")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the run")
    return float(np.interp(when, time, column(table, name)))


# bench figures

def trim_figures(folder):
    folder = Path(folder)
    calibrated = read_table(folder / "trip_cal.dat")
    threshold = column(calibrated, "v(thr)")[0]
    figures = [("residual_mv", 1e3 * (trip_point(calibrated) - threshold)),
               ("range_low_mv", 1e3 * (trip_point(read_table(folder / "trip_code0.dat")) - threshold)),
               ("range_high_mv", 1e3 * (trip_point(read_table(folder / "trip_code63.dat")) - threshold)),
               ("offset_before_mv", 1e3 * (trip_point(read_table(folder / "trip_code32.dat")) - threshold))]
    for calibrated, measured in (("cold", "hot"), ("hot", "cold")):
        at_calibration = trip_point(read_table(folder / f"drift_{calibrated}_{calibrated}.dat"))
        moved = trip_point(read_table(folder / f"drift_{calibrated}_{measured}.dat"))
        figures.append(("drift_mv", 1e3 * (moved - at_calibration)))
    for level in ("low", "high"):
        figures += headroom_figures(read_table(folder / f"headroom_{level}.dat", least_rows=1))
    return figures


def recal_drift_figures(folder):
    """Trip error against the line, calibrated at -20 C: at -20 C, then at 105 C before and
    after the slots' decisions."""
    folder = Path(folder)
    cold = read_table(folder / "trip_cold.dat")
    threshold = column(cold, "v(thr)")[0]
    return [("cold_error_mv", 1e3 * (trip_point(cold) - threshold)),
            ("no_slots_error_mv", 1e3 * (trip_point(read_table(folder / "trip_hot_before.dat")) - threshold)),
            ("trip_error_mv", 1e3 * (trip_point(read_table(folder / "trip_hot_after.dat")) - threshold))]


def headroom_figures(table):
    """Follower current-source Vsd, tail Vds and pair Vds from one operating point."""
    node = {name: column(table, f"v(xdut.{name})")[0] for name in ("xfront.fp", "xfront.fn", "xfront.tail", "trim_p", "trim_n")}
    supply, tail = column(table, "v(vdd)")[0], node["xfront.tail"]
    return [("follower_vsd_mv", 1e3 * (supply - max(node["xfront.fp"], node["xfront.fn"]))),
            ("tail_vds_mv", 1e3 * tail),
            ("pair_vds_mv", 1e3 * (min(node["trim_p"], node["trim_n"]) - tail))]


INPUT_RANGE = (0.2, 0.3)
FAR_END_MARGIN = 0.03


def delay_figures(folder):
    """Each edge from 30 mV past the trip point, and again from the input range's far end
    wherever that lies more than 30 mV beyond it."""
    folder = Path(folder)
    calibrated = read_table(folder / "trip_cal.dat")
    trip = trip_point(calibrated)
    figures = [("rise_ns", 1e9 * propagation_delay(read_table(folder / "delay_rise.dat"), rising=True)),
               ("fall_ns", 1e9 * propagation_delay(read_table(folder / "delay_fall.dat"), rising=False))]
    for name, rising, distance in (("rise", True, trip - INPUT_RANGE[0]), ("fall", False, INPUT_RANGE[1] - trip)):
        path = folder / f"delay_{name}_far.dat"
        if distance > FAR_END_MARGIN:
            figures.append((f"{name}_ns", 1e9 * propagation_delay(read_table(path), rising=rising)))
        elif path.exists():
            raise MeasureError(f"{path}: a far-end step within {FAR_END_MARGIN * 1e3:g} mV of the trip point")
    return figures


SLOT_OVERDRIVES_UV = (100, 150, 200, 300, 400, 500, 700)


def slot_delay_figures(folder):
    """Each edge from 100 mV beyond the trip point to a small overdrive past it, as a
    slot's test meets the gain node parked at a rail."""
    folder = Path(folder)
    figures = []
    for microvolts in SLOT_OVERDRIVES_UV:
        for name, rising in (("rise", True), ("fall", False)):
            table = read_table(folder / f"step_{name}_{microvolts}.dat")
            figures.append((f"{name}_{microvolts}uv_ns", 1e9 * propagation_delay(table, rising=rising)))
    return figures


def supply_figures(folder):
    folder = Path(folder)
    figures = []
    for case in ("cal", "code0", "code63"):
        files = sorted(folder.glob(f"supply_{case}_*.dat"))
        if len(files) != 5:
            raise MeasureError(f"expected five supply points for {case}, found {len(files)}")
        trips = [trip_point(read_table(path)) for path in files]
        figures.append(("shift_mv", 1e3 * (max(trips) - min(trips))))
    return figures


def ripple_figures(folder, start=60e-9, stop=260e-9):
    folder = Path(folder)
    margins = [ripple_margin(read_table(folder / "ripple_high.dat"), True, start, stop),
               ripple_margin(read_table(folder / "ripple_low.dat"), False, start, stop)]
    return [("margin_mv", 1e3 * min(margins))]


def channel_figures(folder, clock_period=100e-9):
    """Calibration time, the output check after done, idle current and the trip error of slow ramps."""
    table = read_table(Path(folder) / "channel.dat")
    time, supply = column(table, "time"), column(table, "v(vdd)")
    # Logic levels are read against the settled rail, because during the supply ramp
    # every buffered signal sits near half of whatever the rail has reached.
    half = supply[-1] / 2
    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    first_edge = crossing(time, column(table, "v(clk)"), half, rising=True, after=done + 1e-12)
    out_errors = int(value_at(table, "v(out)", first_edge) > value_at(table, "v(vdd)", first_edge) / 2)
    idle = mean_over(table, "i(vsup)", done + 3 * clock_period, done + 8 * clock_period)
    figures = [("cal_us", 1e6 * (done - release)), ("out_errors", out_errors), ("idd_ua", -1e6 * idle)]
    sense, threshold, out = column(table, "v(sense)"), column(table, "v(thr)"), column(table, "v(out)")
    ramp_start = done + 10 * clock_period
    for rising in (True, False):
        when = crossing(time, out, half, rising=rising, after=ramp_start)
        figures.append(("trip_error_mv", 1e3 * float(np.interp(when, time, sense - threshold))))
    bits = [value_at(table, f"v(code{bit})", time[-1]) > value_at(table, "v(vdd)", time[-1]) / 2 for bit in range(6)]
    figures.append(("code", sum(int(bit) << index for index, bit in enumerate(bits))))
    return figures


def large_offset_figures(folder, clock_period=100e-9):
    """The channel figures, and the planted offset as the follower sources show it during calibration.

    plant_mv is the planted offset in the direction that the deck's v(plant_sign) asks for,
    so a plant of the right size on the wrong side comes out negative.
    """
    figures = channel_figures(folder, clock_period)
    table = read_table(Path(folder) / "channel.dat")
    time, half = column(table, "time"), column(table, "v(vdd)")[-1] / 2
    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    start, stop = release + 10 * clock_period, done - 3 * clock_period
    planted = mean_over(table, "v(xdut.xfront.fn)", start, stop) - mean_over(table, "v(xdut.xfront.fp)", start, stop)
    signs = np.unique(np.round(column(table, "v(plant_sign)"), 6))
    if signs.size != 1 or abs(signs[0]) != 1:
        raise MeasureError(f"v(plant_sign) is {', '.join(f'{sign:g}' for sign in signs)}, not one of -1 and 1")
    return figures + [("planted_mv", 1e3 * planted), ("plant_mv", 1e3 * planted * signs[0])]


# background recalibration

def rising_crossings(time, values, level, after):
    """Every time after `after` at which values rise through level, interpolated."""
    above = np.asarray(values, dtype=float) - level
    start = max(int(np.searchsorted(time, after)), 1)
    index = np.nonzero((above[start - 1:-1] < 0) & (above[start:] >= 0))[0] + start
    return [float(time[i - 1] + (time[i] - time[i - 1]) * above[i - 1] / (above[i - 1] - above[i])) for i in index]


def code_at(table, when, half, bus="code"):
    return sum(int(value_at(table, f"v({bus}{bit})", when) > half) << bit for bit in range(6))


def step_latency(time, sense, line, out, half, start, stop, falling):
    """Time from sense crossing the line to out crossing half the rail the same way, for
    the first step after start. The output must follow before stop."""
    step = crossing(time, np.asarray(sense) - np.asarray(line), 0.0, rising=not falling, after=start)
    try:
        follows = crossing(time, out, half, rising=not falling, after=step)
    except MeasureError:
        follows = math.inf
    if follows > stop:
        raise MeasureError(f"out does not follow the step at {step:g} s before {stop:g} s")
    return step, follows - step


def ramp_trip(table, start, stop, half):
    """Mean of the line-referred sense at out's rising and falling crossings within a ramp
    up and back down, which takes out the lag that a single ramp leaves."""
    time, out = column(table, "time"), column(table, "v(out)")
    offset = column(table, "v(sense)") - column(table, "v(thr)")
    rise = crossing(time, out, half, rising=True, after=start)
    fall = crossing(time, out, half, rising=False, after=rise)
    if fall > stop:
        raise MeasureError(f"no falling crossing of out in the ramp from {start:g} to {stop:g} s")
    return float(np.interp(rise, time, offset) + np.interp(fall, time, offset)) / 2


def boundary_distance(folder, planted):
    """Plant level minus the plant at which code 32 flips its decision in calibration mode."""
    sweep = read_table(Path(folder) / "boundary.dat", least_rows=10)
    plant, decision = column(sweep, "v-sweep"), column(sweep, "v(decision)")
    half = column(sweep, "v(vdd)")[0] / 2
    if not (np.all(column(sweep, "v(cal)") > half) and np.all(column(sweep, "v(code5)") > half)):
        raise MeasureError("the boundary sweep did not hold code 32 in calibration mode")
    falling = decision[0] > decision[-1]
    return planted - crossing(plant, decision, half, rising=not falling)


def recal_figures(folder, clock_period=100e-9):
    """Blanking, code changes, tracking and latency of one recalibration case."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import recal_stimulus as stimulus

    table = read_table(Path(folder) / "recal.dat")
    time, half = column(table, "time"), column(table, "v(vdd)")[-1] / 2
    cases = np.unique(np.round(column(table, "v(case_number)"), 6))
    if cases.size != 1 or cases[0] not in stimulus.SLOTS:
        raise MeasureError(f"v(case_number) is {', '.join(f'{case:g}' for case in cases)}, not one case")
    case = int(cases[0])
    slots = stimulus.SLOTS[case]

    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    holds = rising_crossings(time, column(table, "v(hold)"), half, after=done)
    valids = [crossing(time, column(table, "v(valid)"), half, rising=True, after=hold) for hold in holds]
    if len(holds) != slots:
        raise MeasureError(f"case {case} ran {len(holds)} slots, not {slots}")
    blankings = [valid - hold for hold, valid in zip(holds, valids)]
    figures = [("case", case), ("boundary_distance_mv", 1e3 * boundary_distance(folder, column(table, "v(planted)")[0])),
               ("blanking_us", 1e6 * max(blankings))]

    cycles = sorted(set(cycle for chosen in stimulus.LATENCY_CYCLES.values() for cycle in chosen))
    reach = int(round(max(blankings) / clock_period))
    if cycles != list(range(stimulus.FIRST_CYCLE, max(reach, stimulus.LAST_CYCLE) + 1)):
        raise MeasureError(f"the latency steps do not cover every cycle from {stimulus.FIRST_CYCLE} to {reach}")

    # codes before and after each slot
    codes = [code_at(table, holds[0] - clock_period / 2, half)]
    codes += [code_at(table, valid + clock_period / 2, half) for valid in valids]
    figures.append(("code_start", codes[0]))
    figures += [("slot_code", code) for code in codes[1:]]
    if case in stimulus.STEADY_CASES:
        figures.append(("steady_code_changes", sum(after != before for before, after in zip(codes, codes[1:]))))

    # sense parked on the case's side before every slot
    # Steps are timed at the bench's sources. The sense and thr nodes ring by up to 15 mV
    # for a few ns when cal switches the input, and would cross each other there.
    source, line = column(table, "v(sense_src)"), column(table, "v(thr_src)")
    offset = source - line
    for slot, hold in enumerate(holds, start=1):
        parked = float(np.interp(hold - 1.5 * clock_period, time, offset))
        if abs(parked - stimulus.parked_side(case, slot) * stimulus.PARKED) > 1e-3:
            raise MeasureError(f"sense sits {1e3 * parked:.3g} mV from the line before slot {slot}")

    # latency of one step per slot, each in its own cycle
    beyond = []
    for slot, (hold, blanking) in enumerate(zip(holds, blankings), start=1):
        falling = stimulus.parked_side(case, slot) > 0
        step, latency = step_latency(time, source, line, column(table, "v(out)"), half,
                                     hold - 1.5 * clock_period, hold + stimulus.RESTORE, falling)
        cycle = math.floor((step - hold) / clock_period)
        if cycle != stimulus.LATENCY_CYCLES[case][slot - 1]:
            raise MeasureError(f"the step of slot {slot} lands in cycle {cycle}, "
                               f"not {stimulus.LATENCY_CYCLES[case][slot - 1]}")
        figures.append(("latency_ns", 1e9 * latency))
        beyond.append(latency - blanking)
    figures.append(("latency_beyond_blanking_ns", 1e9 * max(beyond)))

    if case == stimulus.TRACKING:
        ramp = 2 * stimulus.RAMP_TIME
        before = done + stimulus.PRE_STEP_RAMP_START
        after = holds[stimulus.TRACKING_SLOTS - 1] + stimulus.RESTORE
        planted = column(table, "v(planted)")
        figures += [("trip_before_mv", 1e3 * ramp_trip(table, before, before + ramp, half)),
                    ("plant_step_mv", 1e3 * (planted[-1] - planted[0])),
                    ("tracking_error_mv", 1e3 * ramp_trip(table, after, after + ramp, half))]
    return figures


# two-channel macro

def dual_figures(folder, clock_period=100e-9):
    """Calibration time, both outputs at the first clock after done, idle current, each
    channel's trip error on its rising and its falling ramp, and both final codes.

    The trip errors come in the order A rising, A falling, B rising, B falling.
    """
    table = read_table(Path(folder) / "dual.dat")
    time, half = column(table, "time"), column(table, "v(vdd)")[-1] / 2
    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    first_edge = crossing(time, column(table, "v(clk)"), half, rising=True, after=done + 1e-12)
    out_errors = 0
    for channel in "ab":
        above = value_at(table, f"v(sense_{channel})", first_edge) > value_at(table, f"v(thr_{channel})", first_edge)
        high = value_at(table, f"v(out_{channel})", first_edge) > value_at(table, "v(vdd)", first_edge) / 2
        out_errors += int(above != high)
    idle = mean_over(table, "i(vsup)", done + 3 * clock_period, done + 8 * clock_period)
    figures = [("cal_us", 1e6 * (done - release)), ("out_errors", out_errors), ("idd_ua", -1e6 * idle)]

    ramp_start = done + 8 * clock_period
    for channel in "ab":
        out = column(table, f"v(out_{channel})")
        offset = column(table, f"v(sense_{channel})") - column(table, f"v(thr_{channel})")
        for rising in (True, False):
            when = crossing(time, out, half, rising=rising, after=ramp_start)
            figures.append(("trip_error_mv", 1e3 * float(np.interp(when, time, offset))))
    return figures + [(f"code_{channel}", code_at(table, time[-1], half, bus=f"code_{channel}")) for channel in "ab"]


def settled_latency(time, out, half, step, stop, rising):
    """Time from step until out last crosses half the rail into the side that the step
    asks for, before stop, so that a glitch after the first crossing counts."""
    time, above = np.asarray(time, dtype=float), np.asarray(out, dtype=float) - half
    if (np.interp(stop, time, above) > 0) != rising:
        raise MeasureError(f"out is not {'high' if rising else 'low'} at {stop:g} s, after the step at {step:g} s")
    start = max(int(np.searchsorted(time, step, side="right")), 1)
    end = int(np.searchsorted(time, stop, side="right"))
    before, now = above[start - 1:end - 1], above[start:end]
    entering = (before < 0) & (now >= 0) if rising else (before > 0) & (now <= 0)
    indices = np.nonzero(entering)[0] + start
    if indices.size == 0:
        raise MeasureError(f"out was {'high' if rising else 'low'} before the step at {step:g} s")
    i = indices[-1]
    return float(time[i - 1] + (time[i] - time[i - 1]) * above[i - 1] / (above[i - 1] - above[i])) - step


# The latency steps of the pair bench must cover these cycles around A's first slot,
# counted from the edge on which hold_a rises: the 15 cycles of its blanking, the cycle
# in which valid_a rises and one on either side. out_a shows B's latch in the slot, and
# out_b its own.
PAIR_CYCLES = range(-1, 17)


def pair_figures(folder, clock_period=100e-9):
    """Worst latency from the line crossing of sense to each output, over steps that cover
    every cycle of PAIR_CYCLES around A's slot, and the time either valid spends low
    after done."""
    table = read_table(Path(folder) / "pair.dat")
    time, half = column(table, "time"), column(table, "v(vdd)")[-1] / 2
    release = crossing(time, column(table, "v(rst_n)"), half, rising=True)
    done = crossing(time, column(table, "v(done)"), half, rising=True, after=release)
    holds = {}
    for channel in "ab":
        rises = rising_crossings(time, column(table, f"v(hold_{channel})"), half, after=done)
        if not rises:
            raise MeasureError(f"no slot of channel {channel} after done")
        holds[channel] = rises[0]

    # steps at the bench's sources, as in the recalibration bench
    offset = column(table, "v(sense_a_src)") - column(table, "v(thr_a_src)")
    start = int(np.searchsorted(time, done))
    sides = offset[start:] > 0
    changes = np.nonzero(sides[1:] != sides[:-1])[0] + start + 1
    steps = [float(time[i - 1] + (time[i] - time[i - 1]) * offset[i - 1] / (offset[i - 1] - offset[i])) for i in changes]
    cycles = {math.floor((step - holds["a"]) / clock_period) for step in steps}
    missing = [cycle for cycle in PAIR_CYCLES if cycle not in cycles]
    if missing:
        raise MeasureError(f"no step in cycles {', '.join(map(str, missing))} of channel a's slot")

    figures = []
    for channel in "ab":
        out = column(table, f"v(out_{channel})")
        latencies = [settled_latency(time, out, half, step, stop, rising=bool(offset[i] > 0))
                     for step, stop, i in zip(steps, steps[1:] + [float(time[-1])], changes)]
        figures.append((f"latency_{channel}_ns", 1e9 * max(latencies)))
    for channel in "ab":
        window = time > done + 1e-9
        low = (column(table, f"v(valid_{channel})")[window] < half).astype(float)
        figures.append(("valid_low_ns", 1e9 * float(np.trapezoid(low, time[window]))))
    return figures


# B's sense is held at most HOLD_LIMIT from its trip point, and A's output must rise and
# fall at least four times while B is watched.
LINEAR_SHARE = 0.8
HOLD_LIMIT = 30e-6
A_TOGGLES = 4


def crosstalk_figures(folder):
    """B's trip point against its line, the slope of its gain node where sense_b is held
    beside it, and the largest deviation of that node while A toggles, referred to B's
    input through the slope.

    The referred figure holds only while the node stays where the DC slope is within
    LINEAR_SHARE of its value at the held point, and the span of that part is printed.
    """
    folder = Path(folder)
    sweep = read_table(folder / "crosstalk_sweep.dat", least_rows=10)
    sense, gain = column(sweep, "v(sense_b)"), column(sweep, "v(xdut.xb.gain)")
    trip = crossing(sense, column(sweep, "v(out_b)"), column(sweep, "v(vdd)")[0] / 2, rising=True)
    run = read_table(folder / "crosstalk.dat")
    held = column(run, "v(sense_b_src)")
    if np.ptp(held) > 1e-9 or abs(held[0] - trip) > HOLD_LIMIT:
        raise MeasureError(f"sense_b sits {1e6 * np.max(np.abs(held - trip)):.3g} uV from B's trip point")
    held = float(held[0])
    slopes = np.gradient(gain, sense)
    slope, level = float(np.interp(held, sense, slopes)), float(np.interp(held, sense, gain))

    # linear part of the sweep around the held point
    index = int(np.searchsorted(sense, held))
    steep = np.abs(slopes) >= LINEAR_SHARE * abs(slope)
    low, high = index, index - 1
    while low > 0 and steep[low - 1]:
        low -= 1
    while high < len(sense) - 1 and steep[high + 1]:
        high += 1
    if high < low:
        raise MeasureError("the sweep holds no steep point beside the held point")
    span = min(abs(gain[low] - level), abs(gain[high] - level))

    half = column(run, "v(vdd)")[0] / 2
    toggles = [len(rising_crossings(column(run, "time"), sign * column(run, "v(out_a)"), sign * half, after=0.0))
               for sign in (1, -1)]
    if min(toggles) < A_TOGGLES:
        raise MeasureError(f"out_a rose {toggles[0]} and fell {toggles[1]} times, not {A_TOGGLES} each")
    deviation = column(run, "v(xdut.xb.gain)") - column(run, "v(xdut.xb.gain)")[0]
    excursion = float(np.max(np.abs(deviation)))
    if excursion > span:
        raise MeasureError(f"B's gain node moved {1e3 * excursion:.3g} mV, beyond its linear {1e3 * span:.3g} mV")
    return [("trip_mv", 1e3 * (trip - column(sweep, "v(thr_b)")[0])), ("slope_v_per_mv", 1e-3 * abs(slope)),
            ("linear_span_mv", 1e3 * span), ("gain_excursion_mv", 1e3 * excursion),
            ("trip_shift_mv", 1e3 * excursion / abs(slope))]


# Input-referred noise from one .noise run: ngspice's integrated total and the output
# spectrum of the same run, both over the DC gain. The flicker figure is the rms over the
# lowest decade, where the thermal floor adds under a percent.
NOISE_BAND = (1.0, 10e9)
BAND_SPLIT = 1e3
FLICKER_DECADE = (1.0, 10.0)
SPECTRUM_AGREEMENT = 0.03


def band_power(frequency, density, low, high):
    """Integral of the squared density from low to high, in V2.

    Each interval is taken as a power law between its end points, which is exact for a
    flat or a 1/f spectrum and is how ngspice integrates its own total.
    """
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum's frequencies do not rise")
    if not np.all(np.asarray(density) > 0):
        raise MeasureError("the noise spectrum holds a density that is not positive")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{low:g} to {high:g} Hz lies outside the spectrum's "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for start, stop, first, last in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        lower, upper = max(start, low), min(stop, high)
        if upper <= lower:
            continue
        slope = math.log(last / first) / math.log(stop / start)
        if abs(slope + 1) < 1e-9:
            total += first * start * math.log(upper / lower)
        else:
            total += first * start * ((upper / start) ** (slope + 1) - (lower / start) ** (slope + 1)) / (slope + 1)
    return total


def noise_figures(folder):
    """Input-referred noise over the band, its parts below and above 1 kHz and the flicker
    noise per decade, all in uV rms, with the DC gain from the sense input to the gain node."""
    folder = Path(folder)
    table = read_table(folder / "noise.dat", least_rows=1)
    total, gain = column(table, "onoise_total")[0], column(table, "dc_gain")[0]
    if not (total > 0 and gain > 0):
        raise MeasureError(f"output noise {total:g} V or gain {gain:g} is not physical")

    spectrum = read_table(folder / "noise_spectrum.dat", least_rows=10)
    frequency, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    low, high = NOISE_BAND
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the noise spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")

    # ngspice's total must be the spectrum's, which catches a figure read in the wrong unit
    below = band_power(frequency, density, frequency[0], BAND_SPLIT)
    above = band_power(frequency, density, BAND_SPLIT, frequency[-1])
    integrated = math.sqrt(below + above)
    if abs(integrated / total - 1) > SPECTRUM_AGREEMENT:
        raise MeasureError(f"onoise_total {total:g} V disagrees with the spectrum's {integrated:g} V")

    flicker = band_power(frequency, density, *FLICKER_DECADE)
    return [("input_uv", 1e6 * total / gain),
            ("input_above_1k_uv", 1e6 * math.sqrt(above) / gain),
            ("input_below_1k_uv", 1e6 * math.sqrt(below) / gain),
            ("flicker_per_decade_uv", 1e6 * math.sqrt(flicker) / gain),
            ("dc_gain_db", 20 * math.log10(gain))]


BENCHES = {"trim": trim_figures, "delay": delay_figures, "supply": supply_figures,
           "ripple": ripple_figures, "channel": channel_figures, "large_offset": large_offset_figures,
           "noise": noise_figures, "slot_delay": slot_delay_figures,
           "recal_drift": recal_drift_figures, "recal": recal_figures, "dual": dual_figures,
           "pair": pair_figures, "crosstalk": crosstalk_figures}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
