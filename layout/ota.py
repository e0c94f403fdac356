# Transconductor layout

import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells/ota.spice")
OUTPUT = os.path.join(ROOT, "build/layout/ota.gds")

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

# Floorplan, bottom to top. A row is NMOS ("n"), PMOS ("p") or the degeneration resistor ("r"), may
# be mirrored so that its drains and gates face the row below, and holds groups that are placed
# left to right. A PMOS group names the net of its own well.
# An item is a device of the schematic, "NAME:2" for one of two halves that are placed
# common-centroid, "NAME:2+d" for half of the fingers with a dummy finger at each end, or
# "dummy:NAME" for a dummy the size of one half of NAME. A "|" marks the row's axis of symmetry,
# which is placed over the input pair's centre, so that the halves of each pair straddle it.
ROWS = [
    ("n", False, [
        (None, ["xmbn", "xsinkp:2", "xsinkn:2", "xsinkcmp:2", "xsinkcmn:2", "xcasnp:2", "xcasnn:2", "|",
                "xcasnn:2", "xcasnp:2", "xsinkcmn:2", "xsinkcmp:2", "xsinkn:2", "xsinkp:2", "xcmdiode"]),
    ]),
    ("n", False, [
        (None, ["xpbtailp_bot", "xpbtailp_top", "xcopy_bot", "xcopy_top", "xmb3_top", "xmb3_bot", "xrefn_bot",
                "xrefn_top", "xmb4_bot", "xmb4_top", "xpbtailn_top", "xpbtailn_bot"]),
    ]),
    ("r", False, [
        (None, ["xrdeg"]),
    ]),
    ("p", False, [
        ("vdd", ["xmb1", "xmb2", "xmb5", "xmbp", "xcaspp", "xtopp:2", "xtopn:2", "xtailp:2",
                 "xtailn:2"]),
        ("tailp", ["xinp:2+d"]),
        ("tailn", ["xinn:2+d", "|", "xinn:2+d"]),
        ("tailp", ["xinp:2+d"]),
        ("vdd", ["xtailn:2", "xtailp:2", "xtopn:2", "xtopp:2", "xcaspn"]),
    ]),
    ("n", False, [
        (None, ["dummy:xpbinp", "xpbinp:2", "xpbrefp:2", "xpbrefp:2", "xpbinp:2", "dummy:xpbinp",
                "xpin_pbfoldp", "xpbfolddp", "xpbfoldop", "xnbdiodep", "xpin_nbmirp", "xnboutp", "xpin_nbo",
                "xpin_foldp", "xpin_tailp", "xpin_outp", "xpin_nbtailp", "xpin_cmtaila", "xasleep_n",
                "xawake_n", "xpin_vbn", "xpin_copy_gate", "xpin_copy_mid", "xpin_vrefn_gate", "xpin_vrefn",
                "xpin_cmo", "xpin_cmtailb", "xpin_nbtailn", "xpin_outn", "xpin_tailn", "xpin_foldn",
                "xpin_ncg_n", "xnboutn", "xpin_nbmirn", "xnbdioden", "xpbfoldon", "xpbfolddn", "xpin_pbfoldn",
                "dummy:xpbinn", "xpbinn:2", "xpbrefn:2", "xpbrefn:2", "xpbinn:2", "dummy:xpbinn"]),
    ]),
    ("p", True, [
        ("vdd", ["xrefp_bot", "xrefp_top", "xpin_vrefp_gate", "xpin_vrefp", "xnbtailp", "dummy:xnbinp",
                 "xnbinp:2", "xnbrefp:2", "xnbrefp:2", "xnbinp:2", "dummy:xnbinp", "xpbloadp", "xpin_pbloadp",
                 "xpbmirp", "xpbloadrp", "xpin_pbloadrp", "xpboutp", "xpin_pbo", "xpin_topp", "xpin_pbtailp",
                 "xpin_pbtailmp", "xcmtaila", "xasleep_p", "xawake_p", "xpin_mb4", "xpin_mb3", "xpin_vbtop", "xcmtailb", "xpin_pbtailmn",
                 "xpin_pbtailn", "xpin_topn", "xpin_pcg_n", "xpboutn", "xpin_pbloadrn", "xpbloadrn", "xpbmirn",
                 "xpin_pbloadn", "xpbloadn", "dummy:xnbinn", "xnbinn:2", "xnbrefn:2", "xnbrefn:2", "xnbinn:2",
                 "dummy:xnbinn", "xnbtailn"]),
        ("cmtaila", ["dummy:xcmsensea", "xcmsensea:2", "xcmrefa:2", "xcmrefa:2", "xcmsensea:2",
                     "dummy:xcmsensea"]),
        ("cmtailb", ["dummy:xcmsenseb", "xcmsenseb:2", "xcmrefb:2", "xcmrefb:2", "xcmsenseb:2",
                     "dummy:xcmsenseb"]),
    ]),
]

