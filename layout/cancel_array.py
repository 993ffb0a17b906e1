#!/usr/bin/env python3
# ------------------------------------------------------------------
# cancel_array.py  common-centroid drawing of the sink array
# ------------------------------------------------------------------
import sys

import gdstk

from drawing import BUILD, MET1, MET2, MET3, MET3_LABEL, VIA2, boxes, devices, rectangle, via1, write

# ---------------------------------------------------------------- placement
# One row between end dummies. bit0's single unit sits on the centre,
# the other groups are mirrored about it, and the one free slot beside
# the centre holds a third dummy, which moves the reference leg's
# centroid by 1/7 of a pitch.
PLACEMENT = [
    # cell      row  column
    ("dummy0",  0,   0),
    ("ref0",    0,   1),
    ("unit3",   0,   2),
    ("ref1",    0,   3),
    ("unit1",   0,   4),
    ("ref2",    0,   5),
    ("unit4",   0,   6),
    ("ref3",    0,   7),
    ("unit0",   0,   8),
    ("dummy1",  0,   9),
    ("unit5",   0,   10),
    ("ref4",    0,   11),
    ("unit2",   0,   12),
    ("ref5",    0,   13),
    ("unit6",   0,   14),
    ("ref6",    0,   15),
    ("dummy2",  0,   16),
]

# ---------------------------------------------------------------- geometry, um
PITCH      = 11.0      # column pitch
GAP        = 1.0       # transistor guard ring to resistor guard ring
CHANNEL    = 2.0       # top of the cells to the first bus track
TRACK      = 1.2       # bus pitch
BUS_WIDTH  = 0.6
STUB_WIDTH = 0.32
GATE_X     = 1.5       # gate and vss stubs, from the cell's centre
VSS_X      = -2.5

BUSES = ["vg", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "vss"]

def nets(name):
    if name.startswith("unit"):
        return "d" + name[len("unit"):], "vg"
    if name.startswith("ref"):
        return "vg", "vg"
    return "vss", "vss"


# ---------------------------------------------------------------- unit cell
def unit_cell(library, nfet, res):
    cell = library.new_cell("cancel_array_cell")
    res_y = nfet.bounding_box()[0][1] - GAP - res.bounding_box()[1][1]
    cell.add(gdstk.Reference(nfet), gdstk.Reference(res, (0, res_y)))

    # metal1 of the devices: strips are tall, heads and the gate contact are not
    strips = [b for b in boxes(nfet, MET1) if b[3] - b[1] > 10]
    nfet_guard, drain, source = strips
    gate = next(b for b in boxes(nfet, MET1) if b[3] - b[1] < 1)
    res_guard = next(b for b in boxes(res, MET1, res_y) if b[3] - b[1] > 10)
    heads = [b for b in boxes(res, MET1, res_y) if b[3] - b[1] < 10]
    top = sorted(b for b in heads if b[1] > res_y)
    bottom = sorted(b for b in heads if b[1] < res_y)

    # source down to the rightmost segment
    rectangle(cell, MET1, source[0], top[-1][1], source[2], source[1])

    # segments in series, right to left, joined alternately at the bottom and the top
    for k in range(len(top) - 1, 0, -1):
        heads_row = bottom if (len(top) - 1 - k) % 2 == 0 else top
        rectangle(cell, MET1, heads_row[k - 1][0], heads_row[k - 1][1], heads_row[k][2], heads_row[k][3])

    # leftmost segment and both guard rings to vss, across the gap
    bar_bottom = top[0][3] + 0.3
    bar_top = drain[1] - 0.25
    assert bar_bottom < res_guard[3] and bar_top > nfet_guard[1], "vss bar misses a guard ring"
    rectangle(cell, MET1, res_guard[0], bar_bottom, VSS_X + STUB_WIDTH / 2, bar_top)
    rectangle(cell, MET1, top[0][0], top[0][3], top[0][2], bar_bottom)

    # stub landings
    pins = {
        "drain": ((drain[0] + drain[2]) / 2, drain[3] - 0.5),
        "gate":  (GATE_X, (gate[1] + gate[3]) / 2),
        "vss":   (VSS_X, (bar_bottom + bar_top) / 2),
    }
    for x, y in pins.values():
        via1(cell, x, y, STUB_WIDTH)
    return cell, pins


# ---------------------------------------------------------------- array
def array(library, cell, pins):
    if any(row != 0 for _, row, _ in PLACEMENT):
        sys.exit("PLACEMENT: one row only, with the bus channel above it")
    top = library.new_cell("cancel_array")
    (cell_left, _), (cell_right, cell_top) = cell.bounding_box()
    columns = max(column for _, _, column in PLACEMENT) + 1
    left, right = cell_left, (columns - 1) * PITCH + cell_right

    # buses, labelled at the left end
    tracks = {net: cell_top + CHANNEL + index * TRACK for index, net in enumerate(BUSES)}
    for net, y in tracks.items():
        rectangle(top, MET3, left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
        top.add(gdstk.Label(net, (left + 0.5, y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    stub_top = max(tracks.values()) + BUS_WIDTH / 2 + 0.3

    # every stub runs through the whole channel, with one via at its own bus
    for name, _, column in PLACEMENT:
        x = column * PITCH
        top.add(gdstk.Reference(cell, (x, 0)))
        drain_net, gate_net = nets(name)
        for pin, net in (("drain", drain_net), ("gate", gate_net), ("vss", "vss")):
            stub_x, stub_y = x + pins[pin][0], pins[pin][1]
            rectangle(top, MET2, stub_x - STUB_WIDTH / 2, stub_y - STUB_WIDTH / 2, stub_x + STUB_WIDTH / 2, stub_top)
            rectangle(top, VIA2, stub_x - 0.1, tracks[net] - 0.1, stub_x + 0.1, tracks[net] + 0.1)
    return top


def main():
    nfet, res = devices(BUILD / "layout", "devices.tcl", ("cancel_array_nfet", "cancel_array_res"))
    library = gdstk.Library("cancel_array")
    library.add(nfet, res)
    cell, pins = unit_cell(library, nfet, res)
    write(library, array(library, cell, pins))


if __name__ == "__main__":
    main()
