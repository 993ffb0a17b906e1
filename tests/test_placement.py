# ------------------------------------------------------------------
# test_placement.py  common-centroid rules of the drawn sink array
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import gradient, placement

LAYOUT = Path(__file__).parent.parent / "layout" / "cancel_array.py"


PLACEMENT = list(placement.layout_values(LAYOUT, ["PLACEMENT"])["PLACEMENT"])


# ---------------------------------------------------------------- rules
def check_names(entries):
    # read_placement refuses a name placed twice or not of the block
    gradient.read_placement(entries)


def check_counts(entries):
    counts = gradient.group_counts(gradient.read_placement(entries))
    assert counts == {"ref": 7, "bit2": 4, "bit1": 2, "bit0": 1}


def check_centroids(entries):
    spread_x, spread_y = gradient.centroid_spread(gradient.read_placement(entries))
    assert spread_x <= 0.5 and spread_y <= 0.5, f"centroids spread {spread_x:.3f} x {spread_y:.3f} pitches"


def check_neighbours(entries):
    cells = gradient.read_placement(entries)
    assert gradient.unflanked(cells) == []
    assert gradient.active_row_ends(cells) == []


CHECKS = [check_names, check_counts, check_centroids, check_neighbours]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


# ---------------------------------------------------------------- bad tables
def renamed(old, new):
    return [(new if name == old else name, row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


def plain():
    return [(cell.name, cell.row, cell.column)
            for cell in gradient.plain_order(gradient.read_placement(PLACEMENT))]


def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


@pytest.mark.parametrize("check, bad", [
    (check_names, lambda: renamed("dummy1", "unit3")),
    (check_counts, lambda: renamed("unit6", "ref7")),
    (check_counts, lambda: without("unit0")),
    (check_centroids, plain),
    (check_centroids, lambda: swapped("unit3", "ref6")),
    (check_neighbours, lambda: without("dummy0")),
    (check_neighbours, lambda: without("dummy2")),
    (check_neighbours, lambda: without("unit5")),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, gradient.PlacementError)):
        check(bad())


def test_plain_order_fails_on_centroids_alone():
    table = plain()
    for check in (check_names, check_counts, check_neighbours):
        check(table)
    with pytest.raises(AssertionError):
        check_centroids(table)
