import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "datasheet_plots.py"
CASES = Path(__file__).resolve().parent / "cases" / "plots"

sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots as plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(trip, supply=1.2, threshold=0.25, points=801):
    sense = np.linspace(threshold - 0.04, threshold + 0.04, points)
    out = supply / (1 + np.exp(np.clip(-(sense - trip) / 2e-5, -60, 60)))
    return {"v-sweep": sense, "v(sense)": sense, "v(out)": out, "v(vdd)": np.full(points, supply),
            "v(thr)": np.full(points, threshold)}


def step(trip, overdrive, delay, rising, supply=1.2):
    time = np.linspace(0, 140e-9, 2801)
    before, after = (trip - 0.03, trip + overdrive) if rising else (trip + 0.03, trip - overdrive)
    sense = np.where(time < 20e-9, before, after)
    out = supply / (1 + np.exp(-(time - 20e-9 - delay) / 0.3e-9))
    return {"time": time, "v(sense)": sense, "v(out)": out if rising else supply - out,
            "v(vdd)": np.full(time.size, supply)}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    import matplotlib.image
    height, width = matplotlib.image.imread(str(path)).shape[:2]
    return width, height


# model trip points

def test_cases_match_their_generator():
    sys.path.insert(0, str(CASES))
    import make_cases
    for seed, corner in enumerate(CORNERS):
        assert (CASES / "model" / corner / "trip_points.csv").read_text() == make_cases.trip_points(corner)
        assert (CASES / "records" / f"residual_{corner}.csv").read_text() == make_cases.residuals(corner, seed)


def test_trip_points_known_errors_and_signs():
    corners = plots.model_trip_points(CASES / "model")
    assert corners["tt"]["transistor_mv"][32] == pytest.approx(0.2)
    assert corners["tt"]["error_mv"][5] == pytest.approx(0.3)
    assert corners["tt"]["error_mv"][40] == pytest.approx(-0.35)
    assert corners["slow_cold"]["error_mv"][40] == pytest.approx(0.35)


def test_worst_keeps_sign_in_either_order():
    assert plots.worst([0.3, -0.35]) == pytest.approx(-0.35)
    assert plots.worst([-0.3, 0.35]) == pytest.approx(0.35)
    assert plots.worst([0.35, -0.3]) == pytest.approx(0.35)


def test_trip_points_plot_prints_worst_per_corner(tmp_path):
    result = run_script("trip_points", CASES / "model", tmp_path / "trip.png")
    assert result.returncode == 0, result.stderr
    assert "model_error_mv tt = -0.35" in result.stdout
    assert "model_error_mv slow_cold = 0.35" in result.stdout
    assert "model_error_mv fast_hot = 0.1" in result.stdout
    assert 600 <= png_size(tmp_path / "trip.png")[0] <= 900


def test_trip_points_missing_corner_fails_without_png(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "model")
    shutil.rmtree(tmp_path / "model" / "fast_hot")
    (tmp_path / "trip.png").write_text("stale")
    result = run_script("trip_points", tmp_path / "model", tmp_path / "trip.png")
    assert result.returncode == 1
    assert "fast_hot/trip_points.csv: missing" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "trip.png").exists()


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["code,transistor_mv,model_mv"] + lines[1:], "header"),
    (lambda lines: lines[:-1], "fewer than 64"),
    (lambda lines: lines[:5] + [lines[6]] + lines[6:], "once each"),
    (lambda lines: lines[:9] + ["8,1.0,x,0.5"] + lines[10:], "unreadable"),
    (lambda lines: lines[:9] + ["8,1.0,nan,0.5"] + lines[10:], "non-finite"),
])
def test_trip_points_garbled_fails(tmp_path, change, message):
    shutil.copytree(CASES / "model", tmp_path / "model")
    path = tmp_path / "model" / "slow_cold" / "trip_points.csv"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        plots.model_trip_points(tmp_path / "model")