# booster compensation capacitors, placed above the top channel
CAPACITORS = ["xnbcompp", "xnbcompn", "xpbcompp", "xpbcompn"]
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
        if words[0].lower() == ".subckt" and words[1] == "ota":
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
        self.top = self.layout.create_cell("ota")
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
        self.top = 0.0
        self.bottom = TAP_STRIP[0]
        self.right = 0.0
        self.axis = None
        self.centres = {}

    def stub(self, direction, net, x, y):
        (self.down if direction == "down" else self.up).append((net, x, y))


def expand(item, devices, well_net):
    """Return the PCell that one item of the floorplan stands for (model, w, l, ng, drain, gate,
    source, dummy end fingers)."""
    if item.startswith("dummy:"):
        device = devices[item[6:]]
        tie = well_net or ("vss" if "nmos" in device["model"] else "vdd")
        return device["model"], device["w"] / 2, device["l"], 1, tie, tie, tie, False
    name, _, part = item.partition(":")
    device = devices[name]
    drain, gate, source = device["pins"][:3]
    if part == "":
        return device["model"], device["w"], device["l"], device["ng"], drain, gate, source, False
    if part == "2" and device["ng"] == 1:
        return device["model"], device["w"] / 2, device["l"], 1, drain, gate, source, False
    if part == "2" and device["ng"] % 2 == 0:
        return device["model"], device["w"] / 2, device["l"], device["ng"] // 2, drain, gate, source, False
    if part == "2+d" and device["ng"] % 2 == 0:
        fingers = device["ng"] // 2
        finger = device["w"] / device["ng"]
        return device["model"], finger * (fingers + 2), device["l"], fingers + 2, drain, gate, source, True
    raise SystemExit(f"{item}: no such split of {name} (ng={device['ng']})")


def draw_mos(drawing, row, x0, model, width, length, fingers, drain, gate, source, dummy_fingers):
    """Place one MOS PCell at x0 and wire its columns and gates to bars, returning its right edge."""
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
            drawing.box(row.cell, "poly", left, height / 2, right, bar[0])
        left = min(active[0][0], (active[0][0] + active[0][1]) / 2 - 0.15)
        right = max(active[-1][1], (active[-1][0] + active[-1][1]) / 2 + 0.15)
        drawing.box(row.cell, "poly", left, bar[0], right, bar[1])
        contacts = [(l + r) / 2 for l, r in active]
        for x in contacts:
            drawing.square(row.cell, "cont", x, sum(bar) / 2, 0.16)
        metal = (bar[0] + 0.03, bar[1] - 0.03)
        drawing.box(row.cell, "metal1", columns[0] - 0.15, metal[0], contacts[-1] + 0.18, metal[1])
        row.stub("up", gate, columns[0], sum(metal) / 2)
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


def draw_resistor(drawing, row, x0, device):
    """Split the degeneration resistor into two equal legs, one from each tail to a shared middle."""
    tail_p, tail_n = device["pins"][:2]
    leg = device["l"] / 2
    pcell = drawing.pcell("rppd", {"w": size(device["w"]), "l": size(leg), "b": "0", "ps": "0.18u"})
    pads = drawing.shapes_of(pcell, "metal1")
    outline = pcell.bbox().transformed(db.Trans.R270)
    ends = []
    y = 0.0
    for _ in range(2):
        # R270 lays the leg along x with its first pad on the left
        trans = db.Trans(db.Trans.R270, db.Vector(um(x0) - outline.left, um(y) - outline.bottom))
        row.cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        placed = []
        for left, bottom, right, top in pads:
            box = db.Box(um(left), um(bottom), um(right), um(top)).transformed(trans)
            placed.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        ends.append(sorted(placed))
        y += outline.height() / 1000 + 1.0
    (first_left, first_right), (second_left, second_right) = ends
    drawing.box(row.cell, "metal1", first_right[0], first_right[1], first_right[2], second_right[3])
    row.stub("down", tail_p, (first_left[0] + first_left[2]) / 2, (first_left[1] + first_left[3]) / 2)
    row.stub("up", tail_n, (second_left[0] + second_left[2]) / 2, (second_left[1] + second_left[3]) / 2)
    bbox = row.cell.bbox()
    row.bottom = bbox.bottom / 1000 - ROW_MARGIN
    row.top = bbox.top / 1000
    return max(first_right[2], second_right[2])


