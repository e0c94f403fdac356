# Switched capacitor bank layout

import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells/bank.spice")
OUTPUT = os.path.join(ROOT, "build/layout/bank.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

# Columns of the array from left to right, each one half's units stacked, so both halves have
# their centroids at the centre. A column's top plates merge on TopMetal1 and its bottom plates
# on Metal5, and both leave upwards to the two buses above the array.
COLUMNS = ["xca", "xcb", "xcb", "xca"]
GAP = 2.0
BUS_WIDTH = 2.0
BUS_PITCH = 4.0
LINE_WIDTH = 0.3
LINE_OFFSET = 1.5

# Switch row above the buses, left to right: name, and the net of each of its columns. Columns with
# the net below the device join on a bar below it, the others on a bar above.
SWITCHES = [("xsp", ["pa", "np", "pa"]), ("xhp", ["pa", "vcm"]), ("xhn", ["pb", "vcm"]), ("xsn", ["pb", "nn", "pb"])]
BELOW = {"pa", "pb"}
DEVICE_GAP = 1.2
SOURCE_BAR = (-0.96, -0.66)
TAP_STRIP = (-1.66, -1.30)
DRAIN_BAR = 0.66
GATE_POLY = 1.20
VIA = 0.19
STUB = 0.26


def um(value):
    return int(round(value * 1000))


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path):
    ports, devices = None, []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            pins = [word for word in words[1:] if "=" not in word]
            model = pins.pop()
            sizes = {key: parse_value(value) * 1e6 for key, value in params.items() if key in ("w", "l")}
            devices.append({"name": words[0], "model": model, "pins": pins, "ng": int(params.get("ng", "1")), **sizes})
    return ports, devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("bank")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def shapes_of(self, cell, layer):
        boxes = set()
        for shape in cell.begin_shapes_rec(self.index[layer]):
            box = shape.shape().bbox().transformed(shape.trans())
            boxes.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(boxes)

    def stack(self, x, y, top):
        """Vias from Metal2 at (x, y) up to the metal named top, with pads between."""
        for via, metal in (("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5")):
            self.square(via, x, y, VIA)
            self.square(metal, x, y, 0.4)
            if metal == top:
                return


def draw_array(drawing, units):
    """Place the units by column and merge each column's plates, returning the buses' height and
    where each column's exits reach them."""
    side = units[0]["w"]
    if any(unit["w"] != side or unit["l"] != side for unit in units):
        raise SystemExit("bank: units differ in size")
    halves = {}
    for unit in units:
        halves.setdefault(unit["name"].split("_")[0], []).append(unit)
    rows = len(halves[COLUMNS[0]]) // COLUMNS.count(COLUMNS[0])
    if any(len(members) != rows * COLUMNS.count(name) for name, members in halves.items()):
        raise SystemExit(f"bank: halves {sorted((name, len(members)) for name, members in halves.items())} do not fill the columns")
    pitch = side + GAP
    cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    plate = side / 2 + 0.6
    inset = side / 2 - 0.22
    top_edge = (rows - 1) / 2 * pitch + plate
    buses = {"pa": top_edge + 3.0, "pb": top_edge + 3.0 + BUS_PITCH}
    left = -len(COLUMNS) / 2 * pitch + GAP / 2 - 0.6
    for net, y in buses.items():
        drawing.box("metal5", left, y - BUS_WIDTH / 2, -left, y + BUS_WIDTH / 2)

    for index, name in enumerate(COLUMNS):
        cx = (index - (len(COLUMNS) - 1) / 2) * pitch
        plus, minus = halves[name][0]["pins"][:2]
        for row in range(rows):
            cy = (row - (rows - 1) / 2) * pitch
            drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(cx - side / 2), um(cy - side / 2)))))

        # bottom plates on Metal5, up to their bus on Metal4
        drawing.box("metal5", cx - plate, -top_edge, cx + plate, top_edge)
        line_x = cx + (LINE_OFFSET if index % 2 else -LINE_OFFSET)
        via_y = top_edge - 0.3
        drawing.square("via4", line_x, via_y, VIA)
        drawing.box("metal4", line_x - LINE_WIDTH / 2, via_y - 0.15, line_x + LINE_WIDTH / 2, buses[minus] + 0.15)
        drawing.square("via4", line_x, buses[minus], VIA)

        # top plates on TopMetal1, up over the buses and down to their own
        drawing.box("topmetal1", cx - inset, -top_edge + 0.82, cx + inset, buses["pb"] + BUS_WIDTH / 2)
        for dx in range(-3, 4):
            drawing.square("topvia1", cx + dx * 2.0, buses[plus], 0.42)
    return buses, left


