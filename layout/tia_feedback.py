#!/usr/bin/env python3
# ------------------------------------------------------------------
# tia_feedback.py  Rf, Rinj and Cf in one matched row
# ------------------------------------------------------------------
import sys

import gdstk

from drawing import (BUILD, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET4, VIA2, VIA3, PlacementError, boxes,
                     devices, label, rectangle, snap, via1, write)

# ---------------------------------------------------------------- placement
# One row of 26 segments at one pitch, all in one orientation. Rf's four
# units sit at columns 4, 10, 15 and 21, so Rf and Rinj both centre on
# column 12.5. Units are named by their place in the schematic's chain
# (rf1 is xr1 from in, rinj1 is xrinj1 from vtest).
PLACEMENT = [
    # cell      row  column
    ("dummy0",  0,   0),
    ("rinj1",   0,   1),
    ("rinj2",   0,   2),
    ("rinj3",   0,   3),
    ("rf4",     0,   4),
    ("rinj4",   0,   5),
    ("rinj5",   0,   6),
    ("rinj6",   0,   7),
    ("rinj7",   0,   8),
    ("rinj8",   0,   9),
    ("rf3",     0,   10),
    ("rinj9",   0,   11),
    ("rinj10",  0,   12),
    ("rinj11",  0,   13),
    ("rinj12",  0,   14),
    ("rf2",     0,   15),
    ("rinj13",  0,   16),
    ("rinj14",  0,   17),
    ("rinj15",  0,   18),
    ("rinj16",  0,   19),
    ("rinj17",  0,   20),
    ("rf1",     0,   21),
    ("rinj18",  0,   22),
    ("rinj19",  0,   23),
    ("rinj20",  0,   24),
    ("dummy1",  0,   25),
]

# segment pitch of the generated row, and its height as the pitch of a
# second row, um
PITCH = (1.17, 110.61)

# ---------------------------------------------------------------- chains
# Each chain starts at a head (top or bottom) and alternates, so every
# join between two units lies at one end of the row.
CHAINS = {
    "rf":   {"start": "top",    "nets": ["in", "rf_1", "rf_2", "rf_3", "out"]},
    "rinj": {"start": "bottom", "nets": ["vtest"] + [f"rinj{k}" for k in range(1, 20)] + ["inject"]},
}

# Channel tracks above (top) and below (bottom) the row, counted outward.
# IN keeps to the first track, and the vss track runs between it and OUT.
TRACKS = {
    "top":    {"in": 0, "rf_2": 0, "vss": 1, "out": 2},
    "bottom": {"rf_1": 0, "rf_3": 0, "vtest": 0, "inject": 0},
}

# ---------------------------------------------------------------- geometry, um
CHANNEL     = 1.3       # ring edge to the first track
TRACK       = 1.2       # track pitch
TRACK_WIDTH = 0.4
VIA_PAD     = 0.32      # metal1 and metal2 around a via1
STACK_PAD   = 0.52      # metal2, 3 and 4 around via2 and via3, over metal3's least area
CAP_GAP     = 4.0       # row edge to the capacitor's bottom plate
CAP_SPACE   = 1.5       # bottom plate to other metal3
CAP_TAB     = 0.8       # bottom-plate tab up to OUT's track


