"""Unit capacitor sizes"""

import itertools
import os
import sys

import numpy as np

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "caps.spice")

# cap_cmim at typ: cmim_core has CJ = cap_carea per um2 and CJSW per um of edge (w and l are in um)
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

# square MIMs that the array replaces, sized on the simulated response: plus, minus, side in um
TODAY = {
    "c1a": ("n1p", "n1n", 32.4), "c1b": ("n1n", "n1p", 32.4),
    "c1p": ("n1p", "vss", 44.65), "c1n": ("n1n", "vss", 44.65),
    "c2a": ("outp", "outn", 55.9), "c2b": ("outn", "outp", 55.9),
    "c2p": ("outp", "vss", 25.75), "c2n": ("outn", "vss", 25.75),
    "cra": ("capp", "capn", 39.0), "crb": ("capn", "capp", 39.0),
    "crgp": ("capp", "vss", 18.2), "crgn": ("capn", "vss", 18.2),
}
GROUPS = {"c1": ("c1a", "c1p"), "c2": ("c2a", "c2p"), "crep": ("cra", "crgp")}

# Plate, wiring and neighbour capacitance of the drawn array per side, as a fraction of its MIM, from
# typ runs of the caps_ratio bench on the extracted array with three unit sides (um), interpolated in
# between. The MIMs are sized so that the array with this load gives today's per-side capacitance.
LOAD_SIDES = (6.14, 6.62, 7.445)
LOADS = {"c1": (0.0448, 0.0426, 0.0405), "c2": (0.0388, 0.0361, 0.0331), "crep": (0.0429, 0.0401, 0.0361)}

# The array's wiring does not follow the MIM corners, so its C1/C2 moves about 0.05% either way at
# slow_cold and fast_hot. Q goes as sqrt(C1/C2), and with the drawn transconductor fast_hot sits
# nearer the top of the Q row than slow_cold sits to its bottom, so C1/C2 aims 0.05% low.
RATIO_AIM = -0.0005
RATIO_LIMIT = 0.00075

# Each floating half is the mirror image of the other about the array centre, and so is each grounded
# capacitor of the other side, so any count keeps both node pairs common-centroid.
SIDES = np.round(np.arange(6.0, 9.0001, 0.01), 2)
NODE_LIMIT = 0.003


def mim(side):
    return AREA_F_PER_UM2 * side * side + 4 * EDGE_F_PER_UM * side


def load(group, side):
    return float(np.interp(side, LOAD_SIDES, LOADS[group]))


def per_side(floating, grounded):
    """Differential capacitance of one side: both floating halves count twice."""
    return 2 * 2 * floating + grounded


def candidates(side, group):
    """Counts of a floating half and a grounded capacitor that, with the array's load, give
    the node's per-side capacitance within NODE_LIMIT, each with its worst single error."""
    unit = mim(side) * (1 + load(group, side))
    floating_name, grounded_name = GROUPS[group]
    floating, grounded = mim(TODAY[floating_name][2]), mim(TODAY[grounded_name][2])
    target = per_side(floating, grounded)
    found = []
    for floating_count in range(1, round(target / unit / 4) + 2):
        for grounded_count in range(1, 2 * round(grounded / unit) + 5):
            drawn = per_side(floating_count, grounded_count) * unit
            if abs(drawn / target - 1) <= NODE_LIMIT:
                single = max(abs(floating_count * unit / floating - 1), abs(grounded_count * unit / grounded - 1))
                found.append((single, floating_count, grounded_count, drawn))
    return found


def realize(side):
    """Counts at one unit side with C1/C2 in its window and the aim within NODE_LIMIT, the worst
    single capacitor nearest today's, or None."""
    today = {group: per_side(mim(TODAY[names[0]][2]), mim(TODAY[names[1]][2])) for group, names in GROUPS.items()}
    today_ratio = today["c1"] / today["c2"]
    today_aim = today["crep"] / np.sqrt(today["c1"] * today["c2"])
    best = None
    lists = {group: candidates(side, group) for group in GROUPS}
    for c1, c2, crep in itertools.product(lists["c1"], lists["c2"], lists["crep"]):
        ratio = c1[3] / c2[3] / today_ratio - 1
        aim = crep[3] / np.sqrt(c1[3] * c2[3]) / today_aim - 1
        if abs(ratio - RATIO_AIM) > RATIO_LIMIT or abs(aim) > NODE_LIMIT:
            continue
        worst = max(c1[0], c2[0], crep[0])
        if best is None or worst < best[0]:
            best = (worst, c1, c2, crep)
    if best is None:
        return None
    counts = {}
    for group, choice in zip(GROUPS, best[1:]):
        floating_name, grounded_name = GROUPS[group]
        counts[floating_name], counts[grounded_name] = choice[1], choice[2]
    for name in TODAY:
        partner = {"b": "a", "n": "p"}
        if name not in counts:
            counts[name] = counts[name[:-1] + partner[name[-1]]]
    return best[0], counts


