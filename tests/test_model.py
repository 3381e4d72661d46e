import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import autotrim_model as model  # noqa: E402
import blocks  # noqa: E402
import corners  # noqa: E402
import curves  # noqa: E402
import records  # noqa: E402
from autotrim_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# synthetic tanh pair and binary DAC
TAIL = 34e-6
SLOPE = 0.07  # 2 n kT/q
UNIT = 0.18e-6
GAIN = 0.8
OFFSET = 0.3e-3


def tanh_parameters(gain=GAIN, offset=OFFSET, groups=None):
    gate = np.linspace(-0.06, 0.06, 4001)
    return model.Parameters(pair_gate=gate, pair_current=TAIL * np.tanh(gate / SLOPE), follower_gain=gain,
                            offset=offset, groups=tuple(groups or [UNIT * (1 << bit) for bit in range(6)]),
                            fixed=UNIT, centring=UNIT, noise=150e-6)


def closed_form(code, calibrating=False, gain=GAIN, offset=OFFSET):
    current = UNIT * (2 * code - 64 - (1 if calibrating else 0))
    return offset + SLOPE * math.atanh(current / TAIL) / gain


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(np.asarray(columns[name], dtype=float)) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# DAC

def test_dac_current_ends_and_centre():
    parameters = tanh_parameters()
    assert model.dac_current(parameters, 0) == pytest.approx(-64 * UNIT)
    assert model.dac_current(parameters, 63) == pytest.approx(62 * UNIT)
    assert model.dac_current(parameters, 32) == pytest.approx(0, abs=1e-15)
    assert model.dac_current(parameters, 32, calibrating=True) == pytest.approx(-UNIT)


def test_dac_code_outside_range_fails():
    with pytest.raises(ModelError):
        model.dac_current(tanh_parameters(), 64)


# trip point

@pytest.mark.parametrize("code", [0, 1, 17, 31, 32, 33, 50, 63])
@pytest.mark.parametrize("calibrating", [False, True])
def test_trip_matches_tanh_closed_form(code, calibrating):
    assert model.trip(tanh_parameters(), code, calibrating) == pytest.approx(closed_form(code, calibrating), abs=1e-7)


def test_trip_divides_by_the_follower_gain():
    half = model.trip(tanh_parameters(gain=GAIN / 2, offset=0), 0)
    assert half == pytest.approx(closed_form(0, gain=GAIN / 2, offset=0), abs=1e-7)
    assert half == pytest.approx(2 * model.trip(tanh_parameters(offset=0), 0), rel=1e-4)


def test_code_zero_is_the_lowest_threshold():
    points = model.trips(tanh_parameters())
    assert points[0] < -0.015 and points[-1] > 0.015
    assert np.all(np.diff(points) > 0)


def test_offset_adds_with_its_sign():
    assert model.trip(tanh_parameters(offset=-0.5e-3), 32) == pytest.approx(-0.5e-3, abs=1e-8)


def test_pair_inversion_outside_the_sweep_fails():
    parameters = tanh_parameters(groups=[UNIT * 40 * (1 << bit) for bit in range(6)])
    with pytest.raises(ModelError, match="outside"):
        model.trip(parameters, 0)


def test_non_monotonic_pair_fails():
    parameters = tanh_parameters()
    current = parameters.pair_current.copy()
    current[2000] = current[1990]
    with pytest.raises(ModelError, match="monotonic"):
        model.trip(model.Parameters(**{**parameters.__dict__, "pair_current": current}), 10)


# calibration

def test_search_lands_within_half_a_step():
    parameters = tanh_parameters(offset=0)
    for input_offset in np.linspace(-0.012, 0.012, 25):
        left, code = model.residual(parameters, input_offset)
        step = model.trip(parameters, min(code + 1, 63)) - model.trip(parameters, max(code - 1, 0))
        assert abs(left) <= 0.5 * step / 2 + 1e-6, (input_offset, code, left)


def test_search_compensates_the_offset_sign():
    low = model.search(tanh_parameters(offset=0), input_offset=5e-3)
    high = model.search(tanh_parameters(offset=0), input_offset=-5e-3)
    assert low < 32 < high


