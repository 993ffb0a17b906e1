#!/usr/bin/env python3
# ------------------------------------------------------------------
# search_cmp.py  strobed comparator in five rows of fingers
# ------------------------------------------------------------------
import re
import sys
from collections import Counter

import gdstk

from drawing import (BUILD, MET1, MET2, MET2_LABEL, MET3, MET3_LABEL, VIA2, PlacementError, boxes, check_sites,
                     devices, label, rectangle, snap, via1, write)

# ---------------------------------------------------------------- placement
# Rows from the bottom: the PMOS of the SR latch and strobe inverter,
# their NMOS, the comparator's NMOS, its PMOS with the tail switch on the
# pair's axis, and the input pair in its own n-well on tail. The out side
# lies left of the axis and the ref side mirrors it, finger for finger.
# Each pair device has two fingers on either side of the axis, centred on
# column 4.5, and one of each device stands beside a dummy.
PLACEMENT = [
    # finger           row  column
    ("invp",           0,   0),
    ("qpa",            0,   1),
    ("qpb",            0,   2),
    ("qbpa",           0,   3),
    ("qbpb",           0,   4),
    ("qbpc",           0,   5),
    ("invn",           1,   0),
    ("qna",            1,   1),
    ("qnb",            1,   2),
    ("qbna",           1,   3),
    ("qbnb",           1,   4),
    ("qbnc",           1,   5),
    ("setn",           2,   0),
    ("clearlatchout",  2,   1),
    ("cleardrainout",  2,   2),
    ("nlatchout",      2,   3),
    ("nlatchref",      2,   4),
    ("cleardrainref",  2,   5),
    ("clearlatchref",  2,   6),
    ("resetn",         2,   7),
    ("setp",           3,   0),
    ("platchout",      3,   1),
    ("tail",           3,   2),
    ("platchref",      3,   3),
    ("resetp",         3,   4),
    ("dummy0",         4,   0),
    ("out0",           4,   1),
    ("ref0",           4,   2),
    ("ref1",           4,   3),
    ("out1",           4,   4),
    ("ref2",           4,   5),
    ("out2",           4,   6),
    ("out3",           4,   7),
    ("ref3",           4,   8),
    ("dummy1",         4,   9),
]

# ---------------------------------------------------------------- fingers and rows
# Cell and nets of each kind of finger: gate, left strip, right strip.
# A ref-side finger carries the mirror image of its out-side partner. A
# pair finger right of the axis is drawn the other way round, so each
# device has two fingers facing either way. A dummy is a pair finger
# with every terminal on tail.
FINGERS = {
    # kind             cell          gate         left         right
    "out":            ("pair",       "out",       "tail",      "drain_out"),
    "ref":            ("pair",       "ref",       "tail",      "drain_ref"),
    "platchout":      ("latch_p",    "latch_ref", "drain_out", "latch_out"),
    "platchref":      ("latch_p",    "latch_out", "latch_ref", "drain_ref"),
    "setp":           ("logic_p",    "latch_out", "set_b",     "vdd"),
    "resetp":         ("logic_p",    "latch_ref", "vdd",       "reset_b"),
    "tail":           ("tail",       "strobe_b",  "vdd",       "tail"),
    "setn":           ("buffer_n",   "latch_out", "set_b",     "vss"),
    "resetn":         ("buffer_n",   "latch_ref", "vss",       "reset_b"),
    "clearlatchout":  ("clear",      "strobe_b",  "latch_out", "vss"),
    "clearlatchref":  ("clear",      "strobe_b",  "vss",       "latch_ref"),
    "cleardrainout":  ("clear",      "strobe_b",  "drain_out", "vss"),
    "cleardrainref":  ("clear",      "strobe_b",  "vss",       "drain_ref"),
    "nlatchout":      ("latch_n",    "latch_ref", "vss",       "latch_out"),
    "nlatchref":      ("latch_n",    "latch_out", "latch_ref", "vss"),
    "invp":           ("inverter_p", "strobe",    "vdd",       "strobe_b"),
    "qpa":            ("logic_p",    "set_b",     "vdd",       "q"),
    "qpb":            ("logic_p",    "q_b",       "q",         "vdd"),
    "qbpa":           ("logic_p",    "reset_b",   "vdd",       "q_b"),
    "qbpb":           ("logic_p",    "q",         "q_b",       "vdd"),
    "qbpc":           ("logic_p",    "strobe",    "vdd",       "q_b"),
    "invn":           ("logic_n",    "strobe",    "vss",       "strobe_b"),
    "qna":            ("logic_n",    "set_b",     "q",         "q_stack"),
    "qnb":            ("logic_n",    "q_b",       "q_stack",   "vss"),
    "qbna":           ("logic_n",    "reset_b",   "q_b",       "q_b_stack"),
    "qbnb":           ("logic_n",    "q",         "q_b_stack", "q_b_foot"),
    "qbnc":           ("logic_n",    "strobe",    "q_b_foot",  "vss"),
}
COUNTS = {kind: 1 for kind in FINGERS} | {"out": 4, "ref": 4, "dummy": 2}

