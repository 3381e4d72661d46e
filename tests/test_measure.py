import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_case(tmp_path, name, parameter=None, value=None, timeout=60):
    """Runs a deck of tests/cases in tmp_path with ngspice, one .param set from its 1, and
    fails on any ngspice error."""
    deck = (CASES / name).read_text()
    if parameter is not None:
        assert f".param {parameter}=1" in deck, f"{name} sets no {parameter}"
        deck = deck.replace(f".param {parameter}=1", f".param {parameter}={value}")
    (tmp_path / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout + result.stderr


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(trip, supply=1.2, span=0.04, points=4001, threshold=0.25, rising=True):
    sense = np.linspace(threshold - span, threshold + span, points)
    sign = 1 if rising else -1
    out = supply / (1 + np.exp(np.clip(-sign * (sense - trip) / 2e-5, -60, 60)))
    return {"v-sweep": sense, "v(sense)": sense, "v(out)": out, "v(vdd)": np.full(points, supply),
            "v(thr)": np.full(points, threshold)}


# read_table

def test_read_table_columns_by_name(tmp_path):
    write_table(tmp_path / "a.dat", {"time": [0, 1, 2], "v(out)": [0.0, 0.5, 1.0]})
    table = measure.read_table(tmp_path / "a.dat")
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][2] == 1.0


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.dat")


def test_read_table_garbled_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_table(CASES / "garbled_sweep.dat")


def test_read_table_ragged_fails():
    with pytest.raises(MeasureError, match="ragged"):
        measure.read_table(CASES / "ragged_sweep.dat")


def test_read_table_too_short_fails(tmp_path):
    (tmp_path / "short.dat").write_text("time v(out)\n0 1\n")
    with pytest.raises(MeasureError, match="fewer than 2"):
        measure.read_table(tmp_path / "short.dat")


def test_missing_column_is_named(tmp_path):
    write_table(tmp_path / "a.dat", {"time": [0, 1], "v(out)": [0, 1]})
    with pytest.raises(MeasureError, match="no column v\\(sense\\)"):
        measure.column(measure.read_table(tmp_path / "a.dat"), "v(sense)")


# crossings and trip points

def test_crossing_interpolates_both_directions():
    x = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(x, [-1.0, 1.0, 3.0], 0.0) == pytest.approx(0.5)
    assert measure.crossing(x, [3.0, 1.0, -1.0], 0.0, rising=False) == pytest.approx(1.5)


def test_crossing_after_skips_earlier_edges():
    x = np.arange(6.0)
    y = [0, 1, 0, 1, 0, 1]
    assert measure.crossing(x, y, 0.5, after=2.0) == pytest.approx(2.5)


def test_crossing_absent_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing([0, 1, 2], [0, 0.1, 0.2], 0.5)


def test_trip_point_known_answer():
    assert measure.trip_point(sweep(0.25137)) == pytest.approx(0.25137, abs=2e-6)
    assert measure.trip_point(sweep(0.24863)) == pytest.approx(0.24863, abs=2e-6)


def test_trip_point_wrong_polarity_fails():
    with pytest.raises(MeasureError):
        measure.trip_point(sweep(0.2512, rising=False))


def test_trip_point_uses_local_supply():
    table = sweep(0.2505, supply=1.08)
    assert measure.trip_point(table) == pytest.approx(0.2505, abs=2e-6)


# delay

def step_run(rising, start=20e-9, delay=15e-9, supply=1.2):
    time = np.linspace(0, 140e-9, 7001)
    low, high = (0.22, 0.26) if rising else (0.28, 0.24)
    sense = np.where(time < start, low, high) + 0.0
    out_edge = start + delay
    out = supply / (1 + np.exp(-(time - out_edge) / 0.3e-9))
    if not rising:
        out = supply - out
    return {"time": time, "v(sense)": sense, "v(out)": out, "v(vdd)": np.full(time.size, supply)}


def test_delay_known_answer_each_edge():
    assert measure.propagation_delay(step_run(True, delay=15e-9), rising=True) == pytest.approx(15e-9, abs=0.05e-9)
    assert measure.propagation_delay(step_run(False, delay=7e-9), rising=False) == pytest.approx(7e-9, abs=0.05e-9)


def test_delay_wrong_edge_fails():
    with pytest.raises(MeasureError, match="wrong way"):
        measure.propagation_delay(step_run(True), rising=False)


def delay_folder(folder, trip, rise=12e-9, fall=30e-9, far=None):
    write_table(folder / "trip_cal.dat", sweep(trip, threshold=trip))
    write_table(folder / "delay_rise.dat", step_run(True, delay=rise))
    write_table(folder / "delay_fall.dat", step_run(False, delay=fall))
    for name, delay in (far or {}).items():
        write_table(folder / f"delay_{name}_far.dat", step_run(name == "rise", delay=delay))


def test_delay_figures_keep_edges_apart(tmp_path):
    delay_folder(tmp_path, 0.25, far={"rise": 14e-9, "fall": 33e-9})
    figures = measure.delay_figures(tmp_path)
    assert [name for name, _ in figures] == ["rise_ns", "fall_ns", "rise_ns", "fall_ns"]
    assert [value for _, value in figures] == pytest.approx([12, 30, 14, 33], abs=0.05)



# slot delay sweep

def slot_delay_folder(folder, skip=None):
    for index, microvolts in enumerate(measure.SLOT_OVERDRIVES_UV):
        for name in ("rise", "fall"):
            if (name, microvolts) == skip:
                continue
            delay = (100 - 10 * index + (0 if name == "rise" else 5)) * 1e-9
            write_table(folder / f"step_{name}_{microvolts}.dat", step_run(name == "rise", delay=delay))


def test_slot_delay_figures_by_overdrive_and_edge(tmp_path):
    slot_delay_folder(tmp_path)
    figures = dict(measure.slot_delay_figures(tmp_path))
    assert len(figures) == 2 * len(measure.SLOT_OVERDRIVES_UV)
    assert figures["rise_100uv_ns"] == pytest.approx(100, abs=0.05)
    assert figures["fall_100uv_ns"] == pytest.approx(105, abs=0.05)
    assert figures["rise_700uv_ns"] == pytest.approx(40, abs=0.05)
    assert figures["fall_700uv_ns"] == pytest.approx(45, abs=0.05)


def test_slot_delay_missing_overdrive_fails(tmp_path):
    slot_delay_folder(tmp_path, skip=("fall", 300))
    with pytest.raises(MeasureError, match="step_fall_300.dat: missing"):
        measure.slot_delay_figures(tmp_path)


# recalibration drift

def recal_drift_folder(folder, cold, before, after, threshold=0.3):
    for name, error in (("trip_cold", cold), ("trip_hot_before", before), ("trip_hot_after", after)):
        write_table(folder / f"{name}.dat", sweep(threshold + error, threshold=threshold))


