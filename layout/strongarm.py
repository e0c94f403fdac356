# Comparator layout

import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells/strongarm.spice")
OUTPUT = os.path.join(ROOT, "build/layout/strongarm.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "via3": (49, 0), "metal4": (50, 0),
}

# Routing widths, pitches and bar offsets, in um
STUB = 0.26
TRACK = 0.26
TRACK_PITCH = 0.52
SPINE = 0.26
VIA = 0.19
METAL_SPACE = 0.21
TAP_LANE = 0.8
SOURCE_BAR = (-0.96, -0.66)
TAP_STRIP = (-1.66, -1.30)
DRAIN_BAR = 0.66
GATE_POLY = 1.20
ROW_MARGIN = 0.5

# Floorplan, bottom to top, about a vertical axis at x = 0. A row is NMOS ("n") or PMOS ("p") and
# may be mirrored so that its drains and gates face the row below. An entry places a device with
# the left edge of its active area at x, and its mirror partner, if named, reflected about the axis.
# An entry with no x is centred on the axis. "NAME:2" is one half of a single-finger device, drawn
# at half width, and "NAME:2+d" is half of the fingers of NAME with a dummy finger at each end.
ROWS = [
    ("n", False, [
        ("xqb_nb", "xq_nb", -7.92),
        ("xqb_na", "xq_na", -6.24),
        ("xrb_n", "xsb_n", -3.60),
        ("xclkb_n:2", "xclkb_n:2", -1.70),
    ]),
    ("p", True, [
        ("xqb_pm", "xq_pm", -9.60),
        ("xqb_pb", "xq_pb", -7.32),
        ("xqb_pa", "xq_pa", -5.70),
        ("xrb_p", "xsb_p", -3.60),
        ("xclkb_p:2", "xclkb_p:2", -1.70),
    ]),
    ("n", False, [
        ("xrst_tail", None, -15.00),
        ("xrst_pp", "xrst_pn", -11.80),
        ("xrst_xn", "xrst_xp", -5.40),
        ("xlat_np", "xlat_nn", -3.60),
        ("xeq_pp", None, None),
    ]),
    ("p", True, [
        ("xlat_pp", "xlat_pn", -3.60),
    ]),
    ("p", True, [
        ("xin_p:2+d", "xin_p:2+d", -23.80),
        ("xin_n:2+d", "xin_n:2+d", -12.40),
        ("xtail", None, None),
    ]),
]

# Metal4 spines of the nets that reach more than one channel, by x or by x and a range of channels
# The strobe's clkb climbs the axis only to the bottom of the latch channel, below its twisted pair,
# and reaches the tail switch by two spines 4 um beside the axis. A Metal4 line 0.4 um from the end
# of a crossing gave one side of the pair 0.12 fF more of clkb.
SPINES = {
    "vss": [-17.16], "vdd": [-25.0, 25.0], "clkb": [(0.0, 1, 3), (-4.0, 3, 4), (4.0, 3, 4)],
    "tail": [-13.19, 13.19],
    "xn": [-2.08], "xp": [2.08], "pp": [-6.76], "pn": [6.76],
    "qb_m": [-8.71], "q_m": [8.71],
}

# Tracks of each channel, bottom to top. A split track carries one net of a pair on the left of the
# axis and the other on the right. A twisted pair takes two tracks and swaps them at the axis, so
# that each net lies low on one side and high on the other and the two are mirror images. None
# leaves a track free. Free tracks keep each twisted pair from its neighbours, because beside the
# tail a crossing gave one side 0.09 fF more of it, worth 0.2 mV of offset. In the input channel pn
# crosses on Metal2 and pp on Metal4, the order that left the smaller offset.
TRACKS = [
    ["vss", ("split", "qb_m", "q_m")],
    ["clk", "clkb", None, ("split", "xn", "xp"), ("split", "rb", "sb"), ("split", "qb_m", "q_m"), "qb", "out"],
    ["vdd", None, "clkb", "vss"],
    ["clkb", None, ("split", "pp", "pn"), ("twist", "xn", "xp"), None, "tail"],
    ["clkb", None, "vdd", None, ("twist", "pn", "pp"), None, ("twist", "inp", "inn"), None, "tail"],
    ["vdd", "tail"],
]

