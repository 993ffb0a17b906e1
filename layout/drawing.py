# ------------------------------------------------------------------
# drawing.py  shapes and kit device cells for the layout scripts
# ------------------------------------------------------------------
import datetime
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
BUILD = HERE.parent / "build"
GRID = 0.005

# ---------------------------------------------------------------- layers
MET1       = (68, 20)
MET1_LABEL = (68, 5)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
VIA3       = (70, 44)
MET4       = (71, 20)


# ---------------------------------------------------------------- placement tables
class PlacementError(ValueError):
    """The placement table cannot be drawn."""


def check_sites(placement):
    """Refuse a table of (name, row, column) with a name placed twice or a site taken twice"""
    names = [name for name, _, _ in placement]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PlacementError(f"placed more than once: {', '.join(twice)}")
    sites = [(row, column) for _, row, column in placement]
    shared = sorted({site for site in sites if sites.count(site) > 1})
    if shared:
        raise PlacementError(f"sites holding two cells: {shared}")


# ---------------------------------------------------------------- shapes
def snap(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    """A rectangle on the 5 nm grid, corners in any order"""
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def boxes(cell, layer, dy=0.0, *, dx=0.0):
    """Bounding boxes of a layer's polygons, sorted, moved by dx and dy"""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    return sorted(found)


def via1(cell, x, y, pad=0.32):
    half = pad / 2
    rectangle(cell, MET1, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rectangle(cell, MET2, x - half, y - half, x + half, y + half)


def via2(cell, x, y, pad=0.52):
    """metal2 to metal3, pads over metal3's least area"""
    half = pad / 2
    rectangle(cell, MET2, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rectangle(cell, MET3, x - half, y - half, x + half, y + half)


def via3(cell, x, y, pad=0.52):
    """metal3 to metal4"""
    half = pad / 2
    rectangle(cell, MET3, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rectangle(cell, MET4, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- kit devices
def devices(folder, script, names, values=None):
    """Cells that a Magic script writes with the kit's device generators, in batch.
    values, if given, become Tcl variables in values.tcl, which the script sources."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if values:
        (folder / "values.tcl").write_text("".join(f"set {name} {value}\n" for name, value in values.items()))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(HERE / script)],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    cells = []
    for name in names:
        gds = folder / f"{name}.gds"
        if run.returncode != 0 or not gds.exists():
            sys.exit(f"magic did not write {gds}:\n{run.stdout}{run.stderr}")
        cells.append(next(cell for cell in gdstk.read_gds(gds).cells if cell.name == name))
    return cells


def write(library, top):
    """build/gds/TOP.gds with a fixed timestamp, and its size"""
    target = BUILD / "gds" / f"{top.name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target, timestamp=datetime.datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{target.relative_to(BUILD.parent)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
