# ------------------------------------------------------------------
# test_model.py  known answers for the model's equations
# ------------------------------------------------------------------
import ast
import dataclasses
import functools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from calla import model, noise

PARAMS = Path(__file__).parent / "cases" / "model_params.json"
ROOT = Path(__file__).parents[1]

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


def test_pulse_band_of_white_and_flicker_noise():
    assert model.PULSE_BAND == (0.5, 10.0)
    parameters = silent(rf_white=3e-13, unit_white=2e-13, unit_corner_hz=500.0, unit_slope=1.0)
    expected = 9e-26 * 9.5 + 4e-26 * 7 * (9.5 + 500.0 * math.log(20))
    assert model.in_rms(parameters, 7, *model.PULSE_BAND)[0] ** 2 == approx(expected, rel=1e-12)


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
    assert "host" not in parts


# ---------------------------------------------------------------- host's ISINK allowance
def test_host_allowance_reaches_in_one_to_one_at_full_code():
    total, parts = model.in_rms(silent(), 7, host=True)
    assert parts["host"] == approx(0.7e-12 * math.sqrt(BAND), rel=1e-12)
    assert total == approx(parts["host"], rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, 3, 6])
def test_host_allowance_is_in_proportion_to_the_code(code):
    parts = model.in_rms(silent(), code, host=True)[1]
    assert parts["host"] == approx(code / 7 * 0.7e-12 * math.sqrt(BAND), rel=1e-12, abs=0)


def test_host_allowance_adds_in_power():
    parameters = model.load(PARAMS)
    own = model.in_rms(parameters, 3)[0]
    with_host = model.in_rms(parameters, 3, host=True)[0]
    assert with_host ** 2 == approx(own ** 2 + (3 / 7 * 0.7e-12) ** 2 * BAND, rel=1e-12)
    frequency = np.array([1.0, 1e3])
    assert model.density(parameters, frequency, 3, host=True) ** 2 == approx(
        model.density(parameters, frequency, 3) ** 2 + (0.3e-12) ** 2, rel=1e-12)


# ---------------------------------------------------------------- units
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


# ---------------------------------------------------------------- parameter files
def test_parameters_round_trip(tmp_path):
    parameters = model.load(PARAMS)
    model.save(parameters, tmp_path / "params.json")
    assert model.load(tmp_path / "params.json") == parameters
    assert (parameters.half_a, parameters.tia_offset_v, parameters.comparator_offset_v) == (5.02e-7, 1.2e-3, 9e-3)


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
    {"unit_a": [1e-6] * 6}, {"unit_a": 1e-6}, {"unit_a": [1e-6] * 6 + [0.0]}, {"transimpedance_ohm": -2e5},
    {"extra": 1.0}, {"half_a": None}, {"half_a": "0.5u"}, {"half_a": 0.0}, {"half_a": -5e-7},
    {"tia_offset_v": float("nan")}, {"tia_offset_v": [0.001]}, {"tia_offset_v": True},
    {"comparator_offset_v": -0.009}, {"comparator_offset_v": float("inf")}, {"comparator_offset_v": "9m"},
])
def test_bad_parameter_fails(tmp_path, change):
    values = json.loads(PARAMS.read_text()) | change
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("name", ["leakage_a", "half_a", "tia_offset_v", "comparator_offset_v"])
def test_missing_parameter_fails(tmp_path, name):
    values = json.loads(PARAMS.read_text())
    del values[name]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


# ---------------------------------------------------------------- command line
def test_model_imports_no_command():
    tree = ast.parse(Path(model.__file__).read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("calla"):
            imported |= {f"{node.module}.{alias.name}" if node.module == "calla" else node.module for alias in node.names}
        elif isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names if alias.name.startswith("calla")}
    assert imported == {"calla.noise"}


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "calla.bench", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("error: SIGNOFF_DIR is not set")


def test_report_of_a_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "calla.bench", "report", str(tmp_path), str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such parameter file" in done.stderr
