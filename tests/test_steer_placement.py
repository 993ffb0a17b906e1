# ------------------------------------------------------------------
# test_steer_placement.py  rows and columns of the drawn steering
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import placement
from calla.placement import PlacementError

LAYOUT = Path(__file__).parent.parent / "layout" / "cancel_steer.py"
TABLES = placement.layout_values(LAYOUT, ["PLACEMENT", "UNIT_SELECT"])
PLACEMENT = list(TABLES["PLACEMENT"])
UNIT_SELECT = list(TABLES["UNIT_SELECT"])

UNITS = 8
SELECTS = ("sel0", "sel1", "sel2", "half")

# cascodes on the array's edge, the IN-side row next, the drivers last
ROWS = {"cas": 0, "in": 1, "dump": 2, "driver": 3}

# units each select pin steers: the binary weights, and the half unit on d7
WEIGHTS = {"sel0": [0], "sel1": [1, 2], "sel2": [3, 4, 5, 6], "half": [7]}


def kind_of(name):
    if name in SELECTS:
        return "driver"
    for kind in ("cas", "in", "dump"):
        if isinstance(name, str) and name.startswith(kind) and name[len(kind):].isdigit():
            return kind
    raise PlacementError(f"{name!r} is no cell of the steering")


def cells(entries):
    """{kind: {unit or select: (row, column)}}"""
    found = {kind: {} for kind in ROWS}
    for name, row, column in placement.read_entries(entries, kind_of):
        kind = kind_of(name)
        key = name if kind == "driver" else int(name[len(kind):])
        found[kind][key] = (row, column)
    return found


# ---------------------------------------------------------------- rules
def check_counts(entries):
    found = cells(entries)
    for kind in ("cas", "in", "dump"):
        assert sorted(found[kind]) == list(range(UNITS)), f"{kind}: units {sorted(found[kind])}"
    assert sorted(found["driver"]) == sorted(SELECTS)


def check_rows(entries):
    for kind, members in cells(entries).items():
        rows = {row for row, _ in members.values()}
        assert rows == {ROWS[kind]}, f"{kind} in rows {sorted(rows)}, not {ROWS[kind]}"


def check_unit_columns(entries):
    found = cells(entries)
    for unit in range(UNITS):
        columns = {found[kind][unit][1] for kind in ("cas", "in", "dump") if unit in found[kind]}
        assert len(columns) == 1, f"unit {unit} in columns {sorted(columns)}"


def check_in_pairs(entries):
    """Columns 2j and 2j + 1 share an IN strip, so the IN-side row must fill them all"""
    columns = sorted(column for _, column in cells(entries)["in"].values())
    assert columns == list(range(UNITS)), f"IN-side switches in columns {columns}"


def check_driver_row(entries):
    columns = sorted(column for _, column in cells(entries)["driver"].values())
    assert columns == list(range(len(SELECTS))), f"drivers in columns {columns}"


def check_weights(unit_select):
    assert len(unit_select) == UNITS
    for select, units in WEIGHTS.items():
        steered = [unit for unit, name in enumerate(unit_select) if name == select]
        assert steered == units, f"{select} steers units {steered}, not {units}"


CHECKS = [check_counts, check_rows, check_unit_columns, check_in_pairs, check_driver_row]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT)


def test_drawn_weights():
    check_weights(UNIT_SELECT)


# ---------------------------------------------------------------- bad tables
def moved(name, row=None, column=None):
    return [(n, row if n == name and row is not None else r, column if n == name and column is not None else c)
            for n, r, c in PLACEMENT]


def swapped(first, second):
    table = {first: second, second: first}
    return [(table.get(name, name), row, column) for name, row, column in PLACEMENT]


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name]


@pytest.mark.parametrize("check, bad", [
    (check_rows, lambda: swapped("cas3", "in3")),
    (check_rows, lambda: swapped("in5", "dump5")),
    (check_rows, lambda: swapped("dump0", "sel0")),
    (check_unit_columns, lambda: swapped("cas0", "cas1")),
    (check_unit_columns, lambda: swapped("in6", "in7")),
    (check_in_pairs, lambda: moved("in7", column=9)),
    (check_counts, lambda: without("dump4")),
    (check_driver_row, lambda: moved("half", column=5)),
])
def test_bad_placement_fails(check, bad):
    with pytest.raises((AssertionError, PlacementError)):
        check(bad())


@pytest.mark.parametrize("bad", [
    ["sel0", "sel1", "sel1", "sel1", "sel2", "sel2", "sel2", "half"],
    ["sel0", "sel1", "sel1", "sel2", "sel2", "sel2", "sel2"],
    ["half", "sel1", "sel1", "sel2", "sel2", "sel2", "sel2", "sel0"],
])
def test_bad_weights_fail(bad):
    with pytest.raises(AssertionError):
        check_weights(bad)


def test_garbled_table_fails():
    with pytest.raises(PlacementError):
        check_rows(PLACEMENT + [("cas9x", 0, 9)])
