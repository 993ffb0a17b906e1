#!/usr/bin/env python3
# ------------------------------------------------------------------
# bias_mirror.py  op-amp bias mirror in four rows of fingers
# ------------------------------------------------------------------
import re
import sys
from collections import Counter

import gdstk

from drawing import (BUILD, MET1, MET2, MET3, MET3_LABEL, VIA2, PlacementError, boxes, check_sites, devices,
                     label, rectangle, snap, via1, write)

# ---------------------------------------------------------------- placement
# Rows from the bottom: the NMOS mirror, its cascodes, the PMOS diode
# and cascode-gate device in one n-well, then the weak diode and the
# start-up device. ref and refcas sit between the two fingers of their
# copies, in the same columns, so both pairs share a centroid.
PLACEMENT = [
    # finger     row  column
    ("dummy0",   0,   0),
    ("out0",     0,   1),
    ("ref",      0,   2),
    ("out1",     0,   3),
    ("dummy1",   0,   4),
    ("dummy2",   1,   0),
    ("outcas0",  1,   1),
    ("refcas",   1,   2),
    ("outcas1",  1,   3),
    ("dummy3",   1,   4),
    ("dummy4",   2,   0),
    ("diode0",   2,   1),
    ("cas",      2,   2),
    ("diode1",   2,   3),
    ("dummy5",   2,   4),
    ("start",    3,   0),
    ("weak",     3,   1),
]

# finger pitch of the two NMOS rows, guard ring on guard ring, um
PITCH = 5.43

# ---------------------------------------------------------------- fingers and rows
# Nets of each kind of finger: gate, left strip, right strip. A dummy
# takes its row's bulk net on every terminal.
FINGERS = {
    # kind       cell       gate     left       right
    "out":      ("mirror",  "ibias", "vss",     "out_tap"),
    "ref":      ("mirror",  "ibias", "vss",     "ref_tap"),
    "outcas":   ("cascode", "ncas",  "out_tap", "pbias"),
    "refcas":   ("cascode", "ncas",  "ref_tap", "ibias"),
    "diode":    ("pmos",    "pbias", "vdd",     "pbias"),
    "cas":      ("pmos",    "pbias", "vdd",     "ncas"),
    "weak":     ("weak",    "ncas",  "vss",     "ncas"),
    "start":    ("start",   "ibias", "ncas",    "vdd"),
}

# The gate contacts face one side of a row, and the source, drain and
# guard-ring stubs leave on the other. The mirror row is turned over so
# that its drains meet the cascode sources in the channel between them.
ROWS = {
    # row  dummy cell  bulk   gates     column pitch
    0:    ("mirror",   "vss", "bottom", PITCH),
    1:    ("cascode",  "vss", "top",    PITCH),
    2:    ("pmos",     "vdd", "bottom", 3.43),
    3:    (None,       "vss", "top",    5.93),
}

CELLS = ["mirror", "cascode", "pmos", "weak", "start"]
PORTS = ["ibias", "pbias", "ncas", "vdd", "vss"]

# ---------------------------------------------------------------- geometry, um
CHANNEL     = 1.0       # row edge to the nearest track
TRACK       = 0.8       # track pitch
TRACK_WIDTH = 0.3
VIA_PAD     = 0.32      # metal1 and metal2 around a via1
STACK_PAD   = 0.4       # metal2 and metal3 around a via2
RING_GAP    = 1.5       # least space between guard rings that do not abut
METAL_SPACE = 0.14
SPINE_GAP   = 1.5       # widest row to the first spine
SPINE       = 1.0       # spine pitch
SPINE_WIDTH = 0.4


# ---------------------------------------------------------------- generated fingers
def finger_shape(cell):
    """Metal1 of a generated finger: ring sides, strips and gate contact"""
    metal = boxes(cell, MET1)
    if len(metal) != 5:
        sys.exit(f"{cell.name} has {len(metal)} metal1 shapes, not 5")
    ring_left, left, gate, right, ring_right = metal
    (x0, y0), (x1, y1) = cell.bounding_box()
    return {"ring_left": ring_left, "left": left, "gate": gate, "right": right, "ring_right": ring_right,
            "ring_pitch": ring_right[0] - ring_left[0], "box": (x0, y0, x1, y1)}


def kind(name):
    return re.sub(r"\d+$", "", name)