def test_recal_drift_errors_against_the_line_both_signs(tmp_path):
    recal_drift_folder(tmp_path, 0.0001, -0.00168, 0.00036)
    figures = measure.recal_drift_figures(tmp_path)
    assert [name for name, _ in figures] == ["cold_error_mv", "no_slots_error_mv", "trip_error_mv"]
    assert [value for _, value in figures] == pytest.approx([0.1, -1.68, 0.36], abs=0.01)
    recal_drift_folder(tmp_path, -0.0002, 0.0012, -0.00036, threshold=0.2)
    assert [value for _, value in measure.recal_drift_figures(tmp_path)] == pytest.approx([-0.2, 1.2, -0.36], abs=0.01)


def test_recal_drift_without_hot_sweep_fails(tmp_path):
    recal_drift_folder(tmp_path, 0.0, 0.001, 0.0)
    (tmp_path / "trip_hot_after.dat").unlink()
    with pytest.raises(MeasureError, match="trip_hot_after.dat: missing"):
        measure.recal_drift_figures(tmp_path)

def test_far_end_step_only_beyond_30_mv(tmp_path):
    # a trip point at 0.21 V leaves only the falling step from 0.3 V
    delay_folder(tmp_path, 0.21, rise=20e-9, fall=8e-9, far={"fall": 36e-9})
    assert [value for _, value in measure.delay_figures(tmp_path)] == pytest.approx([20, 8, 36], abs=0.05)


def test_far_end_step_from_the_top_end(tmp_path):
    delay_folder(tmp_path, 0.29, rise=8e-9, fall=20e-9, far={"rise": 37e-9})
    assert [value for _, value in measure.delay_figures(tmp_path)] == pytest.approx([8, 20, 37], abs=0.05)


def test_missing_far_end_step_fails(tmp_path):
    delay_folder(tmp_path, 0.25, far={"rise": 14e-9})
    with pytest.raises(MeasureError, match="missing"):
        measure.delay_figures(tmp_path)


def test_far_end_step_too_close_fails(tmp_path):
    delay_folder(tmp_path, 0.21, far={"rise": 14e-9, "fall": 36e-9})
    with pytest.raises(MeasureError, match="far-end"):
        measure.delay_figures(tmp_path)


# supply shift

def test_supply_shift_is_spread_in_any_order(tmp_path):
    trips = {"cal": [0.2501, 0.2503, 0.2500, 0.2502, 0.2504],
             "code0": [0.2304, 0.2300, 0.2301, 0.2302, 0.2303],
             "code63": [0.2700, 0.2700, 0.2712, 0.2700, 0.2700]}
    for case, values in trips.items():
        for index, trip in enumerate(values):
            write_table(tmp_path / f"supply_{case}_{index}.dat", sweep(trip, span=0.03))
    shifts = [value for name, value in measure.supply_figures(tmp_path)]
    assert shifts == pytest.approx([0.4, 0.4, 1.2], abs=0.01)


def test_supply_shift_needs_five_points(tmp_path):
    for index in range(4):
        write_table(tmp_path / f"supply_cal_{index}.dat", sweep(0.25))
    with pytest.raises(MeasureError, match="five supply points"):
        measure.supply_figures(tmp_path)


# trim

def trim_folder(folder, offset_before, threshold=0.25):
    shifts = {"trip_cal": 0.0002, "trip_code0": -0.0195, "trip_code63": 0.0198, "trip_code32": offset_before,
              "drift_cold_cold": 0.0002, "drift_cold_hot": 0.0006, "drift_hot_hot": 0.0003, "drift_hot_cold": 0.0001}
    for name, shift in shifts.items():
        write_table(folder / f"{name}.dat", sweep(threshold + shift, threshold=threshold))
    for level in ("low", "high"):
        write_table(folder / f"headroom_{level}.dat",
                    {"v(vdd)": [1.2, 1.2], "v(xdut.xfront.fp)": [0.62, 0.62], "v(xdut.xfront.fn)": [0.63, 0.63],
                     "v(xdut.xfront.tail)": [0.3, 0.3], "v(xdut.trim_p)": [0.7, 0.7], "v(xdut.trim_n)": [0.71, 0.71]})


def test_trim_offset_before_known_answer_both_signs(tmp_path):
    trim_folder(tmp_path, 0.0123)
    assert dict(measure.trim_figures(tmp_path))["offset_before_mv"] == pytest.approx(12.3, abs=0.01)
    trim_folder(tmp_path, -0.0061)
    assert dict(measure.trim_figures(tmp_path))["offset_before_mv"] == pytest.approx(-6.1, abs=0.01)


def test_trim_offset_before_is_against_the_line(tmp_path):
    trim_folder(tmp_path, 0.0042, threshold=0.3)
    values = dict(measure.trim_figures(tmp_path))
    assert values["offset_before_mv"] == pytest.approx(4.2, abs=0.01)
    assert values["residual_mv"] == pytest.approx(0.2, abs=0.01)


def test_trim_without_code32_sweep_fails(tmp_path):
    trim_folder(tmp_path, 0.003)
    (tmp_path / "trip_code32.dat").unlink()
    with pytest.raises(MeasureError, match="trip_code32.dat: missing"):
        measure.trim_figures(tmp_path)


# ripple

def ripple_run(level, swing=0.05, supply=1.2):
    time = np.linspace(0, 300e-9, 3001)
    vdd = supply + 0.03 * np.sin(2 * math.pi * 250e6 * time)
    out = level - swing * np.sin(2 * math.pi * 250e6 * time)
    return {"time": time, "v(out)": out, "v(vdd)": vdd}


def test_ripple_margin_known_answer():
    high = measure.ripple_margin(ripple_run(1.15), True, 60e-9, 260e-9)
    assert high == pytest.approx(1.15 - 0.6 - 0.065, abs=0.003)
    low = measure.ripple_margin(ripple_run(0.05), False, 60e-9, 260e-9)
    assert low == pytest.approx(0.6 - 0.05 - 0.065, abs=0.003)


def test_ripple_wrong_side_is_negative():
    assert measure.ripple_margin(ripple_run(0.05), True, 60e-9, 260e-9) < -0.4


def test_ripple_figure_takes_the_worse_side(tmp_path):
    write_table(tmp_path / "ripple_high.dat", ripple_run(1.15))
    write_table(tmp_path / "ripple_low.dat", ripple_run(0.3))
    worse_low = dict(measure.ripple_figures(tmp_path))["margin_mv"]
    write_table(tmp_path / "ripple_high.dat", ripple_run(0.9))
    write_table(tmp_path / "ripple_low.dat", ripple_run(0.05))
    worse_high = dict(measure.ripple_figures(tmp_path))["margin_mv"]
    assert worse_low == pytest.approx(1e3 * (0.6 - 0.3 - 0.065), abs=3)
    assert worse_high == pytest.approx(1e3 * (0.9 - 0.6 - 0.065), abs=3)