def test_search_code_by_closed_form():
    # offset of 10.3 steps below the line: the trip point at code k is (k - 32) steps,
    # and the search finds the largest k whose calibration trip lies below the line
    parameters = tanh_parameters(offset=0)
    input_offset = -model.trip(parameters, 42)
    code = model.search(parameters, input_offset + 0.1e-3)
    assert code == 42 or code == 41


def test_decision_noise_moves_a_decision():
    parameters = tanh_parameters(offset=0)
    quiet = model.search(parameters)
    noisy = model.search(parameters, decision_noise=[0.05, 0, 0, 0, 0, 0])
    assert noisy < quiet


# linearity

def test_linearity_of_a_short_step():
    points = np.arange(64) * 1e-3
    points[33:] -= 0.5e-3
    shape = model.linearity(points)
    mean = (points[-1] - points[0]) / 63
    assert shape["mean_step"] == pytest.approx(mean)
    assert shape["smallest_step"] == pytest.approx(0.5e-3)
    assert shape["worst_dnl"] == pytest.approx(0.5e-3 / mean - 1)
    assert shape["worst_dnl"] < 0


def test_linearity_of_a_wide_step():
    points = np.arange(64) * 1e-3
    points[33:] += 1e-3
    assert model.linearity(points)["worst_dnl"] > 0.9


def test_linearity_falling_curve_fails():
    with pytest.raises(ModelError):
        model.linearity(-np.arange(64) * 1e-3)


def test_linearity_wrong_length_fails():
    with pytest.raises(ModelError):
        model.linearity(np.arange(63) * 1e-3)


def test_group_short_of_a_unit_shows_in_dnl():
    groups = [UNIT * ((1 << bit) - 1) for bit in range(6)]
    shape = model.linearity(model.trips(tanh_parameters(groups=groups)))
    assert shape["smallest_step"] == pytest.approx(0, abs=1e-9)
    assert shape["worst_dnl"] > 3


# worst pickers

def test_worst_error_either_order():
    transistors = np.zeros(64)
    model_high = transistors.copy()
    model_high[3], model_high[40] = 0.2e-3, -0.3e-3
    assert model.worst_error(model_high, transistors) == pytest.approx(0.3e-3)
    model_low = transistors.copy()
    model_low[3], model_low[40] = -0.3e-3, 0.2e-3
    assert model.worst_error(model_low, transistors) == pytest.approx(0.3e-3)
    assert model.worst_error(transistors, model_low) == pytest.approx(0.3e-3)


def test_worst_error_mismatched_or_nan_fails():
    with pytest.raises(ModelError):
        model.worst_error(np.zeros(64), np.zeros(63))
    bad = np.zeros(64)
    bad[5] = np.nan
    with pytest.raises(ModelError):
        model.worst_error(bad, np.zeros(64))


def test_signed_worst_either_order():
    assert model.signed_worst([0.1, -0.4, 0.3]) == pytest.approx(-0.4)
    assert model.signed_worst([-0.1, 0.4, -0.3]) == pytest.approx(0.4)


# mismatch

def test_unit_mismatch_scales_with_group_size():
    generator = np.random.default_rng(1)
    parameters = tanh_parameters()
    draws = np.array([model.with_unit_mismatch(parameters, 0.02, generator).groups for _ in range(4000)])
    relative = draws.std(axis=0) / np.array(parameters.groups)
    assert relative[0] == pytest.approx(0.02, rel=0.1)
    assert relative[5] == pytest.approx(0.02 / math.sqrt(32), rel=0.1)


def test_residual_draws_fixed_seed():
    parameters = tanh_parameters(offset=0)
    first = records.residual_draws(parameters, 1e-3, 0.01, 50, seed=3)
    assert np.array_equal(first, records.residual_draws(parameters, 1e-3, 0.01, 50, seed=3))
    assert np.max(np.abs(first)) < 1.5e-3


def test_dnl_spread_known_answer_in_both_orders():
    draws = np.zeros((2, model.CODES - 1))
    draws[:, 5] = [0.1, 0.3]
    draws[:, 40] = [-0.2, -0.4]
    mean, sigma, three_sigma, worst = records.dnl_spread(draws)
    assert mean[5] == pytest.approx(0.2) and sigma[5] == pytest.approx(0.1 * math.sqrt(2))
    assert three_sigma[5] == pytest.approx(0.2 + 0.3 * math.sqrt(2))
    assert three_sigma[40] == pytest.approx(-0.3 - 0.3 * math.sqrt(2))
    assert worst == 40
    assert records.dnl_spread(-draws[:, ::-1])[3] == model.CODES - 2 - 40
    draws[:, 5] = [0.5, 0.7]
    assert records.dnl_spread(draws)[3] == 5