def read_placement(placement, shapes):
    """Fingers with their row, column, cell and nets"""
    check_sites(placement)

    # cell and nets of each finger
    fingers = []
    for name, row, column in placement:
        if row not in ROWS:
            raise PlacementError(f"{name} is in row {row}, which has no setting")
        dummy_cell, bulk, _, _ = ROWS[row]
        if kind(name) == "dummy":
            if dummy_cell is None:
                raise PlacementError(f"row {row} takes no dummy")
            cell, nets = dummy_cell, (bulk, bulk, bulk)
        elif kind(name) in FINGERS:
            cell, *nets = FINGERS[kind(name)]
        else:
            raise PlacementError(f"{name} is no finger of the block")
        fingers.append({"name": name, "row": row, "column": column, "cell": cell,
                        "gate": nets[0], "left": nets[1], "right": nets[2], "shape": shapes[cell]})

    # finger counts of the schematic
    counts = Counter(kind(finger["name"]) for finger in fingers)
    expected = {"out": 2, "ref": 1, "outcas": 2, "refcas": 1, "diode": 2, "cas": 1, "weak": 1, "start": 1}
    if any(counts.get(name, 0) != number for name, number in expected.items()):
        raise PlacementError(f"finger counts {dict(counts)} differ from the schematic's")
    return fingers


# ---------------------------------------------------------------- columns
def place_columns(fingers):
    """x of every finger, each row centred on x = 0"""
    for row, (_, _, _, pitch) in ROWS.items():
        members = sorted((finger for finger in fingers if finger["row"] == row), key=lambda f: f["column"])
        if not members:
            continue
        centre = (members[0]["column"] + members[-1]["column"]) / 2
        for finger in members:
            finger["x"] = snap((finger["column"] - centre) * pitch)

        # neighbours abut ring on ring, or keep clear of each other
        for first, second in zip(members, members[1:]):
            a, b = first["shape"], second["shape"]
            distance = second["x"] - first["x"]
            shared = (abs(distance - (a["ring_right"][0] - b["ring_left"][0])) < 1e-6
                      and a["box"][1] == b["box"][1] and a["box"][3] == b["box"][3])
            gap = distance - a["box"][2] + b["box"][0]
            if not shared and gap < RING_GAP:
                raise PlacementError(f"{first['name']} and {second['name']} are {gap:.2f} um apart")


# ---------------------------------------------------------------- stubs and tracks
def gate_channel(row):
    return row if ROWS[row][2] == "bottom" else row + 1


def strip_channel(row):
    return row + 1 if ROWS[row][2] == "bottom" else row


def terminals(finger):
    """(channel, net, box in the finger's own frame, turned as placed)"""
    shape, row = finger["shape"], finger["row"]
    bulk = ROWS[row][1]
    gate = shape["gate"]
    centre = (gate[0] + gate[2]) / 2
    width = shape["left"][2] - shape["left"][0]
    found = [(gate_channel(row), finger["gate"], (centre - width / 2, gate[1], centre + width / 2, gate[3]))]
    for side in ("left", "right"):
        found.append((strip_channel(row), finger[side], shape[side]))
    for side in ("ring_left", "ring_right"):
        found.append((strip_channel(row), bulk, shape[side]))
    flip = ROWS[row][2] == "bottom"
    return [(channel, net, (x0, -y1, x1, -y0) if flip else (x0, y0, x1, y1))
            for channel, net, (x0, y0, x1, y1) in found]


def channel_tracks(stubs):
    """{channel: [net, ...]} from the bottom"""
    # Nets of the row below alone come first and nets of the row above
    # last, so stubs from the two rows can only meet on shared tracks.
    tracks = {}
    for channel in sorted({stub["channel"] for stub in stubs}):
        below = {stub["net"] for stub in stubs if stub["channel"] == channel and stub["row"] == channel - 1}
        above = {stub["net"] for stub in stubs if stub["channel"] == channel and stub["row"] == channel}
        tracks[channel] = sorted(below - above) + sorted(below & above) + sorted(above - below)
    return tracks


def check_clearance(stubs):
    """Stubs of two nets must not come within metal1 spacing, pads included"""
    for index, first in enumerate(stubs):
        for second in stubs[index + 1:]:
            if first["net"] == second["net"] or first["channel"] != second["channel"]:
                continue
            dx = abs(first["x"] - second["x"]) - VIA_PAD
            dy = max(first["y0"], second["y0"]) - min(first["y1"], second["y1"])
            if dx < METAL_SPACE and dy < METAL_SPACE:
                raise PlacementError(f"{first['finger']} ({first['net']}) and {second['finger']} "
                                     f"({second['net']}) cross in channel {first['channel']}")


