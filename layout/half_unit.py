#!/usr/bin/env python3
# ------------------------------------------------------------------
# half_unit.py  half unit above its seventeen segments
# ------------------------------------------------------------------
import sys

import gdstk

from drawing import BUILD, MET1, MET2, MET2_LABEL, PlacementError, boxes, devices, label, rectangle, via1, write

# ---------------------------------------------------------------- segments
# Columns of the generated resistor row, left to right. The chain runs
# from the transistor's source down the rightmost active segment and
# ends at vss on the leftmost one. Dummies tie both heads to their
# guard-ring side.
SEGMENTS = ["dummy"] + [f"r{k}" for k in range(1, 18)] + ["dummy"]

# ---------------------------------------------------------------- geometry, um
GAP        = 1.0       # transistor guard ring to resistor guard ring
JOG        = 0.5       # source jog above the segment heads
STUB_WIDTH = 0.32
PIN_PAD    = 0.5


def chain(segments):
    """Active columns from the source end, and the end (top or bottom) each is entered at"""
    active = [column for column, name in enumerate(segments) if name != "dummy"]
    names = [segments[column] for column in active]
    if names != [f"r{k}" for k in range(1, len(names) + 1)]:
        raise PlacementError(f"segments out of order: {names}")
    if active != list(range(active[0], active[-1] + 1)):
        raise PlacementError("a dummy sits inside the chain")
    if segments[0] != "dummy" or segments[-1] != "dummy":
        raise PlacementError("the row needs a dummy at each end")
    entries = []
    for index, column in enumerate(reversed(active)):
        entries.append((column, "top" if index % 2 == 0 else "bottom"))
    return entries


def draw(library, nfet, res):
    top = library.new_cell("half_unit")
    res_y = nfet.bounding_box()[0][1] - GAP - res.bounding_box()[1][1]
    top.add(gdstk.Reference(nfet), gdstk.Reference(res, (0, res_y)))

    # metal1 of the devices
    strips = [b for b in boxes(nfet, MET1) if b[3] - b[1] > 10]
    nfet_guard, drain, source = strips
    gate = next(b for b in boxes(nfet, MET1) if b[3] - b[1] < 1)
    res_guards = [b for b in boxes(res, MET1, res_y) if b[3] - b[1] > 10]
    heads = [b for b in boxes(res, MET1, res_y) if b[3] - b[1] < 10]
    rows = {"top": sorted(b for b in heads if b[1] > res_y), "bottom": sorted(b for b in heads if b[1] < res_y)}
    if len(res_guards) != 2 or any(len(row) != len(SEGMENTS) for row in rows.values()):
        sys.exit(f"generated row has {len(rows['top'])} segments and {len(res_guards)} guard strips")
    left_guard, right_guard = res_guards

    # source jog onto the first segment's top head
    entries = chain(SEGMENTS)
    first, _ = entries[0]
    head = rows["top"][first]
    jog_y = head[3] + JOG
    rectangle(top, MET1, source[0], jog_y - STUB_WIDTH / 2, source[2], source[1])
    rectangle(top, MET1, min(source[0], head[0]), jog_y - STUB_WIDTH / 2, max(source[2], head[2]), jog_y + STUB_WIDTH / 2)
    rectangle(top, MET1, head[0], head[1], head[2], jog_y)

    # segments in series, joined at the end where the next one is entered
    for (column, _), (next_column, entry) in zip(entries, entries[1:]):
        a, b = rows[entry][column], rows[entry][next_column]
        rectangle(top, MET1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])

    # last segment leaves at the far end, onto the left guard ring
    last, entry = entries[-1]
    exit_end = "bottom" if entry == "top" else "top"
    exit_head = rows[exit_end][last]
    rectangle(top, MET1, left_guard[0], exit_head[1], exit_head[2], exit_head[3])

    # dummies onto the guard ring beside them
    for column, name in enumerate(SEGMENTS):
        if name != "dummy":
            continue
        guard = left_guard if column < first else right_guard
        for end in ("top", "bottom"):
            box = rows[end][column]
            rectangle(top, MET1, min(box[0], guard[0]), box[1], max(box[2], guard[2]), box[3])

    # vss: resistor guard ring up to the transistor's, across the gap
    bar_top = nfet_guard[1] + 0.5
    rectangle(top, MET1, left_guard[0], left_guard[3] - 0.5, left_guard[2], bar_top)
    rectangle(top, MET1, left_guard[0], bar_top - STUB_WIDTH, nfet_guard[2], bar_top)

    # pins on metal2 at the top edge of the transistor
    pins = {
        "d":   ((drain[0] + drain[2]) / 2, drain[3] - 0.5),
        "vg":  ((gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2),
        "vss": ((nfet_guard[0] + nfet_guard[2]) / 2, nfet_guard[3] - 0.5),
    }
    for net, (x, y) in pins.items():
        via1(top, x, y, PIN_PAD)
        label(top, MET2_LABEL, net, x, y)
    return top


def main():
    nfet, res = devices(BUILD / "layout" / "half_unit", "half_unit_devices.tcl",
                        ("half_unit_nfet", "half_unit_res"))
    library = gdstk.Library("half_unit")
    library.add(nfet, res)
    write(library, draw(library, nfet, res))


if __name__ == "__main__":
    main()
