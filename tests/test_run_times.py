# ------------------------------------------------------------------
# test_run_times.py  known answers for the run-time sums
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def make_run(root, relative, start, end):
    folder = root / "spec" / relative
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))


def test_sums_by_bench(tmp_path):
    make_run(tmp_path, "search/tt_light_0", 1000, 1030)
    make_run(tmp_path, "search/ss_cold_light_0", 1000, 1045)
    make_run(tmp_path, "offset/tt", 2000, 2002)
    make_run(tmp_path, "model/tt/noise7", 3000, 3007)
    times = run_times.bench_times(tmp_path)
    assert times == {"search": (2, 75.0), "offset": (1, 2.0), "model": (1, 7.0)}


def test_table_puts_the_longest_first(tmp_path):
    make_run(tmp_path, "offset/tt", 0, 5)
    make_run(tmp_path, "search/tt", 0, 50)
    rows = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    assert rows[2] == "| search | 1 | 50 |"
    assert rows[3] == "| offset | 1 | 5 |"
    assert rows[4] == "| total | 2 | 55 |"


def test_table_in_the_other_order(tmp_path):
    make_run(tmp_path, "offset/tt", 0, 50)
    make_run(tmp_path, "search/tt", 0, 5)
    rows = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    assert rows[2] == "| offset | 1 | 50 |"
    assert rows[3] == "| search | 1 | 5 |"


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "offset/tt", 0, 5)
    (tmp_path / "spec" / "offset" / "tt" / "run.log").unlink()
    with pytest.raises(run_times.RunTimeError, match="no run.log"):
        run_times.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "offset/tt", 10, 5)
    with pytest.raises(run_times.RunTimeError, match="older"):
        run_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_times.RunTimeError, match="no run folder"):
        run_times.bench_times(tmp_path)