# residual records

def test_residual_plot_known_spread(tmp_path):
    result = run_script("residual", CASES / "records", tmp_path / "residual.png")
    assert result.returncode == 0, result.stderr
    figures = dict(line.rsplit(" = ", 1) for line in result.stdout.splitlines())
    assert float(figures["residual residual_sigma_mv tt"]) == pytest.approx(0.3, rel=0.15)
    assert float(figures["residual residual_sigma_mv slow_cold"]) == pytest.approx(0.15, rel=0.15)
    assert float(figures["residual residual_sigma_mv fast_hot"]) == pytest.approx(0.6, rel=0.15)


def test_residual_missing_or_short_fails(tmp_path):
    shutil.copytree(CASES / "records", tmp_path / "records")
    (tmp_path / "records" / "residual_tt.csv").write_text("residual_mv\n0.1\n0.2\n")
    with pytest.raises(MeasureError, match="fewer than 10"):
        plots.model_residuals(tmp_path / "records")
    (tmp_path / "records" / "residual_tt.csv").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plots.model_residuals(tmp_path / "records")


# delay against overdrive

DELAYS_NS = {2: (80.0, 90.0), 10: (25.0, 30.0), 50: (12.0, 11.0)}


def delay_folder(folder, delays=DELAYS_NS, named=None):
    for corner in CORNERS:
        for overdrive_mv, (rise, fall) in delays.items():
            run = folder / f"{corner}_overdrive_{(named or overdrive_mv) / 1e3:g}"
            trip = 0.2513
            write_table(run / "trip_cal.dat", sweep(trip))
            write_table(run / "delay_rise.dat", step(trip, overdrive_mv / 1e3, rise * 1e-9, True))
            write_table(run / "delay_fall.dat", step(trip, overdrive_mv / 1e3, fall * 1e-9, False))
    return folder


def test_delay_known_answers_keep_edges_apart(tmp_path):
    points = plots.delay_sweep(delay_folder(tmp_path / "delay"))
    found = points["slow_cold"]
    assert [point["nominal_mv"] for point in found] == pytest.approx([2, 10, 50])
    assert [point["rise_ns"] for point in found] == pytest.approx([80, 25, 12], abs=0.1)
    assert [point["fall_ns"] for point in found] == pytest.approx([90, 30, 11], abs=0.1)


def test_delay_overdrive_unlike_its_name_fails(tmp_path):
    delay_folder(tmp_path / "delay", delays={10: (25.0, 30.0), 20: (15.0, 16.0)}, named=None)
    delay_folder(tmp_path / "delay", delays={5: (40.0, 41.0)}, named=2)
    with pytest.raises(MeasureError, match="overdrive is 5 mV, the run asked for 2 mV"):
        plots.delay_sweep(tmp_path / "delay")


def test_delay_missing_runs_fail(tmp_path):
    folder = delay_folder(tmp_path / "delay")
    for run in folder.glob("fast_hot_*"):
        shutil.rmtree(run)
    with pytest.raises(MeasureError, match="0 overdrive runs at fast_hot"):
        plots.delay_sweep(folder)
    (folder / "tt_overdrive_0.01" / "delay_fall.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plots.delay_sweep(folder)
    with pytest.raises(MeasureError, match="missing"):
        plots.delay_sweep(tmp_path / "absent")


# trip point against supply

SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)


def supply_folder(folder, trips_mv):
    for corner in CORNERS:
        for case, trips in trips_mv.items():
            for index, (supply, trip) in enumerate(zip(SUPPLIES, trips)):
                write_table(folder / corner / f"supply_{case}_{index}.dat", sweep(0.25 + trip / 1e3, supply=supply))
    return folder


TRIPS_MV = {"cal": [0.1, 0.3, 0.0, -0.2, 0.2], "code0": [-22.0, -22.1, -22.3, -22.2, -22.6],
            "code63": [21.0, 21.2, 21.1, 21.0, 21.0]}


