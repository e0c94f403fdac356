# Bias generator layout

import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells/bias.spice")
OUTPUT = os.path.join(ROOT, "build/layout/bias.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# Routing pitches and bar offsets, in um. Lines stay under the wide-line widths (0.3 and 0.39).
STUB = 0.26
TRACK = 0.26
TRACK_PITCH = 0.52
SPINE = 0.26
SPINE_PITCH = 0.52
VIA = 0.19
DEVICE_GAP = 0.6
WELL_GAP = 2.8
TAP_LANE = 0.8
SOURCE_BAR = (-0.96, -0.66)
TAP_STRIP = (-1.66, -1.30)
DRAIN_BAR = 0.66
GATE_POLY = 1.20
ROW_MARGIN = 0.5
SEGMENT_GAP = 1.0

# DAC array, top row first. Every unit is one 0.4u/8u finger of the device that its letter names
# (D the diode xdd, F the fixed leg xdfix, 0 to 4 the bit legs). The map is point-symmetric about
# the centre except for one D and one F, which only scale every code alike, and "-" is a dummy.
DAC_MAP = [
    "-F4F3F44DDDD2D3-",
    "F2F41FF34F3444FD",
    "43FF4F4DFD4DD1F4",
    "F3D0323D4FD2D44D",
    "D44D2DF4D3230D3F",
    "4F1DD4DFD4F4DF34",
    "DF4443F43FF14F2F",
    "-3D2DDDD44F3F4F-",
]
DAC_UNITS = {"D": "xdd", "F": "xdfix", "0": "xdb0", "1": "xdb1", "2": "xdb2", "3": "xdb3", "4": "xdb4"}


def dac_rows():
    rows = []
    for line in reversed(DAC_MAP):
        items = ["dummy:xdd"]
        items += ["dummy:xdd" if letter == "-" else f"{DAC_UNITS[letter]}:u" for letter in line]
        items.append("dummy:xdd")
        rows.append(("d", [(None, items)]))
    return rows


# Floorplan, bottom to top. A row is NMOS ("n"), PMOS ("p"), DAC units on one gate line ("d") or the
# reference resistor ("r"), and holds groups that are placed left to right. A PMOS group names the
# net of its own well.
# An item is a device of the schematic, "NAME:u" for one finger of it, "NAME:2" for half of its
# fingers, "NAME:2+d" for half with a dummy finger at each end, or "dummy:NAME" for a shorted
# dummy of one finger of NAME.
ROWS = [
    *dac_rows(),
    ("n", [
        (None, ["xdc", "xcfix"]),
    ]),
    ("n", [
        (None, ["xcb4", "xcb3", "xcb2", "xcb1", "xcb0"]),
    ]),
    ("n", [
        (None, ["xsw0", "xsw1", "xsw2", "xsw3", "xsw4", "xswen", "xcldg", "xcldc", "xmc1", "xmc2", "xclng", "xclnc",
                "xinvn", "xdet", "xinkn", "xkick", "xkgate", "xbst", "xbinn", "xsnk"]),
    ]),
    ("p", [
        ("rsrc", ["xmp2:2+d"]),
        ("vdd", ["dummy:xmp1", "xmp3:2", "xmp1:2", "xmp1:2", "xmp3:2", "dummy:xmp1"]),
        ("rsrc", ["xmp2:2+d"]),
        ("vdd", ["xmblk", "xclpg", "xinvp", "xpre", "xkeep", "xinkp", "xclks", "xclvb", "xdiode", "xclsn", "xbinp",
                 "xsns"]),
    ]),
    ("n", [
        (None, ["dummy:xmn1", "xmn1:2", "xmn2:2", "xmn2:2", "xmn1:2", "dummy:xmn1"]),
    ]),
    ("r", [
        (None, ["dummy:xres1", "xres1", "xres2", "xres3", "xres4", "dummy:xres4"]),
    ]),
]

# start-up capacitors, placed above the top channel
CAPACITORS = ["xcq", "xcks"]
CAP_PITCH = 14.0


def um(value):
    return int(round(value * 1000))


def size(value):
    return f"{value:.4g}u"


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path):
    lines = []
    for raw in open(path):
        line = raw.split("*", 1)[0] if raw.startswith("*") else raw
        line = line.strip()
        if not line:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "bias":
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
        self.top = self.layout.create_cell("bias")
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


