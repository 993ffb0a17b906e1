#!/usr/bin/env python3
# ------------------------------------------------------------------
# tia_opamp.py  two-stage Miller op-amp of the TIA, matched rows
# ------------------------------------------------------------------
import math
import sys

import gdstk

import drawing
from drawing import (BUILD, GRID, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET4, PlacementError, boxes,
                     check_sites, devices, label, rectangle, snap, write)

# ---------------------------------------------------------------- placement
# Row 0 is the input pair, one entry a finger, in one n-well on tail.
# Fingers that sit side by side share a contact strip, so two fingers
# of one device meet at a shared drain and fingers of two devices meet
# at a source (tail). xp_inn takes the two single fingers at the ends,
# so its node (mirror) carries the extra drain strip and first does not.
# The order is mirrored about the centre, so both centroids sit on
# column 10.5. Each dummy stands in its own diffusion, gate, source and
# drain on tail.
# Row 1 is the mirror load, one finger each, all facing the same way.
# Its columns are numbered on row 0's, so the pair's common centroid
# (column 10.5) lies on row 0's centre line.
PLACEMENT = [
    # cell      row  column
    ("dummy0",  0,   0),
    ("inn0",    0,   1),
    ("inp0",    0,   2),
    ("inp1",    0,   3),
    ("inn1",    0,   4),
    ("inn2",    0,   5),
    ("inp2",    0,   6),
    ("inp3",    0,   7),
    ("inn3",    0,   8),
    ("inn4",    0,   9),
    ("inp4",    0,   10),
    ("inp5",    0,   11),
    ("inn5",    0,   12),
    ("inn6",    0,   13),
    ("inp6",    0,   14),
    ("inp7",    0,   15),
    ("inn7",    0,   16),
    ("inn8",    0,   17),
    ("inp8",    0,   18),
    ("inp9",    0,   19),
    ("inn9",    0,   20),
    ("dummy1",  0,   21),
    ("dummy2",  1,   9),
    ("mirror",  1,   10),
    ("load",    1,   11),
    ("dummy3",  1,   12),
]

# finger pitch of row 0 (the generator's own pitch for l = 2 um), um
PITCH = 2.29

# ---------------------------------------------------------------- nets
# (gate, drain) of each kind of finger; sources are tail in row 0 and
# vss in row 1, and a dummy has every terminal on its row's source net
PAIR = {"inp": ("inp", "first"), "inn": ("inn", "mirror")}
LOAD = {"mirror": ("mirror", "mirror"), "load": ("mirror", "first")}
FINGERS = {0: ["inp", "inn"], 1: ["mirror", "load"]}
COUNTS = {"inp": 10, "inn": 10, "mirror": 1, "load": 1}

# tracks over each row's diffusion, um from the diffusion's centre
PAIR_TRACKS  = {"tail": 4.0, "first": 0.0, "mirror": -4.0}
LOAD_TRACKS  = {"first": 2.5, "mirror": 0.0, "vss": -2.5}
PBIAS_TRACKS = {"vdd": 2.0, "drain": -2.0}
GAIN_TRACKS  = {"vss": 2.0}          # out runs on the pbias row's drain track

# xp_tail's fingers come first in the pbias row, xp_source's follow
TAIL_FINGERS = 10

# ---------------------------------------------------------------- geometry, um
BREAK       = 0.30      # diffusion gap beside a dummy of row 0
LOAD_GAP    = 0.30      # diffusion gap between row 1's fingers
CHANNEL     = 1.3       # ring edge to the first track outside it
TRACK       = 1.2       # track pitch outside the rows
TRACK_WIDTH = 0.4
STUB_WIDTH  = 0.4       # metal1 from a gate contact to its track
VIA_PAD     = 0.32
STACK_PAD   = 0.52
ROW_GAP     = 2.0       # between the guard rings of neighbouring blocks
CAP_GAP     = 1.5       # metal3 of first to the bottom plate, and plate to the rows above
STRAP       = 1.0       # metal4 straps onto the capacitor's top plate
FIRST_GAP   = 1.0       # ring edge of rows 0 and 1 to first's metal3


