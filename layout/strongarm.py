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
# An entry with no x is centred on the axis. "NAME:2+d" is half of the fingers of NAME with a dummy
# finger at each end.
ROWS = [
    ("n", False, [
        ("xqb_nb", "xq_nb", -7.92),
        ("xqb_na", "xq_na", -6.24),
        ("xrb_n", "xsb_n", -3.60),
        ("xclkb_n", None, None),
    ]),
    ("p", True, [
        ("xqb_pm", "xq_pm", -9.60),
        ("xqb_pb", "xq_pb", -7.32),
        ("xqb_pa", "xq_pa", -5.70),
        ("xrb_p", "xsb_p", -3.60),
        ("xclkb_p", None, None),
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

# Metal4 spines of the nets that reach more than one channel, mirrored pairs at opposite x
SPINES = {
    "vss": [-17.16], "vdd": [-25.0, 25.0], "clkb": [0.34], "tail": [-13.19, 13.19],
    "xn": [-2.08], "xp": [2.08], "pp": [-6.76], "pn": [6.76],
    "qb_m": [-8.71], "q_m": [8.71],
}

# Tracks of the channels at the latch and at the input pair, bottom to top, with None for a free
# track. The two sides of every pair sit at equal distances from the middle, next to equal
# neighbours, and clkb is kept off them.
TRACKS = {
    3: ["clkb", None, "xn", "pp", "tail", "pn", "xp"],
    4: ["clkb", None, "pp", "inp", "tail", "inn", "pn", None, "vdd"],
}

# nets drawn as mirror images, whose tracks span the same width on both sides
PAIRS = [("pp", "pn"), ("inp", "inn"), ("xn", "xp"), ("rb", "sb"), ("qb", "out"), ("qb_m", "q_m")]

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
        row.stubs += [(direction, net, -x - local, y) for direction, net, local, y in device.stubs]
        return -x - device.width, -x
    row.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Vector(um(x), 0))))
    row.stubs += [(direction, net, x + local, y) for direction, net, local, y in device.stubs]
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
    row.stubs = []
    extents = []
    heights = []
    for item, partner, x in entries:
        model, width, length, fingers, drain, gate, source, dummy = expand(item, devices)
        device = draw_mos(drawing, f"{item.replace(':', '_')}_{number}", model, width, length, fingers, drain, gate,
                          source, dummy, item in GATE_BELOW)
        if x is None:
            x = -round(device.width / 2, 2)
        extents.append(place(drawing, row, device, x, False))
        if partner:
            model, width, length, fingers, drain, gate, source, dummy = expand(partner, devices)
            mirror = draw_mos(drawing, f"{partner.replace(':', '_')}_{number}m", model, width, length, fingers, drain,
                              gate, source, dummy)
            extents.append(place(drawing, row, mirror, x, True))
        heights.append(device.height)
        row.top = max(row.top, device.top)
    for direction, net, x, y in row.stubs:
        row.stub(direction, net, x, y)

    # check that no two devices overlap
    extents.sort()
    for (_, right), (left, _) in zip(extents, extents[1:]):
        if left - right < 0.6:
            raise SystemExit(f"row {number}: devices {left - right:.2f} um apart at x = {right:.2f}")

    # cover the PMOS devices with one pSD, so that no gap or notch is left between them
    row.left = extents[0][0] - TAP_LANE
    row.right = extents[-1][1] + TAP_LANE
    implant = drawing.shapes_of(row.cell, "psd")
    if implant:
        drawing.box(row.cell, "psd", min(box[0] for box in implant), min(box[1] for box in implant),
                    max(box[2] for box in implant), max(box[3] for box in implant))
    if kind == "n":
        draw_tap(drawing, row, row.left, row.right, "vss", "n")
    else:
        draw_tap(drawing, row, row.left, row.right, "vdd", "p")
        drawing.box(row.cell, "nwell", row.left - 0.31, TAP_STRIP[0] - 0.31, row.right + 0.31, max(heights) + 0.31)
    row.top += ROW_MARGIN
    return row