def test_dnl_spread_garbled_fails():
    with pytest.raises(ModelError):
        records.dnl_spread(np.zeros((1, model.CODES - 1)))
    with pytest.raises(ModelError):
        records.dnl_spread(np.zeros((5, model.CODES)))
    draws = np.zeros((5, model.CODES - 1))
    draws[2, 7] = np.nan
    with pytest.raises(ModelError):
        records.dnl_spread(draws)


def test_dnl_draws_mid_scale_sigma():
    # The middle step is 2 (I5 - I0 - ... - I4) against a step of 2 units, whose 63 unit
    # errors give sigma sqrt(63) times the unit's. The first step is bit 0's lone unit.
    drawn = records.dnl_draws(tanh_parameters(), 0.02, 1000, seed=5)
    _, sigma, _, worst = records.dnl_spread(drawn)
    assert sigma[31] == pytest.approx(0.02 * math.sqrt(63), rel=0.1)
    assert sigma[0] == pytest.approx(0.02, rel=0.1)
    assert worst == 31
    assert np.array_equal(drawn, records.dnl_draws(tanh_parameters(), 0.02, 1000, seed=5))


def test_noise_decks_cover_the_measured_band():
    # the bench and the model's deck integrate over the band that the measurement expects
    setting = blocks.Setting("header.spice", "cells.spice", 1.2, 0.25)
    for text in ((ROOT / "benches" / "noise.sp").read_text(), blocks.noise_deck(setting)):
        found = re.search(r"^noise v\(\S+\) Vsense dec (\d+) (\S+) (\S+)$", text, re.MULTILINE)
        assert found, "no noise analysis"
        band = tuple(float(word.replace("G", "e9").replace("k", "e3")) for word in found.groups()[1:])
        assert band == blocks.measure.NOISE_BAND
        assert "setplot previous\nwrdata noise_spectrum.dat onoise_spectrum" in text


# block outputs

def write_dac(folder, groups, fixed, centring, leak=1e-12):
    total = sum(groups) + fixed
    write_table(folder / "dac_all_p.dat", {"vdd": 1.2, "i(vtp)": -total, "i(vtn)": -leak})
    write_table(folder / "dac_all_p_cal.dat", {"vdd": 1.2, "i(vtp)": -(total + centring), "i(vtn)": -leak})
    for bit, current in enumerate(groups):
        write_table(folder / f"dac_bit{bit}.dat", {"vdd": 1.2, "i(vtp)": -(total - current), "i(vtn)": -(current + leak)})


def test_dac_currents_known_answer(tmp_path):
    groups = [UNIT * (1 << bit) * (1 + 0.01 * bit) for bit in range(6)]
    write_dac(tmp_path, groups, 1.1 * UNIT, 0.9 * UNIT)
    found, fixed, centring = blocks.dac_currents(tmp_path)
    assert found == pytest.approx(groups, rel=1e-6)
    assert fixed == pytest.approx(1.1 * UNIT, rel=1e-6)
    assert centring == pytest.approx(0.9 * UNIT, rel=1e-6)


def test_dac_currents_swapped_source_fails(tmp_path):
    write_dac(tmp_path, [-UNIT * (1 << bit) for bit in range(6)], UNIT, UNIT)
    with pytest.raises(ModelError, match="sinks"):
        blocks.dac_currents(tmp_path)


def test_dac_currents_missing_file_fails(tmp_path):
    write_dac(tmp_path, [UNIT * (1 << bit) for bit in range(6)], UNIT, UNIT)
    (tmp_path / "dac_bit3.dat").unlink()
    with pytest.raises(ModelError, match="missing"):
        blocks.wrap(lambda: blocks.dac_currents(tmp_path))


