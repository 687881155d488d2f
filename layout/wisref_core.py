#!/usr/bin/env python3
"""Draws the WISREF core from its netlist: the npn13G2 array in common centroid and the interleaved rppd network."""

import argparse
import math
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# NPN13G2 CELL, IN ITS OWN UM
NPN_PITCH = (6.7, 7.11)                 # the cell's extent, so that neighbouring pSD rings abut
NPN_BOX = (-3.35, -3.33, 3.35, 3.78)
NPN_RING = (-3.15, -3.13, 3.15, 3.58)   # the cell's pSD Activ ring, uncontacted in the kit's cell
NPN_RING_WIDTH = 0.5
NPN_EMITTER_Y = (-0.785, 0.77)          # Metal2 over the emitter
NPN_BASE_Y = (-1.26, -1.02)
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BRIDGE_X = (0.625, 0.925)           # base to collector, clear of the emitter's Metal1
NPN_STACK = (1.8, 1.74)                 # via stack to the column track, mirrored for the left track
NPN_TIE_X = 3.0                         # emitter strap down to the ring's Metal1

# VIAS AND WIRES
CUT = 0.19
PAD = CUT / 2 + 0.1
CONTACT = 0.16
CONTACT_PITCH = 0.5
TRACK_WIDTH = 0.38
TRACK_PITCH = 0.8
JUMPER_WIDTH = 0.3
COLUMN_WIDTH = 0.6
LANE_PITCH = 1.2
TIE_WIDTH = 0.6                         # ptap ring around the resistors

# SPACING
RESISTOR_GAP = 0.6                      # between the SalBlock edges of neighbouring units
CHANNEL_MARGIN = 0.9                    # from a row's heads to its first track
RING_MARGIN = 1.5
BLOCK_GAP = 2.0


# NETLIST
@dataclass
class Device:
    name: str
    model: str
    nodes: list
    params: dict

    @property
    def group(self):
        return re.sub(r"_\d+$", "", self.name)

    @property
    def index(self):
        match = re.search(r"_(\d+)$", self.name)
        return int(match[1]) if match else 0


def read_core(path):
    """The first subcircuit of a SPICE file: its name, ports and devices."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0].strip())
    name, ports, devices = None, [], []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and name is None:
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends" and name:
            break
        elif name and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0][1:], plain[-1], plain[:-1], params))
    if name is None:
        raise SystemExit(f"{path} holds no subcircuit")
    unknown = {device.model for device in devices} - {"npn13G2", "rppd"}
    if unknown:
        raise SystemExit(f"the core may hold only npn13G2 and rppd, not {', '.join(sorted(unknown))}")
    return name, ports, devices


# KIT CELLS
def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root, KIT, *parts)


def load_kit_library():
    """Registers SG13_dev, the kit's PCell library, as KLayout's own start-up macro does."""
    python = kit_path("libs.tech", "klayout", "python")
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if "SG13_dev" not in db.Library.library_names():
        raise SystemExit("the kit's PCell library SG13_dev did not load")


def copy_npn(layout):
    kit = db.Layout()
    kit.read(str(kit_path("libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")))
    source = kit.cell("npn13G2")
    box = source.dbbox()
    if (round(box.width(), 3), round(box.height(), 3)) != (6.7, 7.11):
        raise SystemExit(f"the kit's npn13G2 cell is {box.width()} x {box.height()} um, not the 6.7 x 7.11 um drawn for")
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source)
    return cell


def rppd_cell(layout, params):
    """One variant of the kit's rppd PCell, with its Metal1 heads read back from what it drew, lower head first."""
    cell = layout.create_cell("rppd", "SG13_dev", {"w": params["w"], "l": params["l"], "b": params.get("b", "0")})
    heads = [shape.bbox().to_dtype(layout.dbu) for shape in db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).each()]
    if len(heads) != 2:
        raise SystemExit(f"the rppd PCell drew {len(heads)} Metal1 heads for w={params['w']} l={params['l']}")
    return cell, sorted(heads, key=lambda head: head.bottom)


