"""Narif area estimate"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["netlists/narif.spice", "netlists/biquad.spice", "netlists/replica.spice"]
CELLS = ["cells/ota.spice", "cells/bias.spice", "cells/repsw.spice", "cells/strongarm.spice", "cells/bank.spice",
         "cells/caps.spice"]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class AreaError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix, in metres for a length."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise AreaError(f"cannot read the value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subcircuits(paths):
    """Instances of every subcircuit: (model, parameters) per line."""
    subcircuits = {}
    current = None
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                subcircuits[current].append((nodes[-1], params))
    return subcircuits


def count_instances(subcircuits, top):
    """How many times each model appears under top, flattened."""
    counts = {}

    def visit(name, factor):
        for model, _ in subcircuits[name]:
            counts[model] = counts.get(model, 0) + factor
            if model in subcircuits:
                visit(model, factor)

    visit(top, 1)
    return counts


def own_areas(subcircuits, name):
    """Gate, resistor and MIM area of one subcircuit's own devices, in um2."""
    device = 0.0
    mim = 0.0
    for model, params in subcircuits[name]:
        if model in MOS or model == "rppd":
            device += parse_value(params["w"]) * parse_value(params["l"]) * 1e12
        elif model == "cap_cmim":
            mim += parse_value(params["w"]) * parse_value(params["l"]) * 1e12
    return device, mim


def liberty_areas(path, names):
    """Area of each named cell in a Liberty file."""
    text = Path(path).read_text()
    areas = {}
    for name in names:
        match = re.search(r"cell \(\"?%s\"?\)\s*\{.*?area\s*:\s*([0-9.]+)" % re.escape(name), text, re.S)
        if not match:
            raise AreaError(f"{path}: no area for {name}")
        areas[name] = float(match.group(1))
    return areas


def drawn_area(gds):
    """Bounding box of the top cell of a GDS, in um2."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def estimate(layouts, logic_json, liberty):
    subcircuits = read_subcircuits([ROOT / path for path in NETLISTS + CELLS])
    counts = count_instances(subcircuits, "narif")
    drawn = {Path(path).stem: drawn_area(path) for path in layouts}
    if "ota" not in drawn:
        raise AreaError("the drawn transconductor is needed for the layout factor")

    # drawn transconductor and its own device area, which give the layout factor
    ota_devices, ota_mim = own_areas(subcircuits, "ota")
    factor = drawn["ota"] / (ota_devices + ota_mim)
    print(f"ota drawn {drawn['ota']:.0f} um2, devices {ota_devices:.0f} um2 and MIM {ota_mim:.0f} um2, "
          f"factor {factor:.2f}")

    # drawn blocks at their bounding box, the others at the transconductor's factor
    rows = []
    for block in ("ota", "caps", "bank", "bias", "strongarm", "repsw"):
        if block not in counts:
            raise AreaError(f"{block} is not in the top netlist")
        if block in drawn:
            rows.append((f"{block} (drawn)", counts[block], drawn[block]))
        else:
            devices, mim = own_areas(subcircuits, block)
            rows.append((f"{block} (estimate)", counts[block], factor * (devices + mim)))

    # logic and its buffers in kit cells
    module = json.loads(Path(logic_json).read_text())["modules"]["narif_cal"]
    cell_counts = {}
    for cell in module["cells"].values():
        cell_counts[cell["type"]] = cell_counts.get(cell["type"], 0) + 1
    kit_cells = {model: count for model, count in counts.items() if model.startswith("sg13g2_")}
    areas = liberty_areas(liberty, set(cell_counts) | set(kit_cells))
    rows.append(("narif_cal cells", 1, sum(areas[name] * n for name, n in cell_counts.items())))
    rows.append(("logic buffers", 1, sum(areas[name] * n for name, n in kit_cells.items())))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logic_json")
    parser.add_argument("liberty")
    parser.add_argument("layouts", nargs="+", help="GDS of the drawn cells, each named after its cell")
    args = parser.parse_args()
    try:
        rows = estimate(args.layouts, args.logic_json, args.liberty)
    except (AreaError, OSError, KeyError) as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 1

    # print a table in um2
    total = 0.0
    print("| part | count | area each (um2) | area (um2) |")
    print("|---|---|---|---|")
    for name, count, area in rows:
        total += count * area
        print(f"| {name} | {count} | {area:.0f} | {count * area:.0f} |")
    print(f"| total |  |  | {total:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