def stack(cell, x, y):
    """metal2 up to metal4"""
    half = STACK_PAD / 2
    for layer in (MET2, MET3, MET4):
        rectangle(cell, layer, x - half, y - half, x + half, y + half)
    for layer in (VIA2, VIA3):
        rectangle(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ---------------------------------------------------------------- nets of every head
def head_nets(placement):
    """{column: {"top": net, "bottom": net}} for every unit, from the chains"""
    columns = {}
    for chain, setting in CHAINS.items():
        nets = setting["nets"]
        for index in range(1, len(nets)):
            name = f"{chain}{index}"
            found = [column for cell, _, column in placement if cell == name]
            if len(found) != 1:
                raise PlacementError(f"{name} is placed {len(found)} times")
            entry = setting["start"] if index % 2 == 1 else other(setting["start"])
            columns[found[0]] = {entry: nets[index - 1], other(entry): nets[index]}
    dummies = [column for cell, _, column in placement if cell.startswith("dummy")]
    if len(columns) + len(dummies) != len(placement):
        raise PlacementError("placement holds a cell of no chain")
    for column in dummies:
        columns[column] = {"top": "vss", "bottom": "vss"}
    return columns


def other(end):
    return "bottom" if end == "top" else "top"


# ---------------------------------------------------------------- drawing
def draw(library, res, cap):
    if any(row != 0 for _, row, _ in PLACEMENT):
        raise PlacementError("one row only, with a channel on either side")
    top = library.new_cell("tia_feedback")
    top.add(gdstk.Reference(res))

    # segment heads and guard-ring metal of the generated row
    heads = [b for b in boxes(res, MET1) if b[3] - b[1] < 10]
    guards = [b for b in boxes(res, MET1) if b[3] - b[1] > 10]
    head_rows = {"top": sorted(b for b in heads if b[1] > 0), "bottom": sorted(b for b in heads if b[1] < 0)}
    if len(guards) != 2 or any(len(row) != len(PLACEMENT) for row in head_rows.values()):
        sys.exit(f"generated row has {len(head_rows['top'])} segments and {len(guards)} guard strips")
    (row_left, row_bottom), (row_right, row_top) = res.bounding_box()
    centre = {column: (head_rows["top"][column][0] + head_rows["top"][column][2]) / 2
              for column in range(len(PLACEMENT))}
    if abs(centre[1] - centre[0] - PITCH[0]) > 1e-6:
        sys.exit(f"generated row has a pitch of {centre[1] - centre[0]:.3f} um, not {PITCH[0]} as stated")

    def head(column, end):
        return head_rows[end][column]

    def head_y(column, end):
        box = head(column, end)
        return snap((box[1] + box[3]) / 2)

    def track_y(end, net):
        offset = CHANNEL + TRACKS[end][net] * TRACK
        return row_top + offset if end == "top" else row_bottom - offset

    nets = head_nets(PLACEMENT)
    spans = {}

    # dummies to the guard ring
    for column, guard in ((0, guards[0]), (len(PLACEMENT) - 1, guards[1])):
        for end in ("top", "bottom"):
            box = head(column, end)
            rectangle(top, MET1, min(box[0], guard[0]), box[1], max(box[2], guard[2]), box[3])

    # joins at the heads: metal1 between neighbours, metal2 over one unit
    for end in ("top", "bottom"):
        by_net = {}
        for column in sorted(nets):
            by_net.setdefault(nets[column][end], []).append(column)
        for net, columns in by_net.items():
            if net == "vss":
                continue
            if net in TRACKS[end]:
                for column in columns:
                    box = head(column, end)
                    y = track_y(end, net)
                    rectangle(top, MET1, box[0], box[1] if end == "top" else box[3], box[2],
                              y + (VIA_PAD / 2 if end == "top" else -VIA_PAD / 2))
                    via1(top, centre[column], y, VIA_PAD)
                    spans.setdefault((end, net), []).append(centre[column])
                continue
            if len(columns) != 2:
                raise PlacementError(f"net {net} has {len(columns)} heads at the {end}")
            first, second = columns
            if second - first == 1:
                rectangle(top, MET1, head(first, end)[0], head(first, end)[1],
                          head(second, end)[2], head(second, end)[3])
            elif second - first == 2:
                y = head_y(first, end)
                via1(top, centre[first], y, VIA_PAD)
                via1(top, centre[second], y, VIA_PAD)
                rectangle(top, MET2, centre[first], y - VIA_PAD / 2, centre[second], y + VIA_PAD / 2)
            else:
                raise PlacementError(f"net {net} joins columns {first} and {second} with no track")

    # capacitor beside the row, its top plate level with IN's track
    (cap_left, cap_bottom), (cap_right, cap_top) = cap.bounding_box()
    plate = max(boxes(cap, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    in_y = track_y("top", "in")
    cap_x = row_right + CAP_GAP - cap_left
    cap_y = in_y + STACK_PAD - plate[3]
    top.add(gdstk.Reference(cap, (cap_x, cap_y)))
    plate_left = plate[0] + cap_x
    bottom_plate_left = cap_left + cap_x
    bottom_plate_top = cap_top + cap_y

    # in: row to a via stack short of the bottom plate, metal4 onto the top plate
    in_x = snap(bottom_plate_left - CAP_SPACE - STACK_PAD / 2)
    stack(top, in_x, in_y)
    rectangle(top, MET4, in_x, in_y - STACK_PAD / 2, plate_left + 1.0, in_y + STACK_PAD / 2)
    spans[("top", "in")].append(in_x)

    # out: the track over the capacitor, down a bottom-plate tab
    out_y = track_y("top", "out")
    tab_x = cap_x + (cap_left + cap_right) / 2
    rectangle(top, MET3, tab_x - CAP_TAB / 2, bottom_plate_top - 0.1, tab_x + CAP_TAB / 2, out_y + STACK_PAD / 2)
    rectangle(top, MET2, tab_x - STACK_PAD / 2, out_y - STACK_PAD / 2, tab_x + STACK_PAD / 2, out_y + STACK_PAD / 2)
    rectangle(top, VIA2, tab_x - 0.1, out_y - 0.1, tab_x + 0.1, out_y + 0.1)
    spans[("top", "out")].append(tab_x)

    # vss shield from the left guard ring to past IN's stack
    vss_y = track_y("top", "vss")
    guard_x = (guards[0][0] + guards[0][2]) / 2
    rectangle(top, MET1, guards[0][0], guards[0][3] - 0.5, guards[0][2], vss_y + VIA_PAD / 2)
    via1(top, guard_x, vss_y, VIA_PAD)
    spans[("top", "vss")] = [guard_x, in_x + 1.0]

    # ports at the row's ends
    spans[("bottom", "vtest")].append(row_left)
    spans[("bottom", "inject")].append(row_right)

    # tracks
    for (end, net), xs in spans.items():
        y = track_y(end, net)
        rectangle(top, MET2, min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2, max(xs) + VIA_PAD / 2, y + TRACK_WIDTH / 2)

    # port labels
    for net in ("in", "out"):
        label(top, MET2_LABEL, net, spans[("top", net)][0], track_y("top", net))
    label(top, MET2_LABEL, "vtest", row_left + 0.2, track_y("bottom", "vtest"))
    label(top, MET2_LABEL, "inject", row_right - 0.2, track_y("bottom", "inject"))
    label(top, MET1_LABEL, "vss", guard_x, 0.0)
    return top


def main():
    res, cap = devices(BUILD / "layout" / "tia_feedback", "tia_feedback_devices.tcl",
                       ("tia_feedback_res", "tia_feedback_cap"))
    library = gdstk.Library("tia_feedback")
    library.add(res, cap)
    write(library, draw(library, res, cap))


if __name__ == "__main__":
    main()