# channel

def channel_run(done_at=6.05e-6, code=37, out_after_done=0.0, trip_up=0.2513, trip_down=0.2511, idle=120e-6):
    supply, threshold, period = 1.2, 0.25, 100e-9
    time = np.arange(0, 15e-6, 2e-9)
    release = 2.05e-6
    clk = supply * ((time % period) >= period / 2)
    rst_n = supply * (time > release)
    done = supply * (time > done_at)
    ramp_start = done_at + 1.2e-6
    up = np.clip((time - ramp_start) / 3e-6, 0, 1)
    down = np.clip((time - ramp_start - 3.2e-6) / 3e-6, 0, 1)
    sense = threshold - 0.006 + 0.012 * up - 0.012 * down
    rise_time = ramp_start + 3e-6 * (trip_up - threshold + 0.006) / 0.012
    fall_time = ramp_start + 3.2e-6 + 3e-6 * (threshold + 0.006 - trip_down) / 0.012
    out = np.where(time < ramp_start, out_after_done, 0.0)
    out = np.where((time >= rise_time) & (time < fall_time), supply, out)
    current = np.where(time > done_at, -idle, -400e-6)
    columns = {"time": time, "v(vdd)": np.full(time.size, supply), "v(rst_n)": rst_n, "v(done)": done,
               "v(clk)": clk, "v(out)": out, "v(sense)": sense, "v(thr)": np.full(time.size, threshold),
               "i(vsup)": current}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.full(time.size, supply * ((code >> bit) & 1))
    return columns


def test_channel_known_answer(tmp_path):
    write_table(tmp_path / "channel.dat", channel_run())
    figures = measure.channel_figures(tmp_path)
    values = dict(figures)
    assert values["cal_us"] == pytest.approx(4.0, abs=0.01)
    assert values["out_errors"] == 0
    assert values["idd_ua"] == pytest.approx(120, abs=0.1)
    assert values["code"] == 37
    trips = [value for name, value in figures if name == "trip_error_mv"]
    assert trips == pytest.approx([1.3, 1.1], abs=0.02)


def test_channel_trip_errors_keep_their_sign(tmp_path):
    write_table(tmp_path / "channel.dat", channel_run(trip_up=0.2488, trip_down=0.2482))
    trips = [value for name, value in measure.channel_figures(tmp_path) if name == "trip_error_mv"]
    assert trips == pytest.approx([-1.2, -1.8], abs=0.02)


def test_channel_output_high_after_done_is_an_error(tmp_path):
    write_table(tmp_path / "channel.dat", channel_run(out_after_done=1.2))
    assert dict(measure.channel_figures(tmp_path))["out_errors"] == 1


def test_channel_ignores_the_supply_ramp(tmp_path):
    columns = channel_run()
    ramp = np.clip(columns["time"] / 0.5e-6, 0, 1)
    columns["v(vdd)"] = 1.2 * ramp
    columns["v(rst_n)"] = np.where(columns["time"] < 0.15e-6, 0.6 * columns["v(vdd)"], columns["v(rst_n)"])
    write_table(tmp_path / "channel.dat", columns)
    assert dict(measure.channel_figures(tmp_path))["cal_us"] == pytest.approx(4.0, abs=0.01)


def test_channel_without_done_fails(tmp_path):
    write_table(tmp_path / "channel.dat", channel_run(done_at=20e-6))
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.channel_figures(tmp_path)


# large offset

def large_offset_run(follower_n=0.6123, follower_p=0.6000, sign=1):
    columns = channel_run()
    kick = 0.002 * ((columns["time"] % 500e-9) < 20e-9)
    columns["v(xdut.xfront.fn)"] = np.full(columns["time"].size, follower_n) + kick
    columns["v(xdut.xfront.fp)"] = np.full(columns["time"].size, follower_p) + kick
    columns["v(plant_sign)"] = np.full(columns["time"].size, float(sign))
    return columns


def test_large_offset_known_answer_both_signs(tmp_path):
    write_table(tmp_path / "channel.dat", large_offset_run(0.6123, 0.6000, sign=1))
    values = dict(measure.large_offset_figures(tmp_path))
    assert values["planted_mv"] == pytest.approx(12.3, abs=0.01)
    assert values["plant_mv"] == pytest.approx(12.3, abs=0.01)
    assert values["code"] == 37
    write_table(tmp_path / "channel.dat", large_offset_run(0.5950, 0.6070, sign=-1))
    values = dict(measure.large_offset_figures(tmp_path))
    assert values["planted_mv"] == pytest.approx(-12.0, abs=0.01)
    assert values["plant_mv"] == pytest.approx(12.0, abs=0.01)


def ohm_followers(tmp_path, sign):
    """v(fn), v(fp) and v(plant_sign) from ngspice, 1.2 uA planted into 10 kOhm on one side."""
    run_case(tmp_path, "large_offset_ohm.sp", "sign", sign)
    return measure.read_table(tmp_path / "followers.dat")


@pytest.mark.parametrize("sign", [1, -1])
def test_large_offset_known_answer_from_ngspice(tmp_path, sign):
    followers = ohm_followers(tmp_path, sign)
    columns = channel_run()
    for name in ("v(fn)", "v(fp)", "v(plant_sign)"):
        node = name.replace("v(f", "v(xdut.xfront.f")
        columns[node] = np.interp(columns["time"], followers["time"], followers[name])
    write_table(tmp_path / "channel.dat", columns)
    values = dict(measure.large_offset_figures(tmp_path))
    assert values["planted_mv"] == pytest.approx(12.0 * sign, abs=0.01)
    assert values["plant_mv"] == pytest.approx(12.0, abs=0.01)


def test_large_offset_plant_on_the_wrong_side_is_negative(tmp_path):
    write_table(tmp_path / "channel.dat", large_offset_run(0.6000, 0.6123, sign=1))
    assert dict(measure.large_offset_figures(tmp_path))["plant_mv"] == pytest.approx(-12.3, abs=0.01)
    write_table(tmp_path / "channel.dat", large_offset_run(0.6123, 0.6000, sign=-1))
    assert dict(measure.large_offset_figures(tmp_path))["plant_mv"] == pytest.approx(-12.3, abs=0.01)


def test_large_offset_without_plant_sign_fails(tmp_path):
    columns = large_offset_run()
    del columns["v(plant_sign)"]
    write_table(tmp_path / "channel.dat", columns)
    with pytest.raises(MeasureError, match="no column v\\(plant_sign\\)"):
        measure.large_offset_figures(tmp_path)


