# ------------------------------------------------------------------
# test_cmp_placement.py  finger order of the drawn search comparator
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import pairs, placement

LAYOUT = Path(__file__).parent.parent / "layout" / "search_cmp.py"
KINDS = ("out", "ref", "dummy", "platchout", "platchref", "setp", "resetp", "tail", "setn", "resetn",
         "clearlatchout", "clearlatchref", "cleardrainout", "cleardrainref", "nlatchout", "nlatchref",
         "invp", "qpa", "qpb", "qbpa", "qbpb", "qbpc", "invn", "qna", "qnb", "qbna", "qbnb", "qbnc")

# out-side fingers and their images on the ref side
IMAGES = {"out": "ref", "platchout": "platchref", "setp": "resetp", "setn": "resetn",
          "clearlatchout": "clearlatchref", "cleardrainout": "cleardrainref", "nlatchout": "nlatchref"}
PAIR_ROW = 4

PLACEMENT = list(placement.layout_values(LAYOUT, ["PLACEMENT"])["PLACEMENT"])


# ---------------------------------------------------------------- rules
def check_counts(entries):
    counts = pairs.counts(pairs.read_fingers(entries, KINDS))
    assert counts == {kind: 1 for kind in KINDS} | {"out": 4, "ref": 4, "dummy": 2}


def check_pair_centroids(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    dx, dy = pairs.centroid_offset(fingers, "out", "ref")
    assert abs(dx) <= 0.1 and abs(dy) <= 0.1, f"out sits {dx:.2f} x {dy:.2f} pitches from ref"


def check_pair_row(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    rows = {finger.row for finger in fingers if finger.kind in ("out", "ref", "dummy")}
    assert rows == {PAIR_ROW}, f"pair fingers and dummies in rows {sorted(rows)}"


def check_dummy_ends(entries):
    fingers = [finger for finger in pairs.read_fingers(entries, KINDS) if finger.row == PAIR_ROW]
    ends = pairs.active_row_ends(fingers)
    assert ends == [], f"pair fingers at a row end: {ends}"


def check_mirrored(entries):
    fingers = pairs.read_fingers(entries, KINDS)
    images = IMAGES | {ref: out for out, ref in IMAGES.items()}
    for row in {finger.row for finger in fingers if finger.kind in images}:
        members = [finger for finger in fingers if finger.row == row]
        ends = min(finger.column for finger in members) + max(finger.column for finger in members)
        sites = {finger.column: finger.kind for finger in members}
        for finger in members:
            if finger.kind not in images:
                continue
            image = sites.get(ends - finger.column)
            assert image == images[finger.kind], f"{finger.name} faces {image} across the axis"
            if finger.kind in IMAGES and finger.kind != "out":
                assert 2 * finger.column < ends, f"{finger.name} lies right of the axis"


def check_no_gaps(entries):
    assert pairs.gaps(pairs.read_fingers(entries, KINDS)) == []


CHECKS = [check_counts, check_pair_centroids, check_pair_row, check_dummy_ends, check_mirrored, check_no_gaps]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


# ---------------------------------------------------------------- bad tables
def pair_order(order):
    """The pair's row in the order given, A for out and B for ref, between dummies"""
    index = {"A": 0, "B": 0}
    row = [("dummy0", PAIR_ROW, 0)]
    for column, letter in enumerate(order, 1):
        kind = "out" if letter == "A" else "ref"
        row.append((f"{kind}{index[letter]}", PAIR_ROW, column))
        index[letter] += 1
    row.append(("dummy1", PAIR_ROW, len(order) + 1))
    return row + [entry for entry in PLACEMENT if entry[1] != PAIR_ROW]


def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


def test_mirrored_abba_passes():
    table = pair_order("ABBABAAB")
    for check in CHECKS:
        check(table)


@pytest.mark.parametrize("check, bad", [
    (check_pair_centroids, lambda: pair_order("AAAABBBB")),
    (check_pair_centroids, lambda: pair_order("ABABABAB")),
    (check_pair_centroids, lambda: swapped("out0", "ref0")),
    (check_pair_centroids, lambda: swapped("out3", "ref3")),
    (check_dummy_ends, lambda: swapped("dummy0", "out0")),
    (check_dummy_ends, lambda: swapped("dummy1", "ref3")),
    (check_pair_row, lambda: swapped("dummy1", "qbnc")),
    (check_mirrored, lambda: swapped("nlatchout", "nlatchref")),
    (check_mirrored, lambda: swapped("platchout", "setp")),
    (check_mirrored, lambda: swapped("cleardrainref", "clearlatchref")),
    (check_counts, lambda: without("ref3")),
    (check_no_gaps, lambda: without("tail")),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, pairs.PlacementError)):
        check(bad())
