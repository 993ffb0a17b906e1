#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mux.py  test T-switch, pad switch and their gate drivers
# ------------------------------------------------------------------
import sys

import gdstk

from drawing import (BUILD, GRID, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, VIA1, VIA2, PlacementError, boxes,
                     check_sites, devices, label, rectangle, snap, via1, write)

# ---------------------------------------------------------------- placement
# Row 0 holds the NMOS devices and the isolation resistor, row 1 the
# PMOS devices, each in its own guard ring. A column's two devices are
# one transmission gate or one inverter, joined strip to strip across
# the channel between the rows. The drivers stand at the left end,
# away from IN and middle, and the T-switch at the right end with S3
# beside S2, so that middle is one short track and IN one strip pair.
PLACEMENT = [
    # device  row  column
    ("itsn",  0,   0),
    ("itsp",  1,   0),
    ("ithn",  0,   1),
    ("ithp",  1,   1),
    ("iton",  0,   2),
    ("itop",  1,   2),
    ("tn",    0,   3),
    ("tp",    1,   3),
    ("riso",  0,   4),
    ("s1n",   0,   5),
    ("s1p",   1,   5),
    ("s2n",   0,   6),
    ("s2p",   1,   6),
    ("s3n",   0,   7),
    ("s3p",   1,   7),
]

# ---------------------------------------------------------------- devices
# Devices are named after the schematic's instances, and s2n and s2p
# each hold two fingers. Strips are listed from left to right and the
# resistor's heads from the top. S2's IN is the strip its fingers share.
DEVICES = {
    # device  cell         gate        strips
    "s1n":   ("switch_n",  "tser",     ("inject", "middle")),
    "s1p":   ("switch_p",  "tser_b",   ("inject", "middle")),
    "s2n":   ("s2_n",      "tser",     ("middle", "in", "middle")),
    "s2p":   ("s2_p",      "tser_b",   ("middle", "in", "middle")),
    "s3n":   ("s3_n",      "tshunt",   ("middle", "vcm")),
    "s3p":   ("s3_p",      "tshunt_b", ("middle", "vcm")),
    "tn":    ("switch_n",  "tout",     ("out", "padside")),
    "tp":    ("switch_p",  "tout_b",   ("out", "padside")),
    "riso":  ("riso",      None,       ("padside", "tpad")),
    "itsn":  ("driver_n",  "tser",     ("vss", "tser_b")),
    "itsp":  ("driver_p",  "tser",     ("vdd", "tser_b")),
    "ithn":  ("driver_n",  "tshunt",   ("vss", "tshunt_b")),
    "ithp":  ("driver_p",  "tshunt",   ("vdd", "tshunt_b")),
    "iton":  ("driver_n",  "tout",     ("vss", "tout_b")),
    "itop":  ("driver_p",  "tout",     ("vdd", "tout_b")),
}

CELLS = ["switch_n", "switch_p", "s2_n", "s2_p", "s3_n", "s3_p", "driver_n", "driver_p", "riso"]

# row: bulk net, side of the gate contacts, and the cells it takes
ROWS = {
    0: ("vss", "bottom", ("switch_n", "s2_n", "s3_n", "driver_n", "riso")),
    1: ("vdd", "top",    ("switch_p", "s2_p", "s3_p", "driver_p")),
}

# Tracks of the gate channels, counted outward from their row. Channel
# 0 lies below row 0 and channel 2 above row 1.
TRACKS = {
    0: ["vss", "tser", "tshunt", "tout"],
    2: ["vdd", "tser_b", "tshunt_b", "tout_b", "tser", "tshunt", "tout"],
}

# ---------------------------------------------------------------- geometry, um
GAP          = 1.6       # ring to ring between columns
ROW_GAP      = 1.6       # row 0's rings to row 1's, across channel 1
CHANNEL      = 1.0       # ring edge to the first gate track
TRACK        = 0.8       # gate track pitch
TRACK_WIDTH  = 0.3
VIA_PAD      = 0.32      # metal1 and metal2 around a via1 on a stub
STRIP_PAD    = (0.26, 0.32)  # via1 pads on a contact strip, narrow across the strip
VIA2_PAD     = (0.28, 0.37)  # metal2 around a via2
METAL3       = 0.34      # metal3 tracks, risers and pads
METAL3_SPACE = 0.3
METAL_SPACE  = 0.14      # metal1 and metal2
MET1_AREA    = 0.083     # metal1's least area, um2
RISER        = 0.4       # ring edge to a driver's riser
HEAD_STUB    = 0.3       # metal1 from the resistor's top head


