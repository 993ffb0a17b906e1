# ------------------------------------------------------------------
# test_bias_placement.py  finger order of the drawn bias mirror
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import pairs, placement

LAYOUT = Path(__file__).parent.parent / "layout" / "bias_mirror.py"
KINDS = ("out", "ref", "outcas", "refcas", "diode", "cas", "weak", "start", "dummy")
MATCHED = [("out", "ref"), ("outcas", "refcas"), ("diode", "cas")]

PLACEMENT = list(placement.layout_values(LAYOUT, ["PLACEMENT"])["PLACEMENT"])


# ---------------------------------------------------------------- rules
def check_counts(entries):
    counts = pairs.counts(pairs.read_fingers(entries, KINDS))
    assert counts == {"out": 2, "ref": 1, "outcas": 2, "refcas": 1, "diode": 2, "cas": 1,
                      "weak": 1, "start": 1, "dummy": 6}


def check_centroids(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    for first, second in MATCHED:
        dx, dy = pairs.centroid_offset(fingers, first, second)
        assert abs(dx) <= 0.1 and dy == 0, f"{first} sits {dx:.2f} x {dy:.2f} pitches from {second}"


def check_dummy_ends(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    matched = {kind for pair in MATCHED for kind in pair}
    rows = {finger.row for finger in fingers if finger.kind in matched}
    ends = pairs.active_row_ends([finger for finger in fingers if finger.row in rows])
    assert ends == [], f"matched fingers at a row end: {ends}"


def check_no_gaps(entries):
    assert pairs.gaps(pairs.read_fingers(entries, KINDS)) == []


CHECKS = [check_counts, check_centroids, check_dummy_ends, check_no_gaps]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


# ---------------------------------------------------------------- bad tables
def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


@pytest.mark.parametrize("check, bad", [
    (check_centroids, lambda: swapped("ref", "out0")),
    (check_centroids, lambda: swapped("ref", "out1")),
    (check_centroids, lambda: swapped("refcas", "outcas1")),
    (check_centroids, lambda: swapped("cas", "diode0")),
    (check_dummy_ends, lambda: swapped("dummy0", "out0")),
    (check_dummy_ends, lambda: swapped("dummy5", "diode1")),
    (check_counts, lambda: without("out1")),
    (check_no_gaps, lambda: without("ref")),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, pairs.PlacementError)):
        check(bad())
