# Capacitor array layout

import itertools
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCell library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells/caps.spice")
OUTPUT = os.path.join(ROOT, "build/layout/caps.gds")

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "metal5_pin": (67, 2), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}

# Nets of each group. A column holds the units of one top plate net, merged on TopMetal1, in at most
# two runs of one bottom plate net each, merged on Metal5. The lower run leaves the array downwards
# and the upper one upwards, on Metal4 under the dummies at the column's ends, and the top plates
# leave upwards on TopMetal2 over them. No wire crosses a unit of another net.
GROUPS = {"c1": ("n1p", "n1n"), "c2": ("outp", "outn"), "crep": ("capp", "capn")}

# Column pairs from the centre outwards, by group. A pair's left column is its right one turned half
# a turn, with each floating half and each grounded capacitor in place of its partner of the other
# side, so each node pair's floating and grounded capacitances have their centroids at the centre.
# Each pair is turned so that each capacitor's own centroid lands near the centre.
PAIRS = ["c2", "c1", "crep", "c2", "c1", "c2", "crep", "c1", "c2", "c1", "c2", "crep", "c1", "c2"]
ROWS = 14

# Gaps between MIMs, in um. The row gap leaves room beside a dummy for the tab that ties its top plate
# to its own bottom plate.
COLUMN_GAP = 2.0
ROW_GAP = 3.0
BUS_PITCH = 4.0
BUS_WIDTH = 1.6
JUMPER_WIDTH = 2.0
LINE_WIDTH = 0.3
UP_LINE = -1.5
DOWN_LINE = 1.5
RISER_PITCH = 3.0


def um(value):
    return int(round(value * 1000))


def read_schematic(path):
    ports, units = None, []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            units.append((words[0].split("_")[0][1:], words[1], words[2], float(params["w"].rstrip("u"))))
    sides = {side for _, _, _, side in units}
    if len(sides) != 1:
        raise SystemExit(f"{path}: {len(sides)} unit sizes, where one is drawn")
    return ports, units, sides.pop()


def spread(total, parts):
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def arrange(units):
    """Fill the right column of each pair from the bottom, with capacitor names or None for a dummy,
    and name each capacitor's partner."""
    counts, nets = {}, {}
    for name, plus, minus, _ in units:
        counts[name] = counts.get(name, 0) + 1
        nets[name] = (plus, minus)
    partner = {}
    for name, (plus, minus) in nets.items():
        swapped = (minus, plus) if minus != "vss" else (next(net for group in GROUPS.values() if plus in group
                                                              for net in group if net != plus), "vss")
        partner[name] = next(other for other, pair in nets.items() if pair == swapped)
    columns = {}
    for group, (first, second) in GROUPS.items():
        places = [index for index, pair in enumerate(PAIRS) if pair == group]
        floating = next(name for name in counts if nets[name] == (first, second))
        grounded = next(name for name in counts if nets[name] == (first, "vss"))
        if counts[floating] != counts[partner[floating]] or counts[grounded] != counts[partner[grounded]]:
            raise SystemExit(f"{group}: partners differ in count")
        lowers = spread(counts[floating], len(places))
        uppers = spread(counts[grounded], len(places))[::-1]
        if any(lower + upper > ROWS for lower, upper in zip(lowers, uppers)):
            raise SystemExit(f"{group}: more units than a column of {ROWS} holds")

        # turn and stack each pair the way that brings the capacitors' own centroids nearest the centre
        best = None
        for turns in itertools.product(range(4), repeat=len(places)):
            trial, moments = {}, {floating: [0.0, 0.0], grounded: [0.0, 0.0]}
            for index, lower, upper, turn in zip(places, lowers, uppers, turns):
                first, second = (floating, grounded) if turn % 2 == 0 else (partner[floating], partner[grounded])
                runs = [first] * lower + [second] * upper
                if turn >= 2:
                    runs.reverse()
                below = (ROWS - lower - upper) // 2
                rows = [None] * below + runs
                trial[index] = rows + [None] * (ROWS - len(rows))
                for row, name in enumerate(trial[index]):
                    for own, x, y in ((name, index + 0.5, row - (ROWS - 1) / 2),
                                      (partner.get(name), -index - 0.5, (ROWS - 1) / 2 - row)):
                        if own in moments:
                            moments[own][0] += x
                            moments[own][1] += y
            spread_off = sum(abs(value) for moment in moments.values() for value in moment)
            if best is None or spread_off < best[0]:
                best = (spread_off, trial)
        columns.update(best[1])
    return columns, nets, partner


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("caps")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def dummy(drawing, cx, cy, side, upwards):
    """Tie a dummy's top plate through a tab and a TopVia1 to its own bottom plate, on the side away
    from the active units."""
    sign = 1 if upwards else -1
    edge = cy + sign * side / 2
    drawing.box("topmetal1", cx - 0.85, edge - sign * (drawing.pad_inset + 0.5), cx + 0.85, edge + sign * 1.38)
    drawing.box("metal5", cx - 0.45, edge, cx + 0.45, edge + sign * 1.1)
    drawing.square("topvia1", cx, edge + sign * 0.75, 0.42)


