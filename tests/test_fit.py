# ------------------------------------------------------------------
# test_fit.py  known answers for the gain and offset fit
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from calla import fit

TIME = np.arange(0, 2e-3, 1e-6)
RESIDUAL = 2e-6 * np.sin(2 * math.pi * 1e3 * TIME)


def test_inverting_gain_and_offset():
    out = 0.8 + 0.012 - 200e3 * RESIDUAL
    gain, mean, misfit = fit.fit(TIME, out, 1e3, 2e-6)
    assert gain == pytest.approx(200e3, rel=1e-9)
    assert mean == pytest.approx(0.812, abs=1e-12)
    assert misfit < 1e-9


def test_swapped_polarity_gives_negative_gain():
    gain, _, _ = fit.fit(TIME, 0.8 + 200e3 * RESIDUAL, 1e3, 2e-6)
    assert gain == pytest.approx(-200e3, rel=1e-9)


def test_small_phase_lag_keeps_the_magnitude():
    out = 0.8 - 0.4 * np.sin(2 * math.pi * 1e3 * TIME - 0.02)
    gain, _, _ = fit.fit(TIME, out, 1e3, 2e-6)
    assert gain == pytest.approx(200e3, rel=1e-9)


def test_distortion_shows_as_misfit():
    out = 0.8 - 200e3 * RESIDUAL + 0.004 * np.sin(2 * math.pi * 2e3 * TIME)
    _, _, misfit = fit.fit(TIME, out, 1e3, 2e-6)
    assert misfit == pytest.approx(0.004 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("time, ipk", [(TIME[:500], 2e-6), (TIME, 0.0)])
def test_bad_records_fail(time, ipk):
    with pytest.raises(fit.FitError):
        fit.fit(time, np.full_like(time, 0.8), 1e3, ipk)


def test_main_prints_gain_and_offset(tmp_path, capsys):
    out = 0.8 - 0.005 - 199e3 * RESIDUAL
    np.savetxt(tmp_path / "main_out.txt", np.column_stack([TIME, out, TIME, np.full_like(TIME, 0.8)]))
    assert fit.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_kohm"]) == pytest.approx(199.0, abs=1e-3)
    assert float(printed["offset_mv"]) == pytest.approx(-5.0, abs=1e-3)


def test_main_fails_on_a_missing_vector(tmp_path, capsys):
    np.savetxt(tmp_path / "main_out.txt", np.column_stack([TIME, 0.8 - 200e3 * RESIDUAL]))
    assert fit.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