def test_supply_known_trip_points(tmp_path):
    corners = plots.supply_sweep(supply_folder(tmp_path / "supply", TRIPS_MV))
    for case, trips in TRIPS_MV.items():
        assert corners["fast_hot"][case]["trip_mv"] == pytest.approx(trips, abs=0.01)
        assert corners["fast_hot"][case]["vdd"] == pytest.approx(SUPPLIES)


def test_supply_plot_prints_spread(tmp_path):
    supply_folder(tmp_path / "supply", TRIPS_MV)
    result = run_script("supply", tmp_path / "supply", tmp_path / "supply.png")
    assert result.returncode == 0, result.stderr
    assert "supply_shift_mv tt cal = 0.5" in result.stdout
    assert "supply_shift_mv tt code0 = 0.6" in result.stdout


def test_supply_short_or_unordered_fails(tmp_path):
    folder = supply_folder(tmp_path / "supply", TRIPS_MV)
    (folder / "tt" / "supply_code63_4.dat").unlink()
    with pytest.raises(MeasureError, match="supply_code63_4.dat: missing"):
        plots.supply_sweep(folder)
    write_table(folder / "tt" / "supply_code63_4.dat", sweep(0.25, supply=1.14))
    with pytest.raises(MeasureError, match="do not rise"):
        plots.supply_sweep(folder)


# calibration waveform

def channel_table(code=45, release=0.53e-6, done=4.5e-6, vdd=1.2):
    time = np.linspace(0, 12.7e-6, 6351)
    high = lambda when: np.where(time >= when, vdd, 0.0)  # noqa: E731
    table = {"time": time, "v(vdd)": np.full(time.size, vdd), "v(rst_n)": high(release),
             "v(done)": high(done), "v(cal)": vdd - high(done - 0.2e-6), "v(clk)": np.zeros(time.size), "v(out)": high(done + 1e-6),
             "v(sense)": np.full(time.size, 0.24), "v(thr)": np.full(time.size, 0.25)}
    for bit in range(6):
        table[f"v(code{bit})"] = np.full(time.size, vdd if code >> bit & 1 else 0.0)
    return table


def test_channel_code_and_times(tmp_path):
    write_table(tmp_path / "channel.dat", channel_table(code=45))
    run = plots.channel_run(tmp_path)
    assert run["code"][-1] == 45
    assert run["done_us"] - run["release_us"] == pytest.approx(3.97, abs=0.01)
    assert run["input_mv"][0] == pytest.approx(-10)
    write_table(tmp_path / "channel.dat", channel_table(code=18))
    assert plots.channel_run(tmp_path)["code"][-1] == 18


def test_channel_plot_and_missing_column(tmp_path):
    write_table(tmp_path / "channel.dat", channel_table())
    result = run_script("channel", tmp_path, tmp_path / "channel.png")
    assert result.returncode == 0, result.stderr
    assert "channel final_code = 45" in result.stdout
    table = channel_table()
    del table["v(code3)"]
    write_table(tmp_path / "channel.dat", table)
    result = run_script("channel", tmp_path, tmp_path / "channel.png")
    assert result.returncode == 1 and "no column v(code3)" in result.stderr
    assert not (tmp_path / "channel.png").exists()


# background slot waveform

def recal_table(holds=(10e-6, 16.4e-6), blanking=1.5e-6, vdd=1.2):
    time = np.linspace(0, 20e-6, 20001)
    inside = lambda start, stop: np.where((time >= start) & (time < stop), vdd, 0.0)  # noqa: E731
    hold = sum(inside(start, start + blanking - 0.1e-6) for start in holds)
    valid = vdd - sum(inside(start, start + blanking) for start in holds)
    table = {"time": time, "v(vdd)": np.full(time.size, vdd), "v(hold)": hold, "v(valid)": valid,
             "v(cal)": hold, "v(decision)": np.zeros(time.size), "v(out)": np.zeros(time.size),
             "v(sense)": np.full(time.size, 0.28), "v(thr)": np.full(time.size, 0.25)}
    for bit in range(6):
        table[f"v(code{bit})"] = np.full(time.size, vdd if 32 >> bit & 1 else 0.0)
    return table