# ---------------------------------------------------------------- generated cells
def mos_shape(cell):
    """Metal1 and poly of a generated MOS cell with its guard ring"""
    metal = boxes(cell, MET1)
    diffusion = bounding(cell, (65, 20))
    height = diffusion[3] - diffusion[1]
    ring = [metal[0], metal[-1]]
    strips = sorted((b for b in metal[1:-1] if abs(b[3] - b[1] - height) < 1e-6), key=lambda b: b[0])
    pads = [b for b in metal[1:-1] if b not in strips]
    poly = boxes(cell, (66, 20))
    fingers = [b for b in poly if b[1] < diffusion[1] and b[3] > diffusion[3]]
    contacts = [b for b in poly if b not in fingers]
    (x0, y0), (x1, y1) = cell.bounding_box()
    return {"ring": ring, "strips": strips, "pads": pads, "diffusion": diffusion, "fingers": fingers,
            "contacts": contacts, "box": (x0, y0, x1, y1)}


def resistor_shape(cell):
    metal = boxes(cell, MET1)
    ring = [b for b in metal if b[3] - b[1] > 10]
    heads = sorted((b for b in metal if b not in ring), key=lambda b: -b[1])
    if len(ring) != 2 or len(heads) != 2:
        sys.exit(f"{cell.name}: {len(ring)} ring sides and {len(heads)} heads")
    (x0, y0), (x1, y1) = cell.bounding_box()
    return {"ring": sorted(ring), "heads": heads, "box": (x0, y0, x1, y1)}


def bounding(cell, layer):
    found = boxes(cell, layer)
    return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


def side(box, diffusion):
    return "bottom" if box[3] < diffusion[1] else "top"


# ---------------------------------------------------------------- placement table
def read_placement(placement, shapes):
    """{column: {row: device}}, checked against the rows and the strips"""
    check_sites(placement)
    names = [name for name, _, _ in placement]
    missing = sorted(set(DEVICES) - set(names))
    unknown = sorted(set(names) - set(DEVICES))
    if missing or unknown:
        raise PlacementError(f"devices missing {missing}, unknown {unknown}")

    columns = {}
    for name, row, column in placement:
        cell, _, strips = DEVICES[name]
        if row not in ROWS or cell not in ROWS[row][2]:
            raise PlacementError(f"{name} ({cell}) does not belong in row {row}")
        if cell != "riso" and len(strips) != len(shapes[cell]["strips"]):
            raise PlacementError(f"{name} lists {len(strips)} strips, its cell has {len(shapes[cell]['strips'])}")
        columns.setdefault(column, {})[row] = name
    if sorted(columns) != list(range(len(columns))):
        raise PlacementError(f"columns {sorted(columns)} have a gap")

    # strips facing each other across the channel carry one net, or each its row's bulk
    for column, members in columns.items():
        if len(members) == 1:
            continue
        lower, upper = (DEVICES[members[row]][2] for row in (0, 1))
        if len(lower) != len(upper):
            raise PlacementError(f"column {column}: {members[0]} and {members[1]} differ in strips")
        for low, high in zip(lower, upper):
            if low != high and (low, high) != (ROWS[0][0], ROWS[1][0]):
                raise PlacementError(f"column {column}: strip on {low} faces a strip on {high}")
    return columns


def inverter(members):
    """(input, output) of a column that is an inverter, else None"""
    if len(members) != 2:
        return None
    (_, low_gate, low), (_, high_gate, high) = (DEVICES[members[row]] for row in (0, 1))
    if low_gate != high_gate:
        return None
    outputs = [net for net, other in zip(low, high) if net == other]
    if len(outputs) != 1:
        raise PlacementError(f"inverter on {low_gate} has outputs {outputs}")
    return low_gate, outputs[0]