def build_row(drawing, number, kind, groups, devices):
    row = Row(drawing, f"row{number}")
    x = 0.0
    for well_net, items in groups:
        group_left = x
        x += TAP_LANE
        heights = []
        for item in items:
            if item == "|":
                row.axis = x - DEVICE_GAP / 2
                continue
            if kind == "r":
                x = draw_resistor(drawing, row, x, devices[item]) + DEVICE_GAP
                continue
            model, width, length, fingers, drain, gate, source, dummy = expand(item, devices, well_net)
            left = x
            x = draw_mos(drawing, row, x, model, width, length, fingers, drain, gate, source, dummy) + DEVICE_GAP
            if ":" in item and not item.startswith("dummy:"):
                row.centres.setdefault(item.split(":")[0], []).append((left + x - DEVICE_GAP) / 2)
            heights.append(max(width / fingers, 0.3))
        group_right = x - DEVICE_GAP

        # cover the group with one pSD, so that no gap or notch is left between devices
        if row.implant:
            drawing.box(row.cell, "psd", min(box[0] for box in row.implant), min(box[1] for box in row.implant),
                        max(box[2] for box in row.implant), max(box[3] for box in row.implant))
            row.implant = []
        if kind == "n":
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
    print(f"ota: {len(devices)} devices, ports {' '.join(ports)}")
    drawing = Layout()

    # place rows
    rows = []
    placed = set()
    for number, (kind, mirrored, groups) in enumerate(ROWS):
        row = build_row(drawing, number, kind, groups, devices)
        if mirrored:
            row.down, row.up = [(net, x, -y) for net, x, y in row.up], [(net, x, -y) for net, x, y in row.down]
            row.bottom, row.top = -row.top, -row.bottom
        row.mirrored = mirrored
        rows.append(row)
        for _, items in groups:
            placed.update(item.split(":")[-1] if item.startswith("dummy:") else item.split(":")[0]
                          for item in items if item != "|")
        print(f"row {number} ({kind}): {len(row.down) + len(row.up)} stubs, {row.right:.1f} um wide")
    # align every row's axis over the input pair's centre
    axes = [row.axis for row in rows if row.axis is not None]
    centre = max(axes)
    for row in rows:
        if row.axis is None:
            continue
        shift = centre - row.axis
        row.down = [(net, x + shift, y) for net, x, y in row.down]
        row.up = [(net, x + shift, y) for net, x, y in row.up]
        row.right += shift
        row.shift = shift
        for name, xs in sorted(row.centres.items()):
            offset = sum(xs) / len(xs) + shift - centre
            print(f"  {name}: halves centred {offset:+.2f} um from the pair's centre")

    missing = set(devices) - placed - set(CAPACITORS)
    missing = {name for name in missing if not devices[name]["model"].startswith("cparasitic")}
    if missing:
        raise SystemExit(f"devices not placed: {sorted(missing)}")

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
        cap_drops += [x0 + side / 2 - 0.45, x0 + side - 0.7]

    # give every net that meets more than one channel a Metal4 spine, in the free lane nearest
    # the middle of its stubs
    stub_x = {}
    for row in rows:
        for net, x, _ in row.down + row.up:
            stub_x.setdefault(net, []).append(x)
    lanes = [(x, top_channel, top_channel) for x in cap_drops]
    for number, row in enumerate(rows):
        if row.mirrored:
            lanes += [(x, number, number + 1) for _, x, _ in row.down]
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
        mirror = db.Trans.M0 if row.mirrored else db.Trans.R0
        shift = getattr(row, "shift", 0.0)
        drawing.top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(mirror, db.Vector(um(shift), um(base)))))

    # run stubs from the bars to the tracks
    drops = [dict() for _ in channels]
    vertical = [[] for _ in channels]
    for number, (row, base) in enumerate(zip(rows, row_y)):
        for direction, stubs, channel in (("down", row.down, number), ("up", row.up, number + 1)):
            # A mirrored row faces the drains and gates of the row below it, so its own stubs into that
            # channel run on Metal4, in lanes that no spine takes, and never meet the Metal2 ones.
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
                else:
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
        # bring the top plate through TopMetal1 to an island of Metal5 below the plate
        middle = x0 + side / 2
        drawing.box(drawing.top, "topmetal1", middle - 0.82, cap_y + 0.22, middle + 0.82, cap_y - 2.6)
        drawing.box(drawing.top, "metal5", middle - 0.7, cap_y - 2.5, middle + 0.7, cap_y - 1.1)
        drawing.square(drawing.top, "topvia1", middle, cap_y - 1.8, 0.42)
        drawing.square(drawing.top, "via4", middle - 0.45, cap_y - 1.8, VIA)
        # reach the bottom plate through a tab of Metal5
        tab = x0 + side - 0.7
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