# DRAWING
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.ports = set()

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region.merged())

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def port(self, layer, text, x, y):
        """One label a port, on the first piece of its metal offered."""
        if text not in self.ports:
            self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))
            self.ports.add(text)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def stack(self, x, y):
        """Via1 and Via2 over one point, with pads that meet the end-cap enclosures."""
        self.box(METAL1, x - PAD, y - PAD, x + PAD, y + PAD)
        self.cut(VIA1, x, y)
        self.box(METAL2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.cut(VIA2, x, y)

    def contacts(self, left, bottom, right, top):
        """A line of contacts along the middle of a strip of Activ."""
        horizontal = right - left > top - bottom
        start, stop = (left, right) if horizontal else (bottom, top)
        count = max(1, int((stop - start - CONTACT) / CONTACT_PITCH) + 1)
        first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
        for step in range(count):
            along = first + step * CONTACT_PITCH
            if horizontal:
                self.cut(CONT, along, (bottom + top) / 2, CONTACT)
            else:
                self.cut(CONT, (left + right) / 2, along, CONTACT)


def dbox(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(0.001))


def tie_ring(canvas, left, bottom, right, top):
    """A contacted ptap ring under Metal1, whose outer edge is the given box."""
    sides = [(left, bottom, right, bottom + TIE_WIDTH), (left, top - TIE_WIDTH, right, top),
             (left, bottom + TIE_WIDTH, left + TIE_WIDTH, top - TIE_WIDTH), (right - TIE_WIDTH, bottom + TIE_WIDTH, right, top - TIE_WIDTH)]
    for side in sides:
        canvas.box(ACTIV, *side)
        canvas.box(METAL1, *side)
    canvas.region(PSD, dbox(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
                  - dbox(left + TIE_WIDTH + 0.1, bottom + TIE_WIDTH + 0.1, right - TIE_WIDTH - 0.1, top - TIE_WIDTH - 0.1))
    for side in sides[:2]:
        canvas.contacts(side[0] + 0.2, side[1], side[2] - 0.2, side[3])
    for side in sides[2:]:
        canvas.contacts(side[0], side[1] + 0.3, side[2], side[3] - 0.3)


# BIPOLAR ARRAY
@dataclass
class Bipolars:
    nets: list                              # spread group first
    columns: int
    rows: int
    grid: dict                              # (row, column) of an active unit: its net

    @property
    def width(self):
        return (self.columns + 2) * NPN_PITCH[0]


def plan_bipolars(devices, ground):
    """Two diode groups to ground, the smaller spread through the larger in a point-symmetric lattice."""
    groups = defaultdict(list)
    for device in devices:
        collector, base, emitter, substrate = device.nodes
        if collector != base or emitter != ground or substrate != ground:
            raise SystemExit(f"{device.name} is not a diode to {ground}, the only bipolar that the array draws")
        groups[collector].append(device)
    if len(groups) != 2:
        raise SystemExit(f"the array draws two bipolar groups, not {len(groups)}")
    (spread, few), (bulk, many) = sorted(groups.items(), key=lambda item: (len(item[1]), item[0]))
    count = len(few) + len(many)

    options = []
    for columns in range(1, count + 1):
        rows = math.ceil(count / columns)
        cells = rows * columns
        aspect = (columns + 2) * NPN_PITCH[0] / ((rows + 2) * NPN_PITCH[1])
        if cells - count >= columns or not 0.5 < aspect < 2:
            continue
        places = spread_places(count, len(few), cells)
        by_column = Counter(place % columns for place in places)
        by_row = Counter(place // columns for place in places)
        imbalance = max(max(by_column.values()) - min(by_column.get(column, 0) for column in range(columns)),
                        max(by_row.values()) - min(by_row.get(row, 0) for row in range(rows)))
        options.append((cells - count, imbalance, abs(math.log(aspect)), columns, rows, places))
    if not options:
        raise SystemExit(f"no array shape holds {count} bipolar units")
    columns, rows, places = min(options)[3:]

    offset = (rows * columns - count) // 2
    grid = {divmod(place, columns): spread if place in places else bulk for place in range(offset, offset + count)}
    return Bipolars([spread, bulk], columns, rows, grid)


def spread_places(count, spread, cells):
    """Raster places of the spread group among count units centred in cells, point-symmetric about the centre."""
    offset = (cells - count) // 2
    step = count / spread
    places = set()
    for index in range(spread // 2):
        place = int((index + 0.5) * step)
        places |= {offset + place, offset + count - 1 - place}
    if spread % 2:
        places.add(offset + (count - 1) // 2)
    if len(places) != spread:
        raise SystemExit(f"cannot spread {spread} units evenly among {count}")
    return sorted(places)


def draw_bipolars(canvas, npn, plan, origin):
    """The array with its ring of dummy units. Returns the array's box and, for each net, the y of its bar below."""
    x0, y0 = origin
    side = {plan.nets[0]: -1, plan.nets[1]: 1}

    def centre(row, column):
        return x0 + column * NPN_PITCH[0], y0 + row * NPN_PITCH[1]

    # UNITS AND EMITTER STRAPS
    highest = {}
    mesh = db.Region()
    for row in range(plan.rows + 2):
        for column in range(plan.columns + 2):
            x, y = centre(row, column)
            net = plan.grid.get((row - 1, column - 1))
            canvas.place(npn, x, y)
            draw_unit(canvas, x, y, net and side[net])
            if net:
                highest[column, net] = y + NPN_STACK[1]
            mesh += dbox(x + NPN_BOX[0], y + NPN_BOX[1], x + NPN_BOX[2], y + NPN_BOX[3])
            mesh -= dbox(x + NPN_RING[0] + NPN_RING_WIDTH, y + NPN_RING[1] + NPN_RING_WIDTH,
                         x + NPN_RING[2] - NPN_RING_WIDTH, y + NPN_RING[3] - NPN_RING_WIDTH)
        canvas.box(METAL2, x0 + NPN_BOX[0], y + NPN_EMITTER_Y[0], x + NPN_BOX[2], y + NPN_EMITTER_Y[1])
    canvas.region(METAL1, mesh)
    box = mesh.bbox().to_dtype(0.001)

    # COLUMN TRACKS DOWN TO THE BARS
    bars = {net: box.bottom - BLOCK_GAP - level * 1.2 for level, net in enumerate(plan.nets)}
    for (column, net), top in sorted(highest.items()):
        x = centre(0, column)[0] + side[net] * NPN_STACK[0]
        canvas.box(METAL3, x - COLUMN_WIDTH / 2, bars[net] - 0.3, x + COLUMN_WIDTH / 2, top + 0.3)
        canvas.cut(VIA2, x, bars[net])
    return box, bars


def draw_unit(canvas, x, y, side):
    """Wiring over one npn13G2: contacts that make its ring a substrate tie, the base to collector bridge, and a stack to
    the column track on the given side. A dummy (no side) gets a via that puts base and collector on its emitter strap."""
    left, bottom, right, top = NPN_RING
    half = NPN_RING_WIDTH / 2
    for along in (left + half, right - half):
        canvas.contacts(x + along - 0.08, y + bottom + 0.3, x + along + 0.08, y + top - 0.3)
    for along in (bottom + half, top - half):
        canvas.contacts(x + left + 0.7, y + along - 0.08, x + right - 0.7, y + along + 0.08)
    for end in (-NPN_TIE_X, NPN_TIE_X):
        for rise in (-0.3, 0.3):
            canvas.cut(VIA1, x + end, y + rise)

    canvas.box(METAL1, x + NPN_BRIDGE_X[0], y + NPN_BASE_Y[0], x + NPN_BRIDGE_X[1], y + NPN_COLLECTOR[3])
    if not side:
        canvas.cut(VIA1, x + sum(NPN_BRIDGE_X) / 2, y)
        return
    stack_x, stack_y = x + side * NPN_STACK[0], y + NPN_STACK[1]
    canvas.box(METAL1, x + NPN_COLLECTOR[0], y + NPN_COLLECTOR[1], x + NPN_COLLECTOR[2], stack_y + PAD)
    canvas.box(METAL1, x + side * NPN_COLLECTOR[2], stack_y - PAD, stack_x + side * PAD, stack_y + PAD)
    canvas.stack(stack_x, stack_y)


# RESISTOR ARRAY
@dataclass
class Unit:
    device: Device
    cell: object
    heads: list
    x: float = 0.0
    y: float = 0.0
    top: str = ""
    bottom: str = ""

    @property
    def centre(self):
        return self.x + self.heads[0].center().x

    @property
    def dummy(self):
        return len(set(self.device.nodes)) == 1


@dataclass
class Channel:
    upper: bool
    spans: dict                             # net: (start, stop) in x
    tracks: dict                            # net: track, 0 nearest the row
    edge: float = 0.0                       # y of the heads' outer edge

    @property
    def depth(self):
        return CHANNEL_MARGIN + max(len(set(self.tracks.values())) - 1, 0) * TRACK_PITCH + TRACK_WIDTH / 2 + 0.5

    def y(self, net):
        step = CHANNEL_MARGIN + self.tracks[net] * TRACK_PITCH
        return self.edge + step if self.upper else self.edge - step


def interleave(groups):
    """Order of the units: at each place, the group furthest behind its even share."""
    total = sum(len(units) for units in groups.values())
    names = list(groups)
    placed, order = Counter(), []
    for place in range(total):
        name = max(names, key=lambda name: ((place + 1) * len(groups[name]) / total - placed[name], -names.index(name)))
        order.append(groups[name][placed[name]])
        placed[name] += 1
    return order


def orient(units):
    """Give each unit's node that it shares with the previous unit of its chain the same side, so one channel joins them."""
    last = {}
    for unit in units:
        first, second = unit.device.nodes[:2]
        before = last.get(unit.device.group)
        if before and second in (before.top, before.bottom) and first not in (before.top, before.bottom):
            first, second = second, first
        unit.top, unit.bottom = (second, first) if before and first == before.bottom else (first, second)
        last[unit.device.group] = unit


def assign_tracks(spans):
    """Left-edge packing of {net: (start, stop)} into tracks."""
    tracks, ends = {}, []
    for net, (start, stop) in sorted(spans.items(), key=lambda item: (item[1][0], -item[1][1], item[0])):
        free = [track for track, end in enumerate(ends) if start > end + 1.0]
        tracks[net] = free[0] if free else len(ends)
        if free:
            ends[free[0]] = stop
        else:
            ends.append(stop)
    return tracks


def plan_resistors(layout, devices, ground, width):
    """Rows of units, the unit segments folded into rows about width long with dummies at both ends of each,
    and the other segments in a short row of their own. Units carry x from 0."""
    cells = {}

    def unit(device):
        key = tuple(device.params.get(name, "0") for name in "wlb")
        if key not in cells:
            cells[key] = rppd_cell(layout, device.params)
        return Unit(device, *cells[key])

    dummies = [device for device in devices if len(set(device.nodes)) == 1]
    live = sorted((device for device in devices if device not in dummies), key=lambda device: (device.group, device.index))
    length = Counter(device.params["l"] for device in live).most_common(1)[0][0]
    if any(device.params["l"] != length for device in dummies):
        raise SystemExit("a dummy resistor differs from the unit segment")
    groups = defaultdict(list)
    for device in live:
        if device.params["l"] == length:
            groups[device.group].append(unit(device))
    order = interleave(groups)
    orient(order)
    short = [unit(device) for device in live if device.params["l"] != length]
    orient(short)

    pitch = max(unit.cell.dbbox().width() for unit in [*order, *short]) + RESISTOR_GAP
    count = max(1, round(len(order) * pitch / width))
    ends = max(1, math.ceil(len(dummies) / (2 * count)))
    # Dummies beyond the schematic's are drawn like its own, both ends and body on ground, which LVS drops.
    template = dummies[0] if dummies else live[0]
    dummies += [Device(f"dummy_{index}", "rppd", [ground] * 3, template.params) for index in range(2 * count * ends - len(dummies))]
    size = math.ceil(len(order) / count)
    rows = []
    for number in range(count):
        part = order[number * size:(number + 1) * size]
        # Every other row runs backwards, so each group's centroid stays near the middle.
        part = part[::-1] if number % 2 else part
        rows.append([unit(device) for device in dummies[2 * number * ends:(2 * number + 1) * ends]] + part
                    + [unit(device) for device in dummies[(2 * number + 1) * ends:(2 * number + 2) * ends]])
    longest = max(len(row) for row in rows)
    if short:
        rows.append(short)
    for row in rows:
        # The short row sits at the right, where the risers are.
        start = longest - len(row) if row is short else 0
        for index, each in enumerate(row):
            each.x = (start + index) * pitch - each.cell.dbbox().left
            if each.dummy:
                each.top = each.bottom = ground
    return rows, longest * pitch


def draw_resistors(canvas, rows, width, ports, ground, bars, top_edge):
    """The rows under top_edge, with their channels, ptap ring, risers and bars. bars: {net: (x start, y)}."""
    ring_left = -RING_MARGIN - TIE_WIDTH
    ring_right = width + RING_MARGIN + TIE_WIDTH - RESISTOR_GAP

    # RISERS
    sides = defaultdict(set)
    for number, row in enumerate(rows):
        for unit in row:
            if not unit.dummy:
                sides[unit.top].add((number, True))
                sides[unit.bottom].add((number, False))
    risers = sorted(net for net, found in sides.items() if net != ground and (len(found) > 1 or net in bars))
    lanes = {net: ring_right + RING_MARGIN + index * LANE_PITCH for index, net in enumerate(risers)}
    port_edge = ring_right + RING_MARGIN + len(risers) * LANE_PITCH + 1.0

    # TRACKS
    channels = []
    for row in rows:
        for upper in (True, False):
            spans = {}
            for unit in row:
                if unit.dummy:
                    continue
                net = unit.top if upper else unit.bottom
                start, stop = spans.get(net, (math.inf, -math.inf))
                spans[net] = (min(start, unit.centre - 0.3), max(stop, unit.centre + 0.3))
            for net, (start, stop) in spans.items():
                if net == ground:
                    near_left = start - ring_left < ring_right - stop
                    spans[net] = (ring_left + TIE_WIDTH / 2, stop) if near_left else (start, ring_right - TIE_WIDTH / 2)
                elif net in ports:
                    spans[net] = (start, port_edge)
                elif net in lanes:
                    spans[net] = (start, lanes[net] + 0.3)
                elif stop - start < 1.0:
                    raise SystemExit(f"the net {net} reaches one resistor only")
            channels.append(Channel(upper, spans, assign_tracks(spans)))

    # ROWS AND CHANNELS, TOP DOWN
    y = top_edge - TIE_WIDTH - RING_MARGIN
    for number, row in enumerate(rows):
        upper, lower = channels[2 * number:2 * number + 2]
        lower_head, upper_head = row[0].heads
        upper.edge = y - upper.depth
        for unit in row:
            unit.y = upper.edge - upper_head.top
        lower.edge = row[0].y + lower_head.bottom
        y = lower.edge - lower.depth
    ring = (ring_left, y - RING_MARGIN - TIE_WIDTH, ring_right, top_edge)

    # UNITS, JUMPERS AND DUMMY STRAPS
    for number, row in enumerate(rows):
        for unit in row:
            canvas.place(unit.cell, unit.x, unit.y)
            for channel, net, head in zip(channels[2 * number:2 * number + 2], (unit.top, unit.bottom), unit.heads[::-1]):
                head = head.moved(unit.x, unit.y)
                if unit.dummy:
                    toward = ring_left if unit.centre < width / 2 else ring_right
                    canvas.box(METAL1, toward, head.bottom, head.right if toward < head.left else head.left, head.top)
                    continue
                track_y = channel.y(net)
                canvas.box(METAL1, unit.centre - JUMPER_WIDTH / 2, head.center().y, unit.centre + JUMPER_WIDTH / 2,
                           track_y + (PAD if channel.upper else -PAD))
                canvas.cut(VIA1, unit.centre, track_y)

    # TRACKS AND RISERS
    reached = defaultdict(list)
    for channel in channels:
        for net, (start, stop) in channel.spans.items():
            track_y = channel.y(net)
            canvas.box(METAL2, start - 0.2, track_y - TRACK_WIDTH / 2, stop + 0.2, track_y + TRACK_WIDTH / 2)
            if net == ground:
                canvas.cut(VIA1, start if start < ring_left + TIE_WIDTH else stop, track_y)
            elif net in ports:
                canvas.port(METAL2, net, stop - 0.3, track_y)
            if net in lanes:
                canvas.cut(VIA2, lanes[net], track_y)
                reached[net].append(track_y)
    for net, x in lanes.items():
        if net in bars:
            start, bar_y = bars[net]
            canvas.box(METAL2, start, bar_y - COLUMN_WIDTH / 2, x + 0.3, bar_y + COLUMN_WIDTH / 2)
            canvas.cut(VIA2, x, bar_y)
            reached[net].append(bar_y)
        canvas.box(METAL3, x - TRACK_WIDTH / 2, min(reached[net]) - 0.3, x + TRACK_WIDTH / 2, max(reached[net]) + 0.3)

    tie_ring(canvas, *ring)
    canvas.port(METAL1, ground, ring[0] + TIE_WIDTH / 2, ring[1] + TIE_WIDTH / 2)
    return ring


# CORE
def build(netlist):
    name, ports, devices = read_core(netlist)
    ground = ports[-1]
    bipolars = [device for device in devices if device.model == "npn13G2"]
    resistors = [device for device in devices if device.model == "rppd"]
    for device in resistors:
        if device.nodes[2] != ground:
            raise SystemExit(f"{device.name} has its body on {device.nodes[2]}, not on {ground}")

    load_kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)

    plan = plan_bipolars(bipolars, ground)
    rows, width = plan_resistors(layout, resistors, ground, plan.width)
    origin = ((width - RESISTOR_GAP - plan.width) / 2 - NPN_BOX[0], 0.0)
    array, bars = draw_bipolars(canvas, copy_npn(layout), plan, origin)
    ring = draw_resistors(canvas, rows, width, set(ports), ground, {net: (array.left + NPN_PITCH[0], y) for net, y in bars.items()},
                          min(bars.values()) - BLOCK_GAP)

    # GROUND BETWEEN THE BLOCKS
    for left in (array.left, array.right - 2.0):
        canvas.box(METAL1, left, ring[3] - TIE_WIDTH, left + 2.0, array.bottom + NPN_RING_WIDTH)

    missing = set(ports) - canvas.ports
    if missing:
        raise SystemExit(f"the ports {', '.join(sorted(missing))} are on no drawn net")
    return layout, top


# OUTPUT
def write_picture(layout, top, path, width=800):
    import klayout.lay as lay
    view = lay.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(str(kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(path), width, round(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "circuits" / "wisref_core.sp")
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "wisref_core.gds")
    parser.add_argument("--picture", default=ROOT / "doc" / "wisref_core_layout.png")
    args = parser.parse_args(argv)
    layout, top = build(args.netlist)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    if args.picture:
        write_picture(layout, top, args.picture)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um in {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