def via1(cell, x, y, pad=VIA_PAD):
    drawing.via1(cell, snap(x), snap(y), pad)


def via2(cell, x, y, pad=STACK_PAD):
    drawing.via2(cell, snap(x), snap(y), pad)


def via3(cell, x, y, pad=STACK_PAD):
    drawing.via3(cell, snap(x), snap(y), pad)


# ---------------------------------------------------------------- placement table
def kind(name):
    for prefix in ("dummy", "inp", "inn", "mirror", "load"):
        if name.startswith(prefix):
            return prefix
    raise PlacementError(f"{name} is no cell of the op-amp")


def rows(placement):
    """{row: [(column, name), ...] by column}, checked"""
    check_sites(placement)
    names = [name for name, _, _ in placement]
    found = {}
    for name, row, column in placement:
        if row not in FINGERS or (kind(name) != "dummy" and kind(name) not in FINGERS[row]):
            raise PlacementError(f"{name} does not belong in row {row}")
        found.setdefault(row, []).append((column, name))
    for row in FINGERS:
        columns = sorted(column for column, _ in found.get(row, []))
        if columns != list(range(columns[0], columns[-1] + 1)):
            raise PlacementError(f"row {row} has a gap")
    for name, count in COUNTS.items():
        if sum(kind(n) == name for n in names) != count:
            raise PlacementError(f"{count} fingers of {name} wanted")
    return {row: sorted(cells) for row, cells in found.items()}


def islands(cells):
    """Runs of row 0's fingers that share diffusion; a dummy stands alone"""
    runs = []
    for column, name in cells:
        if kind(name) == "dummy" or not runs or kind(runs[-1][-1][1]) == "dummy":
            runs.append([(column, name)])
        else:
            runs[-1].append((column, name))
    return runs


def strip_nets(run):
    """Nets of the n + 1 contact strips of a run of n fingers"""
    if kind(run[0][1]) == "dummy":
        return ["tail", "tail"]
    kinds = [kind(name) for _, name in run]
    for parity in (1, 0):       # sources at the ends where the run allows
        nets = []
        for strip in range(len(run) + 1):
            if strip % 2 != parity:
                nets.append("tail")
                continue
            sides = {kinds[k] for k in (strip - 1, strip) if 0 <= k < len(run)}
            if len(sides) != 1:
                break
            nets.append(PAIR[sides.pop()][1])
        else:
            return nets
    raise PlacementError(f"fingers {[name for _, name in run]} cannot share their strips")


# ---------------------------------------------------------------- cells
def finger_shapes(cell):
    """(strip x offsets, gate pad, diffusion box, poly box) of a one-finger cell"""
    metal = boxes(cell, MET1)
    strips = sorted((b[0] + b[2]) / 2 for b in metal if b[3] - b[1] > 2)
    pads = [b for b in metal if b[3] - b[1] < 1]
    if len(strips) != 2 or len(pads) != 1:
        sys.exit(f"{cell.name}: {len(strips)} strips and {len(pads)} gate contacts")
    (dx0, dy0), (dx1, dy1) = bounding(cell, (65, 20))
    (px0, py0), (px1, py1) = bounding(cell, (66, 20))
    return strips, pads[0], (dx0, dy0, dx1, dy1), (px0, py0, px1, py1)


def bounding(cell, layer):
    found = boxes(cell, layer)
    return ((min(b[0] for b in found), min(b[1] for b in found)),
            (max(b[2] for b in found), max(b[3] for b in found)))


def pair_columns(cells, finger):
    """x of every row 0 column, centred on the row"""
    strips, _, diff, _ = finger_shapes(finger)
    pitch = strips[1] - strips[0]
    if abs(pitch - PITCH) > 1e-6:
        sys.exit(f"generated finger has a pitch of {pitch:.3f} um, not {PITCH} as stated")
    apart = diff[2] - diff[0] + BREAK
    xs, x = {}, 0.0
    for index, run in enumerate(islands(cells)):
        if index:
            x += apart
        for k, (column, _) in enumerate(run):
            xs[column] = x + k * pitch
        x = xs[run[-1][0]]
    middle = (xs[cells[0][0]] + xs[cells[-1][0]]) / 2
    return {column: snap(value - middle) for column, value in xs.items()}


