# ------------------------------------------------------------------
# pairs.py  finger tables of the drawn matched pairs
# ------------------------------------------------------------------
"""Finger order of matched devices, as a layout script's PLACEMENT states it.

Each entry is (name, row, column), one finger a site. A name is a device
kind followed by an optional index (inp3, ref, dummy0), and the kinds that a
block may hold are given by the caller. Positions are counted in finger
pitches, so a centroid offset is in pitches too.
"""
import re
from dataclasses import dataclass

from calla import placement
from calla.placement import PlacementError


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    row: int
    column: int


def kind_reader(kinds):
    """A function giving the kind of a name, refusing kinds not in kinds."""
    kinds = tuple(kinds)

    def kind_of(name):
        match = re.fullmatch(r"([a-z]+?)(0|[1-9]\d*)?", name) if isinstance(name, str) else None
        if match is None or match.group(1) not in kinds:
            raise PlacementError(f"finger name {name!r} is no kind of {', '.join(kinds)}")
        return match.group(1)

    return kind_of


def read_fingers(entries, kinds):
    """Fingers from a table of (name, row, column), checked for form and overlap."""
    kind_of = kind_reader(kinds)
    return tuple(Finger(name, kind_of(name), row, column)
                 for name, row, column in placement.read_entries(entries, kind_of))


def counts(fingers):
    found = {}
    for finger in fingers:
        found[finger.kind] = found.get(finger.kind, 0) + 1
    return found


def centroid(fingers, kind):
    """(column, row) mean of one kind's fingers."""
    chosen = [finger for finger in fingers if finger.kind == kind]
    if not chosen:
        raise PlacementError(f"no finger of kind {kind}")
    return (sum(finger.column for finger in chosen) / len(chosen),
            sum(finger.row for finger in chosen) / len(chosen))


def centroid_offset(fingers, first, second):
    """(dx, dy) in pitches from the centroid of kind second to that of kind first."""
    (x1, y1), (x2, y2) = centroid(fingers, first), centroid(fingers, second)
    return (x1 - x2, y1 - y2)


def active_row_ends(fingers):
    """Names of fingers other than dummies at the end of a row."""
    return placement.active_row_ends(fingers, lambda finger: finger.kind != "dummy")


def gaps(fingers):
    """(row, column) sites left empty between the first and last finger of a row."""
    empty = []
    for row in sorted({finger.row for finger in fingers}):
        columns = {finger.column for finger in fingers if finger.row == row}
        empty += [(row, column) for column in range(min(columns), max(columns) + 1) if column not in columns]
    return empty
