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


@pytest.mark.parametrize("offset_end, search_end", [(5, 50), (50, 5)])
def test_table_puts_the_longest_first(tmp_path, offset_end, search_end):
    make_run(tmp_path, "offset/tt", 0, offset_end)
    make_run(tmp_path, "search/tt", 0, search_end)
    rows = run_times.table(run_times.bench_times(tmp_path)).splitlines()
    longest, shortest = sorted([("offset", offset_end), ("search", search_end)], key=lambda item: -item[1])
    assert rows[2] == f"| {longest[0]} | 1 | {longest[1]} |"
    assert rows[3] == f"| {shortest[0]} | 1 | {shortest[1]} |"
    assert rows[4] == "| total | 2 | 55 |"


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