def test_transfer_curve_known_answer(tmp_path):
    line = 0.25
    sense = line + np.linspace(-0.04, 0.04, 801)
    gate = GAIN * (sense - line)
    pair = TAIL * np.tanh(gate / SLOPE)
    master = 20e-6
    write_table(tmp_path / "transfer.dat", {"v-sweep": sense, "v(sense)": sense, "v(thr)": np.full(801, line),
                                            "v(xfront.fp)": 0.6 + gate, "v(xfront.fn)": np.full(801, 0.6),
                                            "i(vtp)": master - (TAIL / 2 + pair / 2),
                                            "i(vtn)": master - (TAIL / 2 - pair / 2)})
    found_gate, found_current, gain = blocks.transfer_curve(tmp_path)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert found_current == pytest.approx(pair, abs=1e-12)
    assert found_gate == pytest.approx(gate, abs=1e-12)


def test_transfer_curve_garbled_fails(tmp_path):
    (tmp_path / "transfer.dat").write_text((CASES / "garbled_sweep.dat").read_text())
    with pytest.raises(ModelError):
        blocks.wrap(lambda: blocks.transfer_curve(tmp_path))


def test_balance_figures_known_answer(tmp_path):
    sense = np.linspace(0.24, 0.26, 401)
    out = 1.2 / (1 + np.exp(np.clip(-(sense - 0.2503) / 2e-5, -60, 60)))
    write_table(tmp_path / "balance_trip.dat", {"v-sweep": sense, "v(sense)": sense, "v(out)": out,
                                                "v(vdd)": np.full(401, 1.2), "v(thr)": np.full(401, 0.25)})
    write_table(tmp_path / "balance_op.dat", {"vdd": 1.2, "v(trim_p)": 0.78, "v(trim_n)": 0.80, "v(gain)": 0.6})
    offset, master = blocks.wrap(lambda: blocks.balance_figures(tmp_path))
    assert offset == pytest.approx(0.3e-3, abs=1e-6)
    assert master == pytest.approx(0.79)


def test_channel_trips_missing_code_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        blocks.wrap(lambda: blocks.channel_trips(tmp_path, codes=[0]))