def load_columns(cells, finger, axis):
    _, _, diff, _ = finger_shapes(finger)
    pitch = diff[2] - diff[0] + LOAD_GAP
    return {column: snap((column - axis) * pitch) for column, _ in cells}


def core(xs, finger):
    """(width, height, centre x, centre y) of a row of fingers at xs"""
    _, _, diff, poly = finger_shapes(finger)
    x0, x1 = min(xs) + diff[0], max(xs) + diff[2]
    return x1 - x0, poly[3] - poly[1], snap((x0 + x1) / 2), snap((poly[1] + poly[3]) / 2)


# ---------------------------------------------------------------- drawing helpers
class Block:
    """The top cell with its nets' tracks, gathered as they are drawn"""

    def __init__(self, top):
        self.top = top
        self.spans = {}         # (name, y) -> [net, xs]

    def place(self, cell, x, y):
        """cell at (x, y), which must be on the grid"""
        if abs(snap(x) - x) > 1e-6 or abs(snap(y) - y) > 1e-6:
            raise PlacementError(f"{cell.name} placed off the grid at ({x}, {y})")
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def tap(self, track, net, y, x, pad=VIA_PAD):
        """via1 from a metal1 strip at x onto a metal2 track at y"""
        via1(self.top, x, y, pad)
        self.reach(track, net, y, x)

    def reach(self, track, net, y, x):
        entry = self.spans.setdefault((track, snap(y)), [net, []])
        if entry[0] != net:
            raise PlacementError(f"track {track} carries {entry[0]} and {net}")
        entry[1].append(x)

    def draw_tracks(self, width=TRACK_WIDTH):
        for (_, y), (_, xs) in self.spans.items():
            rectangle(self.top, MET2, min(xs) - VIA_PAD / 2, y - width / 2, max(xs) + VIA_PAD / 2, y + width / 2)