# The gate contacts face one side of a row, and the strips and guard-ring
# stubs leave on the other. Rows 1 and 3 are turned over, so that each
# row's strips meet those of its neighbour, or the pair's, in one channel.
ROWS = {
    # row  bulk    gates
    0:    ("vdd",  "top"),
    1:    ("vss",  "bottom"),
    2:    ("vss",  "top"),
    3:    ("vdd",  "bottom"),
    4:    ("tail", "top"),
}
PAIR_ROW = 4
MIRRORED_ROWS = (2, 3, 4)

CELLS = ["pair", "latch_p", "latch_n", "clear", "buffer_n", "logic_n", "logic_p", "inverter_p", "tail"]

# out-side nets and their ref-side images
MIRROR = {"out": "ref", "drain_out": "drain_ref", "latch_out": "latch_ref", "set_b": "reset_b"}

# ---------------------------------------------------------------- channels
# Tracks of each channel from the bottom; channel k lies below row k. An
# entry "a|b" is one track split at the axis, a on the left and b on the
# right. The two halves of a net that crosses the axis lie on
# neighbouring tracks. Around the latch and drain nodes, tracks of one
# static net close the group on both sides, so that each half has the
# same neighbours. strobe_b, which falls as the strobe starts, is kept
# from the latch nodes by a vss track. A stub runs to the nearest track
# of its net.
CHANNELS = {
    0: ["q_b", "q", "strobe_b", "vdd"],
    1: ["strobe", "q", "reset_b", "set_b", "q_b"],
    2: ["q_b", "q", "q_stack", "q_b_stack", "q_b_foot", "strobe_b", "vss",
        "set_b|reset_b", "drain_out|drain_ref", "latch_out|latch_ref"],
    3: ["strobe_b", "vss", "latch_out", "latch_ref", "vss"],
    4: ["vdd", "set_b|reset_b", "latch_out|latch_ref", "vdd", "drain_out", "drain_ref", "vdd", "tail"],
    5: ["out", "ref"],
}

# nets drawn as two spines mirrored about the axis, outside the rows, and
# the net whose spine lies on the axis
RAILS = ["vss", "vdd"]
AXIS_NET = "strobe_b"

# ports on their tracks (metal2) and on spines (metal3), and inner nets
# labelled for the benches' probes
TRACK_PORTS = ["out", "ref", "strobe"]
SPINE_PORTS = ["q", "vdd", "vss"]
PROBED = ["reset_b"]

# ---------------------------------------------------------------- geometry, um
CHANNEL     = 1.0       # row edge to the nearest track
TRACK       = 0.8       # track pitch
TRACK_WIDTH = 0.4       # as wide as a via2 pad, so that pads leave no notch
VIA_PAD     = 0.32      # metal1 and metal2 around a via1
STACK_PAD   = 0.4       # metal2 and metal3 around a via2
RING_GAP    = 1.5       # least space between guard rings that do not abut
METAL_SPACE = 0.14
SPINE       = 1.0       # least spine pitch
SPINE_WIDTH = 0.4
RAIL_GAP    = 1.5       # widest row to the first rail spine
MERGE_GAP   = 0.3       # pads of one net closer than this are joined


# ---------------------------------------------------------------- generated fingers
def finger_shape(cell):
    """Metal1 of a generated finger: ring sides, strips and gate contact"""
    metal = boxes(cell, MET1)
    if len(metal) != 5:
        sys.exit(f"{cell.name} has {len(metal)} metal1 shapes, not 5")
    ring_left, *inner, ring_right = sorted(metal)
    gate = max(inner, key=lambda box: box[1])
    left, right = sorted(box for box in inner if box is not gate)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return {"ring_left": ring_left, "left": left, "gate": gate, "right": right, "ring_right": ring_right,
            "ring_pitch": ring_right[0] - ring_left[0], "box": (x0, y0, x1, y1)}


def kind(name):
    return re.sub(r"\d+$", "", name)


def image(net):
    """The net a mirror image carries in place of net"""
    pairs = {**MIRROR, **{ref: out for out, ref in MIRROR.items()}}
    return pairs.get(net, net)