class Row:
    """One row of devices in its own cell, with the stubs that it sends to the channels."""

    def __init__(self, drawing, name):
        self.cell = drawing.layout.create_cell(name)
        self.down = []
        self.up = []
        self.implant = []
        self.gates = []
        self.top = 0.0
        self.bottom = TAP_STRIP[0]
        self.right = 0.0

    def stub(self, direction, net, x, y):
        (self.down if direction == "down" else self.up).append((net, x, y))


def expand(item, devices, well_net):
    """Return the PCell that one item of the floorplan stands for (model, w, l, ng, drain, gate,
    source, dummy end fingers) and the fingers of the schematic device that it draws."""
    if item.startswith("dummy:"):
        device = devices[item[6:]]
        tie = well_net or ("vss" if "nmos" in device["model"] else "vdd")
        return (device["model"], device["w"] / device["ng"], device["l"], 1, tie, tie, tie, False), 0
    name, _, part = item.partition(":")
    device = devices[name]
    drain, gate, source = device["pins"][:3]
    finger = device["w"] / device["ng"]
    if part == "":
        return (device["model"], device["w"], device["l"], device["ng"], drain, gate, source, False), device["ng"]
    if part == "u":
        return (device["model"], finger, device["l"], 1, drain, gate, source, False), 1
    if part == "2" and device["ng"] % 2 == 0:
        fingers = device["ng"] // 2
        return (device["model"], finger * fingers, device["l"], fingers, drain, gate, source, False), fingers
    if part == "2+d" and device["ng"] % 2 == 0:
        fingers = device["ng"] // 2
        return (device["model"], finger * (fingers + 2), device["l"], fingers + 2, drain, gate, source, True), fingers
    raise SystemExit(f"{item}: no such split of {name} (ng={device['ng']})")