# ---------------------------------------------------------------- drawing
def draw(library, cells):
    shapes = {name: finger_shape(cell) for name, cell in zip(CELLS, cells)}
    mirror_pitch = shapes["mirror"]["ring_pitch"]
    if abs(mirror_pitch - PITCH) > 1e-6:
        sys.exit(f"generated mirror finger has a pitch of {mirror_pitch:.3f} um, not {PITCH} as stated")
    top = library.new_cell("bias_mirror")

    fingers = read_placement(PLACEMENT, shapes)
    place_columns(fingers)

    # stubs, once for a ring side that two fingers share
    stubs, seen = [], set()
    for finger in fingers:
        for channel, net, box in terminals(finger):
            x = snap(finger["x"] + (box[0] + box[2]) / 2)
            if (channel, net, x) in seen:
                continue
            seen.add((channel, net, x))
            stubs.append({"finger": finger["name"], "row": finger["row"], "channel": channel, "net": net,
                          "x": x, "width": box[2] - box[0], "box": box})
    tracks = channel_tracks(stubs)

    # channel k lies below row k, and one more above the top row
    row_y, track_y = {}, {}
    cursor = 0.0
    for channel in range(max(ROWS) + 2):
        nets = tracks.get(channel, [])
        for index, net in enumerate(nets):
            track_y[(channel, net)] = snap(cursor + CHANNEL + index * TRACK)
        cursor += 2 * CHANNEL + max(len(nets) - 1, 0) * TRACK
        members = [finger for finger in fingers if finger["row"] == channel]
        if members:
            flip = ROWS[channel][2] == "bottom"
            low = min(-f["shape"]["box"][3] if flip else f["shape"]["box"][1] for f in members)
            high = max(-f["shape"]["box"][1] if flip else f["shape"]["box"][3] for f in members)
            row_y[channel] = snap(cursor - low)
            cursor += high - low

    # fingers
    for finger in fingers:
        flip = ROWS[finger["row"]][2] == "bottom"
        top.add(gdstk.Reference(cells[CELLS.index(finger["cell"])], (finger["x"], row_y[finger["row"]]),
                                x_reflection=flip))

    # stubs out to their tracks
    for stub in stubs:
        y = track_y[(stub["channel"], stub["net"])]
        box = stub["box"]
        base = row_y[stub["row"]]
        if stub["channel"] == stub["row"]:
            stub["y0"], stub["y1"] = y - VIA_PAD / 2, base + box[3]
        else:
            stub["y0"], stub["y1"] = base + box[1], y + VIA_PAD / 2
    check_clearance(stubs)
    for stub in stubs:
        half = stub["width"] / 2
        rectangle(top, MET1, stub["x"] - half, stub["y0"], stub["x"] + half, stub["y1"])
        via1(top, stub["x"], track_y[(stub["channel"], stub["net"])], VIA_PAD)

    # spines for the ports and every net in more than one channel
    channels_of = {}
    for channel, nets in tracks.items():
        for net in nets:
            channels_of.setdefault(net, []).append(channel)
    spine_nets = PORTS + sorted(net for net, found in channels_of.items() if len(found) > 1 and net not in PORTS)
    right = max(finger["x"] + finger["shape"]["box"][2] for finger in fingers)
    spine_x = {net: snap(right + SPINE_GAP + index * SPINE) for index, net in enumerate(spine_nets)}
    for net in spine_nets:
        if net not in channels_of:
            raise PlacementError(f"port {net} reaches no track")
        ys = [track_y[(channel, net)] for channel in channels_of[net]]
        x = spine_x[net]
        rectangle(top, MET3, x - SPINE_WIDTH / 2, min(ys) - STACK_PAD / 2, x + SPINE_WIDTH / 2,
                  max(ys) + STACK_PAD / 2)
        for y in ys:
            rectangle(top, MET2, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)
            rectangle(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            rectangle(top, MET3, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)
        label(top, MET3_LABEL, net, x, max(ys))

    # tracks
    for (channel, net), y in track_y.items():
        xs = [stub["x"] for stub in stubs if stub["channel"] == channel and stub["net"] == net]
        if net in spine_x:
            xs.append(spine_x[net])
        rectangle(top, MET2, min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2, max(xs) + VIA_PAD / 2,
                  y + TRACK_WIDTH / 2)
    return top


def main():
    cells = devices(BUILD / "layout" / "bias_mirror", "bias_mirror_devices.tcl",
                    [f"bias_mirror_{name}" for name in CELLS])
    library = gdstk.Library("bias_mirror")
    library.add(*cells)
    write(library, draw(library, cells))


if __name__ == "__main__":
    main()
