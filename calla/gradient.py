# ------------------------------------------------------------------
# gradient.py  group ratio error of the sink array under gradients
# ------------------------------------------------------------------
"""Ratio error of each binary group of cancel_array under linear gradients.

Run as ``python3 -m calla.gradient RUNDIR LAYOUT --vt GX GY --rss GX GY``:
reads the sensitivities that the gradient bench wrote to RUNDIR/run.log
and the PLACEMENT table of the layout script LAYOUT, and prints the
error of every group for that placement and for a plain order of the
same cells. Gradients are given per cell pitch, in mV of threshold
voltage and in % of sheet resistance.

The reference leg carries ISINK whatever its cells' shifts, so the gate
line moves until the leg's mean current shift is zero. A unit's relative
error is then, to first order,

    e_u = S_vt * (dVT_u - mean_ref dVT) + S_rss * (dR_u - mean_ref dR)

and a group's error, I_group / (n_group * ISINK / n_ref) - 1, is the mean
of e_u over its units. For a linear gradient this is the gradient times
the offset of the group's centroid from the reference leg's.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from calla import placement
from calla.placement import PlacementError

BITS = ("bit2", "bit1", "bit0")
GROUPS = ("ref",) + BITS
COUNTS = {"ref": 7, "bit2": 4, "bit1": 2, "bit0": 1}

# binary weight of each unit, as the steering switches wire d0..d6
UNIT_GROUP = {0: "bit0", 1: "bit1", 2: "bit1", 3: "bit2", 4: "bit2", 5: "bit2", 6: "bit2"}

PROBE_TOLERANCE_PCT = 0.01


class SensitivityError(ValueError):
    """The gradient bench's figures are missing or unusable."""


@dataclass(frozen=True)
class Cell:
    name: str
    row: int
    column: int

    @property
    def group(self):
        return group_of(self.name)


@dataclass(frozen=True)
class Gradient:
    """A linear gradient per cell pitch along x (columns) and y (rows)."""
    x: float = 0.0
    y: float = 0.0

    def at(self, cell):
        return self.x * cell.column + self.y * cell.row


@dataclass(frozen=True)
class Sensitivity:
    """Relative change of a unit's current against a fixed gate line."""
    vt_pct_per_mv: float
    rss_pct_per_pct: float


# ---------------------------------------------------------------- placement
def group_of(name):
    match = re.fullmatch(r"(ref|unit|dummy)(\d+)", name) if isinstance(name, str) else None
    if match is None:
        raise PlacementError(f"cell name {name!r} is none of refN, unitN, dummyN")
    kind, index = match.group(1), int(match.group(2))
    if kind == "unit":
        if index not in UNIT_GROUP:
            raise PlacementError(f"cell {name}: the array has units 0 to 6 only")
        return UNIT_GROUP[index]
    return kind


def read_placement(entries):
    """Cells from a table of (name, row, column), checked for form and overlap."""
    cells = tuple(Cell(*entry) for entry in placement.read_entries(entries, group_of))
    if not any(cell.group == "ref" for cell in cells):
        raise PlacementError("placement holds no reference cell")
    return cells


def load_placement(path):
    """Cells from the PLACEMENT table of a layout script, which is imported, not run."""
    return read_placement(placement.layout_values(path, ["PLACEMENT"])["PLACEMENT"])


def group_counts(cells):
    counts = {group: 0 for group in GROUPS}
    for cell in cells:
        if cell.group in counts:
            counts[cell.group] += 1
    return counts


def plain_order(cells):
    """The same cells in one row: references, then units 0 to 6, dummies split over both ends."""
    def by_index(cell):
        return int(re.search(r"\d+$", cell.name).group())

    dummies = sorted((cell for cell in cells if cell.group == "dummy"), key=by_index)
    references = sorted((cell for cell in cells if cell.group == "ref"), key=by_index)
    units = sorted((cell for cell in cells if cell.group in BITS), key=by_index)
    half = len(dummies) // 2
    order = dummies[:half] + references + units + dummies[half:]
    return tuple(Cell(cell.name, 0, column) for column, cell in enumerate(order))


# ---------------------------------------------------------------- centroids
def centroids(cells, pitch=(1.0, 1.0)):
    """{group: (x, y)} of every active group present, in the unit of pitch."""
    result = {}
    for group in GROUPS:
        members = [cell for cell in cells if cell.group == group]
        if members:
            result[group] = (pitch[0] * sum(cell.column for cell in members) / len(members),
                             pitch[1] * sum(cell.row for cell in members) / len(members))
    return result


def centroid_offsets(cells, pitch=(1.0, 1.0)):
    """{bit group: (dx, dy)} of each group's centroid from the reference leg's."""
    points = centroids(cells, pitch)
    reference = points["ref"]
    return {group: (points[group][0] - reference[0], points[group][1] - reference[1])
            for group in BITS if group in points}


def centroid_spread(cells, pitch=(1.0, 1.0)):
    """(x, y) distance between the farthest two group centroids."""
    points = list(centroids(cells, pitch).values())
    return (max(x for x, _ in points) - min(x for x, _ in points),
            max(y for _, y in points) - min(y for _, y in points))


# ---------------------------------------------------------------- neighbours
def unflanked(cells):
    """Active cells without a cell on each side in their row."""
    return placement.unflanked(cells, lambda cell: cell.group != "dummy")