def draw_mos(drawing, row, x0, model, width, length, fingers, drain, gate, source, dummy_fingers, shared_gate=False):
    """Place one MOS PCell at x0 and wire its columns and gates to bars, returning its right edge.
    With shared_gate the gate bar is left for the row's gate line, and a diode's drain bar is
    joined to its gate bar in place."""
    kind = "nmos" if "nmos" in model else "pmos"
    pcell = drawing.pcell(kind, {"w": size(width), "l": size(length), "ng": str(fingers)})
    row.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(um(x0), 0))))

    columns = sorted({(box[0] + box[2]) / 2 for box in drawing.shapes_of(pcell, "metal1")})
    columns = [x0 + x for x in columns]
    column_top = max(box[3] for box in drawing.shapes_of(pcell, "metal1"))
    poly = sorted({(box[0], box[2]) for box in drawing.shapes_of(pcell, "poly")})
    poly = [(x0 + left, x0 + right) for left, right in poly]
    activ_right = x0 + max(box[2] for box in drawing.shapes_of(pcell, "activ"))
    for left, bottom, right, top in drawing.shapes_of(pcell, "psd"):
        row.implant.append((x0 + left, bottom, x0 + right, top))
    assert len(columns) == fingers + 1 and len(poly) == fingers, (model, width, length, fingers)

    # assign column and gate nets
    column_nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    gate_nets = [gate] * fingers
    if dummy_fingers:
        column_nets = [source] + [source if i % 2 == 0 else drain for i in range(fingers - 1)] + [source]
        gate_nets[0] = gate_nets[-1] = source
    height = column_top

    # join source columns on the bar below
    low = [x for x, net in zip(columns, column_nets) if net == source]
    for x in low:
        drawing.box(row.cell, "metal1", x - 0.08, height / 2, x + 0.08, SOURCE_BAR[1])
    drawing.box(row.cell, "metal1", low[0] - 0.15, SOURCE_BAR[0], low[-1] + 0.15, SOURCE_BAR[1])
    row.stub("down", source, low[0], sum(SOURCE_BAR) / 2)

    # join drain columns on the bar above
    high = [x for x, net in zip(columns, column_nets) if net != source]
    drain_bar = (height + DRAIN_BAR, height + DRAIN_BAR + 0.3)
    if high:
        for x in high:
            drawing.box(row.cell, "metal1", x - 0.08, height / 2, x + 0.08, drain_bar[0])
        drawing.box(row.cell, "metal1", high[0] - 0.15, drain_bar[0], high[-1] + 0.15, drain_bar[1])
        if not (shared_gate and drain == gate):
            row.stub("up", drain, high[-1], sum(drain_bar) / 2)

    # tie dummy gates to the source bar
    for (left, right), net in zip(poly, gate_nets):
        if net == source:
            centre = (left + right) / 2
            half = max((right - left) / 2, 0.15)
            drawing.box(row.cell, "poly", left, 0.0, right, SOURCE_BAR[0] - 0.04)
            drawing.box(row.cell, "poly", centre - half, SOURCE_BAR[0] - 0.04, centre + half, SOURCE_BAR[1] + 0.04)
            drawing.square(row.cell, "cont", centre, sum(SOURCE_BAR) / 2, 0.16)

    # join active gates on the poly bar
    active = [(left, right) for (left, right), net in zip(poly, gate_nets) if net != source]
    if active:
        bar = (height + GATE_POLY, height + GATE_POLY + 0.36)
        for left, right in active:
            # A long unit reaches its gate line through a neck, to keep poly off the field.
            neck = 0.5 if shared_gate else (right - left) / 2
            centre = (left + right) / 2
            drawing.box(row.cell, "poly", left, height / 2, right, height + 0.18)
            drawing.box(row.cell, "poly", centre - neck, height / 2, centre + neck, bar[0])
        left = min(active[0][0], (active[0][0] + active[0][1]) / 2 - 0.15)
        right = max(active[-1][1], (active[-1][0] + active[-1][1]) / 2 + 0.15)
        drawing.box(row.cell, "poly", left, bar[0], right, bar[1])
        contacts = [(l + r) / 2 for l, r in active]
        for x in contacts:
            drawing.square(row.cell, "cont", x, sum(bar) / 2, 0.16)
        metal = (bar[0] + 0.03, bar[1] - 0.03)
        drawing.box(row.cell, "metal1", columns[0] - 0.15, metal[0], contacts[-1] + 0.18, metal[1])
        if not shared_gate:
            row.stub("up", gate, columns[0], sum(metal) / 2)
        else:
            row.gates.append((left, right, bar, gate, columns[0], sum(metal) / 2))
            if drain == gate:
                drawing.box(row.cell, "metal1", contacts[-1], metal[0], high[-1] + 0.15, metal[1])
                drawing.box(row.cell, "metal1", high[-1] - 0.15, drain_bar[0], high[-1] + 0.15, metal[1])
        row.top = max(row.top, bar[1])
    row.top = max(row.top, drain_bar[1])
    return activ_right


