# ------------------------------------------------------------------
# test_opamp_placement.py  finger order of the drawn op-amp
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import pairs, placement

LAYOUT = Path(__file__).parent.parent / "layout" / "tia_opamp.py"
KINDS = ("inp", "inn", "mirror", "load", "dummy")

PLACEMENT = list(placement.layout_values(LAYOUT, ["PLACEMENT"])["PLACEMENT"])


# ---------------------------------------------------------------- rules
def check_counts(entries):
    counts = pairs.counts(pairs.read_fingers(entries, KINDS))
    assert counts == {"inp": 10, "inn": 10, "mirror": 1, "load": 1, "dummy": 4}


def check_pair_centroids(entries):
    dx, dy = pairs.centroid_offset(pairs.read_fingers(entries, KINDS), "inp", "inn")
    assert abs(dx) <= 0.1 and abs(dy) <= 0.1, f"inp sits {dx:.2f} x {dy:.2f} pitches from inn"


def check_one_row_each(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    for group in (("inp", "inn"), ("mirror", "load")):
        rows = {finger.row for finger in fingers if finger.kind in group}
        assert len(rows) == 1, f"{' and '.join(group)} in rows {sorted(rows)}"


def check_load_side_by_side(entries):
    fingers = {finger.kind: finger for finger in pairs.read_fingers(entries, KINDS)
               if finger.kind in ("mirror", "load")}
    assert abs(fingers["mirror"].column - fingers["load"].column) == 1


def check_dummy_ends(entries):
    assert pairs.active_row_ends(pairs.read_fingers(entries, KINDS)) == []


def check_no_gaps(entries):
    assert pairs.gaps(pairs.read_fingers(entries, KINDS)) == []


CHECKS = [check_counts, check_pair_centroids, check_one_row_each, check_load_side_by_side,
          check_dummy_ends, check_no_gaps]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


# ---------------------------------------------------------------- bad tables
def pair_order(order):
    """Row 0 in the order given, A for inp and B for inn, between dummies"""
    index = {"A": 0, "B": 0}
    row = [("dummy0", 0, 0)]
    for column, letter in enumerate(order, 1):
        kind = "inp" if letter == "A" else "inn"
        row.append((f"{kind}{index[letter]}", 0, column))
        index[letter] += 1
    row.append(("dummy1", 0, len(order) + 1))
    return row + [entry for entry in PLACEMENT if entry[1] != 0]


def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


def test_mirrored_abba_passes():
    table = pair_order("ABBAABBAABBAABBAABBA")
    for check in CHECKS:
        check(table)


@pytest.mark.parametrize("check, bad", [
    (check_pair_centroids, lambda: pair_order("A" * 10 + "B" * 10)),
    (check_pair_centroids, lambda: pair_order("B" * 10 + "A" * 10)),
    (check_pair_centroids, lambda: pair_order("AB" * 10)),
    (check_pair_centroids, lambda: swapped("inp0", "inn9")),
    (check_counts, lambda: without("inp3")),
    (check_dummy_ends, lambda: swapped("dummy1", "inn9")),
    (check_dummy_ends, lambda: without("dummy3")),
    (check_load_side_by_side, lambda: swapped("load", "dummy3")),
    (check_no_gaps, lambda: without("inn4")),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, pairs.PlacementError)):
        check(bad())