# mirror images across the axis
MIRROR = {"inp": "inn", "pp": "pn", "xn": "xp", "rb": "sb", "qb": "out", "qb_m": "q_m"}
MIRROR.update({right: left for left, right in MIRROR.items()})

# half the width of the crossing of a twisted pair
TWIST = 0.5

# The switch between pp and pn takes its gate from below, so both of its channel terminals face up.
GATE_BELOW = {"xeq_pp"}


def um(value):
    return int(round(value * 200)) * 5


def size(value):
    return f"{value:.4g}u"


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path):
    lines = []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "strongarm":
            ports = words[2:]
        elif words[0].lower().startswith("x") and ports is not None:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            pins = [word for word in words[1:] if "=" not in word]
            model = pins.pop()
            sizes = {key: parse_value(value) * 1e6 for key, value in params.items() if key in ("w", "l")}
            devices[words[0]] = {"model": model, "pins": pins, "ng": int(params.get("ng", "1")), **sizes}
        elif words[0].lower() == ".ends":
            break
    return ports, devices


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("strongarm")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, cell, layer, x, y, side):
        self.box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def shapes_of(self, cell, layer):
        index = self.index[layer]
        boxes = set()
        for shape in cell.begin_shapes_rec(index):
            box = shape.shape().bbox().transformed(shape.trans())
            boxes.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(boxes)


class Device:
    """One PCell with its bars, in a cell of its own, and the stubs that it sends to the channels."""

    def __init__(self, drawing, name):
        self.cell = drawing.layout.create_cell(name)
        self.stubs = []
        self.top = 0.0
        self.width = 0.0
        self.height = 0.0

    def stub(self, direction, net, x, y):
        self.stubs.append((direction, net, x, y))


def expand(item, devices):
    """Return the PCell that one item stands for (model, w, l, ng, drain, gate, source, dummy end fingers)."""
    name, _, part = item.partition(":")
    device = devices[name]
    drain, gate, source = device["pins"][:3]
    if part == "":
        return device["model"], device["w"], device["l"], device["ng"], drain, gate, source, False
    if part == "2" and device["ng"] == 1:
        return device["model"], device["w"] / 2, device["l"], 1, drain, gate, source, False
    if part == "2+d" and device["ng"] % 2 == 0:
        fingers = device["ng"] // 2
        finger = device["w"] / device["ng"]
        return device["model"], finger * (fingers + 2), device["l"], fingers + 2, drain, gate, source, True
    raise SystemExit(f"{item}: no such split of {name} (ng={device['ng']})")