def main():
    ports, units, side = read_schematic(SCHEMATIC)
    columns, nets, partner = arrange(units)
    pitch_x, pitch_y = side + COLUMN_GAP, side + ROW_GAP
    print(f"caps: {len(units)} units of {side:g} um in {2 * len(PAIRS)} columns of {ROWS} rows, ports {' '.join(ports)}")
    drawing = Drawing()
    unit = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    pad = unit.bbox_per_layer(drawing.index["topmetal1"])
    drawing.pad_inset = side - pad.top / 1000

    # mirror each right column into the left one
    slots = {}
    for index, rows in columns.items():
        for row, name in enumerate(rows):
            slots[(index + 0.5, row - (ROWS - 1) / 2)] = name
            slots[(-index - 0.5, (ROWS - 1) / 2 - row)] = partner.get(name)

    # check every count, and the centroid of each capacitor with its partner
    placed = {}
    for (x, y), name in slots.items():
        if name is not None:
            placed.setdefault(name, []).append((x, y))
    for name in sorted(placed):
        count = sum(1 for unit_name, _, _, _ in units if unit_name == name)
        both = placed[name] + placed[partner[name]]
        if len(placed[name]) != count or abs(sum(x for x, _ in both)) > 1e-9 or abs(sum(y for _, y in both)) > 1e-9:
            raise SystemExit(f"{name}: {len(placed[name])} of {count} units placed, or off the centre with {partner[name]}")
        cx = sum(x for x, _ in placed[name]) / count * pitch_x
        cy = sum(y for _, y in placed[name]) / count * pitch_y
        print(f"  {name:5} {count:3d} units, centroid ({cx:+6.2f}, {cy:+6.2f}) um, with {partner[name]} at the centre")
    print(f"{sum(v is None for v in slots.values())} dummies at the column ends")

    # place units
    ring_x = len(PAIRS) + 0.5
    ring_y = (ROWS + 1) / 2
    for x in [value / 2 for value in range(-int(2 * ring_x), int(2 * ring_x) + 1, 2)]:
        for y in (-ring_y, ring_y):
            slots[(x, y)] = None
    for y in [value - (ROWS - 1) / 2 for value in range(ROWS)]:
        for x in (-ring_x, ring_x):
            slots[(x, y)] = None
    for (x, y), name in slots.items():
        cx, cy = x * pitch_x, y * pitch_y
        drawing.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(um(cx - side / 2), um(cy - side / 2)))))

    # join the ring's bottom plates
    plate = side / 2 + 0.6
    left, right = -ring_x * pitch_x - plate, ring_x * pitch_x + plate
    bottom, top = -ring_y * pitch_y - plate, ring_y * pitch_y + plate
    drawing.box("metal5", left, bottom, right, bottom + 2 * plate)
    drawing.box("metal5", left, top - 2 * plate, right, top)
    drawing.box("metal5", left, bottom, left + 2 * plate, top)
    drawing.box("metal5", right - 2 * plate, bottom, right, top)
    for x in (-ring_x, ring_x):
        for y in [value - (ROWS - 1) / 2 for value in range(ROWS)]:
            dummy(drawing, x * pitch_x, y * pitch_y, side, True)
    for x in [value / 2 for value in range(-int(2 * ring_x), int(2 * ring_x) + 1, 2)]:
        dummy(drawing, x * pitch_x, -ring_y * pitch_y, side, False)
        dummy(drawing, x * pitch_x, ring_y * pitch_y, side, True)

    # draw each column: dummies at its ends, runs of one bottom plate net, one top plate net
    exits_up, exits_down = [], []
    for x in sorted({x for x, y in slots if abs(x) < ring_x}):
        cx = x * pitch_x
        rows = [slots[(x, value - (ROWS - 1) / 2)] for value in range(ROWS)]
        active = [row for row, name in enumerate(rows) if name is not None]
        first, last = active[0], active[-1]
        row_y = [(row - (ROWS - 1) / 2) * pitch_y for row in range(ROWS)]
        for row, name in enumerate(rows):
            if name is None:
                upwards = row > last
                dummy(drawing, cx, row_y[row], side, upwards)
                end = top if upwards else bottom
                drawing.box("metal5", cx - plate, row_y[row] - plate, cx + plate, end - (plate if upwards else -plate))
        runs = []
        for row in active:
            if runs and rows[row] == runs[-1][0]:
                runs[-1][2] = row
            else:
                runs.append([rows[row], row, row])
        if len(runs) > 2:
            raise SystemExit(f"column {x}: {len(runs)} runs, where two can leave it")
        for index, (name, low, high) in enumerate(runs):
            drawing.box("metal5", cx - plate, row_y[low] - plate, cx + plate, row_y[high] + plate)
            upwards = index == len(runs) - 1
            line_x = cx + (UP_LINE if upwards else DOWN_LINE)
            via_y = row_y[high] + plate - 0.3 if upwards else row_y[low] - plate + 0.3
            drawing.square("via4", line_x, via_y, 0.19)
            (exits_up if upwards else exits_down).append(("metal4", line_x, via_y, nets[name][1]))
        top_net = nets[rows[first]][0]
        inset = side / 2 - 0.22
        drawing.box("topmetal1", cx - inset, row_y[first] - inset, cx + inset, row_y[last] + inset)
        drawing.square("topvia2", cx, row_y[last], 0.9)
        exits_up.append(("topmetal2", cx, row_y[last], top_net))

    # buses above and below the array, vss on the ring
    order = ["vss"] + [net for group_nets in GROUPS.values() for net in group_nets]
    up_nets = [net for net in order if any(exit[3] == net for exit in exits_up)]
    down_nets = [net for net in order if any(exit[3] == net for exit in exits_down)]
    bus_up = {net: top + 2.4 + index * BUS_PITCH for index, net in enumerate(up_nets)}
    bus_down = {net: bottom - 2.4 - index * BUS_PITCH for index, net in enumerate(down_nets)}
    risers = [net for net in down_nets if net != "vss"]
    riser_x = {net: left - 2.0 - index * RISER_PITCH for index, net in enumerate(risers)}
    tap_x = min(riser_x.values(), default=left) - 3.0
    for buses in (bus_up, bus_down):
        for net, y in buses.items():
            start = tap_x - 1.0 if net == "vss" else riser_x.get(net, left) - 0.5
            drawing.box("metal5", start, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    drawing.box("metal5", left, top, right, bus_up["vss"])
    if "vss" in bus_down:
        drawing.box("metal5", left, bottom, right, bus_down["vss"])

    # run the exits to their buses
    for exits, buses in ((exits_up, bus_up), (exits_down, bus_down)):
        for layer, x, y, net in exits:
            bus = buses[net]
            if layer == "metal4":
                drawing.box("metal4", x - LINE_WIDTH / 2, min(y, bus) - 0.15, x + LINE_WIDTH / 2, max(y, bus) + 0.15)
                drawing.square("via4", x, bus, 0.19)
            else:
                drawing.box("topmetal2", x - JUMPER_WIDTH / 2, y - 1.0, x + JUMPER_WIDTH / 2, bus + 1.0)
                drawing.square("topvia2", x, bus, 0.9)
                drawing.square("topmetal1", x, bus, 2.0)
                drawing.square("topvia1", x, bus, 0.42)

    # join the buses of a net on a riser left of the array
    for net, x in riser_x.items():
        drawing.box("metal4", x - LINE_WIDTH / 2, bus_down[net] - 0.15, x + LINE_WIDTH / 2, bus_up[net] + 0.15)
        drawing.square("via4", x, bus_down[net], 0.19)
        drawing.square("via4", x, bus_up[net], 0.19)

    # tie the substrate to vss at the end of its upper bus
    y = bus_up["vss"]
    drawing.box("activ", tap_x - 0.5, y - 0.5, tap_x + 0.5, y + 0.5)
    drawing.box("psd", tap_x - 0.6, y - 0.6, tap_x + 0.6, y + 0.6)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            drawing.square("cont", tap_x + dx, y + dy, 0.16)
    drawing.box("metal1", tap_x - 0.45, y - 0.45, tap_x + 0.45, y + 0.45)
    for via, metal in (("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4"), ("via4", None)):
        drawing.square(via, tap_x, y, 0.19)
        if metal:
            drawing.square(metal, tap_x, y, 0.5)

    # label ports on their upper buses
    pin = drawing.index["metal5_pin"]
    for port in ports:
        x, y = tap_x + 1.5 if port == "vss" else riser_x.get(port, left) + 0.5, bus_up[port]
        drawing.box("metal5_pin", x - 0.4, y - BUS_WIDTH / 2, x + 0.4, y + BUS_WIDTH / 2)
        drawing.top.shapes(pin).insert(db.Text(port, db.Trans(db.Point(um(x), um(y)))))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    bbox = drawing.top.bbox()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
