# ------------------------------------------------------------------
# test_model.py  known answers for the Python model
# ------------------------------------------------------------------
import dataclasses
import functools
import json
import math
from pathlib import Path

import numpy as np
import pytest

from calla import model, noise

PARAMS = Path(__file__).parent / "cases" / "model_params.json"

# pytest.approx passes anything within 1e-12 by default, which is every
# current and density here, so the tolerance is relative alone
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)
BAND = 20e3 - 1


def silent(**changes):
    """The case's parameters with every noise source off, then changed."""
    quiet = {name: 0.0 for name in ("unit_white", "reference_white", "rf_white", "opamp_white",
                                    "board_white", "leakage_a")}
    return dataclasses.replace(model.load(PARAMS), **(quiet | changes))


# ---------------------------------------------------------------- integration
def test_white_density_integrates_to_its_rms():
    parameters = silent(rf_white=3e-13)
    total, parts = model.in_rms(parameters, 7)
    assert total == approx(3e-13 * math.sqrt(BAND), rel=1e-12)
    assert parts["rf"] == approx(total, rel=1e-12)


def test_flicker_density_integrates_to_its_log_form():
    assert model.integrate([(4e-24, -1.0)]) == approx(4e-24 * math.log(20e3), rel=1e-12)
    parameters = silent(unit_white=2e-13, unit_corner_hz=500.0, unit_slope=1.0)
    expected = 4e-26 * (BAND + 500.0 * math.log(20e3))
    assert model.in_rms(parameters, 1)[0] ** 2 == approx(expected, rel=1e-12)


def test_other_slopes_agree_with_the_spectrum_integration():
    parameters = model.load(PARAMS)
    frequency = np.logspace(0, math.log10(20e3), 2000)
    for code in (1, 7):
        assert model.in_rms(parameters, code)[0] == approx(
            noise.rms(frequency, model.density(parameters, frequency, code)), rel=1e-4)


def test_shot_noise_of_leakage():
    parameters = silent(leakage_a=-1e-9)
    assert model.in_rms(parameters, 0)[0] == approx(math.sqrt(2 * 1.602176634e-19 * 1e-9 * BAND), rel=1e-9)


def test_opamp_noise_through_rf_and_input_capacitance():
    parameters = silent(opamp_white=20e-9, opamp_corner_hz=0.0, input_capacitance_f=40e-12,
                        transimpedance_ohm=200e3)
    expected = 4e-16 * ((1 / 200e3) ** 2 * BAND + (2 * math.pi * 40e-12) ** 2 * (20e3 ** 3 - 1) / 3)
    assert model.in_rms(parameters, 7)[0] ** 2 == approx(expected, rel=1e-12)


# ---------------------------------------------------------------- code scaling
@pytest.mark.parametrize("code", [0, 1, 2, 3, 5, 7])
def test_each_term_scales_with_the_code(code):
    parameters = model.load(PARAMS)
    one = model.in_rms(parameters, 1)[1]
    parts = model.in_rms(parameters, code)[1]
    assert parts["units"] ** 2 == approx(code * one["units"] ** 2, rel=1e-12)
    assert parts["reference"] ** 2 == approx(code ** 2 * one["reference"] ** 2, rel=1e-12)
    for name in ("rf", "opamp", "board", "leakage"):
        assert parts[name] == approx(one[name], rel=1e-12)


def test_array_runs_split_into_units_and_reference():
    unit, reference = np.array([4e-26, 9e-26]), np.array([1e-26, 2e-26])
    found = model.split_array(unit + reference, 7 * unit + 49 * reference)
    assert found[0] == approx(unit, rel=1e-9)
    assert found[1] == approx(reference, rel=1e-9)


def test_units_of_each_code():
    assert model.units_of(0) == []
    assert model.units_of(2) == [1, 2]
    assert model.units_of(5) == [0, 3, 4, 5, 6]
    assert model.units_of(7) == list(range(7))
    for bad in (-1, 8, 2.0, "3"):
        with pytest.raises(model.ModelError):
            model.units_of(bad)


def test_cancelled_current_and_code_error():
    parameters = dataclasses.replace(model.load(PARAMS), unit_a=(1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6))
    assert model.cancelled(parameters, 6) == approx(2e-6 + 3e-6 + 4e-6 + 5e-6 + 6e-6 + 7e-6)
    assert model.code_error((0.01, -0.02, 0.0, 0.0, 0.0, 0.0, 0.03), 3) == approx(-0.01)