def read_placement(placement, shapes):
    """Fingers with their row, column, cell and nets"""
    check_sites(placement)

    fingers = []
    for name, row, column in placement:
        if row not in ROWS:
            raise PlacementError(f"{name} is in row {row}, which has no setting")
        if kind(name) == "dummy":
            if row != PAIR_ROW:
                raise PlacementError(f"{name}: only the pair's row takes dummies")
            cell, nets = "pair", ("tail", "tail", "tail")
        elif kind(name) in FINGERS:
            cell, *nets = FINGERS[kind(name)]
        else:
            raise PlacementError(f"{name} is no finger of the block")
        fingers.append({"name": name, "row": row, "column": column, "cell": cell,
                        "gate": nets[0], "left": nets[1], "right": nets[2], "shape": shapes[cell]})

    counts = Counter(kind(finger["name"]) for finger in fingers)
    if counts != Counter(COUNTS):
        raise PlacementError(f"finger counts {dict(counts)} differ from the schematic's")
    return fingers


# ---------------------------------------------------------------- columns
def place_columns(fingers):
    """x of every finger, each row centred on x = 0, equal neighbours ring on ring"""
    for row in ROWS:
        members = sorted((finger for finger in fingers if finger["row"] == row), key=lambda f: f["column"])
        columns = [finger["column"] for finger in members]
        if columns != list(range(columns[0], columns[-1] + 1)):
            raise PlacementError(f"row {row} has a gap")
        x = 0.0
        members[0]["x"] = x
        for first, second in zip(members, members[1:]):
            a, b = first["shape"], second["shape"]
            if first["cell"] == second["cell"]:
                x += a["ring_pitch"]
            else:
                x += a["box"][2] + RING_GAP - b["box"][0]
            second["x"] = x
        middle = (members[0]["x"] + members[0]["shape"]["box"][0] + x + members[-1]["shape"]["box"][2]) / 2
        for finger in members:
            finger["x"] = snap(finger["x"] - middle)

    # pair fingers right of the axis face the other way
    for finger in fingers:
        if finger["row"] == PAIR_ROW and finger["x"] > 0:
            finger["left"], finger["right"] = finger["right"], finger["left"]

    # every finger on an out-side or ref-side net has its mirror image
    sites = {(finger["row"], finger["x"]): finger for finger in fingers}
    for finger in fingers:
        nets = (finger["gate"], finger["left"], finger["right"])
        if finger["row"] not in MIRRORED_ROWS or all(image(net) == net for net in nets):
            continue
        other = sites.get((finger["row"], snap(-finger["x"])))
        wanted = (image(finger["gate"]), image(finger["right"]), image(finger["left"]))
        if other is None or other["cell"] != finger["cell"] or wanted != (other["gate"], other["left"], other["right"]):
            raise PlacementError(f"{finger['name']} has no mirror image across the pair's axis")


# ---------------------------------------------------------------- stubs and tracks
def gate_channel(row):
    return row if ROWS[row][1] == "bottom" else row + 1


def strip_channel(row):
    return row + 1 if ROWS[row][1] == "bottom" else row


def terminals(finger):
    """(channel, net, box in the finger's own frame, turned as placed)"""
    shape, row = finger["shape"], finger["row"]
    bulk = ROWS[row][0]
    width = shape["left"][2] - shape["left"][0]
    found = []
    if kind(finger["name"]) != "dummy":
        gate = shape["gate"]
        centre = (gate[0] + gate[2]) / 2
        found.append((gate_channel(row), finger["gate"], (centre - width / 2, gate[1], centre + width / 2, gate[3])))
    for side in ("left", "right"):
        found.append((strip_channel(row), finger[side], shape[side]))
    for side in ("ring_left", "ring_right"):
        found.append((strip_channel(row), bulk, shape[side]))
    flip = ROWS[row][1] == "bottom"
    return [(channel, net, (x0, -y1, x1, -y0) if flip else (x0, y0, x1, y1))
            for channel, net, (x0, y0, x1, y1) in found]


def channel_tracks():
    """[(channel, index, nets)] of every track; a split track holds two nets"""
    tracks = []
    for channel, entries in CHANNELS.items():
        for index, entry in enumerate(entries):
            nets = tuple(entry.split("|"))
            if len(nets) == 2 and MIRROR.get(nets[0]) != nets[1]:
                raise PlacementError(f"channel {channel}: {entry} is no out-side net and its image")
            tracks.append((channel, index, nets))
    return tracks


