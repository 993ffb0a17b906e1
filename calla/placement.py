# ------------------------------------------------------------------
# placement.py  placement tables of the drawn blocks
# ------------------------------------------------------------------
"""Placement tables of (name, row, column), as the layout scripts state them."""
import importlib.util
import sys
from pathlib import Path


class PlacementError(ValueError):
    """The placement table is missing or garbled."""


def read_entries(entries, kind_of):
    """[(name, row, column)] checked for form and overlap; kind_of checks each name."""
    if isinstance(entries, (str, bytes)) or not hasattr(entries, "__iter__"):
        raise PlacementError("placement must be a list of (name, row, column)")
    checked = []
    for entry in entries:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise PlacementError(f"entry {entry!r} is not (name, row, column)")
        name, row, column = entry
        kind_of(name)
        for value in (row, column):
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise PlacementError(f"cell {name}: row and column must be whole numbers from 0")
        checked.append((name, row, column))

    names = [name for name, _, _ in checked]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PlacementError(f"cells placed more than once: {', '.join(twice)}")
    sites = [(row, column) for _, row, column in checked]
    shared = sorted({site for site in sites if sites.count(site) > 1})
    if shared:
        raise PlacementError(f"sites holding two cells: {shared}")
    return checked


def layout_values(path, names):
    """{name: value} of module-level tables of a layout script, which is imported, not run."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")
    # the scripts import their shared helpers from their own folder
    spec = importlib.util.spec_from_file_location(f"placement_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.resolve().parent))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(path.resolve().parent))
    for name in names:
        if not hasattr(module, name):
            raise PlacementError(f"{path}: defines no {name}")
    return {name: getattr(module, name) for name in names}


# ---------------------------------------------------------------- neighbours
def unflanked(cells, active):
    """Names of active cells without a cell on each side in their row."""
    sites = {(cell.row, cell.column) for cell in cells}
    return [cell.name for cell in cells
            if active(cell)
            and not ((cell.row, cell.column - 1) in sites and (cell.row, cell.column + 1) in sites)]


def active_row_ends(cells, active):
    """Names of active cells at the end of a row."""
    ends = []
    for row in sorted({cell.row for cell in cells}):
        members = sorted((cell for cell in cells if cell.row == row), key=lambda cell: cell.column)
        for cell in {members[0], members[-1]}:
            if active(cell):
                ends.append(cell.name)
    return sorted(ends)