def test_transimpedance_has_its_sign_and_pole():
    parameters = model.load(PARAMS)
    low, at_pole = model.transimpedance(parameters, [0.0, parameters.pole_hz])
    assert low == approx(-parameters.transimpedance_ohm)
    assert abs(at_pole) == approx(parameters.transimpedance_ohm / math.sqrt(2))
    assert parameters.gain_error_pct == approx(-0.15, abs=1e-9)


# ---------------------------------------------------------------- fits
def test_white_and_flicker_fit_finds_its_density():
    frequency = np.logspace(-0.3, 4.6, 197)
    power = 4e-26 * (1 + (300 / frequency) ** 0.85)
    white, corner, slope = model.fit_white_corner(frequency, power)
    assert (white, corner, slope) == approx((2e-13, 300, 0.85), rel=1e-3)


def test_white_fit_has_no_flicker():
    frequency = np.logspace(-0.3, 4.6, 197)
    assert model.fit_white_corner(frequency, np.full_like(frequency, 9e-26)) == approx((3e-13, 0.0, 1.0))


def test_opamp_fit_finds_its_capacitance():
    frequency = np.logspace(-0.3, 4.6, 197)
    voltage = 4e-16 * (1 + (2e4 / frequency) ** 0.85)
    power = voltage * ((1 / 2e5) ** 2 + (2 * math.pi * frequency * 40e-12) ** 2)
    white, corner, slope, capacitance = model.fit_opamp(frequency, power, 2e5)
    assert (white, corner, slope, capacitance) == approx((20e-9, 2e4, 0.85, 40e-12), rel=1e-2)


def test_transimpedance_fit_of_a_single_pole():
    frequency = np.logspace(0, 7, 141)
    value = -2e5 / (1 + 1j * frequency / 8e4)
    assert model.fit_transimpedance(frequency, value) == approx((2e5, 8e4), rel=2e-3)


def test_transimpedance_that_never_falls_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(model.ModelError):
        model.fit_transimpedance(frequency, np.full(31, 2e5))


def test_density_with_no_white_floor_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(model.ModelError):
        model.fit_white_corner(frequency, np.zeros_like(frequency))


# ---------------------------------------------------------------- records
RATE, LENGTH = 65536.0, 2 ** 20


def test_records_are_long_and_hold_the_band():
    assert model.LENGTH / model.RATE >= 60
    assert model.RATE / 2 > 20e3


def test_synthesised_white_noise_has_its_rms():
    samples = model.synthesise(lambda f: np.full_like(f, 1e-12), RATE, LENGTH, seed=5)
    assert np.std(samples) == approx(1e-12 * math.sqrt(RATE / 2), rel=0.02)
    assert model.band_rms(samples, RATE) == approx(1e-12 * math.sqrt(BAND), rel=0.02)


def test_synthesised_flicker_noise_has_its_rms():
    samples = model.synthesise(lambda f: np.sqrt(1e-24 / f), RATE, LENGTH, seed=6)
    assert model.band_rms(samples, RATE) == approx(math.sqrt(1e-24 * math.log(20e3)), rel=0.05)
    # equal power in every decade
    for low in (10, 100, 1000):
        assert model.band_rms(samples, RATE, low, 10 * low) == approx(math.sqrt(1e-24 * math.log(10)), rel=0.1)


def test_band_rms_of_a_sine():
    time = np.arange(LENGTH) / RATE
    samples = 3e-9 * np.sin(2 * math.pi * 1000 * time) + 1e-9 * np.sin(2 * math.pi * 25e3 * time) + 5e-9
    assert model.band_rms(samples, RATE) == approx(3e-9 / math.sqrt(2), rel=1e-6)
    assert model.band_rms(samples, RATE, 2e3, 30e3) == approx(1e-9 / math.sqrt(2), rel=1e-6)


def test_record_shorter_than_the_band_fails():
    with pytest.raises(model.ModelError):
        model.band_rms(np.ones(1024), RATE)


