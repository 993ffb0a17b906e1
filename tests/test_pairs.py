# ------------------------------------------------------------------
# test_pairs.py  finger tables and centroids of matched pairs
# ------------------------------------------------------------------
import pytest

from calla import pairs
from calla.pairs import PlacementError

KINDS = ("inp", "inn", "dummy")


def table(order, row=0, start=0):
    """Entries for a string such as 'dABBAd', A for inp and B for inn."""
    index = {"A": 0, "B": 0, "d": 0}
    kind = {"A": "inp", "B": "inn", "d": "dummy"}
    entries = []
    for column, letter in enumerate(order, start):
        entries.append((f"{kind[letter]}{index[letter] + row * 100}", row, column))
        index[letter] += 1
    return entries


# ---------------------------------------------------------------- centroids
def test_abba_centroids_coincide():
    fingers = pairs.read_fingers(table("dABBAABBAd"), KINDS)
    assert pairs.centroid(fingers, "inp") == (4.5, 0.0)
    assert pairs.centroid_offset(fingers, "inp", "inn") == (0.0, 0.0)


def test_side_by_side_offset_has_its_sign_in_both_orders():
    fingers = pairs.read_fingers(table("dAABBd"), KINDS)
    assert pairs.centroid_offset(fingers, "inp", "inn") == (-2.0, 0.0)
    assert pairs.centroid_offset(fingers, "inn", "inp") == (2.0, 0.0)


def test_abab_is_off_by_one_pitch():
    fingers = pairs.read_fingers(table("dABABd"), KINDS)
    assert pairs.centroid_offset(fingers, "inp", "inn") == (-1.0, 0.0)


def test_rows_count_in_the_offset():
    entries = table("dAd") + table("dBd", row=1)
    fingers = pairs.read_fingers(entries, KINDS)
    assert pairs.centroid_offset(fingers, "inp", "inn") == (0.0, -1.0)
    assert pairs.centroid_offset(fingers, "inn", "inp") == (0.0, 1.0)


def test_centroid_of_a_missing_kind_fails():
    fingers = pairs.read_fingers(table("dAAd"), KINDS)
    with pytest.raises(PlacementError):
        pairs.centroid(fingers, "inn")


# ---------------------------------------------------------------- counts, ends, gaps
def test_counts():
    assert pairs.counts(pairs.read_fingers(table("dABBAd"), KINDS)) == {"dummy": 2, "inp": 2, "inn": 2}


def test_active_row_ends():
    assert pairs.active_row_ends(pairs.read_fingers(table("dABBAd"), KINDS)) == []
    assert pairs.active_row_ends(pairs.read_fingers(table("ABBAd"), KINDS)) == ["inp0"]
    assert pairs.active_row_ends(pairs.read_fingers(table("dABBA"), KINDS)) == ["inp1"]


def test_gaps():
    entries = [entry for entry in table("dABBAd") if entry[2] != 3]
    assert pairs.gaps(pairs.read_fingers(entries, KINDS)) == [(0, 3)]
    assert pairs.gaps(pairs.read_fingers(table("dABBAd"), KINDS)) == []


# ---------------------------------------------------------------- garbled tables
@pytest.mark.parametrize("entries", [
    [("inx0", 0, 0)],
    [("inp", 0, 0), ("inp", 0, 1)],
    [("inp0", 0, 0), ("inn0", 0, 0)],
    [("inp0", 0, -1)],
    [("inp0", 0)],
    [("inp01", 0, 0)],
    [("Inp0", 0, 0)],
    "inp0 0 0",
])
def test_garbled_table_fails(entries):
    with pytest.raises(PlacementError):
        pairs.read_fingers(entries, KINDS)