def draw_mos(drawing, name, model, width, length, fingers, drain, gate, source, dummy_fingers, gate_below=False):
    """Draw one MOS PCell with its source bar below, drain bar above and gate bar beyond it."""
    device = Device(drawing, name)
    kind = "nmos" if "nmos" in model else "pmos"
    pcell = drawing.pcell(kind, {"w": size(width), "l": size(length), "ng": str(fingers)})
    device.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    columns = sorted({(box[0] + box[2]) / 2 for box in drawing.shapes_of(pcell, "metal1")})
    height = max(box[3] for box in drawing.shapes_of(pcell, "metal1"))
    poly = sorted({(box[0], box[2]) for box in drawing.shapes_of(pcell, "poly")})
    device.width = max(box[2] for box in drawing.shapes_of(pcell, "activ"))
    device.height = max(width / fingers, 0.3)
    assert len(columns) == fingers + 1 and len(poly) == fingers, (model, width, length, fingers)

    # assign column and gate nets
    column_nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    gate_nets = [gate] * fingers
    if dummy_fingers:
        column_nets = [source] + [source if i % 2 == 0 else drain for i in range(fingers - 1)] + [source]
        gate_nets[0] = gate_nets[-1] = source

    # finish a switch whose gate faces the other way
    if gate_below:
        return draw_switch(drawing, device, columns, poly, height, drain, gate, source)

    # join source columns on the bar below
    low = [x for x, net in zip(columns, column_nets) if net == source]
    for x in low:
        drawing.box(device.cell, "metal1", x - 0.08, height / 2, x + 0.08, SOURCE_BAR[1])
    drawing.box(device.cell, "metal1", low[0] - 0.15, SOURCE_BAR[0], low[-1] + 0.15, SOURCE_BAR[1])
    device.stub("down", source, low[0], sum(SOURCE_BAR) / 2)

    # join drain columns on the bar above
    high = [x for x, net in zip(columns, column_nets) if net != source]
    drain_bar = (height + DRAIN_BAR, height + DRAIN_BAR + 0.3)
    for x in high:
        drawing.box(device.cell, "metal1", x - 0.08, height / 2, x + 0.08, drain_bar[0])
    drawing.box(device.cell, "metal1", high[0] - 0.15, drain_bar[0], high[-1] + 0.15, drain_bar[1])
    device.stub("up", drain, high[-1], sum(drain_bar) / 2)

    # tie dummy gates to the source bar
    for (left, right), net in zip(poly, gate_nets):
        if net == source:
            centre = (left + right) / 2
            half = max((right - left) / 2, 0.15)
            drawing.box(device.cell, "poly", left, 0.0, right, SOURCE_BAR[0] - 0.04)
            drawing.box(device.cell, "poly", centre - half, SOURCE_BAR[0] - 0.04, centre + half, SOURCE_BAR[1] + 0.04)
            drawing.square(device.cell, "cont", centre, sum(SOURCE_BAR) / 2, 0.16)

    # join active gates on the poly bar
    active = [(left, right) for (left, right), net in zip(poly, gate_nets) if net != source]
    bar = (height + GATE_POLY, height + GATE_POLY + 0.36)
    for left, right in active:
        drawing.box(device.cell, "poly", left, height / 2, right, bar[0])
    left = min(active[0][0], (active[0][0] + active[0][1]) / 2 - 0.15)
    right = max(active[-1][1], (active[-1][0] + active[-1][1]) / 2 + 0.15)
    drawing.box(device.cell, "poly", left, bar[0], right, bar[1])
    contacts = [(l + r) / 2 for l, r in active]
    for x in contacts:
        drawing.square(device.cell, "cont", x, sum(bar) / 2, 0.16)
    metal = (bar[0] + 0.03, bar[1] - 0.03)
    drawing.box(device.cell, "metal1", columns[0] - 0.15, metal[0], contacts[-1] + 0.18, metal[1])
    device.stub("up", gate, columns[0], sum(metal) / 2)
    device.top = max(bar[1], drain_bar[1])
    return device


def draw_switch(drawing, device, columns, poly, height, drain, gate, source):
    """Finish a one-finger switch with both columns on pads above and its gate on a pad below."""
    pad = (height + DRAIN_BAR, height + DRAIN_BAR + 0.3)
    for x, net in zip(columns, (drain, source)):
        drawing.box(device.cell, "metal1", x - 0.08, height / 2, x + 0.08, pad[0])
        drawing.box(device.cell, "metal1", x - 0.15, pad[0], x + 0.15, pad[1])
        device.stub("up", net, x, sum(pad) / 2)
    (left, right), = poly
    centre = (left + right) / 2
    half = max((right - left) / 2, 0.15)
    drawing.box(device.cell, "poly", left, 0.0, right, SOURCE_BAR[0] - 0.04)
    drawing.box(device.cell, "poly", centre - half, SOURCE_BAR[0] - 0.04, centre + half, SOURCE_BAR[1] + 0.04)
    drawing.square(device.cell, "cont", centre, sum(SOURCE_BAR) / 2, 0.16)
    drawing.box(device.cell, "metal1", centre - 0.15, SOURCE_BAR[0], centre + 0.15, SOURCE_BAR[1])
    device.stub("down", gate, centre, sum(SOURCE_BAR) / 2)
    device.top = pad[1]
    return device


class Row:
    """One row of devices in its own cell, with the stubs that it sends to the channels."""

    def __init__(self, drawing, name):
        self.cell = drawing.layout.create_cell(name)
        self.down = []
        self.up = []
        self.top = 0.0
        self.bottom = TAP_STRIP[0] - ROW_MARGIN
        self.left = 0.0
        self.right = 0.0
        self.mirrored = False

    def stub(self, direction, net, x, y):
        (self.down if direction == "down" else self.up).append((net, x, y))


def place(drawing, row, device, x, mirrored):
    """Insert a device cell with its active area from x, or its reflection ending at -x."""
    if mirrored:
        trans = db.Trans(db.Trans.M90, db.Vector(um(-x), 0))
        row.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
        for direction, net, local, y in device.stubs:
            row.stub(direction, net, -x - local, y)
        return -x - device.width, -x
    row.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Vector(um(x), 0))))
    for direction, net, local, y in device.stubs:
        row.stub(direction, net, x + local, y)
    return x, x + device.width


