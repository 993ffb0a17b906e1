# ------------------------------------------------------------------
# test_feedback_placement.py  matching rules of the drawn feedback row
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import feedback_gradient, placement

LAYOUT = Path(__file__).parent.parent / "layout" / "tia_feedback.py"


PLACEMENT = list(placement.layout_values(LAYOUT, ["PLACEMENT"])["PLACEMENT"])


# ---------------------------------------------------------------- rules
def check_names(entries):
    # read_placement refuses a name placed twice or not of the block
    feedback_gradient.read_placement(entries)


def check_counts(entries):
    counts = feedback_gradient.kind_counts(feedback_gradient.read_placement(entries))
    assert counts == {"rf": 4, "rinj": 20, "dummy": 2}


def check_one_row(entries):
    rows = {row for _, row, _ in entries}
    assert len(rows) == 1, f"cells in rows {sorted(rows)}"


def check_ends(entries):
    cells = feedback_gradient.read_placement(entries)
    assert feedback_gradient.active_row_ends(cells) == []


def check_neighbours(entries):
    cells = feedback_gradient.read_placement(entries)
    assert feedback_gradient.unflanked(cells) == []


def check_centroids(entries):
    dx, dy = feedback_gradient.centroid_offset(feedback_gradient.read_placement(entries))
    assert abs(dx) <= 0.5 and abs(dy) <= 0.5, f"Rf sits {dx:.3f} x {dy:.3f} pitches from Rinj"


CHECKS = [check_names, check_counts, check_one_row, check_ends, check_neighbours, check_centroids]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


# ---------------------------------------------------------------- bad tables
def renamed(old, new):
    return [(new if name == old else name, row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


def moved(name, row, column):
    return [(cell, row, column) if cell == name else (cell, old_row, old_column)
            for cell, old_row, old_column in PLACEMENT]


def plain():
    return [(cell.name, cell.row, cell.column)
            for cell in feedback_gradient.plain_order(feedback_gradient.read_placement(PLACEMENT))]


def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


@pytest.mark.parametrize("check, bad", [
    (check_names, lambda: renamed("dummy1", "rinj3")),
    (check_names, lambda: renamed("rf2", "rf1")),
    (check_counts, lambda: without("rf2")),
    (check_counts, lambda: without("rinj7")),
    (check_counts, lambda: without("dummy1")),
    (check_one_row, lambda: moved("dummy1", 1, 25)),
    (check_ends, lambda: without("dummy0")),
    (check_ends, lambda: without("dummy1")),
    (check_ends, lambda: swapped("dummy1", "rinj20")),
    (check_neighbours, lambda: without("dummy0")),
    (check_neighbours, lambda: without("rinj10")),
    (check_neighbours, lambda: moved("dummy1", 0, 26)),
    (check_centroids, plain),
    (check_centroids, lambda: swapped("rf1", "rinj20")),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, feedback_gradient.PlacementError)):
        check(bad())


# Rf at columns 1 to 4 and Rinj at 5 to 24, or rf1 moved from column 21 to 24
@pytest.mark.parametrize("bad", [plain, lambda: swapped("rf1", "rinj20")])
def test_fails_on_centroids_alone(bad):
    table = bad()
    for check in CHECKS:
        if check is not check_centroids:
            check(table)
    with pytest.raises(AssertionError):
        check_centroids(table)


def test_swap_within_one_resistor_keeps_the_centroid():
    table = swapped("rinj1", "rinj20")
    for check in CHECKS:
        check(table)