def stub_track(stub, tracks):
    """index of the track a stub runs to: its net's nearest in its channel"""
    found = [index for channel, index, nets in tracks if channel == stub["channel"] and stub["net"] in nets]
    if not found:
        raise PlacementError(f"channel {stub['channel']} has no track for {stub['net']} ({stub['finger']})")
    return max(found) if stub["row"] == stub["channel"] else min(found)


def metal(stub):
    """The metal1 of a stub: its body and its pad"""
    half = stub["width"] / 2
    return [(stub["x"] - half, stub["y0"], stub["x"] + half, stub["y1"]), stub["pad"]]


def join_pads(stubs):
    """Pads of one net on one track closer than a via pitch become one bar
    with a single via, which avoids via and notch spacing errors"""
    groups = {}
    for stub in stubs:
        half = VIA_PAD / 2
        stub["pad"] = (stub["x"] - half, stub["y"] - half, stub["x"] + half, stub["y"] + half)
        stub["via"] = True
        groups.setdefault((stub["channel"], stub["track"], stub["net"]), []).append(stub)
    for group in groups.values():
        group.sort(key=lambda stub: stub["x"])
        for first, second in zip(group, group[1:]):
            if second["x"] - first["x"] < VIA_PAD + MERGE_GAP:
                second["via"] = False
                x0, y0, _, y1 = first["pad"]
                second["pad"] = (x0, y0, second["pad"][2], y1)


def check_clearance(stubs):
    """Stubs of two nets must keep metal1 spacing, pads included"""
    for index, first in enumerate(stubs):
        for second in stubs[index + 1:]:
            if first["net"] == second["net"] or first["channel"] != second["channel"]:
                continue
            for a in metal(first):
                for b in metal(second):
                    dx = max(a[0], b[0]) - min(a[2], b[2])
                    dy = max(a[1], b[1]) - min(a[3], b[3])
                    if dx < METAL_SPACE - 1e-6 and dy < METAL_SPACE - 1e-6:
                        raise PlacementError(f"{first['finger']} ({first['net']}) and {second['finger']} "
                                             f"({second['net']}) cross in channel {first['channel']}")


# ---------------------------------------------------------------- spines
def spine_places(nets, stubs, rail_x):
    """{net: [x, ...]}: rails at -x and x, the axis net on the axis, mirrored
    nets at -x and x, and the others near their stubs"""
    places = {AXIS_NET: [0.0]}
    for index, net in enumerate(RAILS):
        places[net] = [snap(-rail_x - index * SPINE), snap(rail_x + index * SPINE)]
    taken = [x for xs in places.values() for x in xs]

    def free(x):
        return all(abs(x - other) >= SPINE for other in taken)

    def nearest(target, mirrored):
        for step in range(4000):
            for candidate in (snap(target + step * 0.05), snap(target - step * 0.05)):
                if mirrored and (candidate > -SPINE / 2 or not free(-candidate)):
                    continue
                if free(candidate):
                    return candidate
        raise PlacementError(f"no room for a spine near {target:.2f}")

    def mean_x(net):
        xs = [stub["x"] for stub in stubs if stub["net"] == net]
        return sum(xs) / len(xs)

    for out, ref in MIRROR.items():
        if out in nets:
            x = nearest(min(mean_x(out), -SPINE / 2), True)
            places[out], places[ref] = [x], [-x]
            taken += [x, -x]
    for net in nets:
        if net not in places:
            places[net] = [nearest(mean_x(net), False)]
            taken += places[net]
    return places