def test_log_with_error_fails(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Note: fine\nError: no such vector trip\nmodel run done\n")
    with pytest.raises(ModelError, match="no such vector"):
        blocks.check_log(log, 0)


def test_log_without_end_fails(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Note: fine\n")
    with pytest.raises(ModelError, match="end"):
        blocks.check_log(log, 0)


def test_log_nonzero_exit_fails(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("model run done\n")
    with pytest.raises(ModelError, match="exited"):
        blocks.check_log(log, 1)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("Warning: redefinition of .subckt sg13g2_inv_1, ignored\nmodel run done\n")
    blocks.check_log(log, 0)


# files for the logic testbench and the records

def test_curve_text_format():
    parameters = tanh_parameters()
    text = curves.curve_text("tt", model.trips(parameters), model.trips(parameters, calibrating=True))
    lines = text.splitlines()
    assert len(lines) == 65 and lines[0].startswith("#") and "tt" in lines[0]
    code, calibrating, normal = (int(word) for word in lines[1].split())
    assert code == 0
    assert normal == round(1e6 * closed_form(0))
    assert calibrating == round(1e6 * closed_form(0, calibrating=True))
    assert calibrating < normal < 0


def test_corner_header_sections():
    slow = corners.header(corners.corner("slow_cold"))
    assert "cornerMOSlv.lib mos_ss" in slow and "res_wcs" in slow and "cap_wcs" in slow
    assert ".temp -20" in slow and ".param vdd=1.08" in slow and ".param vthr=0.3" in slow
    typical = corners.header(corners.corner("tt"), temperature=105)
    assert "res_typ" in typical and ".temp 105" in typical


def test_unknown_corner_fails():
    with pytest.raises(ModelError):
        corners.corner("nominal")


def test_read_trip_points_short_fails(tmp_path):
    path = tmp_path / "trip_points.csv"
    path.write_text("code,transistor_mv,model_mv,model_cal_mv\n0,-22,-22,-22.3\n")
    with pytest.raises(ModelError, match="rows"):
        records.read_trip_points(path)


# background slots

STEP = 0.7e-3
DEAD_BAND = model.SLOT_DEAD_BAND


def linear_trips(step=STEP):
    """Calibration-mode trip points of an ideal channel, code 32 half a step below the line."""
    return (np.arange(model.CODES) - 32) * step - step / 2


def test_slot_at_the_dead_band_keeps_its_code():
    trips = linear_trips()
    # up test from 20 looks at code 21, down test at code 20, each 1 nV inside the band
    at_up_edge = -DEAD_BAND - trips[21]
    assert model.slot(trips, 20, True, at_up_edge + 1e-9) == 20
    assert model.slot(trips, 20, True, at_up_edge - 1e-6) == 21
    at_down_edge = DEAD_BAND - trips[20]
    assert model.slot(trips, 20, False, at_down_edge - 1e-9) == 20
    assert model.slot(trips, 20, False, at_down_edge + 1e-6) == 19


def test_slot_on_the_no_change_side_keeps_its_code():
    trips = linear_trips()
    assert model.slot(trips, 20, True, 0.3e-3 - trips[21]) == 20
    assert model.slot(trips, 20, False, -0.3e-3 - trips[20]) == 20
    assert model.slot(trips, 20, True, -trips[21]) == 20
    assert model.slot(trips, 20, False, -trips[20]) == 20


def test_slot_noise_crosses_the_dead_band():
    trips = linear_trips()
    offset = -trips[21]
    assert model.slot(trips, 20, True, offset, noise=-DEAD_BAND - 1e-6) == 21
    assert model.slot(trips, 20, True, offset, noise=DEAD_BAND + 1e-6) == 20


def test_slots_move_one_code_per_matching_test():
    trips = linear_trips()
    # a part that wants ten codes more moves on every up test only
    wants_up = -trips[30] - STEP / 2
    assert model.slots(trips, 20, 8, wants_up) == [21, 21, 22, 22, 23, 23, 24, 24]
    wants_down = -trips[10] - STEP / 2
    assert model.slots(trips, 20, 8, wants_down) == [20, 19, 19, 18, 18, 17, 17, 16]


def test_slots_alternate_up_first():
    trips = linear_trips()
    codes = model.slots(trips, 32, 12, -trips[63] - 1e-3)
    changed = [index for index, (before, after) in enumerate(zip([32] + codes, codes)) if after != before]
    assert changed == [0, 2, 4, 6, 8, 10]
    codes = model.slots(trips, 32, 12, -trips[0] + 1e-3)
    changed = [index for index, (before, after) in enumerate(zip([32] + codes, codes)) if after != before]
    assert changed == [1, 3, 5, 7, 9, 11]


def test_slots_saturate_at_both_ends():
    trips = linear_trips()
    assert model.slots(trips, 62, 6, -trips[63] - 5e-3) == [63] * 6
    assert model.slots(trips, 63, 4, -trips[63] - 5e-3) == [63] * 4
    assert model.slots(trips, 1, 6, -trips[0] + 5e-3) == [1, 0, 0, 0, 0, 0]
    assert model.slots(trips, 0, 4, -trips[0] + 5e-3) == [0] * 4


def test_steady_part_keeps_its_searched_code():
    parameters = tanh_parameters()
    for input_offset in np.linspace(-0.015, 0.015, 61):
        code = model.search(parameters, input_offset)
        assert model.slots(parameters, code, 40, input_offset) == [code] * 40, input_offset


@pytest.mark.parametrize("apart", [-0.1e-3, -0.02e-3, 0.0, 0.02e-3, 0.1e-3])
def test_part_near_a_boundary_keeps_either_code(apart):
    # the line lies within the dead band of code 21's calibration trip point, so a part
    # left at 20 or at 21 stays there
    trips = linear_trips()
    offset = apart - trips[21]
    assert model.slots(trips, 20, 40, offset) == [20] * 40
    assert model.slots(trips, 21, 40, offset) == [21] * 40


def test_slot_garbled_input_fails():
    with pytest.raises(ModelError):
        model.slot(linear_trips(), 64, True)
    with pytest.raises(ModelError):
        model.slot(linear_trips()[:63], 20, True)
    with pytest.raises(ModelError):
        model.slots(linear_trips(), 20, 4, decision_noise=[0, 0, 0])


# heating record

def linear_table(growth, noise=(0.0, 0.0)):
    """Trip points whose step grows by a fraction from -20 C to 105 C."""
    codes = np.arange(model.CODES) - 32
    steps = (STEP, STEP * (1 + growth))
    return records.TripTable(temperatures=[-20, 105], calibrating=[codes * step - step / 2 for step in steps],
                             normal=[codes * step for step in steps], noise=list(noise))


@pytest.mark.parametrize("sign", [1, -1])
def test_heating_without_slots_by_hand(sign):
    # 12 mV is 17.14 steps of 0.7 mV, so the search stops 17 codes from 32 and leaves
    # 0.1 mV. With a step 10% larger when hot, the same code corrects 17 x 0.77 mV.
    run = records.heating(linear_table(0.10), sign * 12e-3, seed=1)
    assert run["start"] == 32 - sign * 17
    assert np.all(run["code_without"] == run["start"])
    assert run["temperature"][0] == -20 and run["temperature"][-1] == pytest.approx(105)
    assert 1e3 * run["error_without"][0] == pytest.approx(sign * 0.1, abs=1e-9)
    assert 1e3 * run["error_without"][500] == pytest.approx(sign * (12 - 17 * 0.735), abs=1e-9)
    assert 1e3 * run["error_without"][-1] == pytest.approx(sign * (12 - 17 * 0.77), abs=1e-9)
    summary = records.heating_summary(run, sign * 12e-3)
    assert 1e3 * summary["worst_without"] == pytest.approx(sign * -1.09, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_heating_with_slots_by_hand(sign):
    # The test code 17 codes from 32 keeps a trip point 16.5 steps from the line, which
    # passes the 0.1 mV dead band once the step exceeds 12.1 / 16.5 mV (at 4.76 ms). The
    # first matching test after that is slot 6 (4915.2 us), a down test, for -12 mV, and
    # slot 7 (5734.4 us), an up test, for +12 mV.
    assert DEAD_BAND == pytest.approx(0.1e-3)
    sign_slot = 6 if sign > 0 else 5
    run = records.heating(linear_table(0.10), sign * 12e-3, seed=1)
    expected = [run["start"]] * sign_slot + [run["start"] + sign] * (12 - sign_slot)
    assert run["slot_codes"].tolist() == expected
    assert 1e3 * run["error_with"][-1] == pytest.approx(sign * (12 - 16 * 0.77), abs=1e-9)
    summary = records.heating_summary(run, sign * 12e-3)
    assert summary["changes"] == 1 and summary["end"] == run["start"] + sign


def test_heating_slot_times():
    assert records.slot_interval(9) == pytest.approx(819.2e-6)
    run = records.heating(linear_table(0.0), 0.0, seed=1)
    assert len(run["slot_times"]) == 12 and run["slot_times"][-1] == pytest.approx(9830.4e-6)
    with pytest.raises(ModelError):
        records.slot_interval(1)


def test_heating_summary_looks_at_the_last_millisecond_only():
    time = np.linspace(0, 10e-3, 1001)
    for early, late in ((-2e-3, 0.5e-3), (2e-3, -0.5e-3)):
        error = np.zeros_like(time)
        error[100], error[950], error[960] = early, late, -0.5 * late
        run = {"time": time, "error_without": error, "error_with": -error, "start": 10,
               "slot_codes": np.array([10, 11, 11, 10])}
        summary = records.heating_summary(run, 0.0)
        assert summary["worst_without"] == pytest.approx(late)
        assert summary["worst_with"] == pytest.approx(-late)
        assert summary["changes"] == 2 and summary["end"] == 10


def test_trip_table_interpolates_linearly():
    table = linear_table(0.10, noise=(40e-6, 50e-6))
    calibrating, normal, noise = table.at(42.5)
    assert normal[0] == pytest.approx(-32 * STEP * 1.05)
    assert calibrating[32] == pytest.approx(-STEP * 1.05 / 2)
    assert noise == pytest.approx(45e-6)


def test_trip_table_garbled_fails():
    table = linear_table(0.10)
    with pytest.raises(ModelError, match="outside"):
        table.at(106)
    with pytest.raises(ModelError):
        records.TripTable([105, -20], table.calibrating, table.normal, table.noise)
    with pytest.raises(ModelError):
        records.TripTable([-20, 105], table.calibrating[:, :63], table.normal, table.noise)
    with pytest.raises(ModelError):
        records.TripTable([-20, 105], table.calibrating, table.normal, [0.0, np.nan])