def test_large_offset_garbled_plant_sign_fails(tmp_path):
    write_table(tmp_path / "channel.dat", large_offset_run(sign=0.5))
    with pytest.raises(MeasureError, match="not one of -1 and 1"):
        measure.large_offset_figures(tmp_path)
    columns = large_offset_run()
    columns["v(plant_sign)"][5:] = -1
    write_table(tmp_path / "channel.dat", columns)
    with pytest.raises(MeasureError, match="not one of -1 and 1"):
        measure.large_offset_figures(tmp_path)


def test_large_offset_keeps_the_channel_figures(tmp_path):
    write_table(tmp_path / "channel.dat", large_offset_run())
    figures = measure.large_offset_figures(tmp_path)
    trips = [value for name, value in figures if name == "trip_error_mv"]
    assert trips == pytest.approx([1.3, 1.1], abs=0.02)


def test_large_offset_without_follower_nodes_fails(tmp_path):
    write_table(tmp_path / "channel.dat", channel_run())
    with pytest.raises(MeasureError, match="no column v\\(xdut.xfront.fn\\)"):
        measure.large_offset_figures(tmp_path)


# noise

BOLTZMANN = 1.380649e-23


def write_noise_run(folder, frequency, density, gain, total=None):
    """noise.dat and noise_spectrum.dat as the noise bench writes them, with ngspice's
    total from the spectrum unless given."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if total is None:
        total = math.sqrt(measure.band_power(frequency, density, frequency[0], frequency[-1]))
    (Path(folder) / "noise.dat").write_text(f"onoise_total dc_gain\n{total:.6g} {gain:g}\n")
    write_table(Path(folder) / "noise_spectrum.dat", {"frequency": frequency, "onoise_spectrum": density})


def decades(points_per_decade=20, low=1.0, high=10e9):
    count = round(math.log10(high / low) * points_per_decade) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def test_ktc_from_ngspice(tmp_path):
    # kT/C of 1 pF at the deck's 27 C, from physics: the band must be read in volts
    run_case(tmp_path, "ktc_noise.sp", timeout=120)
    values = dict(measure.noise_figures(tmp_path))
    expected = 1e6 * math.sqrt(BOLTZMANN * 300.15 / 1e-12)
    assert values["input_uv"] == pytest.approx(expected, rel=0.01)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_noise_flat_spectrum_known_answer(tmp_path):
    # 10 nV/rtHz out of a gain of 1000 over 1 Hz to 10 GHz
    write_noise_run(tmp_path, decades(), np.full(201, 10e-9), 1000)
    values = dict(measure.noise_figures(tmp_path))
    assert values["input_uv"] == pytest.approx(1e-5 * math.sqrt(10e9 - 1), rel=1e-4)
    assert values["input_above_1k_uv"] == pytest.approx(1e-5 * math.sqrt(10e9 - 1e3), rel=1e-4)
    assert values["input_below_1k_uv"] == pytest.approx(1e-5 * math.sqrt(999), rel=1e-4)
    assert values["flicker_per_decade_uv"] == pytest.approx(1e-5 * 3, rel=1e-4)
    assert values["dc_gain_db"] == pytest.approx(60.0)


def test_noise_flicker_spectrum_known_answer(tmp_path):
    # density squared 1e-10 / f, so every decade carries 1e-10 ln 10 V2 at the output
    frequency = decades()
    write_noise_run(tmp_path, frequency, np.sqrt(1e-10 / frequency), 500)
    values = dict(measure.noise_figures(tmp_path))
    decade = 1e6 * math.sqrt(1e-10 * math.log(10)) / 500
    assert values["flicker_per_decade_uv"] == pytest.approx(decade, rel=1e-4)
    assert values["input_below_1k_uv"] == pytest.approx(decade * math.sqrt(3), rel=1e-4)
    assert values["input_above_1k_uv"] == pytest.approx(decade * math.sqrt(7), rel=1e-4)
    assert values["input_uv"] == pytest.approx(decade * math.sqrt(10), rel=1e-4)


def test_band_split_between_points():
    frequency = np.array([1.0, 300.0, 5e3, 10e9])
    power = measure.band_power(frequency, np.full(4, 1.0), 1.0, 1e3)
    assert power == pytest.approx(999.0)


def test_noise_total_in_square_volts_fails(tmp_path):
    # a total read as V2 disagrees with the spectrum
    frequency = decades()
    density = np.full(frequency.size, 1e-6)
    total = math.sqrt(measure.band_power(frequency, density, 1.0, 10e9))
    write_noise_run(tmp_path, frequency, density, 1000, total=total ** 2)
    with pytest.raises(MeasureError, match="disagrees"):
        measure.noise_figures(tmp_path)


def test_noise_total_beyond_agreement_fails(tmp_path):
    frequency = decades()
    density = np.full(frequency.size, 10e-9)
    total = math.sqrt(measure.band_power(frequency, density, 1.0, 10e9))
    write_noise_run(tmp_path, frequency, density, 1000, total=1.05 * total)
    with pytest.raises(MeasureError, match="disagrees"):
        measure.noise_figures(tmp_path)


def test_noise_unphysical_fails(tmp_path):
    write_noise_run(tmp_path, decades(), np.full(201, 10e-9), 1000, total=-1e-6)
    with pytest.raises(MeasureError, match="not physical"):
        measure.noise_figures(tmp_path)
    write_noise_run(tmp_path, decades(), np.full(201, 10e-9), 0)
    with pytest.raises(MeasureError, match="not physical"):
        measure.noise_figures(tmp_path)


def test_noise_without_spectrum_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("onoise_total dc_gain\n1e-6 1000\n")
    with pytest.raises(MeasureError, match="missing"):
        measure.noise_figures(tmp_path)


def test_noise_garbled_spectrum_fails(tmp_path):
    write_noise_run(tmp_path, decades(), np.full(201, 10e-9), 1000)
    spectrum = tmp_path / "noise_spectrum.dat"
    lines = spectrum.read_text().splitlines()
    lines[50] = lines[50].split()[0] + " nan(ind)"
    spectrum.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable|non-finite"):
        measure.noise_figures(tmp_path)


def test_noise_spectrum_from_1k_fails(tmp_path):
    write_noise_run(tmp_path, decades(low=1e3), np.full(141, 10e-9), 1000)
    with pytest.raises(MeasureError, match="spans"):
        measure.noise_figures(tmp_path)


def test_noise_spectrum_with_zero_density_fails(tmp_path):
    density = np.full(201, 10e-9)
    density[100] = 0
    write_noise_run(tmp_path, decades(), density, 1000, total=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        measure.noise_figures(tmp_path)


def test_noise_spectrum_under_another_name_fails(tmp_path):
    write_noise_run(tmp_path, decades(), np.full(201, 10e-9), 1000)
    spectrum = tmp_path / "noise_spectrum.dat"
    spectrum.write_text(spectrum.read_text().replace("onoise_spectrum", "inoise_spectrum", 1))
    with pytest.raises(MeasureError, match="no column onoise_spectrum"):
        measure.noise_figures(tmp_path)


# command line

def test_main_prints_figures(tmp_path, capsys):
    frequency = decades()
    write_noise_run(tmp_path, frequency, np.full(frequency.size, 20e-9), 500)
    assert measure.main(["noise", str(tmp_path)]) == 0
    assert "input_uv = 4\n" in capsys.readouterr().out


def test_main_fails_on_missing_data(tmp_path, capsys):
    assert measure.main(["trim", str(tmp_path)]) == 1
    assert "measure error" in capsys.readouterr().err


def test_main_rejects_unknown_bench(capsys):
    assert measure.main(["nobench"]) == 2


# background recalibration

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import recal_stimulus as stimulus  # noqa: E402

RAIL, LINE, CLOCK = 1.2, 0.25, 100e-9


def rc_step(tmp_path, falling):
    """sense, line and an RC output from ngspice, the output switching as sense crosses the line."""
    run_case(tmp_path, "recal_rc_step.sp", "falling", int(falling))
    return measure.read_table(tmp_path / "rc_step.dat")


@pytest.mark.parametrize("falling", [True, False])
def test_step_latency_from_ngspice(tmp_path, falling):
    table = rc_step(tmp_path, falling)
    step, latency = measure.step_latency(table["time"], table["v(sense)"], table["v(line)"], table["v(out)"],
                                         RAIL / 2, 50e-9, 250e-9, falling)
    assert step == pytest.approx(100.75e-9, abs=0.02e-9)
    assert latency == pytest.approx(10e-9 * math.log(2), abs=0.05e-9)


def test_step_latency_needs_the_output_to_follow(tmp_path):
    table = rc_step(tmp_path, falling=True)
    with pytest.raises(MeasureError, match="does not follow"):
        measure.step_latency(table["time"], table["v(sense)"], table["v(line)"], table["v(out)"],
                             RAIL / 2, 50e-9, 104e-9, falling=True)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.step_latency(table["time"], table["v(sense)"], table["v(line)"], table["v(out)"],
                             RAIL / 2, 50e-9, 250e-9, falling=False)


class Waves:
    """Piecewise-linear waveforms with 4 ns edges, sampled every 2 ns."""

    EDGE = 4e-9

    def __init__(self, stop):
        self.time = np.arange(0, stop, 2e-9)
        self.columns = {"time": self.time}

    def levels(self, name, start, changes):
        """changes: (time, level) or (time, level, duration) in order; each change starts
        its edge, or its ramp, at that time."""
        points, level = [(0.0, start)], start
        for when, new, *duration in changes:
            points += [(when, level), (when + (duration[0] if duration else self.EDGE), new)]
            level = new
        times, values = zip(*points)
        self.columns[name] = np.interp(self.time, times, values)

    def logic(self, name, rises, falls=()):
        changes = sorted([(when, RAIL) for when in rises] + [(when, 0.0) for when in falls])
        self.levels(name, 0.0, changes)


def recal_run(folder, case, blankings=None, codes=None, latencies=None, trips=(0.3e-3, 0.5e-3),
              boundary=0.28e-3, planted=0.23e-3, slots=None, step_shift=0.0):
    """recal.dat and boundary.dat of one case as the bench writes them. codes holds the code
    after calibration and after each slot; trips the line-referred trip points before the
    plant step and after the tracking slots."""
    slots = slots or stimulus.SLOTS[case]
    blankings = blankings or [2.3e-6] * slots
    codes = codes or [32] * (slots + 1)
    latencies = latencies or [30e-9] * slots
    done = 4.5e-6
    holds = [done + 6.4e-6 * slot for slot in range(1, slots + 1)]
    valids = [hold + blanking for hold, blanking in zip(holds, blankings)]
    waves = Waves(holds[-1] + stimulus.RESTORE + 0.5e-6)
    waves.logic("v(vdd)", [0.0])
    waves.columns["v(vdd)"][:] = RAIL
    waves.logic("v(rst_n)", [0.53e-6])
    waves.logic("v(done)", [done])
    waves.logic("v(hold)", holds, [valid - CLOCK for valid in valids])
    waves.logic("v(valid)", [done + CLOCK] + valids, holds)

    # sense and out: parked, one step per slot, and the tracking ramps
    # A step of sense crosses the line 3 ns into its edge, out crosses half the rail 2 ns into its own.
    sense, out = [], []
    start_level = stimulus.parked_side(case, 1) * stimulus.PARKED
    span, ramp_time = stimulus.RAMP_SPAN, stimulus.RAMP_TIME
    ramps = []
    for slot, hold in enumerate(holds, start=1):
        side, next_side = stimulus.parked_side(case, slot), stimulus.parked_side(case, slot + 1)
        step = hold + stimulus.LATENCY_CYCLES[case][slot - 1] * CLOCK + stimulus.STEP_INTO_CYCLE + step_shift
        sense.append((step, -side * stimulus.OVERDRIVE))
        out.append((step + 1e-9 + latencies[slot - 1], RAIL * (side < 0)))
        if case == stimulus.TRACKING and slot == stimulus.TRACKING_SLOTS:
            ramps.append((hold + stimulus.RESTORE + 10e-9, trips[1]))
            sense.append((hold + stimulus.RESTORE, -span))
            sense.append((hold + stimulus.RESTORE + 20e-9 + 2 * ramp_time, next_side * stimulus.PARKED))
        else:
            sense.append((hold + stimulus.RESTORE, next_side * stimulus.PARKED))
            out.append((hold + stimulus.RESTORE + 50e-9, RAIL * (next_side > 0)))
    if case == stimulus.TRACKING:
        ramps.append((done + stimulus.PRE_STEP_RAMP_START, trips[0]))
        sense.append((done + 4.0e-6, stimulus.parked_side(case, 1) * stimulus.PARKED))
        out.append((done + 4.05e-6, RAIL * (stimulus.parked_side(case, 1) > 0)))
        start_level = -span
        for start, trip in ramps:
            # out rises where the rising ramp passes trip + 0.1 mV, falls where the falling one passes trip - 0.1 mV
            up = start + ramp_time * (trip + 1e-4 + span) / (2 * span)
            down = start + ramp_time + ramp_time * (span - trip + 1e-4) / (2 * span)
            sense += [(start, span, ramp_time), (start + ramp_time + 1e-9, -span, ramp_time)]
            out += [(up - 2e-9, RAIL), (down - 2e-9, 0.0)]
    waves.levels("sense_offset", start_level, sorted(sense))
    waves.levels("v(out)", RAIL * (start_level > 0), sorted(out))
    waves.columns["v(thr)"] = np.full(waves.time.size, LINE)
    waves.columns["v(sense)"] = LINE + waves.columns.pop("sense_offset")
    waves.columns["v(thr_src)"], waves.columns["v(sense_src)"] = waves.columns["v(thr)"], waves.columns["v(sense)"]
    waves.levels("v(planted)", planted, [(done + 4.5e-6, planted + (3e-3 if case == stimulus.TRACKING else 0))])
    waves.columns["v(case_number)"] = np.full(waves.time.size, float(case))
    edges = [holds[0] - 2 * CLOCK] + [valid for valid in valids]
    for bit in range(6):
        levels = [RAIL * ((code >> bit) & 1) for code in codes]
        waves.levels(f"v(code{bit})", levels[0], list(zip(edges[1:], levels[1:])))
    write_table(Path(folder) / "recal.dat", waves.columns)

    plant = np.linspace(boundary - 0.15e-3, boundary + 0.15e-3, 151)
    decision = RAIL / (1 + np.exp((plant - boundary) / 10e-6))
    write_table(Path(folder) / "boundary.dat", {"v-sweep": plant, "v(decision)": decision, "v(vdd)": np.full(151, RAIL),
                                                "v(cal)": np.full(151, RAIL), "v(code5)": np.full(151, RAIL)})


def figure(figures, name):
    values = [value for key, value in figures if key == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_recal_steady_known_answer(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ABOVE, codes=[32, 32, 31, 31, 31])
    figures = measure.recal_figures(tmp_path)
    assert figure(figures, "case") == 1
    assert figure(figures, "blanking_us") == pytest.approx(2.3, abs=0.002)
    assert figure(figures, "steady_code_changes") == 1
    assert [value for name, value in figures if name == "slot_code"] == [32, 31, 31, 31]
    assert figure(figures, "boundary_distance_mv") == pytest.approx(-0.05, abs=0.002)
    assert [value for name, value in figures if name == "latency_ns"] == pytest.approx([30] * 4, abs=1)
    assert figure(figures, "latency_beyond_blanking_ns") == pytest.approx(30 - 2300, abs=1)


def test_recal_code_changes_count_every_slot(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ALTERNATING, codes=[32, 33, 32, 33, 32])
    assert figure(measure.recal_figures(tmp_path), "steady_code_changes") == 4


@pytest.mark.parametrize("order", [1, -1])
def test_recal_blanking_and_latency_take_the_worst_slot(tmp_path, order):
    blankings = [2.3e-6, 2.5e-6, 0.9e-6, 2.3e-6][::order]
    latencies = [0.3e-6, 0.45e-6, 0.96e-6, 30e-9][::order]
    recal_run(tmp_path, stimulus.STEADY_BELOW, blankings=blankings, latencies=latencies)
    figures = measure.recal_figures(tmp_path)
    assert figure(figures, "blanking_us") == pytest.approx(2.5, abs=0.002)
    # beyond their own blanking: -2000, -2050, +60 and -2270 ns
    assert figure(figures, "latency_beyond_blanking_ns") == pytest.approx(60, abs=2)


def test_recal_tracking_known_answer(tmp_path):
    recal_run(tmp_path, stimulus.TRACKING, codes=[32] * 8 + [33] * 8, trips=(0.3e-3, -0.7e-3))
    figures = measure.recal_figures(tmp_path)
    assert figure(figures, "trip_before_mv") == pytest.approx(0.3, abs=0.01)
    assert figure(figures, "tracking_error_mv") == pytest.approx(-0.7, abs=0.01)
    assert figure(figures, "plant_step_mv") == pytest.approx(3.0, abs=1e-6)
    assert [value for name, value in figures if name == "slot_code"][-1] == 33
    assert not [value for name, value in figures if name == "steady_code_changes"]


def test_recal_wrong_slot_count_fails(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ABOVE, slots=3)
    with pytest.raises(MeasureError, match="ran 3 slots, not 4"):
        measure.recal_figures(tmp_path)


def test_recal_step_in_the_wrong_cycle_fails(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ABOVE, step_shift=CLOCK)
    with pytest.raises(MeasureError, match="lands in cycle 15, not 14"):
        measure.recal_figures(tmp_path)


def test_recal_without_boundary_sweep_fails(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ABOVE)
    (tmp_path / "boundary.dat").unlink()
    with pytest.raises(MeasureError, match="boundary.dat: missing"):
        measure.recal_figures(tmp_path)


def test_recal_garbled_case_fails(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_ABOVE)
    data = measure.read_table(tmp_path / "recal.dat")
    data["v(case_number)"][100:] = 2
    write_table(tmp_path / "recal.dat", data)
    with pytest.raises(MeasureError, match="not one case"):
        measure.recal_figures(tmp_path)


def test_recal_stimulus_covers_every_cycle_once():
    cycles = [cycle for chosen in stimulus.LATENCY_CYCLES.values() for cycle in chosen]
    assert sorted(cycles) == list(range(stimulus.FIRST_CYCLE, stimulus.LAST_CYCLE + 1))
    assert all(len(stimulus.LATENCY_CYCLES[case]) == stimulus.SLOTS[case] for case in stimulus.SLOTS)
    assert all(cycle >= 1 for case in stimulus.STEADY_CASES for cycle in stimulus.LATENCY_CYCLES[case])


def test_recal_boundary_sweep_off_code_32_fails(tmp_path):
    recal_run(tmp_path, stimulus.STEADY_BELOW)
    sweep = measure.read_table(tmp_path / "boundary.dat")
    sweep["v(code5)"][:] = 0
    write_table(tmp_path / "boundary.dat", sweep)
    with pytest.raises(MeasureError, match="did not hold code 32"):
        measure.recal_figures(tmp_path)


@pytest.mark.parametrize("planted, distance", [(0.23e-3, -0.05), (0.36e-3, 0.08)])
def test_recal_boundary_distance_keeps_its_sign(tmp_path, planted, distance):
    recal_run(tmp_path, stimulus.STEADY_ABOVE, planted=planted)
    assert figure(measure.recal_figures(tmp_path), "boundary_distance_mv") == pytest.approx(distance, abs=0.002)


# two-channel macro

def test_dual_known_answer_from_ngspice(tmp_path):
    # rail load by Ohm's law, trip errors of set comparator offsets plus an RC lag of ln 2 times 100 ns at 4 mV/us
    run_case(tmp_path, "dual_rc.sp")
    figures = measure.dual_figures(tmp_path)
    lag = 1e3 * 4e3 * 100e-9 * math.log(2)
    assert figure(figures, "idd_ua") == pytest.approx(1e6 * 1.2 / 4002, abs=0.01)
    assert figure(figures, "cal_us") == pytest.approx(3.97, abs=0.001)
    assert figure(figures, "out_errors") == 0
    assert [value for name, value in figures if name == "trip_error_mv"] == pytest.approx(
        [0.5 + lag, 0.5 - lag, -0.3 + lag, -0.3 - lag], abs=0.002)
    assert (figure(figures, "code_a"), figure(figures, "code_b")) == (37, 26)


def dual_run(out_a_high=False, out_b_high=True, done_at=4.5e-6):
    """dual.dat columns: A parked 10 mV below its line and B 10 mV above, each out at the
    first clock after done as given, ramps crossing 0.2 mV (A) and -0.4 mV (B) off the line."""
    time = np.arange(0, 8.4e-6, 1e-9)
    columns = {"time": time, "v(vdd)": np.full(time.size, RAIL), "v(rst_n)": RAIL * (time > 0.53e-6),
               "v(done)": RAIL * (time > done_at), "v(clk)": RAIL * ((time % CLOCK) < CLOCK / 2),
               "i(vsup)": np.where(time > done_at, -310e-6, -500e-6)}
    ramp = np.interp(time, [0, 5.4e-6, 5.401e-6, 6.9e-6, 8.4e-6], [-0.01, -0.01, -0.003, 0.003, -0.003])
    for channel, sign, trip, early in (("a", 1, 0.2e-3, out_a_high), ("b", -1, -0.4e-3, out_b_high)):
        offset = sign * ramp
        columns[f"v(sense_{channel})"] = LINE + offset
        columns[f"v(thr_{channel})"] = np.full(time.size, LINE)
        out = RAIL * (offset > trip)
        out[(time > done_at) & (time < done_at + 2 * CLOCK)] = RAIL * early
        columns[f"v(out_{channel})"] = out
        for bit in range(6):
            columns[f"v(code_{channel}{bit})"] = np.full(time.size, RAIL * (((31 if sign > 0 else 34) >> bit) & 1))
    return columns


def test_dual_trip_errors_in_order_with_their_signs(tmp_path):
    write_table(tmp_path / "dual.dat", dual_run())
    figures = measure.dual_figures(tmp_path)
    assert [value for name, value in figures if name == "trip_error_mv"] == pytest.approx([0.2, 0.2, -0.4, -0.4], abs=0.01)
    assert figure(figures, "idd_ua") == pytest.approx(310, abs=0.01)
    assert (figure(figures, "code_a"), figure(figures, "code_b")) == (31, 34)


@pytest.mark.parametrize("a_high, b_high, errors", [(False, True, 0), (True, True, 1), (False, False, 1), (True, False, 2)])
def test_dual_output_errors_per_channel(tmp_path, a_high, b_high, errors):
    write_table(tmp_path / "dual.dat", dual_run(out_a_high=a_high, out_b_high=b_high))
    assert figure(measure.dual_figures(tmp_path), "out_errors") == errors


def test_dual_without_done_fails(tmp_path):
    write_table(tmp_path / "dual.dat", dual_run(done_at=9e-6))
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.dual_figures(tmp_path)


def test_dual_without_channel_b_code_fails(tmp_path):
    columns = dual_run()
    del columns["v(code_b3)"]
    write_table(tmp_path / "dual.dat", columns)
    with pytest.raises(MeasureError, match="no column v\\(code_b3\\)"):
        measure.dual_figures(tmp_path)


# pair

@pytest.mark.parametrize("falling", [True, False])
def test_settled_latency_from_ngspice(tmp_path, falling):
    table = rc_step(tmp_path, falling)
    latency = measure.settled_latency(table["time"], table["v(out)"], RAIL / 2, 100.75e-9, 250e-9, rising=not falling)
    assert latency == pytest.approx(10e-9 * math.log(2), abs=0.05e-9)


def test_settled_latency_counts_a_glitch():
    time = np.arange(0, 100e-9, 0.1e-9)
    out = np.interp(time, [0, 20e-9, 21e-9, 30e-9, 31e-9, 40e-9, 41e-9], [0, 0, RAIL, RAIL, 0, 0, RAIL])
    assert measure.settled_latency(time, out, RAIL / 2, 5e-9, 90e-9, rising=True) == pytest.approx(35.5e-9, abs=0.01e-9)
    with pytest.raises(MeasureError, match="not low"):
        measure.settled_latency(time, out, RAIL / 2, 5e-9, 90e-9, rising=False)


def pair_run(folder, latencies=None, skip=None, valid_drop=None, slots="ab"):
    """pair.dat as the pair bench writes it: 60 alternating steps 80 ns into every cycle
    from the one before B's slot. latencies maps (channel, step index) to a latency other
    than 20 ns (A) and 24 ns (B), or None where out does not follow; skip drops the step
    of one cycle of A's slot."""
    latencies = latencies or {}
    done = 4.5e-6
    holds = {"b": done + 32 * CLOCK, "a": done + 64 * CLOCK}
    time = np.arange(4e-6, holds["b"] + 59 * CLOCK + 40e-9, 0.5e-9)
    columns = {"time": time, "v(vdd)": np.full(time.size, RAIL), "v(rst_n)": RAIL * (time > 4.1e-6),
               "v(done)": RAIL * (time > done), "v(thr_a_src)": np.full(time.size, LINE)}
    offset = [(0.0, 0.03)]
    outs = {"a": [(0.0, RAIL)], "b": [(0.0, RAIL)]}
    for index in range(60):
        if index - 33 == skip:
            continue
        step = holds["b"] - CLOCK + 80e-9 + index * CLOCK
        side = -1 if index % 2 == 0 else 1
        offset += [(step, -side * 0.03), (step + 1e-9, side * 0.01), (step + 60e-9, side * 0.01), (step + 61e-9, side * 0.03)]
        for channel, usual in (("a", 20e-9), ("b", 24e-9)):
            latency = latencies.get((channel, index), usual)
            follows = step + 0.75e-9 + (usual if latency is None else latency) - 0.5e-9
            level = outs[channel][-1][1] if latency is None else RAIL * (side > 0)
            outs[channel] += [(follows, outs[channel][-1][1]), (follows + 1e-9, level)]
    times, levels = zip(*offset)
    columns["v(sense_a_src)"] = LINE + np.interp(time, times, levels)
    for channel in "ab":
        times, levels = zip(*sorted(outs[channel]))
        columns[f"v(out_{channel})"] = np.interp(time, times, levels)
        hold = holds[channel]
        columns[f"v(hold_{channel})"] = RAIL * ((time > hold) & (time < hold + 1.5e-6) & (channel in slots))
        valid = RAIL * (time > done)
        if valid_drop and valid_drop[0] == channel:
            valid[(time > valid_drop[1]) & (time < valid_drop[1] + 100e-9)] = 0
        columns[f"v(valid_{channel})"] = valid
    write_table(Path(folder) / "pair.dat", columns)