def draw_tap(drawing, row, left, right, net, kind):
    """Draw a substrate or well tie strip under the row, with a stub in the tap lane at each end."""
    y1, y2 = TAP_STRIP
    drawing.box(row.cell, "activ", left, y1, right, y2)
    if kind == "n":
        drawing.box(row.cell, "psd", left - 0.1, y1 - 0.1, right + 0.1, y2 + 0.1)
    count = int((right - left - 0.14 + 0.18) // 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for i in range(count):
        drawing.square(row.cell, "cont", start + i * 0.34 + 0.08, (y1 + y2) / 2, 0.16)
    drawing.box(row.cell, "metal1", left + 0.02, y1 + 0.02, right - 0.02, y2 - 0.02)
    row.stub("down", net, left + 0.25, (y1 + y2) / 2)
    row.stub("down", net, right - 0.25, (y1 + y2) / 2)


def build_row(drawing, number, kind, entries, devices):
    row = Row(drawing, f"row{number}")
    extents = []
    heights = []
    for item, partner, x in entries:
        model, width, length, fingers, drain, gate, source, dummy = expand(item, devices)
        device = draw_mos(drawing, f"{item.replace(':', '_')}_{number}", model, width, length, fingers, drain, gate,
                          source, dummy, item in GATE_BELOW)
        if x is None:
            x = -round(device.width * 100) / 200
        extents.append(place(drawing, row, device, x, False))
        if partner:
            model, width, length, fingers, drain, gate, source, dummy = expand(partner, devices)
            mirror = draw_mos(drawing, f"{partner.replace(':', '_')}_{number}m", model, width, length, fingers, drain,
                              gate, source, dummy)
            extents.append(place(drawing, row, mirror, x, True))
        heights.append(device.height)
        row.top = max(row.top, device.top)

    # check that no two devices overlap
    extents.sort()
    for (_, right), (left, _) in zip(extents, extents[1:]):
        if left - right < 0.6:
            raise SystemExit(f"row {number}: devices {left - right:.2f} um apart at x = {right:.2f}")

    # span the row equally on both sides, with a tap lane beyond its outer devices
    row.right = max(-extents[0][0], extents[-1][1]) + TAP_LANE
    row.left = -row.right

    # cover the PMOS devices with one pSD, so that no gap or notch is left between them
    implant = drawing.shapes_of(row.cell, "psd")
    if implant:
        drawing.box(row.cell, "psd", min(box[0] for box in implant), min(box[1] for box in implant),
                    max(box[2] for box in implant), max(box[3] for box in implant))

    # tie the substrate or the well
    if kind == "n":
        draw_tap(drawing, row, row.left, row.right, "vss", "n")
    else:
        draw_tap(drawing, row, row.left, row.right, "vdd", "p")
        drawing.box(row.cell, "nwell", row.left - 0.31, TAP_STRIP[0] - 0.31, row.right + 0.31, max(heights) + 0.31)
    row.top += ROW_MARGIN
    return row


class Router:
    """Tracks, stubs and spines in the top cell, with the net of every wire kept for a spacing check."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.wires = []
        self.tracks = []
        self.drops = []

    def wire(self, layer, net, x1, y1, x2, y2):
        self.drawing.box(self.drawing.top, layer, x1, y1, x2, y2)
        self.wires.append((layer, net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y):
        self.drawing.square(self.drawing.top, layer, x, y, VIA)

    def stack(self, channel, y):
        """Give each track of a channel its height from y up, and return the top of the channel."""
        tracks = {}
        slot = 0
        for entry in TRACKS[channel]:
            low = y + 0.6 + slot * TRACK_PITCH
            if entry is None:
                slot += 1
            elif isinstance(entry, str):
                tracks[entry] = ("plain", low, low)
                slot += 1
            elif entry[0] == "split":
                tracks[entry[1]] = ("split", low, low)
                tracks[entry[2]] = ("split", low, low)
                slot += 1
            else:
                high = low + TRACK_PITCH
                tracks[entry[1]] = ("twist", low, high)
                tracks[entry[2]] = ("twist", high, low)
                slot += 2
        self.tracks.append(tracks)
        self.drops.append({})
        return y + 0.6 + slot * TRACK_PITCH + 0.6

    def height(self, channel, net, x):
        _, left, right = self.tracks[channel][net]
        return left if x < 0 else right

    def drop(self, channel, net, x):
        self.drops[channel].setdefault(net, []).append(x)

    def reach(self, channel, net):
        xs = [abs(x) for name in (net, MIRROR.get(net, net)) for x in self.drops[channel].get(name, [])]
        return max(xs) + 0.15, min(xs) - 0.15

    def draw_tracks(self):
        for channel, entries in enumerate(TRACKS):
            for entry in entries:
                if entry is None:
                    continue
                if isinstance(entry, str):
                    far, _ = self.reach(channel, entry)
                    far = max(far, 0.5)
                    y = self.height(channel, entry, 0)
                    self.wire("metal3", entry, -far, y - TRACK / 2, far, y + TRACK / 2)
                elif entry[0] == "split":
                    self.draw_split(channel, *entry[1:])
                else:
                    self.draw_twist(channel, *entry[1:])

    def draw_split(self, channel, left, right):
        if any(x >= 0 for x in self.drops[channel].get(left, [])) or any(x <= 0 for x in self.drops[channel].get(right, [])):
            raise SystemExit(f"channel {channel}: {left} and {right} cross the axis")
        far, near = self.reach(channel, left)
        if near < METAL_SPACE / 2 - 0.001:
            raise SystemExit(f"channel {channel}: {left} and {right} meet at the axis")
        y = self.height(channel, left, -1)
        self.wire("metal3", left, -far, y - TRACK / 2, -near, y + TRACK / 2)
        self.wire("metal3", right, near, y - TRACK / 2, far, y + TRACK / 2)

    def draw_twist(self, channel, first, second):
        far, _ = self.reach(channel, first)
        low = self.height(channel, first, -1)
        high = self.height(channel, first, 1)
        half = TRACK / 2

        # leave Metal3 at equal distances from the axis on both tracks
        self.wire("metal3", first, -far, low - half, -TWIST + 0.15, low + half)
        self.wire("metal3", first, TWIST - 0.15, high - half, far, high + half)
        self.wire("metal3", second, -far, high - half, -TWIST + 0.15, high + half)
        self.wire("metal3", second, TWIST - 0.15, low - half, far, low + half)

        # cross with the first net on Metal2 and the second on Metal4, in the same shape
        for net, layer, via, start, end in ((first, "metal2", "via2", low, high), (second, "metal4", "via3", high, low)):
            self.via(via, -TWIST, start)
            self.via(via, TWIST, end)
            self.wire(layer, net, -TWIST - 0.15, start - half, half, start + half)
            self.wire(layer, net, -half, min(start, end) - half, half, max(start, end) + half)
            self.wire(layer, net, -half, end - half, TWIST + 0.15, end + half)

    def check(self):
        """Stop on wires of different nets on one layer that come closer than the metal space."""
        count = 0
        for layer in ("metal2", "metal3", "metal4"):
            wires = sorted(wire for wire in self.wires if wire[0] == layer)
            for i, (_, net, x1, y1, x2, y2) in enumerate(wires):
                for _, other, u1, v1, u2, v2 in wires[i + 1:]:
                    if other == net:
                        continue
                    space = METAL_SPACE - 0.001
                    if u1 < x2 + space and x1 < u2 + space and v1 < y2 + space and y1 < v2 + space:
                        count += 1
                        print(f"{layer} clash: {net} at ({x1:.2f}, {y1:.2f}) and {other} at ({u1:.2f}, {v1:.2f})")
        if count:
            raise SystemExit(f"{count} clashes")


def main():
    schematic = sys.argv[1] if len(sys.argv) > 1 else SCHEMATIC
    ports, devices = read_schematic(schematic)
    print(f"strongarm: {len(devices)} devices, ports {' '.join(ports)}")
    drawing = Layout()

    # place rows
    rows = []
    placed = set()
    for number, (kind, mirrored, entries) in enumerate(ROWS):
        row = build_row(drawing, number, kind, entries, devices)
        if mirrored:
            row.down, row.up = [(net, x, -y) for net, x, y in row.up], [(net, x, -y) for net, x, y in row.down]
            row.bottom, row.top = -row.top, -row.bottom
        row.mirrored = mirrored
        rows.append(row)
        for item, partner, _ in entries:
            placed.update(name.split(":")[0] for name in (item, partner) if name)
        print(f"row {number} ({kind}): {len(row.down) + len(row.up)} stubs, {row.left:.2f} to {row.right:.2f} um")
    missing = {name for name in set(devices) - placed if not devices[name]["model"].startswith("cparasitic")}
    if missing:
        raise SystemExit(f"devices not placed: {sorted(missing)}")

    # check the channels against the nets that reach them
    reaching = [set() for _ in range(len(rows) + 1)]
    for number, row in enumerate(rows):
        reaching[number].update(net for net, _, _ in row.down)
        reaching[number + 1].update(net for net, _, _ in row.up)
    for number, nets in enumerate(reaching):
        listed = set()
        for entry in TRACKS[number]:
            if isinstance(entry, str):
                listed.add(entry)
            elif entry:
                listed.update(entry[1:])
        if nets - listed:
            raise SystemExit(f"channel {number} has no track for {sorted(nets - listed)}")
    for net in {net for nets in reaching for net in nets}:
        if sum(net in nets for nets in reaching) > 1 and net not in SPINES:
            raise SystemExit(f"{net} reaches more than one channel and has no spine")

    # stack channels and rows
    router = Router(drawing)
    y = 0.0
    row_y = []
    for number in range(len(TRACKS)):
        y = router.stack(number, y)
        if number < len(rows):
            row_y.append(y - rows[number].bottom)
            y = row_y[-1] + rows[number].top

    # place row cells
    for row, base in zip(rows, row_y):
        mirror = db.Trans.M0 if row.mirrored else db.Trans.R0
        drawing.top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(mirror, db.Vector(0, um(base)))))

    # run stubs from the bars to the tracks
    # A mirrored row faces the drains and gates of the row below it, so its own stubs into that
    # channel run on Metal4, and never meet the Metal2 ones from below.
    for number, (row, base) in enumerate(zip(rows, row_y)):
        for direction, stubs, channel in (("down", row.down, number), ("up", row.up, number + 1)):
            upper = direction == "down" and row.mirrored
            for net, x, y in stubs:
                y += base
                target = router.height(channel, net, x)
                end = target - 0.15 if direction == "down" else target + 0.15
                start = y + 0.15 if direction == "down" else y - 0.15
                drawing.box(drawing.top, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                router.via("via1", x, y)
                if upper:
                    router.wire("metal2", net, x - STUB / 2, y - 0.3, x + STUB / 2, y + 0.3)
                    router.wire("metal3", net, x - STUB / 2, y - 0.3, x + STUB / 2, y + 0.3)
                    router.via("via2", x, y)
                    router.via("via3", x, y)
                    router.via("via3", x, target)
                    router.wire("metal4", net, x - STUB / 2, start, x + STUB / 2, end)
                else:
                    router.via("via2", x, target)
                    router.wire("metal2", net, x - STUB / 2, start, x + STUB / 2, end)
                router.drop(channel, net, x)

    # draw spines
    for net, places in SPINES.items():
        for place in places:
            x, first, last = place if isinstance(place, tuple) else (place, 0, len(TRACKS) - 1)
            reached = [channel for channel, tracks in enumerate(router.tracks) if net in tracks and first <= channel <= last]
            ys = [router.height(channel, net, x) for channel in reached]
            router.wire("metal4", net, x - SPINE / 2, min(ys) - 0.15, x + SPINE / 2, max(ys) + 0.15)
            for channel in reached:
                router.via("via3", x, router.height(channel, net, x))
                router.drop(channel, net, x)

    router.draw_tracks()
    router.check()

    # label ports on Metal3, in the lowest channel of each
    text_layer = drawing.index["metal3_pin"]
    for port in ports:
        channel = next(i for i, tracks in enumerate(router.tracks) if port in tracks)
        x = min(router.drops[channel][port])
        y = router.height(channel, port, x)
        drawing.box(drawing.top, "metal3_pin", x - 0.15, y - TRACK / 2, x + 0.15, y + TRACK / 2)
        drawing.top.shapes(text_layer).insert(db.Text(port, db.Trans(db.Point(um(x), um(y)))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.bbox()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
