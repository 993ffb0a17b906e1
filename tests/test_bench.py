# ------------------------------------------------------------------
# test_bench.py  known answers for the model bench's figures
# ------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from calla import bench, blocks, model, rawfile
from calla.model import ModelError

PARAMS = Path(__file__).parent / "cases" / "model_params.json"

# the noise case's input-referred density: 1 kOhm and 2 kOhm in series at 27 C
CASE_WHITE = math.sqrt(4 * 1.380649e-23 * 300.15 / 3e3)


def white_model(density):
    quiet = {name: 0.0 for name in ("unit_white", "reference_white", "opamp_white", "board_white", "leakage_a")}
    return dataclasses.replace(model.load(PARAMS), **quiet, rf_white=density, rf_corner_hz=0.0)


# ---------------------------------------------------------------- model against the circuit
def test_circuit_noise_leaves_out_the_host_allowance(noise_raw):
    plot = rawfile.read(noise_raw)
    assert blocks.circuit_in_rms(plot) == pytest.approx(CASE_WHITE * math.sqrt(20e3 - 1), rel=2e-3)
    assert blocks.circuit_in_rms(plot, 0.5, 10) == pytest.approx(CASE_WHITE * math.sqrt(9.5), rel=2e-3)


@pytest.mark.parametrize("ratio_db", [1.0, -0.5])
def test_noise_error_at_full_code_and_in_the_pulse_band(noise_raw, ratio_db):
    parameters = white_model(CASE_WHITE * 10 ** (ratio_db / 20))
    figures = bench.noise_figures(parameters, 7, rawfile.read(noise_raw))
    assert figures["noise_err_db"] == pytest.approx(abs(ratio_db), abs=2e-3)
    assert figures["pulse_err_db"] == pytest.approx(abs(ratio_db), abs=2e-3)
    assert figures["model_pulse_pa"] == pytest.approx(CASE_WHITE * 10 ** (ratio_db / 20) * math.sqrt(9.5) * 1e12,
                                                      rel=1e-9)
    assert figures["circuit_in_rms_pa"] == pytest.approx(CASE_WHITE * math.sqrt(20e3 - 1) * 1e12, rel=2e-3)


def test_noise_error_at_code_three_carries_its_code(noise_raw):
    parameters = white_model(CASE_WHITE * 10 ** (1.2 / 20))
    figures = bench.noise_figures(parameters, 3, rawfile.read(noise_raw))
    assert set(figures) == {"noise_err3_db", "model_in_rms3_pa", "circuit_in_rms3_pa"}
    assert figures["noise_err3_db"] == pytest.approx(1.2, abs=2e-3)


def test_range_is_the_worst_record_in_either_order():
    figures = {"record_a_dr_db": 80.9, "record_a_dr_host_db": 83.6, "record_b_dr_db": 84.6, "record_b_dr_host_db": 78.9}
    assert bench.ranges(figures, ["a", "b"]) == {"dr_db": 80.9, "dr_host_db": 78.9}
    assert bench.ranges(figures, ["b", "a"]) == {"dr_db": 80.9, "dr_host_db": 78.9}
    with pytest.raises(ModelError):
        bench.ranges(figures, [])
    with pytest.raises(ModelError, match="record_c_dr_db"):
        bench.ranges(figures, ["a", "c"])


def test_printed_figures_read_back_by_name():
    figures = {"noise_err_db": 0.25, "noise_err3_db": 1.75, "dr_db": 80.9, "dr_host_db": 78.2}
    text = bench.show(figures)
    assert {name: blocks.printed(text, name) for name in figures} == figures


def test_circuit_noise_without_the_host_source_fails(noise_raw):
    plot = rawfile.read(noise_raw)
    plot = {name: value for name, value in plot.items() if "xisink_host" not in name}
    plot["inoise_spectrum"] = plot["onoise_spectrum"] = np.hypot(np.real(plot["onoise_r1"]), np.real(plot["onoise_r2"]))
    with pytest.raises(ModelError, match="xisink_host"):
        bench.noise_figures(white_model(CASE_WHITE), 3, plot)


@pytest.mark.parametrize("text", ["", "Title: noise\nNo. Variables: 3\n", "Title: x\nVariables:\n\t0\tfrequency\n"])
def test_garbled_noise_raw_file_fails(tmp_path, text):
    path = tmp_path / "noise_density.raw"
    path.write_text(text)
    with pytest.raises(rawfile.RawError):
        bench.noise_figures(white_model(CASE_WHITE), 3, rawfile.read(path))