def test_pair_known_answer(tmp_path):
    pair_run(tmp_path)
    figures = measure.pair_figures(tmp_path)
    assert figure(figures, "latency_a_ns") == pytest.approx(20, abs=0.3)
    assert figure(figures, "latency_b_ns") == pytest.approx(24, abs=0.3)
    assert [value for name, value in figures if name == "valid_low_ns"] == pytest.approx([0, 0], abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_latency_takes_the_worst_step(tmp_path, order):
    late = dict(zip([("a", 3), ("a", 50), ("b", 10), ("b", 40)], [31e-9, 37e-9, 33e-9, 27e-9][::order]))
    pair_run(tmp_path, latencies=late)
    figures = measure.pair_figures(tmp_path)
    assert figure(figures, "latency_a_ns") == pytest.approx(37 if order == 1 else 33, abs=0.3)
    assert figure(figures, "latency_b_ns") == pytest.approx(33 if order == 1 else 37, abs=0.3)


def test_pair_valid_low_is_timed_per_channel(tmp_path):
    pair_run(tmp_path, valid_drop=("b", 10e-6))
    assert [value for name, value in measure.pair_figures(tmp_path) if name == "valid_low_ns"] == pytest.approx([0, 100], abs=1)


def test_pair_missing_cycle_fails(tmp_path):
    pair_run(tmp_path, skip=12)
    with pytest.raises(MeasureError, match="no step in cycles 12 of channel a"):
        measure.pair_figures(tmp_path)


def test_pair_without_a_slot_fails(tmp_path):
    pair_run(tmp_path, slots="b")
    with pytest.raises(MeasureError, match="no slot of channel a"):
        measure.pair_figures(tmp_path)


def test_pair_output_that_misses_a_step_fails(tmp_path):
    pair_run(tmp_path, latencies={("a", 20): None})
    with pytest.raises(MeasureError, match="out is not"):
        measure.pair_figures(tmp_path)


# crosstalk

def test_crosstalk_known_answer_from_ngspice(tmp_path):
    # divider slope a quarter, and 40 mV edges through 1 pF against 3 pF with tau 30 ns and 1 ns edges
    run_case(tmp_path, "crosstalk_divider.sp")
    values = dict(measure.crosstalk_figures(tmp_path))
    kick = 10 * 30 * (1 - math.exp(-1 / 30))
    assert values["trip_mv"] == pytest.approx(150, abs=0.01)
    assert values["slope_v_per_mv"] == pytest.approx(0.25e-3, rel=1e-3)
    assert values["gain_excursion_mv"] == pytest.approx(kick, rel=1e-3)
    assert values["trip_shift_mv"] == pytest.approx(kick / 0.25, rel=1e-3)
    assert values["linear_span_mv"] == pytest.approx(25, abs=0.05)


def crosstalk_run(folder, kicks=(20e-3, -8e-3), trip=0.2503, held=None, toggles=4):
    """A tanh gain node of 0.5 V/mV at its trip point, and a transient with out_a toggling
    and the node kicked by each value of kicks in turn."""
    sense = np.linspace(0.246, 0.254, 1601)
    gain = 0.6 - 0.5 * np.tanh((sense - trip) / 1e-3)
    write_table(Path(folder) / "crosstalk_sweep.dat",
                {"v(sense_b)": sense, "v(thr_b)": np.full(sense.size, LINE), "v(xdut.xb.gain)": gain,
                 "v(out_b)": RAIL / (1 + np.exp(np.clip((trip - sense) / 1e-6, -60, 60))), "v(vdd)": np.full(sense.size, RAIL)})
    time = np.arange(0, 4e-6, 1e-9)
    node = np.full(time.size, 0.6)
    for index, kick in enumerate(kicks):
        node += kick * np.exp(-np.clip(time - (1 + index) * 1e-6, 0, None) / 20e-9) * (time >= (1 + index) * 1e-6)
    phase = (time + 0.75e-6) % 1e-6
    out_a = RAIL * (phase < 0.5e-6) if toggles else np.full(time.size, RAIL)
    write_table(Path(folder) / "crosstalk.dat",
                {"time": time, "v(xdut.xb.gain)": node, "v(out_a)": out_a,
                 "v(sense_b_src)": np.full(time.size, trip if held is None else held), "v(vdd)": np.full(time.size, RAIL)})


@pytest.mark.parametrize("kicks", [(20e-3, -8e-3), (-8e-3, 20e-3), (8e-3, -20e-3)])
def test_crosstalk_takes_the_largest_deviation_either_way(tmp_path, kicks):
    crosstalk_run(tmp_path, kicks=kicks)
    values = dict(measure.crosstalk_figures(tmp_path))
    assert values["trip_mv"] == pytest.approx(0.3, abs=0.001)
    assert values["slope_v_per_mv"] == pytest.approx(0.5, rel=1e-3)
    assert values["gain_excursion_mv"] == pytest.approx(20, rel=1e-3)
    assert values["trip_shift_mv"] == pytest.approx(0.04, rel=1e-3)
    # the slope stays within 80% of its peak out to tanh(atanh(sqrt(0.2))) of 0.5 V
    assert values["linear_span_mv"] == pytest.approx(500 * math.sqrt(0.2), abs=1)


def test_crosstalk_slope_is_taken_where_sense_b_is_held(tmp_path):
    # 20 uV below a tanh trip point of 1 mV width the slope is 0.5 (1 - tanh(0.02)^2)
    crosstalk_run(tmp_path, held=0.2503 - 20e-6)
    values = dict(measure.crosstalk_figures(tmp_path))
    slope = 0.5 * (1 - math.tanh(0.02) ** 2)
    assert values["slope_v_per_mv"] == pytest.approx(slope, rel=1e-3)
    assert values["trip_shift_mv"] == pytest.approx(20 / slope * 1e-3, rel=1e-3)


def test_crosstalk_beyond_the_linear_part_fails(tmp_path):
    crosstalk_run(tmp_path, kicks=(0.3, -8e-3))
    with pytest.raises(MeasureError, match="beyond its linear"):
        measure.crosstalk_figures(tmp_path)


def test_crosstalk_with_sense_b_off_its_trip_point_fails(tmp_path):
    crosstalk_run(tmp_path, held=0.25)
    with pytest.raises(MeasureError, match="from B's trip point"):
        measure.crosstalk_figures(tmp_path)


def test_crosstalk_without_a_toggling_fails(tmp_path):
    crosstalk_run(tmp_path, toggles=0)
    with pytest.raises(MeasureError, match="out_a rose 0 and fell 0 times"):
        measure.crosstalk_figures(tmp_path)


def test_crosstalk_without_sweep_fails(tmp_path):
    crosstalk_run(tmp_path)
    (tmp_path / "crosstalk_sweep.dat").unlink()
    with pytest.raises(MeasureError, match="crosstalk_sweep.dat: missing"):
        measure.crosstalk_figures(tmp_path)


def test_crosstalk_garbled_run_fails(tmp_path):
    crosstalk_run(tmp_path)
    path = tmp_path / "crosstalk.dat"
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace(lines[1000].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-finite"):
        measure.crosstalk_figures(tmp_path)
