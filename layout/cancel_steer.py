#!/usr/bin/env python3
# ------------------------------------------------------------------
# cancel_steer.py  unit steering: cascodes, switches and their drivers
# ------------------------------------------------------------------
import math
import sys

import gdstk

from drawing import (BUILD, GRID, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, VIA1, VIA2,
                     PlacementError, boxes, check_sites, devices, label, rectangle, snap, write)

# ---------------------------------------------------------------- placement
# Row 0 holds the cascodes, on the edge that meets the array's drains.
# Row 1 holds the IN-side switches and row 2 the DUMP-side switches, one
# column for each unit, so that each cascode drain runs straight down
# through both of its switches. Columns 2j and 2j + 1 form a pair, whose
# two IN-side switches share one IN drain strip. Row 3 holds the drivers
# of the select pins, one tile each. The DUMP-side row and the drivers
# share a tap ring of their own, away from the IN-side row.
PLACEMENT = [
    # cell      row  column
    ("cas0",    0,   0),
    ("cas1",    0,   1),
    ("cas2",    0,   2),
    ("cas3",    0,   3),
    ("cas4",    0,   4),
    ("cas5",    0,   5),
    ("cas6",    0,   6),
    ("cas7",    0,   7),
    ("in0",     1,   0),
    ("in1",     1,   1),
    ("in2",     1,   2),
    ("in3",     1,   3),
    ("in4",     1,   4),
    ("in5",     1,   5),
    ("in6",     1,   6),
    ("in7",     1,   7),
    ("dump0",   2,   0),
    ("dump1",   2,   1),
    ("dump2",   2,   2),
    ("dump3",   2,   3),
    ("dump4",   2,   4),
    ("dump5",   2,   5),
    ("dump6",   2,   6),
    ("dump7",   2,   7),
    ("sel0",    3,   0),
    ("sel1",    3,   1),
    ("sel2",    3,   2),
    ("half",    3,   3),
]

# the select pin whose driver steers each unit (d0 to d7)
UNIT_SELECT = ["sel0", "sel1", "sel1", "sel2", "sel2", "sel2", "sel2", "half"]

ROW_KINDS = {0: "cas", 1: "in", 2: "dump", 3: "driver"}
SELECTS = ["sel0", "sel1", "sel2", "half"]
UNITS = 8

# ---------------------------------------------------------------- driver tile
# Inverter and cross-coupled NAND pair of one select pin, in five gate
# columns: (gate, PMOS left and right strips, NMOS left and right strips).
# NMOS strips face the channel above the NMOS row, PMOS strips the one
# below the PMOS row, and both rows' gates meet in the channel between.
TILE = [
    # gate          pmos left     pmos right    nmos left      nmos right
    ("s",           "vdd",        "s_b",        "vss",         "s_b"),
    ("s_b",         "vdd",        "in_gate",    "in_stack",    "in_gate"),
    ("dump_gate",   "in_gate",    "vdd",        "vss",         "in_stack"),
    ("in_gate",     "vdd",        "dump_gate",  "vss",         "dump_stack"),
    ("s",           "dump_gate",  "vdd",        "dump_stack",  "dump_gate"),
]

# Metal3 spines of a tile, x from the tile's centre, and the channels
# they join: gates (IN-side gates and the DUMP track), nmos (NMOS strips
# and DUMP-side gates), columns (gate columns) and pmos (PMOS strips).
# s leaves through the south edge as the select pin.
TILE_SPINES = {
    # net           x      channels
    "s_b":        (-1.8,  ("nmos", "columns", "pmos")),
    "in_gate":    (-0.6,  ("gates", "nmos", "columns", "pmos")),
    "dump_gate":  (0.6,   ("nmos", "columns", "pmos")),
    "s":          (1.8,   ("columns", "south")),
}

