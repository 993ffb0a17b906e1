# ------------------------------------------------------------------
# test_thd.py  known answers for the THD measurement
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from calla import thd

PERIODS = 4
COUNT = 4000


def tone(*harmonics):
    """Samples of PERIODS periods: harmonics as (order, amplitude, phase)."""
    time = np.arange(COUNT) / COUNT * PERIODS
    return 0.8 + sum(amplitude * np.sin(2 * math.pi * order * time + phase)
                     for order, amplitude, phase in harmonics)


def test_second_harmonic_at_one_percent_is_minus_40():
    distortion, fundamental = thd.thd(tone((1, 0.4, 0), (2, 0.004, 0.3)), PERIODS)
    assert distortion == pytest.approx(-40.0, abs=0.01)
    assert fundamental == pytest.approx(0.4, rel=1e-9)


def test_harmonics_add_as_powers():
    distortion, _ = thd.thd(tone((1, 0.4, 0), (2, 0.004, 0), (3, 0.0004, 1.0)), PERIODS)
    assert distortion == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.001)


def test_ninth_counts_and_tenth_does_not():
    ninth, _ = thd.thd(tone((1, 1.0, 0), (9, 1e-3, 0)), PERIODS)
    tenth, _ = thd.thd(tone((1, 1.0, 0), (10, 1e-3, 0)), PERIODS)
    assert ninth == pytest.approx(-60.0, abs=0.01)
    assert tenth < -200


def test_dc_and_noise_floor_do_not_count():
    distortion, _ = thd.thd(tone((1, 0.4, 0)) + 0.3, PERIODS)
    assert distortion < -200


def test_window_takes_the_last_whole_periods():
    step = 1e-6
    time = np.arange(0, 5.5e-3, step)
    value = np.where(time < 1.5e-3, 5.0, 0.8 + 0.4 * np.sin(2 * math.pi * 1e3 * time))
    window = thd.coherent_window(time, value, 1e3, 4)
    assert len(window) == 4000
    assert thd.thd(window, 4)[0] < -100


@pytest.mark.parametrize("step", [0.7e-6, 3e-6])
def test_window_refuses_incoherent_steps(step):
    time = np.arange(0, 5e-3, step)
    with pytest.raises(thd.ThdError):
        thd.coherent_window(time, np.sin(time), 1e3, 4)


def test_window_refuses_a_short_record():
    time = np.arange(0, 2e-3, 1e-6)
    with pytest.raises(thd.ThdError):
        thd.coherent_window(time, np.sin(time), 1e3, 4)


def test_main_on_a_missing_file_fails(tmp_path, capsys):
    assert thd.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_main_on_a_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "thd_out.txt").write_text("0 0.8\n1e-6 garbage\n")
    assert thd.main([str(tmp_path)]) == 1


def test_main_reads_wrdata_columns(tmp_path, capsys):
    time = np.arange(0, 5e-3, 1e-6)
    out = 0.8 - 0.4 * np.sin(2 * math.pi * 1e3 * time) + 0.0004 * np.sin(2 * math.pi * 3e3 * time)
    np.savetxt(tmp_path / "thd_out.txt", np.column_stack([time, out]))
    assert thd.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-60.0, abs=0.01)