def node_errors(side, counts):
    node = {}
    for group, (floating_name, grounded_name) in GROUPS.items():
        today = per_side(mim(TODAY[floating_name][2]), mim(TODAY[grounded_name][2]))
        drawn = per_side(counts[floating_name], counts[grounded_name]) * mim(side) * (1 + load(group, side))
        node[group] = (today, drawn)
    ratio = node["c1"][1] / node["c2"][1] / (node["c1"][0] / node["c2"][0]) - 1
    aim = (node["crep"][1] / np.sqrt(node["c1"][1] * node["c2"][1])
           / (node["crep"][0] / np.sqrt(node["c1"][0] * node["c2"][0])) - 1)
    return node, ratio, aim


def group_of(name):
    return next(group for group, names in GROUPS.items() if name[:-1] in (names[0][:-1], names[1][:-1]))


def write_schematic(path, side, counts):
    """Write the capacitor cell, one line for each unit."""
    labels = {
        "c1a": "node 1 floating halves, plates swapped", "c1p": "node 1 grounded",
        "c2a": "node 2 floating halves, plates swapped", "c2p": "node 2 grounded",
        "cra": "replica floating halves, plates swapped", "crgp": "replica grounded",
    }
    lines = ["* Filter and replica capacitors", "* Written by cells/size_caps.py --write from the square MIMs that the array replaces.",
             "", ".subckt caps n1p n1n outp outn capp capn vss"]
    for name, (plus, minus, _) in TODAY.items():
        if name in labels:
            lines += ["", f"* {labels[name]}"]
        for index in range(counts[name]):
            lines.append(f"x{name}_{index + 1} {plus} {minus} cap_cmim w={side:g}u l={side:g}u")
    lines += [".ends caps", ""]
    with open(path, "w") as file:
        file.write("\n".join(lines))
    print(f"wrote {path}")


def main():
    # search the unit side
    print(f"searching {len(SIDES)} unit sides from {SIDES[0]} to {SIDES[-1]} um")
    best = None
    for side in SIDES:
        found = realize(side)
        if found and (best is None or found[0] < best[0]):
            best = (found[0], side, found[1])
    if best is None:
        raise SystemExit("no unit side meets the node, ratio and aim limits")
    _, side, counts = best
    unit = mim(side)
    node, ratio, aim = node_errors(side, counts)

    # report each capacitor
    print(f"unit w = l = {side:.2f} um, {unit * 1e15:.3f} fF at typ, {sum(counts.values())} units")
    print(f"{'name':5} {'plus':5} {'minus':5} {'today':>11} {'units':>5} {'MIM':>10} {'error':>8} {'with load':>10} {'error':>8}")
    for name, (plus, minus, today_side) in TODAY.items():
        today = mim(today_side)
        drawn = counts[name] * unit
        loaded = drawn * (1 + load(group_of(name), side))
        print(f"{name:5} {plus:5} {minus:5} {today * 1e15:8.1f} fF {counts[name]:5d} {drawn * 1e15:7.1f} fF "
              f"{100 * (drawn / today - 1):+7.2f}% {loaded * 1e15:7.1f} fF {100 * (loaded / today - 1):+7.2f}%")

    # report the node capacitances and the two ratios
    for group, (today, drawn) in node.items():
        print(f"{group:5} per side {today * 1e15:8.1f} fF, drawn with load {drawn * 1e15:8.1f} fF, "
              f"{100 * (drawn / today - 1):+.3f}%")
    print(f"C1/C2 per side {node['c1'][1] / node['c2'][1]:.5f}, {100 * ratio:+.3f}% against today")
    print(f"Crep/sqrt(C1 C2) per side {node['crep'][1] / np.sqrt(node['c1'][1] * node['c2'][1]):.5f}, "
          f"{100 * aim:+.3f}% against today")
    for group, (floating_name, grounded_name) in GROUPS.items():
        print(f"{group} floating half {counts[floating_name]} units, grounded {counts[grounded_name]} units")

    if "--write" in sys.argv[1:]:
        write_schematic(SCHEMATIC, side, counts)


if __name__ == "__main__":
    main()