# ---------------------------------------------------------------- geometry, um
PAIR_PITCH   = 5.0       # unit pairs
FINGER       = 1.29      # strip pitch of the IN-side pair (the generator's for l = 1 um)
TILE_PITCH   = 7.5       # driver tiles
TILE_SHIFT   = -0.6      # keeps the in_gate spines clear of the cascode drain lines
COLUMN_PITCH = 1.2       # gate columns in a tile
RING_GAP     = 1.5       # between neighbouring guard rings
EDGE         = 0.7       # channel boundary to the nearest track
TRACK        = 0.8       # track pitch
TRACK_WIDTH  = 0.3
STUB_WIDTH   = 0.3
VIA_PAD      = 0.32      # metal1 and metal2 around a via1
STACK_PAD    = 0.52      # metal2 and metal3 around a via2
LINE_WIDTH   = 0.3       # metal2 and metal3 lines
METAL_SPACE  = 0.14      # metal1 and metal2
METAL3_SPACE = 0.3
BAR_GAP      = 0.3       # IN strip tops to the IN bar
BAR_WIDTH    = 0.3
SPINE_GAP    = 1.5       # widest ring to the first supply spine
SPINE_PITCH  = 1.2
SPINE_WIDTH  = 0.6
PORT_MARGIN  = 0.5       # last crossing to a port line's end

CELLS = ["cascode", "in_pair", "dump", "nmos", "pmos"]
RINGS = ["cascode_ring", "in_ring", "driver_ring", "pmos_ring"]


# ---------------------------------------------------------------- placement table
def kind(name):
    for prefix in ("cas", "in", "dump"):
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            return prefix
    if name in SELECTS:
        return "driver"
    raise PlacementError(f"{name} is no cell of the steering")


def read_placement(placement):
    """{kind: {index or select: column}}, checked against the rows' rules"""
    check_sites(placement)
    found = {"cas": {}, "in": {}, "dump": {}, "driver": {}}
    for name, row, column in placement:
        if ROW_KINDS.get(row) != kind(name):
            raise PlacementError(f"{name} does not belong in row {row}")
        key = name if kind(name) == "driver" else int(name[len(kind(name)):])
        found[kind(name)][key] = column
    for name in ("cas", "in", "dump"):
        if sorted(found[name]) != list(range(UNITS)):
            raise PlacementError(f"row of {name} wants units 0 to {UNITS - 1} once each")
        if sorted(found[name].values()) != list(range(UNITS)):
            raise PlacementError(f"row of {name} must fill columns 0 to {UNITS - 1}")
    for unit in range(UNITS):
        columns = {found[name][unit] for name in ("cas", "in", "dump")}
        if len(columns) != 1:
            raise PlacementError(f"unit {unit} is not in one column in all three rows")
    if sorted(found["driver"]) != sorted(SELECTS) or sorted(found["driver"].values()) != list(range(len(SELECTS))):
        raise PlacementError(f"row 3 wants the drivers {', '.join(SELECTS)} in columns 0 to {len(SELECTS) - 1}")
    if sorted(set(UNIT_SELECT)) != sorted(SELECTS) or len(UNIT_SELECT) != UNITS:
        raise PlacementError("every unit needs one select pin, and every pin a unit")
    return found


# ---------------------------------------------------------------- generated cells
def metal1(cell):
    """(strips by x, gate pads by x) of a generated device"""
    metal = boxes(cell, MET1)
    diff = bounding(cell, (65, 20))
    strips = sorted((b for b in metal if b[1] >= diff[1] - 0.05 and b[3] <= diff[3] + 0.05),
                    key=lambda b: b[0])
    pads = sorted((b for b in metal if b not in strips), key=lambda b: b[0])
    return strips, pads


def bounding(cell, layer):
    found = boxes(cell, layer)
    if not found:
        sys.exit(f"{cell.name} has nothing on layer {layer}")
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


class Device:
    """A generated cell and the shapes that the script wires to"""

    def __init__(self, cell, strips, gates):
        self.cell = cell
        self.strips, self.pads = metal1(cell)
        if len(self.strips) != strips or len(self.pads) != gates:
            sys.exit(f"{cell.name}: {len(self.strips)} strips and {len(self.pads)} gate contacts")
        self.diff = bounding(cell, (65, 20))
        self.poly = bounding(cell, (66, 20))

    def strip_x(self, index):
        return centre(self.strips[index])[0]


