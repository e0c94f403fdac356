#!/usr/bin/env python3
"""Results table for the README"""

import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ("typ", "slow_cold", "fast_hot")

# what each bench simulates, beside signoff's own label
SIMULATED = {
    "ota_gain": "extracted ota and bias",
    "model": "model against the transistors",
    "logic": "RTL in Icarus",
    "flow": "routed layout, extracted",
}
TRANSISTORS = "transistors, drawn cells extracted"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f">= {row['min']}{unit}"
    return f"<= {row['max']}{unit}"


def print_markdown(table):
    print("| row | limit | typ | slow_cold | fast_hot | simulated | signoff's label |")
    print("|---|---|---|---|---|---|---|")
    for line in table:
        print(f"| {' | '.join(line)} |")


def print_rst(table):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for line in [["Row", "Limit", "typ", "slow_cold", "fast_hot", "Simulated", "Label"]] + table:
        print(f"   * - {line[0]}")
        for cell in line[1:]:
            print(f"     - {cell}".rstrip())


def main(values_path, *config_paths, rst=False):
    rows = []
    for path in config_paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])

    # collect each row's figures by corner, samples as a range
    figures = defaultdict(lambda: defaultdict(list))
    sources = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            figures[record["row"]][corner].append(float(record["value"]))
            sources[record["row"]] = record["netlist"]

    table = []
    for row in rows:
        cells = []
        for corner in CORNERS:
            values = figures[row["name"]].get(corner)
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)")
        stretch = " (stretch)" if row.get("stretch") else ""
        source = sources.get(row["name"], "not run")
        simulated = SIMULATED.get(row["figure"].split(".")[0], TRANSISTORS)
        table.append([f"{row['name']}{stretch}", limit_text(row), *cells, simulated, source])
    if rst:
        print_rst(table)
    else:
        print_markdown(table)


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--rst"]
    if len(arguments) < 2:
        sys.exit("usage: results_table.py [--rst] VALUES_CSV CONFIG_TOML [CONFIG_TOML ...]")
    main(*arguments, rst="--rst" in sys.argv[1:])
