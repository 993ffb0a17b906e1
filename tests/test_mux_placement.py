# ------------------------------------------------------------------
# test_mux_placement.py  placement rules of the drawn test mux
# ------------------------------------------------------------------
from pathlib import Path

import pytest

from calla import placement

LAYOUT = Path(__file__).parent.parent / "layout" / "test_mux.py"

TABLES = placement.layout_values(LAYOUT, ["PLACEMENT", "DEVICES"])
PLACEMENT = list(TABLES["PLACEMENT"])
DEVICES = dict(TABLES["DEVICES"])

DRIVERS = ("itsn", "itsp", "ithn", "ithp", "iton", "itop")
BULK = {0: "vss", 1: "vdd"}


# ---------------------------------------------------------------- reading
def sites(entries, devices):
    """{(row, column): device}, with every device of the table placed once"""
    def kind_of(name):
        if name not in devices:
            raise placement.PlacementError(f"{name} is no device of the test mux")
        return name

    checked = placement.read_entries(entries, kind_of)
    missing = sorted(set(devices) - {name for name, _, _ in checked})
    if missing:
        raise placement.PlacementError(f"devices not placed: {', '.join(missing)}")
    return {(row, column): name for name, row, column in checked}


def strips(devices, name):
    return devices[name][2]


def columns_holding(entries, devices, net):
    return {column for (_, column), name in sites(entries, devices).items() if net in strips(devices, name)}


# ---------------------------------------------------------------- rules
def check_every_device_once(entries, devices):
    assert sorted(sites(entries, devices).values()) == sorted(devices)


def check_in_on_s2_only(entries, devices):
    touching = sorted(name for name in devices if "in" in strips(devices, name))
    assert touching == ["s2n", "s2p"], f"IN touches {touching}"


def check_in_on_shared_strip(entries, devices):
    for name in devices:
        found = [index for index, net in enumerate(strips(devices, name)) if net == "in"]
        if not found:
            continue
        assert len(found) == 1, f"{name} has IN on {len(found)} strips"
        assert 0 < found[0] < len(strips(devices, name)) - 1, f"{name} has IN on an outer strip"


def check_s3_beside_middle(entries, devices):
    placed = sites(entries, devices)
    for (row, column), name in placed.items():
        if name not in ("s3n", "s3p"):
            continue
        own = strips(devices, name)
        facing = []
        for step, near, far in ((-1, 0, -1), (1, -1, 0)):
            neighbour = placed.get((row, column + step))
            if neighbour is not None and devices[neighbour][0] != "riso":
                facing.append((own[near], strips(devices, neighbour)[far]))
        assert ("middle", "middle") in facing, f"{name} faces {facing}, not middle on middle"


def check_middle_short(entries, devices):
    columns = sorted(columns_holding(entries, devices, "middle"))
    assert columns == list(range(columns[0], columns[-1] + 1)), f"middle spreads over columns {columns}"
    assert len(columns) <= 3, f"middle spreads over {len(columns)} columns"


def check_drivers_apart(entries, devices):
    placed = sites(entries, devices)
    quiet = columns_holding(entries, devices, "in") | columns_holding(entries, devices, "middle")
    for (_, column), name in placed.items():
        if name in DRIVERS:
            nearest = min(abs(column - other) for other in quiet)
            assert nearest >= 2, f"{name} stands {nearest} column from IN or middle"


def check_columns_face(entries, devices):
    placed = sites(entries, devices)
    for (row, column), name in placed.items():
        if row != 0 or (1, column) not in placed:
            continue
        lower, upper = strips(devices, name), strips(devices, placed[(1, column)])
        assert len(lower) == len(upper), f"column {column} has {len(lower)} and {len(upper)} strips"
        for low, high in zip(lower, upper):
            assert low == high or (low, high) == (BULK[0], BULK[1]), f"column {column}: {low} faces {high}"


CHECKS = [check_every_device_once, check_in_on_s2_only, check_in_on_shared_strip, check_s3_beside_middle,
          check_middle_short, check_drivers_apart, check_columns_face]


@pytest.mark.parametrize("check", CHECKS)
def test_drawn_placement(check):
    check(PLACEMENT, DEVICES)


# ---------------------------------------------------------------- bad tables
def swapped_columns(first, second):
    """The table with the columns of devices first and second exchanged"""
    column = {name: column for name, _, column in PLACEMENT}
    a, b = column[first], column[second]
    table = {a: b, b: a}
    return [(name, row, table.get(old, old)) for name, row, old in PLACEMENT], DEVICES


def restrung(name, nets):
    devices = dict(DEVICES)
    cell, gate, _ = devices[name]
    devices[name] = (cell, gate, nets)
    return PLACEMENT, devices


def without(name):
    return [entry for entry in PLACEMENT if entry[0] != name], DEVICES


@pytest.mark.parametrize("check, bad", [
    (check_every_device_once, lambda: without("s2p")),
    (check_in_on_s2_only, lambda: restrung("s1n", ("in", "middle"))),
    (check_in_on_shared_strip, lambda: restrung("s2n", ("in", "middle", "middle"))),
    (check_in_on_shared_strip, lambda: restrung("s2p", ("in", "in", "middle"))),
    (check_s3_beside_middle, lambda: swapped_columns("s3n", "tn")),
    (check_s3_beside_middle, lambda: restrung("s3n", ("vcm", "middle"))),
    (check_middle_short, lambda: swapped_columns("s3n", "itsn")),
    (check_drivers_apart, lambda: swapped_columns("itsn", "riso")),
    (check_drivers_apart, lambda: swapped_columns("iton", "s3n")),
    (check_columns_face, lambda: restrung("s1p", ("middle", "inject"))),
])
def test_bad_placement_fails(check, bad):
    entries, devices = bad()
    with pytest.raises((AssertionError, placement.PlacementError)):
        check(entries, devices)