def draw_tap(drawing, row, left, right, net, kind):
    """Draw a substrate or well tie strip under a group, with its stub in the tap lane."""
    y1, y2 = TAP_STRIP
    drawing.box(row.cell, "activ", left, y1, right, y2)
    if kind == "n":
        drawing.box(row.cell, "psd", left - 0.1, y1 - 0.1, right + 0.1, y2 + 0.1)
    count = int((right - left - 0.14 + 0.18) // 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for i in range(count):
        x = start + i * 0.34 + 0.08
        drawing.square(row.cell, "cont", x, (y1 + y2) / 2, 0.16)
    drawing.box(row.cell, "metal1", left + 0.02, y1 + 0.02, right - 0.02, y2 - 0.02)
    row.stub("down", net, left + 0.25, (y1 + y2) / 2)


def draw_resistors(drawing, row, x0, items, devices):
    """Stack straight rppd segments, join each to the next at alternate ends, and tie the dummy
    segments at either side of the stack to vss."""
    pads = []
    y = 0.0
    for item in items:
        device = devices[item.split(":")[-1]]
        pcell = drawing.pcell("rppd", {"w": size(device["w"]), "l": size(device["l"]), "b": "0", "ps": "0.18u"})
        outline = pcell.bbox().transformed(db.Trans.R270)
        # R270 lays the segment along x with its first pad on the left
        trans = db.Trans(db.Trans.R270, db.Vector(um(x0) - outline.left, um(y) - outline.bottom))
        row.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        placed = []
        for left, bottom, right, top in drawing.shapes_of(pcell, "metal1"):
            box = db.Box(um(left), um(bottom), um(right), um(top)).transformed(trans)
            placed.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        pads.append(sorted(placed))
        y += outline.height() / 1000 + SEGMENT_GAP

    def centre(pad):
        return (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2

    # join the segments in series
    real = [(item, pad) for item, pad in zip(items, pads) if not item.startswith("dummy:")]
    side = 1
    for (_, (lower_left, lower_right)), (_, (upper_left, upper_right)) in zip(real, real[1:]):
        lower, upper = (lower_right, upper_right) if side else (lower_left, upper_left)
        drawing.box(row.cell, "metal1", lower[0], lower[1], lower[2], upper[3])
        side = 1 - side
    first, last = real[0], real[-1]
    row.stub("down", devices[first[0]]["pins"][0], *centre(first[1][0]))
    row.stub("up", devices[last[0]]["pins"][1], *centre(last[1][side]))

    # tie each dummy's pads together and to vss
    for item, (left, right) in zip(items, pads):
        if item.startswith("dummy:"):
            drawing.box(row.cell, "metal1", left[0], left[1], right[2], left[3])
            direction = "down" if item == items[0] else "up"
            row.stub(direction, "vss", *centre(right))
    bbox = row.cell.bbox()
    row.bottom = bbox.bottom / 1000 - ROW_MARGIN
    row.top = bbox.top / 1000
    return bbox.right / 1000


def build_row(drawing, number, kind, groups, devices, fingers_placed):
    row = Row(drawing, f"row{number}")
    x = 0.0
    for well_net, items in groups:
        group_left = x
        x += TAP_LANE
        heights = []
        if kind == "r":
            x = draw_resistors(drawing, row, x, items, devices) + DEVICE_GAP
            for item in items:
                if not item.startswith("dummy:"):
                    fingers_placed[item] = fingers_placed.get(item, 0) + 1
        else:
            for item in items:
                params, fingers = expand(item, devices, well_net)
                x = draw_mos(drawing, row, x, *params, shared_gate=kind == "d") + DEVICE_GAP
                heights.append(max(params[1] / params[3], 0.3))
                name = item.split(":")[-1] if item.startswith("dummy:") else item.split(":")[0]
                fingers_placed[name] = fingers_placed.get(name, 0) + fingers
        group_right = x - DEVICE_GAP

        # cover the group with one pSD, so that no gap or notch is left between devices
        if row.implant:
            drawing.box(row.cell, "psd", min(box[0] for box in row.implant), min(box[1] for box in row.implant),
                        max(box[2] for box in row.implant), max(box[3] for box in row.implant))
            row.implant = []
        # join the gates of a DAC row on one poly line, with one stub for the row
        if row.gates:
            left, _, bar, gate, stub_x, stub_y = row.gates[0]
            right = row.gates[-1][1]
            drawing.box(row.cell, "poly", left, bar[0], right, bar[1])
            row.stub("up", gate, stub_x, stub_y)
            row.gates = []
        if kind in ("n", "d"):
            draw_tap(drawing, row, group_left, group_right, "vss", "n")
        elif kind == "p":
            draw_tap(drawing, row, group_left, group_right, well_net, "p")
            drawing.box(row.cell, "nwell", group_left - 0.31, TAP_STRIP[0] - 0.31, group_right + 0.31, max(heights) + 0.31)
        x = group_right + (WELL_GAP if kind == "p" else DEVICE_GAP)
    row.right = x
    if kind != "r":
        row.bottom = TAP_STRIP[0] - ROW_MARGIN
    row.top += ROW_MARGIN
    return row


def main():
    schematic = sys.argv[1] if len(sys.argv) > 1 else SCHEMATIC
    ports, devices = read_schematic(schematic)
    print(f"bias: {len(devices)} devices, ports {' '.join(ports)}")
    drawing = Layout()

    # place rows
    rows = []
    fingers_placed = {name: 1 for name in CAPACITORS}
    for number, (kind, groups) in enumerate(ROWS):
        row = build_row(drawing, number, kind, groups, devices, fingers_placed)
        rows.append(row)
        print(f"row {number} ({kind}): {len(row.down) + len(row.up)} stubs, {row.right:.1f} um wide")

    # check that every finger of the schematic is drawn once
    wrong = []
    for name, device in devices.items():
        expected = device["ng"] if "mos" in device["model"] else 1
        if fingers_placed.get(name, 0) != expected:
            wrong.append(f"{name} ({fingers_placed.get(name, 0)} of {expected})")
    if wrong:
        raise SystemExit(f"devices not placed exactly: {', '.join(sorted(wrong))}")

    # collect the nets of each channel
    channels = [dict() for _ in range(len(rows) + 1)]
    for number, row in enumerate(rows):
        for net, _, _ in row.down:
            channels[number].setdefault(net, set()).add("from_above")
        for net, _, _ in row.up:
            channels[number + 1].setdefault(net, set()).add("from_below")
    top_channel = len(rows)
    for name in CAPACITORS:
        plus, minus = devices[name]["pins"][:2]
        channels[top_channel].setdefault(plus, set()).add("from_above")
        channels[top_channel].setdefault(minus, set()).add("from_above")

    # fix the capacitor drops first, so that no spine takes their lanes
    cap_x = 2.0
    cap_drops = []
    for index, name in enumerate(CAPACITORS):
        x0 = cap_x + index * CAP_PITCH
        side = devices[name]["w"]
        cap_drops += [x0 + side / 2 - 0.45, x0 + side + 0.1]

    # give every net that meets more than one channel a Metal4 spine, in the free lane nearest
    # the middle of its stubs
    stub_x = {}
    for row in rows:
        for net, x, _ in row.down + row.up:
            stub_x.setdefault(net, []).append(x)
    lanes = [(x, top_channel, top_channel) for x in cap_drops]
    spine_x = {}
    spread = sorted({net for channel in channels for net in channel if sum(net in c for c in channels) > 1})
    for net in sorted(spread, key=lambda net: -len(stub_x.get(net, []))):
        used = [number for number, channel in enumerate(channels) if net in channel]
        low, high = min(used), max(used)
        xs = sorted(stub_x.get(net, [])) or [cap_x]
        centre = round(xs[len(xs) // 2] / SPINE_PITCH) * SPINE_PITCH
        for step in range(400):
            x = centre + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if x > 0.5 and all(abs(x - other) >= SPINE_PITCH or high < other_low or low > other_high
                               for other, other_low, other_high in lanes):
                break
        else:
            raise SystemExit(f"no free lane for the spine of {net}")
        spine_x[net] = x
        lanes.append((x, low, high))
    print(f"{len(spread)} spines")

    # order tracks so that stubs from below end low and stubs from above end high
    def rank(item):
        net, sides = item
        return ("from_above" in sides) + ("from_below" not in sides), net

    # stack channels and rows
    y = 0.0
    track_y = []
    row_y = []
    for number, channel in enumerate(channels):
        order = [net for net, _ in sorted(channel.items(), key=rank)]
        tracks = {net: y + 0.6 + i * TRACK_PITCH for i, net in enumerate(order)}
        track_y.append(tracks)
        y = y + 0.6 + len(order) * TRACK_PITCH + 0.6
        if number < len(rows):
            row_y.append(y - rows[number].bottom)
            y = row_y[-1] + rows[number].top
    cap_y = y + 3.0

    # place row cells
    for row, base in zip(rows, row_y):
        drawing.top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(db.Vector(0, um(base)))))

    # run stubs from the bars to the tracks
    drops = [dict() for _ in channels]
    vertical = [[] for _ in channels]
    for number, (row, base) in enumerate(zip(rows, row_y)):
        for direction, stubs, channel in (("down", row.down, number), ("up", row.up, number + 1)):
            for net, x, y in stubs:
                y += base
                target = track_y[channel][net]
                end = target - 0.15 if direction == "down" else target + 0.15
                start = y + 0.15 if direction == "down" else y - 0.15
                drawing.box(drawing.top, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                drawing.square(drawing.top, "via1", x, y, VIA)
                drawing.square(drawing.top, "via2", x, target, VIA)
                drawing.box(drawing.top, "metal2", x - STUB / 2, start, x + STUB / 2, end)
                vertical[channel].append((x, min(start, end), max(start, end), net))
                drops[channel].setdefault(net, []).append(x)

    # place capacitors above the top channel and drop their plates to it on Metal4
    for index, name in enumerate(CAPACITORS):
        device = devices[name]
        plus, minus = device["pins"][:2]
        x0 = cap_x + index * CAP_PITCH
        pcell = drawing.pcell("cmim", {"w": size(device["w"]), "l": size(device["l"])})
        drawing.top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(um(x0), um(cap_y)))))
        side = device["w"]
        # Bring the top plate through TopMetal1 to an island of Metal5 below the plate. The strip
        # is as wide as the plate's own TopMetal1, which leaves no notch on a small capacitor.
        middle = x0 + side / 2
        plate = drawing.shapes_of(pcell, "topmetal1")[0]
        drawing.box(drawing.top, "topmetal1", x0 + plate[0], cap_y + plate[1] + 0.5, x0 + plate[2], cap_y - 2.6)
        drawing.box(drawing.top, "metal5", middle - 0.7, cap_y - 2.5, middle + 0.7, cap_y - 1.1)
        drawing.square(drawing.top, "topvia1", middle, cap_y - 1.8, 0.42)
        drawing.square(drawing.top, "via4", middle - 0.45, cap_y - 1.8, VIA)
        # Reach the bottom plate through a tab of Metal5 beyond the plate's right edge, clear of
        # the island even on the smallest capacitor.
        tab = x0 + side + 0.1
        drawing.box(drawing.top, "metal5", tab - 0.5, cap_y - 0.5, tab + 0.5, cap_y - 1.6)
        drawing.square(drawing.top, "via4", tab, cap_y - 1.3, VIA)
        for net, x, y in ((plus, middle - 0.45, cap_y - 1.8), (minus, tab, cap_y - 1.3)):
            target = track_y[top_channel][net]
            drawing.box(drawing.top, "metal4", x - SPINE / 2, target - 0.15, x + SPINE / 2, y + 0.15)
            drawing.square(drawing.top, "via3", x, target, VIA)
            drops[top_channel].setdefault(net, []).append(x)

    # draw spines
    for net, x in spine_x.items():
        ys = [tracks[net] for tracks in track_y if net in tracks]
        drawing.box(drawing.top, "metal4", x - SPINE / 2, min(ys) - 0.15, x + SPINE / 2, max(ys) + 0.15)
        for channel, tracks in enumerate(track_y):
            if net in tracks:
                drawing.square(drawing.top, "via3", x, tracks[net], VIA)
                drops[channel].setdefault(net, []).append(x)

    # draw tracks
    for channel, tracks in enumerate(track_y):
        for net, y in tracks.items():
            xs = drops[channel][net]
            left, right = min(xs) - 0.15, max(xs) + 0.15
            if right - left < 1.0:
                right = left + 1.0
            drawing.box(drawing.top, "metal3", left, y - TRACK / 2, right, y + TRACK / 2)

    # check stubs that meet in a channel
    clashes = 0
    for channel, stubs in enumerate(vertical):
        stubs.sort()
        for i, (x, low, high, net) in enumerate(stubs):
            for other_x, other_low, other_high, other_net in stubs[i + 1:]:
                if other_x - x >= STUB + 0.21:
                    break
                if net != other_net and low < other_high + 0.21 and other_low < high + 0.21:
                    clashes += 1
                    print(f"clash in channel {channel}: {net} at x = {x:.2f} and {other_net} at x = {other_x:.2f}")
    if clashes:
        raise SystemExit(f"{clashes} stub clashes")

    # label ports on Metal3, in the lowest channel of each
    text_layer = drawing.index["metal3_pin"]
    for port in ports:
        channel = next(i for i, tracks in enumerate(track_y) if port in tracks)
        y = track_y[channel][port]
        x = min(drops[channel][port])
        drawing.box(drawing.top, "metal3_pin", x - 0.15, y - TRACK / 2, x + 0.15, y + TRACK / 2)
        drawing.top.shapes(text_layer).insert(db.Text(port, db.Trans(db.Point(um(x), um(y)))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.bbox()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