def clashes(lines, label):
    """Count pairs of vertical lines of different nets that come closer than the metal space."""
    count = 0
    lines.sort()
    for i, (x, low, high, net) in enumerate(lines):
        for other_x, other_low, other_high, other_net in lines[i + 1:]:
            if other_x - x >= STUB + METAL_SPACE:
                break
            if net != other_net and low < other_high + METAL_SPACE and other_low < high + METAL_SPACE:
                count += 1
                print(f"{label} clash: {net} at x = {x:.2f} and {other_net} at x = {other_x:.2f}")
    return count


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

    # collect the nets of each channel
    channels = [dict() for _ in range(len(rows) + 1)]
    for number, row in enumerate(rows):
        for net, _, _ in row.down:
            channels[number].setdefault(net, set()).add("from_above")
        for net, _, _ in row.up:
            channels[number + 1].setdefault(net, set()).add("from_below")
    spread = {net for channel in channels for net in channel if sum(net in c for c in channels) > 1}
    if spread - set(SPINES):
        raise SystemExit(f"spines wanted for {sorted(spread)}, given for {sorted(SPINES)}")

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
        if number in TRACKS:
            if set(TRACKS[number]) - {None} != set(order):
                raise SystemExit(f"channel {number} holds {sorted(order)}")
            order = TRACKS[number]
        tracks = {net: y + 0.6 + i * TRACK_PITCH for i, net in enumerate(order) if net}
        track_y.append(tracks)
        y = y + 0.6 + len(order) * TRACK_PITCH + 0.6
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
    drops = [dict() for _ in channels]
    metal2 = []
    metal4 = []
    for number, (row, base) in enumerate(zip(rows, row_y)):
        for direction, stubs, channel in (("down", row.down, number), ("up", row.up, number + 1)):
            upper = direction == "down" and row.mirrored
            for net, x, y in stubs:
                y += base
                target = track_y[channel][net]
                end = target - 0.15 if direction == "down" else target + 0.15
                start = y + 0.15 if direction == "down" else y - 0.15
                drawing.box(drawing.top, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                drawing.square(drawing.top, "via1", x, y, VIA)
                if upper:
                    for layer in ("metal2", "metal3"):
                        drawing.box(drawing.top, layer, x - STUB / 2, y - 0.3, x + STUB / 2, y + 0.3)
                    drawing.square(drawing.top, "via2", x, y, VIA)
                    drawing.square(drawing.top, "via3", x, y, VIA)
                    drawing.square(drawing.top, "via3", x, target, VIA)
                    drawing.box(drawing.top, "metal4", x - STUB / 2, start, x + STUB / 2, end)
                    metal2.append((x, y - 0.3, y + 0.3, net))
                    metal4.append((x, min(start, end), max(start, end), net))
                else:
                    drawing.square(drawing.top, "via2", x, target, VIA)
                    drawing.box(drawing.top, "metal2", x - STUB / 2, start, x + STUB / 2, end)
                    metal2.append((x, min(start, end), max(start, end), net))
                drops[channel].setdefault(net, []).append(x)

    # draw spines
    for net, places in SPINES.items():
        ys = [tracks[net] for tracks in track_y if net in tracks]
        for x in places:
            drawing.box(drawing.top, "metal4", x - SPINE / 2, min(ys) - 0.15, x + SPINE / 2, max(ys) + 0.15)
            metal4.append((x, min(ys) - 0.15, max(ys) + 0.15, net))
            for channel, tracks in enumerate(track_y):
                if net in tracks:
                    drawing.square(drawing.top, "via3", x, tracks[net], VIA)
                    drops[channel].setdefault(net, []).append(x)

    # give both sides of a pair the same reach
    for channel in drops:
        for first, second in PAIRS:
            if first in channel and second in channel:
                reach = max(abs(x) for x in channel[first] + channel[second])
                channel[first] = channel[first] + [-reach, reach]
                channel[second] = channel[second] + [-reach, reach]

    # draw tracks
    for channel, tracks in enumerate(track_y):
        for net, y in tracks.items():
            xs = drops[channel][net]
            left, right = min(xs) - 0.15, max(xs) + 0.15
            if right - left < 1.0:
                middle = (left + right) / 2
                left, right = middle - 0.5, middle + 0.5
            drawing.box(drawing.top, "metal3", left, y - TRACK / 2, right, y + TRACK / 2)

    # check vertical lines of different nets
    count = clashes(metal2, "Metal2") + clashes(metal4, "Metal4")
    if count:
        raise SystemExit(f"{count} clashes")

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