# ---------------------------------------------------------------- drawing
def draw(library, cells):
    shapes = {name: finger_shape(cell) for name, cell in zip(CELLS, cells)}
    top = library.new_cell("search_cmp")

    fingers = read_placement(PLACEMENT, shapes)
    place_columns(fingers)
    tracks = channel_tracks()

    # stubs, once for a ring side that two fingers of a row share
    stubs, seen = [], set()
    for finger in fingers:
        for channel, net, box in terminals(finger):
            x = snap(finger["x"] + (box[0] + box[2]) / 2)
            if (finger["row"], channel, net, x) in seen:
                continue
            seen.add((finger["row"], channel, net, x))
            stubs.append({"finger": finger["name"], "row": finger["row"], "channel": channel, "net": net,
                          "x": x, "width": box[2] - box[0], "box": box})
    for stub in stubs:
        stub["track"] = stub_track(stub, tracks)

    # channel k lies below row k, and one more above the top row
    row_y, track_y = {}, {}
    cursor = 0.0
    for channel in range(max(ROWS) + 2):
        count = len(CHANNELS.get(channel, []))
        for index in range(count):
            track_y[(channel, index)] = snap(cursor + CHANNEL + index * TRACK)
        cursor += 2 * CHANNEL + max(count - 1, 0) * TRACK
        members = [finger for finger in fingers if finger["row"] == channel]
        if members:
            flip = ROWS[channel][1] == "bottom"
            low = min(-f["shape"]["box"][3] if flip else f["shape"]["box"][1] for f in members)
            high = max(-f["shape"]["box"][1] if flip else f["shape"]["box"][3] for f in members)
            row_y[channel] = snap(cursor - low)
            cursor += high - low

    # fingers
    for finger in fingers:
        flip = ROWS[finger["row"]][1] == "bottom"
        top.add(gdstk.Reference(cells[CELLS.index(finger["cell"])], (finger["x"], row_y[finger["row"]]),
                                x_reflection=flip))

    # dummy gates tied to their own strips
    for finger in fingers:
        if kind(finger["name"]) == "dummy":
            shape, base = finger["shape"], row_y[finger["row"]]
            left, gate, right = shape["left"], shape["gate"], shape["right"]
            rectangle(top, MET1, finger["x"] + left[0], base + left[3] - 0.3,
                      finger["x"] + right[2], base + gate[3])

    # stubs out to their tracks
    for stub in stubs:
        stub["y"] = y = track_y[(stub["channel"], stub["track"])]
        box = stub["box"]
        base = row_y[stub["row"]]
        if stub["channel"] == stub["row"]:
            stub["y0"], stub["y1"] = y - VIA_PAD / 2, base + box[3]
        else:
            stub["y0"], stub["y1"] = base + box[1], y + VIA_PAD / 2
    join_pads(stubs)
    check_clearance(stubs)
    for stub in stubs:
        for box in metal(stub):
            rectangle(top, MET1, *box)
        if stub["via"]:
            via1(top, stub["x"], stub["y"], VIA_PAD)

    # spines for nets on more than one track and the spine ports
    on_tracks = {}
    for channel, index, nets in tracks:
        for net in nets:
            on_tracks.setdefault(net, []).append((channel, index))
    for net in TRACK_PORTS + SPINE_PORTS + PROBED:
        if net not in on_tracks:
            raise PlacementError(f"{net} reaches no track")
    spine_nets = sorted(set(SPINE_PORTS) | {net for net, found in on_tracks.items() if len(found) > 1})
    widest = max(abs(finger["x"]) + finger["shape"]["box"][2] for finger in fingers)
    spine_x = spine_places(spine_nets, stubs, snap(widest + RAIL_GAP))
    spine_top = {}
    for net in spine_nets:
        ys = [track_y[site] for site in on_tracks[net]]
        for x in spine_x[net]:
            rectangle(top, MET3, x - SPINE_WIDTH / 2, min(ys) - STACK_PAD / 2, x + SPINE_WIDTH / 2,
                      max(ys) + STACK_PAD / 2)
            for y in ys:
                rectangle(top, MET2, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)
                rectangle(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                rectangle(top, MET3, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)
        spine_top[net] = (spine_x[net][0], max(ys))

    # tracks, a split track as two halves that must not meet at the axis
    track_ends = {}
    for channel, index, nets in tracks:
        y = track_y[(channel, index)]
        for net in nets:
            xs = [stub["x"] for stub in stubs if (stub["channel"], stub["track"], stub["net"]) == (channel, index, net)]
            xs += spine_x.get(net, [])
            x0, x1 = min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2
            if len(nets) == 2 and (x1 > -METAL_SPACE / 2 if net == nets[0] else x0 < METAL_SPACE / 2):
                raise PlacementError(f"{net} crosses the axis on its split track in channel {channel}")
            rectangle(top, MET2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
            track_ends.setdefault(net, (x0, x1, y))

    # labels
    for net in TRACK_PORTS:
        x0, x1, y = track_ends[net]
        label(top, MET2_LABEL, net, x1 if net in MIRROR.values() else x0, y)
    for net in SPINE_PORTS + PROBED:
        if net in spine_top:
            label(top, MET3_LABEL, net, *spine_top[net])
        else:
            x0, _, y = track_ends[net]
            label(top, MET2_LABEL, net, x0, y)
    return top


def main():
    cells = devices(BUILD / "layout" / "search_cmp", "search_cmp_devices.tcl",
                    [f"search_cmp_{name}" for name in CELLS])
    library = gdstk.Library("search_cmp")
    library.add(*cells)
    write(library, draw(library, cells))


if __name__ == "__main__":
    main()