def draw_switch(drawing, x0, y0, device, nets):
    """Place one switch at x0 and return the bars and the gate strip as (net, x, y) points for stubs."""
    fingers = device["ng"]
    pcell = drawing.layout.create_cell("nmos", "SG13_dev", {"w": f"{device['w']:.4g}u", "l": f"{device['l']:.4g}u",
                                                            "ng": str(fingers)})
    drawing.top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(um(x0), um(y0)))))
    metal = drawing.shapes_of(pcell, "metal1")
    columns = [x0 + x for x in sorted({(box[0] + box[2]) / 2 for box in metal})]
    height = max(box[3] for box in metal)
    poly = sorted({(box[0], box[2]) for box in drawing.shapes_of(pcell, "poly")})
    poly = [(x0 + left, x0 + right) for left, right in poly]
    right_edge = x0 + max(box[2] for box in drawing.shapes_of(pcell, "activ"))
    assert len(columns) == len(nets) == fingers + 1, (device["name"], columns, nets)

    # join columns on bars below and above
    points = []
    for side, wanted in (("below", True), ("above", False)):
        chosen = [(x, net) for x, net in zip(columns, nets) if (net in BELOW) == wanted]
        if not chosen:
            continue
        bar = (y0 + SOURCE_BAR[0], y0 + SOURCE_BAR[1]) if wanted else (y0 + height + DRAIN_BAR, y0 + height + DRAIN_BAR + 0.3)
        for x, _ in chosen:
            drawing.box("metal1", x - 0.08, y0 + height / 2, x + 0.08, bar[1] if wanted else bar[0])
        drawing.box("metal1", chosen[0][0] - 0.15, bar[0], chosen[-1][0] + 0.15, bar[1])
        points.append((chosen[-1][1], chosen[-1][0], sum(bar) / 2))

    # join gates on a poly bar above
    bar = (y0 + height + GATE_POLY, y0 + height + GATE_POLY + 0.36)
    for left, right in poly:
        drawing.box("poly", left, y0 + height / 2, right, bar[0])
    left = min(poly[0][0], (poly[0][0] + poly[0][1]) / 2 - 0.15)
    right = max(poly[-1][1], (poly[-1][0] + poly[-1][1]) / 2 + 0.15)
    drawing.box("poly", left, bar[0], right, bar[1])
    contacts = [(l + r) / 2 for l, r in poly]
    for x in contacts:
        drawing.square("cont", x, sum(bar) / 2, 0.16)
    drawing.box("metal1", columns[0] - 0.15, bar[0] + 0.03, contacts[-1] + 0.18, bar[1] - 0.03)
    points.append((device["pins"][1], columns[0], sum(bar) / 2))
    return points, right_edge, bar[1]


def main():
    ports, devices = read_schematic(SCHEMATIC)
    units = [device for device in devices if device["model"] == "cap_cmim"]
    switches = {device["name"]: device for device in devices if device["model"] != "cap_cmim"}
    print(f"bank: {len(units)} units of {units[0]['w']:g} um, {len(switches)} switches, ports {' '.join(ports)}")
    drawing = Drawing()
    buses, left = draw_array(drawing, units)

    # place the switch row above the buses
    y0 = buses["pb"] + BUS_WIDTH / 2 + 3.0 - TAP_STRIP[0]
    width = sum(1.32 if switches[name]["ng"] == 2 else 0.81 for name, _ in SWITCHES) + DEVICE_GAP * (len(SWITCHES) - 1)
    x = -width / 2
    row_left = x
    points, top = [], 0.0
    for name, nets in SWITCHES:
        device = switches[name]
        if [net for net in nets if net in BELOW] and device["pins"][2] not in nets:
            raise SystemExit(f"{name}: source {device['pins'][2]} is not among its columns {nets}")
        found, right, bar_top = draw_switch(drawing, x, y0, device, nets)
        points += found
        top = max(top, bar_top)
        x = right + DEVICE_GAP
    row_right = x - DEVICE_GAP

    # tie the substrate under the row
    y1, y2 = y0 + TAP_STRIP[0], y0 + TAP_STRIP[1]
    drawing.box("activ", row_left - 1.0, y1, row_right + 1.0, y2)
    drawing.box("psd", row_left - 1.1, y1 - 0.1, row_right + 1.1, y2 + 0.1)
    count = int((row_right - row_left + 2.0 - 0.14 + 0.18) // 0.34)
    start = (row_left + row_right) / 2 - (count * 0.34 - 0.18) / 2
    for i in range(count):
        drawing.square("cont", start + i * 0.34 + 0.08, (y1 + y2) / 2, 0.16)
    drawing.box("metal1", row_left - 0.98, y1 + 0.02, row_right + 0.98, y2 - 0.02)
    points.append(("vss", row_left - 0.7, (y1 + y2) / 2))

    # run each point on Metal2 to its bus, or to its own level on Metal3 where a bar joins its points
    levels = {net: top + 1.5 + index * 1.0 for index, net in enumerate(sorted({net for net, _, _ in points} - set(buses)))}
    labelled = {}
    for net, px, py in points:
        drawing.box("metal1", px - 0.15, py - 0.15, px + 0.15, py + 0.15)
        drawing.square("via1", px, py, VIA)
        if net in buses:
            drawing.box("metal2", px - STUB / 2, buses[net] - 0.15, px + STUB / 2, py + 0.15)
            drawing.stack(px, buses[net], "metal5")
            continue
        drawing.box("metal2", px - STUB / 2, py - 0.15, px + STUB / 2, levels[net] + 0.15)
        drawing.square("via2", px, levels[net], VIA)
        labelled.setdefault(net, []).append(px)
    for net, xs in labelled.items():
        drawing.box("metal3", min(xs) - 0.3, levels[net] - 0.3, max(xs) + 0.3, levels[net] + 0.3)

    # label ports on Metal3
    pin = drawing.index["metal3_pin"]
    for port in ports:
        x, y = labelled[port][0], levels[port]
        drawing.box("metal3_pin", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        drawing.top.shapes(pin).insert(db.Text(port, db.Trans(db.Point(um(x), um(y)))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.bbox()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
