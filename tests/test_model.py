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