# ---------------------------------------------------------------- x of every part
def unit_x(columns):
    """x of each unit's cascode drain line: pairs of columns about their shared IN strip"""
    xs = {}
    for unit, column in columns.items():
        pair_centre = (column // 2 - (UNITS // 2 - 1) / 2) * PAIR_PITCH
        xs[unit] = snap(pair_centre + (FINGER if column % 2 else -FINGER))
    return xs


def tile_x(columns):
    return {select: snap((column - (len(SELECTS) - 1) / 2) * TILE_PITCH + TILE_SHIFT)
            for select, column in columns.items()}


# ---------------------------------------------------------------- channels
class Channel:
    """Horizontal metal2 tracks between two rows, packed by x.

    A net reached from the row above and from the row below gets a track
    in each band, so that no stub from one row crosses a stub from the
    other; a spine joins the two."""

    def __init__(self, name):
        self.name = name
        self.reach = {}         # (net, side) -> [x, ...]; side is "above", "below" or None
        self.own = set()        # nets with a slot of their own, out to the supply spines
        self.y = {}

    def add(self, net, x, side=None):
        self.reach.setdefault((net, side), []).append(snap(x))

    def join(self, net, x):
        """a spine at x onto every track of net"""
        for key in [key for key in self.reach if key[0] == net]:
            self.reach[key].append(snap(x))

    def tracks(self, net):
        return [y for (name, _), y in self.y.items() if name == net]

    def track(self, net, side=None):
        if (net, side) not in self.y:
            raise PlacementError(f"channel {self.name} has no track of {net} ({side or 'spine'})")
        return self.y[(net, side)]

    def pack(self):
        """Slots from the top: tracks reached from above, by spines alone, from below, then supplies"""
        shared = [key for key in self.reach if key[0] not in self.own]
        groups = [[key for key in shared if key[1] == "above"],
                  [key for key in shared if key[1] is None],
                  [key for key in shared if key[1] == "below"],
                  sorted(key for key in self.reach if key[0] in self.own)]
        room = STACK_PAD + METAL_SPACE
        self.slot = {}
        first = 0
        for group in groups:
            taken = []
            for key in sorted(group, key=lambda k: (min(self.reach[k]), k[0])):
                low, high = min(self.reach[key]), max(self.reach[key])
                if key[0] in self.own:
                    high = math.inf
                slot = first
                while any(used == slot and not (high + room < a or b + room < low) for used, a, b in taken):
                    slot += 1
                taken.append((slot, low, high))
                self.slot[key] = slot
            first = max([first - 1] + [used for used, _, _ in taken]) + 1
        self.slots = first

    def height(self):
        return 2 * EDGE + max(self.slots - 1, 0) * TRACK

    def place(self, top):
        """y of every track, given the channel's upper boundary"""
        self.y = {key: snap(top - EDGE - slot * TRACK) for key, slot in self.slot.items()}

    def draw(self, cell, supply_x):
        for key, xs in self.reach.items():
            y = self.y[key]
            high = supply_x[key[0]] if key[0] in self.own else max(xs)
            rectangle(cell, MET2, min(xs) - STACK_PAD / 2, y - TRACK_WIDTH / 2,
                      high + STACK_PAD / 2, y + TRACK_WIDTH / 2)


# ---------------------------------------------------------------- shapes
def via1(cell, x, y):
    half = VIA_PAD / 2
    rectangle(cell, MET1, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rectangle(cell, MET2, x - half, y - half, x + half, y + half)


def via2(cell, x, y):
    half = STACK_PAD / 2
    rectangle(cell, MET2, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rectangle(cell, MET3, x - half, y - half, x + half, y + half)


def stack(cell, x, y):
    """metal1 to metal3 at one point"""
    via1(cell, x, y)
    via2(cell, x, y)


def vertical(cell, layer, x, y0, y1, width=LINE_WIDTH):
    rectangle(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def stub(cell, x, y_from, y_track, width=STUB_WIDTH):
    """metal1 from a device terminal to a via1 on its track"""
    vertical(cell, MET1, x, y_from, y_track, width)
    via1(cell, x, y_track)


# ---------------------------------------------------------------- layout
class Steering:
    """x of every part from the placement table, then y of every row and channel"""

    def __init__(self, devices, placement):
        self.dev = devices
        table = read_placement(placement)
        self.column = table["cas"]
        self.units = unit_x(table["cas"])
        self.tiles = tile_x(table["driver"])
        self.channels = {name: Channel(name) for name in ("gates", "nmos", "columns", "pmos")}
        self.spines = []        # (net, x, channels)
        self.gather()
        for channel in self.channels.values():
            channel.pack()
        self.check_metal3()

    # ---------------------------------------------------------------- parts by x
    def cascode_x(self, unit):
        """cell origin: source strip on the left, drain strip on the unit's line"""
        return snap(self.units[unit] - self.dev["cascode"].strip_x(1))

    def pair_x(self):
        return [snap((self.units[left] + self.units[right]) / 2) for left, right in self.pairs()]

    def dump_strips(self, unit):
        """(sw strip, DUMP strip) of a unit's DUMP-side switch, DUMP towards the pair's centre"""
        strips = self.dev["dump"].strips
        return strips if self.column[unit] % 2 == 0 else strips[::-1]

    def dump_x(self, unit):
        """cell origin: the switch's sw strip on the unit's line"""
        return snap(self.units[unit] - centre(self.dump_strips(unit)[0])[0])

    def columns(self, select):
        middle = (len(TILE) - 1) / 2
        return [snap(self.tiles[select] + (index - middle) * COLUMN_PITCH) for index in range(len(TILE))]

    def pairs(self):
        """the units of each pair, from the placement's column order"""
        by_x = sorted(self.units, key=lambda unit: self.units[unit])
        return [(by_x[2 * k], by_x[2 * k + 1]) for k in range(UNITS // 2)]

    # ---------------------------------------------------------------- nets onto channels
    def gather(self):
        gates, nmos_strips, columns, pmos_strips = (self.channels[name] for name in self.channels)

        # IN-side gates from above, DUMP strips from below
        pad_offsets = [centre(pad)[0] for pad in self.dev["in_pair"].pads]
        for (left, right), middle in zip(self.pairs(), self.pair_x()):
            for unit, offset in zip((left, right), pad_offsets):
                gates.add(f"{UNIT_SELECT[unit]}.in_gate", middle + offset, "above")
        pad = self.dev["dump"].pads[0]
        for unit in range(UNITS):
            gates.add("dump", self.dump_x(unit) + centre(self.dump_strips(unit)[1])[0], "below")
            nmos_strips.add(f"{UNIT_SELECT[unit]}.dump_gate", self.dump_x(unit) + centre(pad)[0], "above")

        # driver tiles: NMOS strips, gate columns, PMOS strips
        nmos, pmos = self.dev["nmos"], self.dev["pmos"]
        for select in SELECTS:
            for column_x, (gate, p_left, p_right, n_left, n_right) in zip(self.columns(select), TILE):
                for net, offset in ((n_left, nmos.strip_x(0)), (n_right, nmos.strip_x(1))):
                    nmos_strips.add(self.net(select, net), column_x + offset, "below")
                columns.add(self.net(select, gate), column_x)
                for net, offset in ((p_left, pmos.strip_x(0)), (p_right, pmos.strip_x(1))):
                    pmos_strips.add(self.net(select, net), column_x + offset, "above")
            for net, (offset, joined) in TILE_SPINES.items():
                spine_x = snap(self.tiles[select] + offset)
                self.spines.append((self.net(select, net), spine_x, joined))
                for name in joined:
                    if name in self.channels:
                        self.channels[name].join(self.net(select, net), spine_x)

        nmos_strips.own.add("vss")
        pmos_strips.own.add("vdd")

    @staticmethod
    def net(select, net):
        return net if net in ("vdd", "vss") else f"{select}.{net}"

    def check_metal3(self):
        """spines and cascode drain lines keep metal3 spacing, pads included"""
        lines = [(f"sw{unit}", x, ("gates",)) for unit, x in self.units.items()]
        for net, spine_x, joined in self.spines:
            lines.append((net, spine_x, joined))
        for index, (net, line_x, joined) in enumerate(lines):
            for other, other_x, other_joined in lines[index + 1:]:
                if not set(joined) & set(other_joined):
                    continue
                if abs(line_x - other_x) < STACK_PAD + METAL3_SPACE:
                    raise PlacementError(f"metal3 of {net} and {other} are {abs(line_x - other_x):.2f} um apart")


# ---------------------------------------------------------------- cores of the rings
def extent(parts):
    """(x0, y0, x1, y1) over (device, x, y, box name) parts"""
    found = []
    for device, x, y, which in parts:
        b = getattr(device, which)
        found.append((x + b[0], y + b[1], x + b[2], y + b[3]))
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


def core_box(devices_at):
    """diffusion across, poly up and down"""
    x0, _, x1, _ = extent([(d, x, y, "diff") for d, x, y in devices_at])
    _, y0, _, y1 = extent([(d, x, y, "poly") for d, x, y in devices_at])
    return x0, y0, x1, y1


def even(size):
    """sizes on twice the grid, so the ring's halves fall on it"""
    return math.ceil(round(size / (2 * GRID), 6)) * 2 * GRID


def driver_cores(dev, plan):
    """cores of the DUMP-side row and the NMOS row, each at y = 0"""
    columns = [x for select in SELECTS for x in plan.columns(select)]
    return (core_box([(dev["dump"], plan.dump_x(unit), 0.0) for unit in range(UNITS)]),
            core_box([(dev["nmos"], x, 0.0) for x in columns]),
            core_box([(dev["pmos"], x, 0.0) for x in columns]))


def in_core(dev, plan):
    """the IN-side pairs from their gate contacts up to the IN bar"""
    core = core_box([(dev["in_pair"], x, 0.0) for x in plan.pair_x()])
    return core[0], core[1], core[2], max(core[3], dev["in_pair"].strips[1][3] + BAR_GAP + BAR_WIDTH)


def cores(dev, plan):
    """(width, height) of the four ring cores, for the second run of the device script"""
    cascode = core_box([(dev["cascode"], plan.cascode_x(unit), 0.0) for unit in range(UNITS)])
    dump, nmos, pmos = driver_cores(dev, plan)
    inside = in_core(dev, plan)
    driver_h = (dump[3] - dump[1]) + plan.channels["nmos"].height() + (nmos[3] - nmos[1])
    return {
        "cascode": (cascode[2] - cascode[0], cascode[3] - cascode[1]),
        "in":      (inside[2] - inside[0], inside[3] - inside[1]),
        "driver":  (max(dump[2], nmos[2]) - min(dump[0], nmos[0]), driver_h),
        "pmos":    (pmos[2] - pmos[0], pmos[3] - pmos[1]),
    }


def rows(dev, rings, plan):
    """y of every row, from the top down, and the core of every ring"""
    half = {name: (rings[name].bounding_box()[1][1] - rings[name].bounding_box()[0][1]) / 2 for name in RINGS}
    channels = plan.channels
    found = {}

    # cascode row, its core centred on y = 0
    core = core_box([(dev["cascode"], plan.cascode_x(unit), 0.0) for unit in range(UNITS)])
    middle = snap((core[1] + core[3]) / 2)
    found["cascode"] = snap(-middle)
    found["cascode_core"] = (core[0], core[1] - middle, core[2], core[3] - middle)
    cursor = -half["cascode_ring"] - RING_GAP

    # IN-side row below a gap
    core = in_core(dev, plan)
    y = snap(cursor - half["in_ring"] - (core[1] + core[3]) / 2)
    found["in"] = y
    found["in_core"] = (core[0], core[1] + y, core[2], core[3] + y)
    cursor = y + (core[1] + core[3]) / 2 - half["in_ring"]

    # gates channel: IN-side gates and the DUMP track
    channels["gates"].place(cursor)
    cursor -= channels["gates"].height()

    # driver ring: DUMP-side row, nmos channel, NMOS row
    dump, nmos, pmos = driver_cores(dev, plan)
    height = (dump[3] - dump[1]) + channels["nmos"].height() + (nmos[3] - nmos[1])
    core_top = cursor - half["driver_ring"] + height / 2
    y_dump = snap(core_top - dump[3])
    channels["nmos"].place(y_dump + dump[1])
    y_nmos = snap(y_dump + dump[1] - channels["nmos"].height() - nmos[3])
    found["dump"], found["nmos"] = y_dump, y_nmos
    found["driver_core"] = (min(dump[0], nmos[0]), nmos[1] + y_nmos, max(dump[2], nmos[2]), dump[3] + y_dump)
    cursor = (nmos[1] + y_nmos + dump[3] + y_dump) / 2 - half["driver_ring"]

    # columns channel between the NMOS and PMOS rows
    channels["columns"].place(cursor)
    cursor -= channels["columns"].height()

    # PMOS row in its n-well ring, pmos channel below it
    y = snap(cursor - half["pmos_ring"] - (pmos[1] + pmos[3]) / 2)
    found["pmos"] = y
    found["pmos_core"] = (pmos[0], pmos[1] + y, pmos[2], pmos[3] + y)
    cursor = y + (pmos[1] + pmos[3]) / 2 - half["pmos_ring"]
    channels["pmos"].place(cursor)
    found["south"] = snap(cursor - channels["pmos"].height() - PORT_MARGIN)
    return found


# ---------------------------------------------------------------- drawing
def draw(library, dev, rings, plan):
    top = library.new_cell("cancel_steer")
    channels = plan.channels
    cascode, in_pair, dump, nmos, pmos = (dev[name] for name in CELLS)
    at = rows(dev, rings, plan)

    def place(cell, x, y):
        if abs(snap(x) - x) > 1e-6 or abs(snap(y) - y) > 1e-6:
            raise PlacementError(f"{cell.name} placed off the grid at ({x}, {y})")
        top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def ring_at(name, core):
        ring = rings[name]
        cx, cy = snap((core[0] + core[2]) / 2), snap((core[1] + core[3]) / 2)
        place(ring, cx, cy)
        (x0, y0), (x1, y1) = ring.bounding_box()
        return (x0 + cx, y0 + cy, x1 + cx, y1 + cy), sorted(boxes(ring, MET1, cy, dx=cx))

    # ---------------------------------------------------------------- cascode row
    y_cas = at["cascode"]
    for unit in range(UNITS):
        place(cascode.cell, plan.cascode_x(unit), y_cas)
    cas_outline, cas_sides = ring_at("cascode_ring", at["cascode_core"])
    north = snap(cas_outline[3] + PORT_MARGIN)

    # VG: one metal1 bar along the gate contacts
    pad = cascode.pads[0]
    xs = [plan.cascode_x(unit) for unit in range(UNITS)]
    rectangle(top, MET1, min(xs) + pad[0], y_cas + pad[1], max(xs) + pad[2], y_cas + pad[3])
    label(top, MET1_LABEL, "vg", min(xs) + centre(pad)[0], y_cas + centre(pad)[1])

    # unit drains up to the north edge on metal2
    source, drain = cascode.strips
    for unit in range(UNITS):
        d_x = snap(plan.cascode_x(unit) + centre(source)[0])
        d_y = snap(y_cas + source[3] - VIA_PAD / 2)
        via1(top, d_x, d_y)
        vertical(top, MET2, d_x, d_y - VIA_PAD / 2, north)
        label(top, MET2_LABEL, f"d{unit}", d_x, north - 0.2)

    # ---------------------------------------------------------------- IN-side row
    y_in = at["in"]
    strip = in_pair.strips[1]
    bar_y0 = snap(y_in + strip[3] + BAR_GAP)
    bar_y1 = snap(bar_y0 + BAR_WIDTH)
    for (left, right), x0 in zip(plan.pairs(), plan.pair_x()):
        place(in_pair.cell, x0, y_in)
        rectangle(top, MET1, x0 + strip[0], y_in + strip[1], x0 + strip[2], bar_y1)
        for unit, pad in zip((left, right), in_pair.pads):
            stub(top, snap(x0 + centre(pad)[0]), y_in + pad[3], channels["gates"].track(f"{UNIT_SELECT[unit]}.in_gate", "above"))
        for unit, outer in zip((left, right), (in_pair.strips[0], in_pair.strips[2])):
            stack(top, plan.units[unit], snap(y_in + centre(outer)[1]))
    bar_x = [x0 + centre(strip)[0] for x0 in plan.pair_x()]
    rectangle(top, MET1, min(bar_x) + strip[0], bar_y0, max(bar_x) + strip[2], bar_y1)
    label(top, MET1_LABEL, "in", min(bar_x), (bar_y0 + bar_y1) / 2)
    in_outline, in_sides = ring_at("in_ring", at["in_core"])

    # ---------------------------------------------------------------- DUMP-side row
    y_dump = at["dump"]
    for unit in range(UNITS):
        x0 = plan.dump_x(unit)
        place(dump.cell, x0, y_dump)
        sw_strip, dump_strip = plan.dump_strips(unit)
        stack(top, plan.units[unit], snap(y_dump + centre(sw_strip)[1]))
        stub(top, snap(x0 + centre(dump_strip)[0]), y_dump + dump_strip[1], channels["gates"].track("dump", "below"),
             dump_strip[2] - dump_strip[0])
        pad = dump.pads[0]
        stub(top, snap(x0 + centre(pad)[0]), y_dump + pad[3], channels["nmos"].track(f"{UNIT_SELECT[unit]}.dump_gate", "above"))

    # cascode drain lines, from the cascode down to the DUMP-side switch
    for unit in range(UNITS):
        y_from = snap(y_cas + drain[1] + STACK_PAD / 2)
        stack(top, plan.units[unit], y_from)
        vertical(top, MET3, plan.units[unit], y_from, snap(y_dump + centre(dump.strips[0])[1]))

    # ---------------------------------------------------------------- driver rows
    y_nmos, y_pmos = at["nmos"], at["pmos"]
    n_pad, p_pad = nmos.pads[0], pmos.pads[0]
    for select in SELECTS:
        for column_x, (gate, p_left, p_right, n_left, n_right) in zip(plan.columns(select), TILE):
            place(nmos.cell, column_x, y_nmos)
            place(pmos.cell, column_x, y_pmos)
            for strip, net in zip(nmos.strips, (n_left, n_right)):
                stub(top, snap(column_x + centre(strip)[0]), y_nmos + strip[1],
                     channels["nmos"].track(plan.net(select, net), "below"), strip[2] - strip[0])
            for strip, net in zip(pmos.strips, (p_left, p_right)):
                stub(top, snap(column_x + centre(strip)[0]), y_pmos + strip[3],
                     channels["pmos"].track(plan.net(select, net), "above"), strip[2] - strip[0])
            # one gate column from the NMOS contact down to the PMOS contact
            vertical(top, MET1, column_x, y_nmos + n_pad[3], y_pmos + p_pad[1], n_pad[2] - n_pad[0])
            via1(top, column_x, channels["columns"].track(plan.net(select, gate)))

    # implants across the gaps between fingers
    columns = [x for select in SELECTS for x in plan.columns(select)]
    for device, y0, layer in ((nmos, y_nmos, (93, 44)), (pmos, y_pmos, (94, 20))):
        implant = bounding(device.cell, layer)
        rectangle(top, layer, min(columns) + implant[0], y0 + implant[1], max(columns) + implant[2], y0 + implant[3])

    driver_outline, driver_sides = ring_at("driver_ring", at["driver_core"])
    pmos_outline, pmos_sides = ring_at("pmos_ring", at["pmos_core"])

    # ---------------------------------------------------------------- tile spines
    for net, spine_x, joined in plan.spines:
        ys = [y for name in joined if name in channels for y in channels[name].tracks(net)]
        for y in ys:
            via2(top, spine_x, y)
        low = at["south"] if "south" in joined else min(ys) - STACK_PAD / 2
        vertical(top, MET3, spine_x, low, max(ys) + STACK_PAD / 2, STACK_PAD)
        if "south" in joined:
            label(top, MET3_LABEL, net.split(".")[0], spine_x, at["south"] + 0.2)

    # ---------------------------------------------------------------- supplies
    right = max(cas_outline[2], in_outline[2], driver_outline[2], pmos_outline[2])
    supply_x = {"vss": snap(right + SPINE_GAP), "vdd": snap(right + SPINE_GAP + SPINE_PITCH)}
    taps = {"vss": [channels["nmos"].track("vss", "below")], "vdd": [channels["pmos"].track("vdd", "above")]}
    for net, sides in (("vss", cas_sides), ("vss", in_sides), ("vss", driver_sides), ("vdd", pmos_sides)):
        side_x, side_y = (snap(value) for value in centre(sides[-1]))
        via1(top, side_x, side_y)
        rectangle(top, MET2, side_x - VIA_PAD / 2, side_y - LINE_WIDTH / 2, supply_x[net], side_y + LINE_WIDTH / 2)
        taps[net].append(side_y)
    for net, ys in taps.items():
        for y in ys:
            via2(top, supply_x[net], y)
        vertical(top, MET3, supply_x[net], min(ys) - STACK_PAD / 2, max(ys) + STACK_PAD / 2, SPINE_WIDTH)
        label(top, MET3_LABEL, net, supply_x[net], max(ys))

    # ---------------------------------------------------------------- tracks
    for channel in channels.values():
        channel.draw(top, supply_x)
    label(top, MET2_LABEL, "dump", min(channels["gates"].reach[("dump", "below")]), channels["gates"].track("dump", "below"))
    return top


def main():
    folder = BUILD / "layout" / "cancel_steer"
    names = [f"cancel_steer_{name}" for name in CELLS]
    shapes = [(2, 1), (3, 2), (2, 1), (2, 1), (2, 1)]      # strips and gate contacts of each

    # devices alone, then again with the rings about the rows they make
    cells = devices(folder, "cancel_steer_devices.tcl", names)
    dev = {name: Device(cell, *counts) for name, cell, counts in zip(CELLS, cells, shapes)}
    pitch = dev["in_pair"].strip_x(1) - dev["in_pair"].strip_x(0)
    if abs(pitch - FINGER) > 1e-6:
        sys.exit(f"generated IN-side pair has a strip pitch of {pitch:.3f} um, not {FINGER} as stated")
    values = {}
    for name, (width, height) in cores(dev, Steering(dev, PLACEMENT)).items():
        values[f"{name}_w"] = f"{even(width):.3f}"
        values[f"{name}_h"] = f"{even(height):.3f}"
    found = devices(folder, "cancel_steer_devices.tcl", names + [f"cancel_steer_{name}" for name in RINGS], values)
    dev = {name: Device(cell, *counts) for name, cell, counts in zip(CELLS, found, shapes)}
    rings = dict(zip(RINGS, found[len(CELLS):]))

    library = gdstk.Library("cancel_steer")
    library.add(*found)
    write(library, draw(library, dev, rings, Steering(dev, PLACEMENT)))


if __name__ == "__main__":
    main()
