# ------------------------------------------------------------------
# test_linearity.py  known answers for the code linearity table
# ------------------------------------------------------------------
import functools

import pytest

from calla import linearity
from calla.model import ModelError

approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


def test_worst_code_error_in_both_orders():
    small = (0.001, 0.0, 0.0, 0.0, 0.0, 0.0, -0.004)
    large = (-0.003, 0.003, 0.002, 0.0, 0.0, 0.0, 0.0)
    for errors in ({"a": small, "b": large}, {"b": large, "a": small}):
        rows = linearity.worst(errors)
        assert rows[0][1:3] == (0.0, 0.0)
        assert rows[1][:3] == approx((1, -3e-9, -0.3)) and rows[1][3] == "b"
        assert rows[3][:3] == approx((3, 2e-9, 0.2 / 3)) and rows[3][3] == "b"
        assert rows[4][:3] == approx((4, -4e-9, -0.1)) and rows[4][3] == "a"


def test_unit_errors_from_ratio_logs(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("".join(f"unit{k}_error_pct = {k / 10 - 0.3:.3e}\n" for k in range(7)))
    found = linearity.unit_errors(tmp_path)
    assert found["tt_sample_1"] == approx(tuple((k / 10 - 0.3) / 100 for k in range(7)))


def test_ratio_log_without_unit_errors_fails(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("error_pct = 0.3\nunit0_error_pct = garbled\n")
    with pytest.raises(ModelError):
        linearity.unit_errors(tmp_path)
    with pytest.raises(ModelError):
        linearity.unit_errors(tmp_path / "absent")


def test_table_has_a_row_per_code():
    rows = linearity.worst({"tt": (0.001, 0.0, 0.0, 0.0, 0.0, 0.0, -0.004)})
    text = linearity.table(rows, 1)
    assert text.splitlines()[0].startswith("Cancellation error of every code over 1 runs")
    assert "| 0 | +0.00000 | - | - |" in text
    assert "| 7 | -0.00300 | -0.043 | tt |" in text
