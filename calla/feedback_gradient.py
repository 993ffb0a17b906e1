# ------------------------------------------------------------------
# feedback_gradient.py  Rf/Rinj ratio error under an Rs gradient
# ------------------------------------------------------------------
"""Ratio error of the TIA feedback row under a linear sheet-resistance gradient.

Run as ``python3 -m calla.feedback_gradient LAYOUT --rs GX GY``, with the
gradient in % per um along x and y. PLACEMENT and PITCH are taken from the
layout script LAYOUT, which is imported, not run. Each unit is taken as
R0 * (1 + (GX * x + GY * y) / 100) at its position in um, and the error of
Rf/Rinj against its nominal 4/20 is worked out exactly, not to first order.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from calla import placement
from calla.placement import PlacementError

RF_UNITS = 4
RINJ_UNITS = 20
NOMINAL_RATIO = RF_UNITS / RINJ_UNITS

KINDS = ("rf", "rinj")
INDICES = {"rf": range(1, RF_UNITS + 1), "rinj": range(1, RINJ_UNITS + 1), "dummy": range(0, 2)}


@dataclass(frozen=True)
class Cell:
    name: str
    row: int
    column: int

    @property
    def kind(self):
        return kind_of(self.name)


@dataclass(frozen=True)
class Gradient:
    """A linear sheet-resistance gradient in % per um along x and y."""
    x: float = 0.0
    y: float = 0.0

    def at(self, cell, pitch):
        return self.x * cell.column * pitch[0] + self.y * cell.row * pitch[1]


# ---------------------------------------------------------------- placement
def kind_of(name):
    match = re.fullmatch(r"(rf|rinj|dummy)(0|[1-9]\d*)", name) if isinstance(name, str) else None
    if match is None:
        raise PlacementError(f"cell name {name!r} is none of rfN, rinjN, dummyN")
    kind, index = match.group(1), int(match.group(2))
    if index not in INDICES[kind]:
        allowed = INDICES[kind]
        raise PlacementError(f"cell {name}: {kind} runs from {allowed[0]} to {allowed[-1]} only")
    return kind


def read_placement(entries):
    """Cells from a table of (name, row, column), checked for form and overlap."""
    cells = tuple(Cell(*entry) for entry in placement.read_entries(entries, kind_of))
    for kind in KINDS:
        if not any(cell.kind == kind for cell in cells):
            raise PlacementError(f"placement holds no {kind} unit")
    return cells


def read_pitch(value):
    """(x, y) pitch in um, both positive and finite."""
    if not isinstance(value, (tuple, list)) or len(value) != 2:
        raise PlacementError(f"pitch {value!r} is not (x, y)")
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) \
                or not math.isfinite(number) or number <= 0:
            raise PlacementError(f"pitch {value!r} must hold two positive numbers")
    return (float(value[0]), float(value[1]))


def load_layout(path):
    """(cells, pitch) from the PLACEMENT and PITCH of a layout script, which is imported, not run."""
    values = placement.layout_values(path, ["PLACEMENT", "PITCH"])
    return read_placement(values["PLACEMENT"]), read_pitch(values["PITCH"])


def kind_counts(cells):
    counts = {"rf": 0, "rinj": 0, "dummy": 0}
    for cell in cells:
        counts[cell.kind] += 1
    return counts


def plain_order(cells):
    """The same cells in row 0: Rf units, then Rinj units, dummies split over both ends."""
    def by_index(cell):
        return int(re.search(r"\d+$", cell.name).group())

    def of_kind(kind):
        return sorted((cell for cell in cells if cell.kind == kind), key=by_index)

    dummies = of_kind("dummy")
    half = len(dummies) // 2
    order = dummies[:half] + of_kind("rf") + of_kind("rinj") + dummies[half:]
    return tuple(Cell(cell.name, 0, column) for column, cell in enumerate(order))


# ---------------------------------------------------------------- centroids
def centroids(cells, pitch=(1.0, 1.0)):
    """{"rf": (x, y), "rinj": (x, y)} in the unit of pitch."""
    result = {}
    for kind in KINDS:
        members = [cell for cell in cells if cell.kind == kind]
        result[kind] = (pitch[0] * sum(cell.column for cell in members) / len(members),
                        pitch[1] * sum(cell.row for cell in members) / len(members))
    return result


def centroid_offset(cells):
    """(dx, dy) of Rf's centroid from Rinj's, in pitches."""
    points = centroids(cells)
    return (points["rf"][0] - points["rinj"][0], points["rf"][1] - points["rinj"][1])


# ---------------------------------------------------------------- neighbours
def unflanked(cells):
    """Rf and Rinj units without a cell on each side in their row."""
    return placement.unflanked(cells, lambda cell: cell.kind != "dummy")


def active_row_ends(cells):
    """Cells at the end of a row that are not dummies."""
    return placement.active_row_ends(cells, lambda cell: cell.kind != "dummy")


# ---------------------------------------------------------------- ratio
def resistance(cells, kind, gradient, pitch):
    """Sum over the units of one resistor, in unit resistances R0."""
    return sum(1 + gradient.at(cell, pitch) / 100 for cell in cells if cell.kind == kind)


def ratio(cells, gradient, pitch):
    return resistance(cells, "rf", gradient, pitch) / resistance(cells, "rinj", gradient, pitch)


def ratio_error(cells, gradient, pitch):
    """Rf/Rinj against 4/20, in %."""
    return 100 * (ratio(cells, gradient, pitch) / NOMINAL_RATIO - 1)


# ---------------------------------------------------------------- report
def figure(value, digits):
    # Round first, so an error that cancels to within a rounding step prints as 0, not -0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def report(label, cells, gradient, pitch):
    prefix = f"{label}_" if label else ""
    lines = []
    for kind, (x, y) in centroids(cells, pitch).items():
        lines.append(f"{prefix}centroid_{kind}_x_um = {figure(x, 3)}")
        lines.append(f"{prefix}centroid_{kind}_y_um = {figure(y, 3)}")
    dx, dy = centroid_offset(cells)
    lines.append(f"{prefix}offset_x_pitch = {figure(dx, 4)}")
    lines.append(f"{prefix}offset_y_pitch = {figure(dy, 4)}")
    lines.append(f"{prefix}ratio_error_pct = {figure(ratio_error(cells, gradient, pitch), 5)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.feedback_gradient")
    parser.add_argument("layout", type=Path)
    parser.add_argument("--rs", type=float, nargs=2, required=True, metavar=("GX", "GY"),
                        help="sheet-resistance gradient in %% per um")
    arguments = parser.parse_args(argv)
    if not all(math.isfinite(value) for value in arguments.rs):
        print(f"error: gradient {arguments.rs} is not finite", file=sys.stderr)
        return 1
    try:
        cells, pitch = load_layout(arguments.layout)
    except PlacementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    gradient = Gradient(*arguments.rs)

    print(f"rs_gradient_x_pct_per_um = {gradient.x:g}")
    print(f"rs_gradient_y_pct_per_um = {gradient.y:g}")
    print(f"pitch_x_um = {pitch[0]:g}")
    print(f"pitch_y_um = {pitch[1]:g}")
    for line in report("", cells, gradient, pitch):
        print(line)
    for line in report("plain", plain_order(cells), gradient, pitch):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