# ---------------------------------------------------------------- drawing helpers
class Block:
    """The top cell, its gate tracks and the points each track and channel 1 must reach"""

    def __init__(self, top, track_y):
        self.top = top
        self.track_y = track_y  # (channel, net) -> y
        self.reach = {}         # (channel, net) -> [x]
        self.level = {}         # net -> [x] on channel 1's metal3 at y = 0
        self.bridges = []       # (net, x0, x1)
        self.risers = []        # (net, x, y0, y1)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def pad(self, layer, x, y, size):
        width, height = size
        rectangle(self.top, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def strip_via(self, x, y):
        """via1 on a contact strip, its pads no wider than the strip allows"""
        self.pad(MET1, x, y, STRIP_PAD)
        self.pad(VIA1, x, y, (0.15, 0.15))
        self.pad(MET2, x, y, STRIP_PAD)

    def via2(self, x, y):
        self.pad(MET2, x, y, VIA2_PAD)
        self.pad(VIA2, x, y, (0.2, 0.2))
        self.pad(MET3, x, y, (METAL3, METAL3))

    def stub(self, x, y_from, width, channel, net):
        """metal1 from a device out to its gate track, and a via1 there"""
        if (channel, net) not in self.track_y:
            raise PlacementError(f"net {net} has no track in channel {channel}")
        y = self.track_y[(channel, net)]
        end = y - VIA_PAD / 2 if channel == 0 else y + VIA_PAD / 2
        rectangle(self.top, MET1, x - width / 2, y_from, x + width / 2, end)
        via1(self.top, snap(x), y, VIA_PAD)
        self.reach.setdefault((channel, net), []).append(x)


def gate_channel(row):
    return 0 if row == 0 else 2


# ---------------------------------------------------------------- columns and rows
def place_columns(columns, shapes):
    """x of each column's centre and edges, each column as wide as its widest device"""
    centre, left, right = {}, {}, {}
    cursor = 0.0
    for column in sorted(columns):
        found = [shapes[DEVICES[name][0]]["box"] for name in columns[column].values()]
        low, high = min(box[0] for box in found), max(box[2] for box in found)
        centre[column] = snap(cursor - low)
        left[column], right[column] = centre[column] + low, centre[column] + high
        cursor = right[column] + GAP
    return centre, left, right


def place_rows(shapes, centre):
    """Origin of every device: row 0 hangs below channel 1 and row 1 stands on it"""
    origin = {}
    for name, row, column in PLACEMENT:
        box = shapes[DEVICES[name][0]]["box"]
        y = -ROW_GAP / 2 - box[3] if row == 0 else ROW_GAP / 2 - box[1]
        origin[name] = (centre[column], snap(y))
    return origin


def gate_tracks(shapes, origin):
    """(channel, net) -> y, outward from the MOS rows"""
    rows = {row: [origin[name][1] + shapes[DEVICES[name][0]]["box"][1 if row == 0 else 3]
                  for name, placed_row, _ in PLACEMENT if placed_row == row and DEVICES[name][0] != "riso"]
            for row in ROWS}
    track_y = {}
    for index, net in enumerate(TRACKS[0]):
        track_y[(0, net)] = snap(min(rows[0]) - CHANNEL - index * TRACK)
    for index, net in enumerate(TRACKS[2]):
        track_y[(2, net)] = snap(max(rows[1]) + CHANNEL + index * TRACK)
    return track_y


# ---------------------------------------------------------------- one MOS device
def draw_device(block, name, row, shape, origin):
    """Gate contacts, ring and strips; {strip index: via (x, y)} of the strips that cross channel 1"""
    top = block.top
    _, gate, strips = DEVICES[name]
    dx, dy = origin
    bulk, gate_side, _ = ROWS[row]
    channel = gate_channel(row)
    diffusion = shape["diffusion"]
    near = [p for p in shape["pads"] if side(p, diffusion) == gate_side]
    far = [p for p in shape["pads"] if side(p, diffusion) != gate_side]
    if not near:
        sys.exit(f"{name}: no gate contact on the {gate_side}")

    # gate contacts out to the gate track
    for pad in near:
        start = pad[3] if gate_side == "bottom" else pad[1]
        block.stub(dx + (pad[0] + pad[2]) / 2, dy + start, pad[2] - pad[0], channel, gate)

    # A finger whose contact faces channel 1 is joined in poly, beyond
    # the diffusion's end, to the nearest contact on the row's side. Its
    # own contact, left alone, is grown to metal1's least area.
    for pad in far:
        pad_x = (pad[0] + pad[2]) / 2
        finger = next(f for f in shape["fingers"] if f[0] <= pad_x <= f[2])
        contact = min((c for c in shape["contacts"] if side(c, diffusion) == gate_side),
                      key=lambda c: abs((c[0] + c[2]) / 2 - pad_x))
        if not (finger[1] < contact[3] if gate_side == "bottom" else finger[3] > contact[1]):
            sys.exit(f"{name}: the poly strap misses a finger")
        rectangle(top, (66, 20), dx + min(contact[0], finger[0]), dy + contact[1],
                  dx + max(contact[2], finger[2]), dy + contact[3])
        grow = MET1_AREA / (pad[2] - pad[0]) - (pad[3] - pad[1]) + GRID
        low, high = (pad[1], pad[3] + grow) if gate_side == "bottom" else (pad[1] - grow, pad[3])
        rectangle(top, MET1, dx + pad[0], dy + low, dx + pad[2], dy + high)

    # ring sides out to the bulk track
    for ring in shape["ring"]:
        start = ring[1] + 0.5 if gate_side == "bottom" else ring[3] - 0.5
        block.stub(dx + (ring[0] + ring[2]) / 2, dy + start, ring[2] - ring[0], channel, bulk)

    # strips on the bulk net join the ring beside them, the others get
    # a via1 at the end facing channel 1
    vias = {}
    for index, (net, strip) in enumerate(zip(strips, shape["strips"])):
        if net == bulk:
            ring = shape["ring"][0] if index == 0 else shape["ring"][-1]
            rectangle(top, MET1, dx + min(ring[0], strip[0]), dy + strip[1], dx + max(ring[2], strip[2]),
                      dy + strip[3])
            continue
        x = snap(dx + (strip[0] + strip[2]) / 2)
        y = snap(dy + (strip[3] - STRIP_PAD[1] / 2 if row == 0 else strip[1] + STRIP_PAD[1] / 2))
        for pad in far:
            gap = pad[1] + dy - (y + STRIP_PAD[1] / 2) if row == 0 else y - STRIP_PAD[1] / 2 - (pad[3] + dy)
            if gap < METAL_SPACE:
                sys.exit(f"{name}: strip via {gap:.3f} um from a gate contact")
        block.strip_via(x, y)
        vias[index] = (x, y)
    return vias


# ---------------------------------------------------------------- channel 1
def draw_bridges(block, columns, vias):
    """metal2 from each NMOS strip to the PMOS strip facing it"""
    for column, members in sorted(columns.items()):
        if len(members) != 2:
            continue
        low, high = members[0], members[1]
        for index, net in enumerate(DEVICES[low][2]):
            if index not in vias[low]:
                continue
            (xn, yn), (xp, yp) = vias[low][index], vias[high][index]
            x0, x1 = min(xn, xp) - STRIP_PAD[0] / 2, max(xn, xp) + STRIP_PAD[0] / 2
            rectangle(block.top, MET2, x0, yn - STRIP_PAD[1] / 2, x1, yp + STRIP_PAD[1] / 2)
            block.bridges.append((net, snap(x0), snap(x1)))
            block.level.setdefault(net, []).append(snap((x0 + x1) / 2))

    ordered = sorted(block.bridges, key=lambda b: b[1])
    for first, second in zip(ordered, ordered[1:]):
        if second[1] - first[2] < METAL_SPACE + VIA2_PAD[0] - STRIP_PAD[0]:
            raise PlacementError(f"bridges on {first[0]} and {second[0]} are {second[1] - first[2]:.3f} um apart")


def draw_risers(block, columns, left, right):
    """metal3 from each inverter's input track and output bridge up to channel 2"""
    for column, members in sorted(columns.items()):
        found = inverter(members)
        if found is None:
            continue
        net_in, net_out = found
        x_in, x_out = snap(left[column] - RISER), snap(right[column] + RISER)
        block.risers.append((net_in, x_in, block.track_y[(0, net_in)], block.track_y[(2, net_in)]))
        block.risers.append((net_out, x_out, 0.0, block.track_y[(2, net_out)]))
        for channel in (0, 2):
            block.reach.setdefault((channel, net_in), []).append(x_in)
        block.reach.setdefault((2, net_out), []).append(x_out)
        block.level.setdefault(net_out, []).append(x_out)

    ordered = sorted(block.risers, key=lambda r: r[1])
    for first, second in zip(ordered, ordered[1:]):
        if second[1] - first[1] < METAL3 + METAL3_SPACE:
            raise PlacementError(f"risers of {first[0]} and {second[0]} are {second[1] - first[1]:.2f} um apart")
    for _, x, y0, y1 in block.risers:
        rectangle(block.top, MET3, x - METAL3 / 2, min(y0, y1) - METAL3 / 2, x + METAL3 / 2, max(y0, y1) + METAL3 / 2)
        for y in (y0, y1):
            if y != 0.0:
                block.via2(x, y)


def draw_channel_track(block):
    """One metal3 level at y = 0 for every net with more than one point in channel 1"""
    riser_xs = {x for _, x, _, _ in block.risers}
    spans = []
    for net, xs in sorted(block.level.items()):
        if len(xs) < 2:
            continue
        for x in xs:
            if x not in riser_xs:
                block.via2(x, 0.0)
        spans.append((net, min(xs) - METAL3 / 2, max(xs) + METAL3 / 2))
        rectangle(block.top, MET3, min(xs) - METAL3 / 2, -METAL3 / 2, max(xs) + METAL3 / 2, METAL3 / 2)

    # risers that pass through y = 0 must keep clear of the spans too
    spans += [(net, x - METAL3 / 2, x + METAL3 / 2) for net, x, y0, y1 in block.risers
              if min(y0, y1) < 0 < max(y0, y1)]
    for index, first in enumerate(spans):
        for second in spans[index + 1:]:
            if first[0] != second[0] and max(first[1], second[1]) - min(first[2], second[2]) < METAL3_SPACE:
                raise PlacementError(f"{first[0]} and {second[0]} meet on channel 1's metal3")


# ---------------------------------------------------------------- isolation resistor
def draw_resistor(block, name, shape, origin):
    """Top head to channel 1, ring to the vss track; the bottom head's centre, for tpad"""
    top = block.top
    dx, dy = origin
    upper, lower = shape["heads"]

    x = snap(dx + (upper[0] + upper[2]) / 2)
    rectangle(top, MET1, x - HEAD_STUB / 2, dy + upper[1] + 0.5, x + HEAD_STUB / 2, VIA_PAD / 2)
    via1(top, x, 0.0, VIA_PAD)
    block.level.setdefault(DEVICES[name][2][0], []).append(x)

    # the vss track crosses the ring's sides
    bulk = ROWS[0][0]
    y = block.track_y[(0, bulk)]
    for ring in shape["ring"]:
        if not dy + ring[1] + VIA_PAD < y < dy + ring[3] - VIA_PAD:
            raise PlacementError("the vss track misses the resistor's ring")
        x = snap(dx + (ring[0] + ring[2]) / 2)
        via1(top, x, y, VIA_PAD)
        block.reach.setdefault((0, bulk), []).append(x)

    rectangle(top, MET1, dx + lower[0], dy + lower[1], dx + lower[2], dy + lower[3])
    return snap(dx + (lower[0] + lower[2]) / 2), snap(dy + (lower[1] + lower[3]) / 2)


# ---------------------------------------------------------------- block
def draw(library, cells):
    shapes = {name: (resistor_shape(cell) if name == "riso" else mos_shape(cell)) for name, cell in zip(CELLS, cells)}
    cell_of = dict(zip(CELLS, cells))
    columns = read_placement(PLACEMENT, shapes)
    centre, left, right = place_columns(columns, shapes)
    origin = place_rows(shapes, centre)
    block = Block(library.new_cell("test_mux"), gate_tracks(shapes, origin))

    vias = {}
    for name, row, _ in PLACEMENT:
        cell = DEVICES[name][0]
        block.place(cell_of[cell], *origin[name])
        if cell == "riso":
            tpad = draw_resistor(block, name, shapes[cell], origin[name])
        else:
            vias[name] = draw_device(block, name, row, shapes[cell], origin[name])

    draw_bridges(block, columns, vias)
    draw_risers(block, columns, left, right)
    draw_channel_track(block)

    # gate tracks
    for (channel, net), y in block.track_y.items():
        xs = block.reach.get((channel, net))
        if not xs:
            raise PlacementError(f"track {net} in channel {channel} reaches nothing")
        rectangle(block.top, MET2, min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2, max(xs) + VIA_PAD / 2,
                  y + TRACK_WIDTH / 2)

    # ports: gate inputs and supplies at the tracks' left ends, the
    # switched nets on their bridges, tpad on the resistor's lower head
    for channel, net in ((0, "tser"), (0, "tshunt"), (0, "tout"), (0, "vss"), (2, "vdd")):
        label(block.top, MET2_LABEL, net, min(block.reach[(channel, net)]), block.track_y[(channel, net)])
    for net in ("inject", "in", "out", "vcm"):
        found = [(x0 + x1) / 2 for bridge, x0, x1 in block.bridges if bridge == net]
        if len(found) != 1:
            raise PlacementError(f"port {net} has {len(found)} bridges")
        label(block.top, MET2_LABEL, net, snap(found[0]), 0.0)
    label(block.top, MET1_LABEL, "tpad", *tpad)
    return block.top


def main():
    folder = BUILD / "layout" / "test_mux"
    cells = devices(folder, "test_mux_devices.tcl", [f"test_mux_{name}" for name in CELLS])
    library = gdstk.Library("test_mux")
    library.add(*cells)
    write(library, draw(library, cells))


if __name__ == "__main__":
    main()