def test_code_chosen_from_the_dc():
    assert model.choose_code(np.full(8, 6.8e-6)) == 7
    assert model.choose_code(np.full(8, 3.3e-6)) == 3
    assert model.choose_code(np.full(8, 0.4e-6)) == 0
    assert model.choose_code(np.full(8, 9.0e-6)) == 7
    assert [model.choose_code(record.ambient_a + record.led_a) for record in model.RECORDS] == [7, 3, 1]


def test_record_measures_the_model_noise_and_cancels_the_dc():
    parameters = model.load(PARAMS)
    record = model.RECORDS[0]
    time, out, clean, code = model.make_record(parameters, record, RATE, LENGTH)
    assert code == 7
    residual = np.mean(model.photocurrent(record, time)) - 7 * 9.985e-07
    assert np.mean(clean) == approx(0.8 - parameters.transimpedance_ohm * residual, abs=1e-9)
    assert np.std(out - clean) > 0
    code, measured, dynamic_range = model.record_figures(parameters, record, RATE, LENGTH)
    expected = model.in_rms(parameters, 7)[0]
    assert measured == approx(expected, rel=0.05)
    assert dynamic_range == approx(20 * math.log10(2e-6 / math.sqrt(2) / expected), abs=0.5)


# ---------------------------------------------------------------- parameter files
def test_parameters_round_trip(tmp_path):
    parameters = model.load(PARAMS)
    model.save(parameters, tmp_path / "params.json")
    assert model.load(tmp_path / "params.json") == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{\"corner\": \"tt\",", "[1, 2]", "\x00\xff"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("change", [
    {"rf_white": None}, {"pole_hz": "fast"}, {"unit_slope": float("nan")}, {"opamp_white": float("inf")},
    {"unit_a": [1e-6] * 6}, {"unit_a": 1e-6}, {"transimpedance_ohm": -2e5}, {"extra": 1.0},
])
def test_bad_parameter_fails(tmp_path, change):
    values = json.loads(PARAMS.read_text()) | change
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_missing_parameter_fails(tmp_path):
    values = json.loads(PARAMS.read_text())
    del values["leakage_a"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


# ---------------------------------------------------------------- linearity
def test_worst_code_error_in_both_orders():
    small = (0.001, 0.0, 0.0, 0.0, 0.0, 0.0, -0.004)
    large = (-0.003, 0.003, 0.002, 0.0, 0.0, 0.0, 0.0)
    for errors in ({"a": small, "b": large}, {"b": large, "a": small}):
        rows = model.linearity(errors)
        assert rows[0][1:3] == (0.0, 0.0)
        assert rows[1][:3] == approx((1, -3e-9, -0.3)) and rows[1][3] == "b"
        assert rows[3][:3] == approx((3, 2e-9, 0.2 / 3)) and rows[3][3] == "b"
        assert rows[4][:3] == approx((4, -4e-9, -0.1)) and rows[4][3] == "a"


def test_unit_errors_from_ratio_logs(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("".join(f"unit{k}_error_pct = {k / 10 - 0.3:.3e}\n" for k in range(7)))
    found = model.unit_errors(tmp_path)
    assert found["tt_sample_1"] == approx(tuple((k / 10 - 0.3) / 100 for k in range(7)))


def test_ratio_log_without_unit_errors_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("error_pct = 0.3\nunit0_error_pct = garbled\n")
    with pytest.raises(model.ModelError):
        model.unit_errors(tmp_path)
    with pytest.raises(model.ModelError):
        model.unit_errors(tmp_path / "absent")


# ---------------------------------------------------------------- deck assembly
def test_deck_takes_cells_from_the_netlist(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "block.spice").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "spice" / "top.spice").write_text(".include block.spice\n.subckt top a\nx1 a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("title\n.param vdd=1.8\n.include spice/top.spice\nx0 n top\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt block a b\nr1 a b 2k\n.ends block\n")
    text = model.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {"vdd": 1.71})
    lines = text.splitlines()
    assert lines[:3] == ["title", '.include "header.spice"', f'.include "{tmp_path / "cells.spice"}"']
    assert "r1 a b 1k" not in text and ".subckt top a" in text
    assert lines.index(".param vdd=1.71") > lines.index(".param vdd=1.8")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include absent.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(model.ModelError):
        model.assemble(tmp_path / "deck.sp", "header.spice", tmp_path / "cells.spice", {})


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1