def test_recal_window_is_the_second_slot(tmp_path):
    write_table(tmp_path / "recal.dat", recal_table(holds=(10e-6, 16.4e-6), blanking=1.5e-6))
    run = plots.recal_run(tmp_path)
    assert run["blanking_us"] == pytest.approx(1.5, abs=0.002)
    assert run["time_us"][0] == pytest.approx(-0.5, abs=0.002)
    assert run["code"][0] == 32 and run["input_mv"][0] == pytest.approx(30)
    write_table(tmp_path / "recal.dat", recal_table(holds=(10e-6, 16.4e-6), blanking=2.3e-6))
    assert plots.recal_run(tmp_path)["blanking_us"] == pytest.approx(2.3, abs=0.002)


def test_recal_plot_needs_two_slots(tmp_path):
    write_table(tmp_path / "recal.dat", recal_table())
    result = run_script("recal", tmp_path, tmp_path / "recal.png")
    assert result.returncode == 0, result.stderr
    assert "recal blanking_us = 1.5" in result.stdout
    write_table(tmp_path / "recal.dat", recal_table(holds=(10e-6,)))
    result = run_script("recal", tmp_path, tmp_path / "recal.png")
    assert result.returncode == 1 and "no rising crossing" in result.stderr
    assert not (tmp_path / "recal.png").exists()


# pair mode waveform

def pair_table(hold=12e-6, held=1.4e-6, vdd=1.2, slot=True):
    time = np.linspace(4e-6, 15e-6, 11001)
    hold_a = np.where((time >= hold) & (time < hold + held), vdd, 0.0) if slot else np.zeros(time.size)
    table = {"time": time, "v(vdd)": np.full(time.size, vdd), "v(done)": np.where(time > 5e-6, vdd, 0.0),
             "v(hold_a)": hold_a, "v(hold_b)": np.zeros(time.size), "v(valid_a)": np.full(time.size, vdd),
             "v(out_a)": np.zeros(time.size), "v(out_b)": np.zeros(time.size),
             "v(sense_a_src)": np.full(time.size, 0.22), "v(thr_a_src)": np.full(time.size, 0.25)}
    return table


def test_pair_window_starts_at_hold_a(tmp_path):
    write_table(tmp_path / "pair.dat", pair_table(hold=12e-6, held=1.4e-6))
    run = plots.pair_run(tmp_path)
    assert run["held_us"] == pytest.approx(1.4, abs=0.002)
    assert run["time_us"][0] == pytest.approx(-0.3, abs=0.002)
    assert run["input_mv"][0] == pytest.approx(-30)
    write_table(tmp_path / "pair.dat", pair_table(hold=9e-6, held=2.1e-6))
    assert plots.pair_run(tmp_path)["held_us"] == pytest.approx(2.1, abs=0.002)


def test_pair_plot_needs_a_slot(tmp_path):
    write_table(tmp_path / "pair.dat", pair_table())
    result = run_script("pair", tmp_path, tmp_path / "pair.png")
    assert result.returncode == 0, result.stderr
    assert "pair held_us = 1.4" in result.stdout
    write_table(tmp_path / "pair.dat", pair_table(slot=False))
    result = run_script("pair", tmp_path, tmp_path / "pair.png")
    assert result.returncode == 1 and "no rising crossing" in result.stderr
    assert not (tmp_path / "pair.png").exists()


def test_unknown_plot_is_refused(tmp_path):
    assert run_script("layout", tmp_path, tmp_path / "x.png").returncode == 2