def active_row_ends(cells):
    """Cells at the end of a row that are not dummies."""
    return placement.active_row_ends(cells, lambda cell: cell.group != "dummy")


# ---------------------------------------------------------------- errors
def shifts(cells, vt_gradient, rss_gradient):
    """{name: (VT shift in mV, Rss shift in %)} of every cell.

    The Rss shift is taken equal to the sheet-resistance shift. The heads
    of res_high_po, under 1% of Rss at l = 104.9, are taken to follow it.
    """
    return {cell.name: (vt_gradient.at(cell), rss_gradient.at(cell)) for cell in cells}


def unit_errors(cells, vt_gradient, rss_gradient, sensitivity):
    """{unit name: relative current error in %} against ISINK / n_ref."""
    shift = shifts(cells, vt_gradient, rss_gradient)
    references = [shift[cell.name] for cell in cells if cell.group == "ref"]
    if not references:
        raise PlacementError("placement holds no reference cell")
    mean_vt = sum(vt for vt, _ in references) / len(references)
    mean_rss = sum(rss for _, rss in references) / len(references)
    return {cell.name: sensitivity.vt_pct_per_mv * (shift[cell.name][0] - mean_vt)
            + sensitivity.rss_pct_per_pct * (shift[cell.name][1] - mean_rss)
            for cell in cells if cell.group in BITS}


def group_errors(cells, vt_gradient, rss_gradient, sensitivity):
    """{bit group: I_group / (n_group * ISINK / n_ref) - 1, in %}."""
    errors = unit_errors(cells, vt_gradient, rss_gradient, sensitivity)
    result = {}
    for group in BITS:
        members = [errors[cell.name] for cell in cells if cell.group == group]
        if members:
            result[group] = sum(members) / len(members)
    return result


def worst(errors):
    """Largest magnitude among the values of a dict."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(abs(value) for value in errors.values())


# ---------------------------------------------------------------- bench figures
def read_sensitivity(path):
    """Sensitivity from the figures that the gradient bench printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    needed = ("vt_sensitivity_pct_per_mv", "rss_sensitivity_pct_per_pct", "probe_offset_pct")
    for name in needed:
        if name not in figures:
            raise SensitivityError(f"{path}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise SensitivityError(f"{path}: {name} is not finite")
    # The Rss probe is a copy of the design cell, so it must still carry the same current
    if abs(figures["probe_offset_pct"]) > PROBE_TOLERANCE_PCT:
        raise SensitivityError(f"{path}: the Rss probe differs from cancel_array_cell by "
                               f"{figures['probe_offset_pct']:g} %")
    return Sensitivity(figures["vt_sensitivity_pct_per_mv"], figures["rss_sensitivity_pct_per_pct"])


# ---------------------------------------------------------------- report
def report(label, cells, vt_gradient, rss_gradient, sensitivity):
    prefix = f"{label}_" if label else ""
    lines = []
    for group, (dx, dy) in centroid_offsets(cells).items():
        lines.append(f"{prefix}offset_{group}_x_pitch = {dx:.4f}")
        lines.append(f"{prefix}offset_{group}_y_pitch = {dy:.4f}")
    errors = group_errors(cells, vt_gradient, rss_gradient, sensitivity)
    for group, error in errors.items():
        lines.append(f"{prefix}group_error_{group}_pct = {error:.5f}")
    lines.append(f"{prefix}worst_group_error_pct = {worst(errors):.5f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.gradient")
    parser.add_argument("rundir", type=Path)
    parser.add_argument("layout", type=Path)
    parser.add_argument("--vt", type=float, nargs=2, required=True, metavar=("GX", "GY"),
                        help="threshold gradient in mV per cell pitch")
    parser.add_argument("--rss", type=float, nargs=2, required=True, metavar=("GX", "GY"),
                        help="sheet-resistance gradient in %% per cell pitch")
    parser.add_argument("--pitch", type=float, nargs=2, metavar=("X", "Y"),
                        help="cell pitch in um, to print the centroids in um")
    arguments = parser.parse_args(argv)
    try:
        sensitivity = read_sensitivity(arguments.rundir / "run.log")
        cells = load_placement(arguments.layout)
    except (SensitivityError, PlacementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vt_gradient, rss_gradient = Gradient(*arguments.vt), Gradient(*arguments.rss)

    print(f"vt_sensitivity_pct_per_mv = {sensitivity.vt_pct_per_mv:.5f}")
    print(f"rss_sensitivity_pct_per_pct = {sensitivity.rss_pct_per_pct:.5f}")
    print(f"vt_gradient_x_mv = {vt_gradient.x:g}")
    print(f"vt_gradient_y_mv = {vt_gradient.y:g}")
    print(f"rss_gradient_x_pct = {rss_gradient.x:g}")
    print(f"rss_gradient_y_pct = {rss_gradient.y:g}")
    if arguments.pitch:
        for group, (x, y) in centroids(cells, arguments.pitch).items():
            print(f"centroid_{group}_x_um = {x:.3f}")
            print(f"centroid_{group}_y_um = {y:.3f}")
    spread_x, spread_y = centroid_spread(cells)
    print(f"centroid_spread_x_pitch = {spread_x:.4f}")
    print(f"centroid_spread_y_pitch = {spread_y:.4f}")
    for line in report("", cells, vt_gradient, rss_gradient, sensitivity):
        print(line)
    for line in report("plain", plain_order(cells), vt_gradient, rss_gradient, sensitivity):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
