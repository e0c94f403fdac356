# Known answers for the rule script

import os
import subprocess
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def build(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for number, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def write(shapes, folder, name):
    layout, _ = build(shapes)
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def run(path):
    return subprocess.run([sys.executable, os.path.join(HERE, "rules.py"), path], capture_output=True, text=True)


def check(name, condition, detail=""):
    print(f"{'pass' if condition else 'FAIL'}  {name} {detail}")
    return condition


def main():
    results = []

    # tie distance: the far corner of a 1 um square 26 um from the tie, then 16 um
    for gap, expected in ((25.0, 26.0), (15.0, 16.0)):
        layout, cell = build([(rules.ACTIV, (0, 0, 1, 1))] + tie(1 + gap, 0, 2 + gap, 1))
        distance, _ = rules.tie_distance(layout, cell)
        results.append(check(f"LU.b distance with a {gap} um gap", abs(distance - expected) < 0.01, f"{distance:.3f} um"))

    # tie distance: the worst of two N+ areas, in both orders
    for order in ((0, 30), (30, 0)):
        shapes = [(rules.ACTIV, (order[0], 0, order[0] + 1, 1)), (rules.ACTIV, (order[1], 40, order[1] + 1, 41))]
        layout, cell = build(shapes + tie(0, 10, 31, 11))
        distance, _ = rules.tie_distance(layout, cell)
        results.append(check(f"LU.b worst of two areas, order {order}", abs(distance - 30.0) < 0.01, f"{distance:.3f} um"))

    # tie distance: N+ inside a well is not counted
    layout, cell = build([(rules.ACTIV, (0, 0, 1, 1)), (rules.ACTIV, (50, 0, 51, 1)), (rules.NWELL, (49, -1, 52, 2))]
                         + tie(5, 0, 6, 1))
    distance, _ = rules.tie_distance(layout, cell)
    results.append(check("LU.b ignores N+ in a well", abs(distance - 5.0) < 0.01, f"{distance:.3f} um"))

    # wide-line space on Metal2: 0.22 um fails and 0.30 um passes beside a 0.5 um line
    metal2 = (10, 0)
    for space, fails in ((0.22, True), (0.30, False)):
        layout, cell = build([(metal2, (0, 0, 5, 0.5)), (metal2, (0, 0.5 + space, 5, 0.7 + space))])
        worst, failures = rules.wide_spacing(layout, cell, metal2, 0.39, 0.24)
        results.append(check(f"Metal2 space {space} um beside a wide line", abs(worst[0] - space) < 1e-6
                             and bool(failures) == fails, f"worst {worst[0]:.3f} um, {len(failures)} violations"))

    # wide-line space: narrow lines are not held to it, and a run under 1 um is not either
    layout, cell = build([(metal2, (0, 0, 5, 0.3)), (metal2, (0, 0.52, 5, 0.82))])
    worst, failures = rules.wide_spacing(layout, cell, metal2, 0.39, 0.24)
    results.append(check("Metal2 narrow lines", worst is None and not failures))
    layout, cell = build([(metal2, (0, 0, 5, 0.5)), (metal2, (4.2, 0.72, 5, 0.92))])
    worst, failures = rules.wide_spacing(layout, cell, metal2, 0.39, 0.24)
    results.append(check("Metal2 short run", worst is None and not failures))

    # wide-line space: the smaller of two spaces, in both orders
    for first, second in ((0.25, 0.30), (0.30, 0.25)):
        layout, cell = build([(metal2, (0, 0, 5, 0.5)), (metal2, (0, 0.5 + first, 5, 0.7 + first)),
                              (metal2, (0, -second - 0.2, 5, -second))])
        worst, failures = rules.wide_spacing(layout, cell, metal2, 0.39, 0.24)
        results.append(check(f"Metal2 worst of {first} and {second} um", abs(worst[0] - 0.25) < 1e-6 and not failures,
                             f"{worst[0]:.3f} um"))

    # wide-line space on Metal1, and 0.6 um beside a very wide line
    metal1, metal3 = (8, 0), (30, 0)
    layout, cell = build([(metal1, (0, 0, 5, 0.4)), (metal1, (0, 0.6, 5, 0.8))])
    worst, failures = rules.wide_spacing(layout, cell, metal1, 0.30, 0.22)
    results.append(check("Metal1 space 0.2 um beside a 0.4 um line", bool(failures), f"worst {worst[0]:.3f} um"))
    layout, cell = build([(metal3, (0, 0, 15, 12)), (metal3, (0, 12.5, 15, 12.7))])
    worst, failures = rules.wide_spacing(layout, cell, metal3, 0.39, 0.24)
    results.append(check("Metal3 space 0.5 um beside a 12 um line", bool(failures) and worst[1] == 0.6,
                         f"worst {worst[0]:.3f} um under {worst[1]} um"))

    # whole script: exit codes on a violation, a clean case, a missing file and a garbled file
    with tempfile.TemporaryDirectory() as folder:
        bad = write([(rules.ACTIV, (0, 0, 1, 1))] + tie(30, 0, 31, 1), folder, "bad.gds")
        good = write([(rules.ACTIV, (0, 0, 1, 1))] + tie(3, 0, 4, 1), folder, "good.gds")
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as handle:
            handle.write(b"not a layout")
        results.append(check("script fails on a violation", run(bad).returncode != 0))
        results.append(check("script passes a clean case", run(good).returncode == 0))
        results.append(check("script fails on a missing file", run(os.path.join(folder, "none.gds")).returncode != 0))
        results.append(check("script fails on a garbled file", run(garbled).returncode != 0))

    failed = results.count(False)
    print(f"{len(results) - failed} of {len(results)} cases passed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