def drop(cell, x, y0, y1, width=STACK_PAD):
    """metal3 from a via2 at (x, y0) to one at (x, y1)"""
    via2(cell, x, y0)
    via2(cell, x, y1)
    rectangle(cell, MET3, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def clear_x(x, taken, room=1.0):
    """x, or the nearest point at least room from every x taken"""
    for step in range(200):
        for candidate in (x + step * 0.1, x - step * 0.1):
            if all(abs(candidate - other) >= room for other in taken):
                return snap(candidate)
    raise PlacementError(f"no room for a via near {x}")


def ring_sides(ring, dx, dy):
    """Left and right metal1 sides of a generated guard ring"""
    sides = [b for b in boxes(ring, MET1, dy, dx=dx) if b[3] - b[1] > 2]
    if len(sides) != 2:
        sys.exit(f"{ring.name} has {len(sides)} metal1 sides")
    return sides


def outline(cell, dx, dy):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def place_ring(block, xs, finger, ring, y):
    """A row's ring about its fingers; (strips, gate pad, diffusion centre y, outline, ring sides)"""
    strips, pad, diff, _ = finger_shapes(finger)
    _, _, core_x, core_y = core(xs.values(), finger)
    block.place(ring, core_x, core_y + y)
    return (strips, pad, (diff[1] + diff[3]) / 2 + y, outline(ring, core_x, core_y + y),
            ring_sides(ring, core_x, core_y + y))


# ---------------------------------------------------------------- row 0: input pair
def draw_pair(block, cells, finger, ring, y):
    """The pair's fingers, strips, gates and ring; (outline, diffusion centre y, gate tracks' y)"""
    top = block.top
    xs = pair_columns(cells, finger)
    strips, pad, centre, outer, sides = place_ring(block, xs, finger, ring, y)

    # implants over the breaks beside the dummies
    for layer in ((94, 20), (125, 44)):
        (lx0, ly0), (lx1, ly1) = bounding(finger, layer)
        rectangle(top, layer, min(xs.values()) + lx0, ly0 + y, max(xs.values()) + lx1, ly1 + y)

    # fingers, and the strips of each run
    gate_y = {net: outer[3] + CHANNEL + index * TRACK for index, net in enumerate(("inp", "inn"))}
    for run in islands(cells):
        nets = strip_nets(run)
        for (column, name), left, right in zip(run, nets, nets[1:]):
            x = xs[column]
            block.place(finger, x, y)
            for offset, net in ((strips[0], left), (strips[1], right)):
                block.tap("pair", net, centre + PAIR_TRACKS[net], x + offset)
            if kind(name) == "dummy":
                # gate tied to its own strips, which are tail
                rectangle(top, MET1, x + strips[0] - 0.115, pad[1] + y - 0.5, x + strips[1] + 0.115, pad[3] + y)
                continue
            gate = PAIR[kind(name)][0]
            rectangle(top, MET1, x - STUB_WIDTH / 2, pad[1] + y, x + STUB_WIDTH / 2, gate_y[gate] + VIA_PAD / 2)
            block.tap("pair_gate", gate, gate_y[gate], x)

    # the ring on tail
    for side in sides:
        block.tap("pair", "tail", centre + PAIR_TRACKS["tail"], (side[0] + side[2]) / 2)
    for net in ("inp", "inn"):
        block.reach("pair_gate", net, gate_y[net], outer[0])
    return outer, centre, gate_y


# ---------------------------------------------------------------- row 1: mirror load
def draw_load(block, cells, finger, ring, axis, y):
    """Row 1's fingers, strips, gates and ring; (outline, diffusion centre y, gate track y, ring sides)"""
    top = block.top
    xs = load_columns(cells, finger, axis)
    strips, pad, centre, outer, sides = place_ring(block, xs, finger, ring, y)
    (nx0, ny0), (nx1, ny1) = bounding(finger, (93, 44))
    rectangle(top, (93, 44), min(xs.values()) + nx0, ny0 + y, max(xs.values()) + nx1, ny1 + y)

    gate_y = outer[3] + CHANNEL
    for column, name in cells:
        x = xs[column]
        block.place(finger, x, y)
        if kind(name) == "dummy":
            for offset in strips:
                block.tap("load", "vss", centre + LOAD_TRACKS["vss"], x + offset)
            rectangle(top, MET1, x + strips[0] - 0.115, pad[1] + y - 0.5, x + strips[1] + 0.115, pad[3] + y)
            continue
        gate, drain = LOAD[kind(name)]
        # one orientation: source on the left strip, drain on the right
        block.tap("load", "vss", centre + LOAD_TRACKS["vss"], x + strips[0])
        block.tap("load", drain, centre + LOAD_TRACKS[drain], x + strips[1])
        rectangle(top, MET1, x - STUB_WIDTH / 2, pad[1] + y, x + STUB_WIDTH / 2, gate_y + VIA_PAD / 2)
        block.tap("load_gate", gate, gate_y, x)
    for side in sides:
        block.tap("load", "vss", centre + LOAD_TRACKS["vss"], (side[0] + side[2]) / 2)
    return outer, centre, gate_y, sides


# ---------------------------------------------------------------- pbias row and second stage
def multi_finger(cell, dx, dy):
    """(strip x's, gate pads, diffusion centre y) of a generated multi-finger device"""
    metal = boxes(cell, MET1, dy, dx=dx)
    (_, d0), (_, d1) = bounding(cell, (65, 20))
    strips = sorted((b[0] + b[2]) / 2 for b in metal if b[3] - b[1] > 2 and b[1] > d0 + dy - 0.1
                    and b[3] < d1 + dy + 0.1)
    pads = sorted(b for b in metal if b[3] - b[1] < 1)
    return strips, pads, (d0 + d1) / 2 + dy


def draw_pbias(block, cell, x, y):
    top = block.top
    block.place(cell, x, y)
    strips, pads, centre = multi_finger(cell, x, y)
    if len(strips) != len(pads) + 1 or len(pads) <= TAIL_FINGERS:
        sys.exit(f"{cell.name}: {len(strips)} strips and {len(pads)} gates")
    drain_y = centre + PBIAS_TRACKS["drain"]
    for index, strip_x in enumerate(strips):
        if index % 2 == 0:
            block.tap("pbias", "vdd", centre + PBIAS_TRACKS["vdd"], strip_x)
        elif index < TAIL_FINGERS:
            block.tap("pbias_tail", "tail", drain_y, strip_x)
        else:
            block.tap("out", "out", drain_y, strip_x)
    for side in device_ring_sides(cell, x, y):
        block.tap("pbias", "vdd", centre + PBIAS_TRACKS["vdd"], (side[0] + side[2]) / 2)
    # pbias: one metal1 bar along the gate contacts
    rectangle(top, MET1, pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    label(top, MET1_LABEL, "pbias", (pads[0][0] + pads[0][2]) / 2, (pads[0][1] + pads[0][3]) / 2)
    return outline(cell, x, y), centre, strips


def device_ring_sides(cell, x, y):
    """metal1 sides of a generated device's own guard ring (the outermost tall strips)"""
    tall = [b for b in boxes(cell, MET1, y, dx=x) if b[3] - b[1] > 2]
    return [tall[0], tall[-1]]


def draw_gain(block, cell, x, y, out_y):
    top = block.top
    block.place(cell, x, y)
    strips, pads, centre = multi_finger(cell, x, y)
    if len(strips) != 5:
        sys.exit(f"{cell.name}: {len(strips)} strips")
    for index, strip_x in enumerate(strips):
        if index % 2 == 0:
            block.tap("gain", "vss", centre + GAIN_TRACKS["vss"], strip_x)
        else:
            block.tap("out", "out", out_y, strip_x)
    for side in device_ring_sides(cell, x, y):
        block.tap("gain", "vss", centre + GAIN_TRACKS["vss"], (side[0] + side[2]) / 2)
    # gate (first): one metal1 bar along the contacts
    rectangle(top, MET1, pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    return outline(cell, x, y), centre, pads


# ---------------------------------------------------------------- block
def draw(library, cells):
    (pair_finger, pair_ring, load_finger, load_ring, pbias, gain, cap, res) = cells
    top = library.new_cell("tia_opamp")
    block = Block(top)
    table = rows(PLACEMENT)
    axis = (table[0][0][0] + table[0][-1][0]) / 2

    # row 1 at the bottom, row 0 above it
    load_outer, load_centre, load_gate_y, load_sides = draw_load(block, table[1], load_finger, load_ring, axis, 0.0)
    (_, ring_y0), _ = pair_ring.bounding_box()
    _, _, _, pair_core_y = core(pair_columns(table[0], pair_finger).values(), pair_finger)
    pair_y = snap(load_gate_y + CHANNEL - ring_y0 - pair_core_y)
    pair_outer, pair_centre, pair_gate_y = draw_pair(block, table[0], pair_finger, pair_ring, pair_y)

    # pbias row above, its left end over the pair's
    (pb_x0, pb_y0), _ = pbias.bounding_box()
    pb_x = snap(pair_outer[0] - pb_x0)
    pb_y = snap(pair_gate_y["inn"] + CHANNEL - pb_y0)
    pb_outer, pb_centre, pb_strips = draw_pbias(block, pbias, pb_x, pb_y)
    out_y = pb_centre + PBIAS_TRACKS["drain"]

    # second stage right of it, diffusions level
    (g_x0, _), _ = gain.bounding_box()
    _, _, g_centre = multi_finger(gain, 0, 0)
    g_x = snap(pb_outer[2] + ROW_GAP - g_x0)
    g_y = snap(pb_centre - g_centre)
    g_outer, g_centre, g_pads = draw_gain(block, gain, g_x, g_y, out_y)

    # tail: pbias row down to the pair
    tail_y0 = pair_centre + PAIR_TRACKS["tail"]
    taken = [x for (track, y), (_, xs) in block.spans.items() for x in xs
             if (track, y) in (("pair", snap(tail_y0)), ("pbias_tail", snap(out_y)))]
    tail_x = clear_x((pb_strips[1] + pb_strips[TAIL_FINGERS - 1]) / 2, taken)
    drop(top, tail_x, out_y, tail_y0)
    block.reach("pbias_tail", "tail", out_y, tail_x)
    block.reach("pair", "tail", tail_y0, tail_x)

    # mirror: pair down to row 1's gates and drain
    pair_mirror_y = pair_centre + PAIR_TRACKS["mirror"]
    load_mirror_y = load_centre + LOAD_TRACKS["mirror"]
    gate_xs = block.spans[("load_gate", snap(load_gate_y))][1]
    taken = [x for (track, y), (_, xs) in block.spans.items() for x in xs
             if (track, y) in (("pair", snap(pair_mirror_y)), ("load", snap(load_mirror_y)))]
    mirror_x = clear_x((min(gate_xs) + max(gate_xs)) / 2, taken)
    drop(top, mirror_x, pair_mirror_y, load_mirror_y)
    via2(top, mirror_x, load_gate_y)
    for track, y in (("pair", pair_mirror_y), ("load", load_mirror_y), ("load_gate", load_gate_y)):
        block.reach(track, "mirror", y, mirror_x)

    # first: both rows out to a metal3 line on their right, onto the
    # capacitor's top plate, and up to the second stage's gates
    first_x = snap(max(pair_outer[2], load_outer[2]) + FIRST_GAP)
    pair_first_y = pair_centre + PAIR_TRACKS["first"]
    load_first_y = load_centre + LOAD_TRACKS["first"]
    drop(top, first_x, load_first_y, pair_first_y)
    block.reach("pair", "first", pair_first_y, first_x)
    block.reach("load", "first", load_first_y, first_x)

    (c_x0, c_y0), (c_x1, c_y1) = cap.bounding_box()
    plate = max(boxes(cap, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    cap_x = snap(first_x + STACK_PAD / 2 + CAP_GAP - c_x0)
    cap_y = snap(min(pb_outer[1], g_outer[1]) - CAP_GAP - c_y1)
    block.place(cap, cap_x, cap_y)
    plate = (plate[0] + cap_x, plate[1] + cap_y, plate[2] + cap_x, plate[3] + cap_y)
    if not plate[1] + STRAP < pair_first_y < plate[3] - STRAP:
        sys.exit("first's track misses the capacitor's top plate")
    via3(top, first_x, pair_first_y)
    rectangle(top, MET4, first_x, pair_first_y - STRAP / 2, plate[0] + STRAP, pair_first_y + STRAP / 2)
    gate_pad = next((p for p in g_pads if (p[0] + p[2]) / 2 > plate[0] + STRAP), None)
    if gate_pad is None:
        sys.exit("the second stage's gates are not over the capacitor's top plate")
    gx, gy = snap((gate_pad[0] + gate_pad[2]) / 2), snap((gate_pad[1] + gate_pad[3]) / 2)
    via1(top, gx, gy, VIA_PAD)
    via2(top, gx, gy)
    via3(top, gx, gy)
    rectangle(top, MET4, gx - STRAP / 2, plate[3] - STRAP, gx + STRAP / 2, gy + STACK_PAD / 2)

    # null resistor right of the capacitor and the second stage, out at
    # its top head and zero at its bottom head, level with the plate
    (r_x0, r_y0), (r_x1, r_y1) = res.bounding_box()
    heads = sorted((b for b in boxes(res, MET1) if 1 < b[3] - b[1] < 5), key=lambda b: b[1])
    ring_ends = sorted((b for b in boxes(res, MET1) if b[3] - b[1] < 1), key=lambda b: b[1])
    r_x = snap(max(c_x1 + cap_x, g_outer[2]) + ROW_GAP - r_x0)
    r_y = snap(out_y - CHANNEL - r_y1 - TRACK)
    block.place(res, r_x, r_y)
    top_head = heads[1]
    bottom_head = heads[0]
    hx = snap(r_x + (top_head[0] + top_head[2]) / 2)
    top_y = snap(r_y + (top_head[1] + top_head[3]) / 2 + 0.5)
    bottom_y = snap(r_y + (bottom_head[1] + bottom_head[3]) / 2 - 0.5)
    if not c_y0 + cap_y + 1 < bottom_y < c_y1 + cap_y - 1:
        sys.exit("the resistor's bottom head is not level with the capacitor")
    via1(top, hx, top_y, VIA_PAD)
    drop(top, hx, top_y, out_y)
    block.reach("out", "out", out_y, hx)
    via1(top, hx, bottom_y, VIA_PAD)
    via2(top, hx, bottom_y)
    rectangle(top, MET3, c_x1 + cap_x - 1.0, bottom_y - STRAP / 2, hx, bottom_y + STRAP / 2)

    # vss: a rail under everything, up the right-hand edge to the second
    # stage, with row 1's ring and the resistor's ring on the way
    vss_x = snap(r_x + r_x1 + ROW_GAP)
    rail_y = snap(min(load_outer[1], cap_y + c_y0, r_y + r_y0) - CHANNEL)
    gain_vss_y = g_centre + GAIN_TRACKS["vss"]
    drop(top, vss_x, rail_y, gain_vss_y)
    block.reach("gain", "vss", gain_vss_y, vss_x)
    for side in load_sides:
        x = (side[0] + side[2]) / 2
        rectangle(top, MET1, x - VIA_PAD / 2, rail_y, x + VIA_PAD / 2, side[1] + 0.5)
        block.tap("rail", "vss", rail_y, x)
    block.reach("rail", "vss", rail_y, vss_x)
    for end in ring_ends:
        x, y = r_x + (end[0] + end[2]) / 2, snap(r_y + (end[1] + end[3]) / 2)
        block.tap("res_ring", "vss", y, x)
        block.reach("res_ring", "vss", y, vss_x)
        via2(top, vss_x, y)

    block.draw_tracks()

    # ports
    for net in ("inp", "inn"):
        label(top, MET2_LABEL, net, pair_outer[0], pair_gate_y[net])
    label(top, MET2_LABEL, "out", hx, out_y)
    label(top, MET2_LABEL, "vdd", pb_outer[0] + 0.5, pb_centre + PBIAS_TRACKS["vdd"])
    label(top, MET2_LABEL, "vss", load_sides[0][0], rail_y)
    return top


def main():
    names = ["tia_opamp_pair_finger", "tia_opamp_load_finger", "tia_opamp_pbias", "tia_opamp_gain",
             "tia_opamp_cap", "tia_opamp_res"]
    folder = BUILD / "layout" / "tia_opamp"
    pair_finger, load_finger, *_ = devices(folder, "tia_opamp_devices.tcl", names)
    table = rows(PLACEMENT)
    axis = (table[0][0][0] + table[0][-1][0]) / 2
    pair_w, pair_h, _, _ = core(pair_columns(table[0], pair_finger).values(), pair_finger)
    load_w, load_h, _, _ = core(load_columns(table[1], load_finger, axis).values(), load_finger)
    # even sizes, so that the ring's halves fall on the grid
    values = {name: f"{math.ceil(round(size / (2 * GRID), 6)) * 2 * GRID:.3f}"
              for name, size in (("pair_w", pair_w), ("pair_h", pair_h), ("load_w", load_w), ("load_h", load_h))}
    found = devices(folder, "tia_opamp_devices.tcl", names + ["tia_opamp_pair_ring", "tia_opamp_load_ring"], values)
    pair_finger, load_finger, pbias, gain, cap, res, pair_ring, load_ring = found
    library = gdstk.Library("tia_opamp")
    library.add(*found)
    write(library, draw(library, (pair_finger, pair_ring, load_finger, load_ring, pbias, gain, cap, res)))


if __name__ == "__main__":
    main()
