# Latch-up and wide-line rules

import os
import sys

import klayout.db as db
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build/layout/ota.gds")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_DISTANCE = 20.0
SAMPLE_STEP = 0.25

# layer, width above which a line is wide, its space, and the parallel run above which that holds
WIDE_LINES = [
    ("Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]
VERY_WIDE = 10.0
VERY_WIDE_SPACE = 0.6


def region(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(*number))).merged()


def sample_points(polygons, step):
    """Return points on a grid inside the polygons, with every vertex of them."""
    points = []
    for polygon in polygons.each():
        box = polygon.bbox()
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        xs = np.arange(box.left, box.right + 1, step)
        ys = np.arange(box.bottom, box.top + 1, step)
        for x in xs:
            for y in ys:
                if polygon.inside(db.Point(int(x), int(y))):
                    points.append((int(x), int(y)))
    return np.array(points, dtype=float)


def tie_distance(layout, cell):
    """Worst distance from any point of an N+ area outside a well to the nearest substrate tie."""
    activ, psd, nwell = (region(layout, cell, number) for number in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return None, None
    if ties.is_empty():
        return float("inf"), None
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for box in (polygon.bbox() for polygon in ties.decompose_trapezoids().each())], dtype=float)
    points = sample_points(n_plus, int(SAMPLE_STEP / layout.dbu))
    worst, where = 0.0, None
    for start in range(0, len(points), 4096):
        chunk = points[start:start + 4096]
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[:, None, 0], chunk[:, None, 0] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[:, None, 1], chunk[:, None, 1] - boxes[None, :, 3]), 0)
        nearest = np.hypot(dx, dy).min(axis=1)
        index = int(nearest.argmax())
        if nearest[index] > worst:
            worst, where = nearest[index], chunk[index]
    return worst * layout.dbu, where * layout.dbu


def inside_point(edge, dbu):
    """A point 5 nm inside the shape that an edge of a merged polygon bounds."""
    dx, dy = edge.dx(), edge.dy()
    length = max((dx * dx + dy * dy) ** 0.5, 1)
    # hull edges run clockwise, so the inside lies to the right
    nx, ny = dy / length, -dx / length
    mx, my = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    return db.Point(int(round(mx + nx * 5)), int(round(my + ny * 5)))


def wide_spacing(layout, cell, number, wide_width, space, run=1.0):
    """Smallest space beside a wide line over a long enough run, and every one under its rule."""
    dbu = layout.dbu
    metal = region(layout, cell, number)
    half = int(round(wide_width / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    very_half = int(round(VERY_WIDE / 2 / dbu)) + 1
    very_wide = metal.sized(-very_half).sized(very_half) & metal
    if wide.is_empty():
        return None, []
    search = max(1.0, 2 * space)
    pairs = metal.space_check(int(round(search / dbu)), False, db.Metrics.Projection, None, int(round(run / dbu)) + 1)
    worst, failures = None, []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        probes = [db.Region(db.Box(inside_point(edge, dbu), inside_point(edge, dbu)).enlarged(1, 1)) for edge in (first, second)]
        if not any(not (probe & wide).is_empty() for probe in probes):
            continue
        distance = pair.distance() * dbu
        limit = space
        overlap = min(first.length(), second.length()) * dbu
        if space < VERY_WIDE_SPACE and overlap > VERY_WIDE and any(not (probe & very_wide).is_empty() for probe in probes):
            limit = VERY_WIDE_SPACE
        centre = pair.bbox().center()
        if worst is None or distance < worst[0]:
            worst = (distance, limit, centre.x * dbu, centre.y * dbu)
        if distance < limit - 1e-6:
            failures.append((distance, limit, centre.x * dbu, centre.y * dbu))
    return worst, failures


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else LAYOUT
    if not os.path.exists(path):
        raise SystemExit(f"{path}: no layout")
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    print(f"rules on {os.path.relpath(path, ROOT)} ({cell.name})")
    failed = False

    # latch-up: N+ within reach of a substrate tie
    worst, where = tie_distance(layout, cell)
    if worst is None:
        print(f"LU.b   no N+ area outside a well ({'no active area' if region(layout, cell, ACTIV).is_empty() else 'substrate ties only'}), so nothing to tie")
    else:
        state = "ok" if worst <= TIE_DISTANCE else "VIOLATION"
        place = f" at ({where[0]:.2f}, {where[1]:.2f})" if where is not None else ""
        print(f"LU.b   worst N+ to substrate tie = {worst:.2f} um{place}, limit {TIE_DISTANCE:.0f} um: {state}")
        failed |= worst > TIE_DISTANCE

    # space beside wide lines
    for name, number, wide_width, space, run in WIDE_LINES:
        worst, failures = wide_spacing(layout, cell, number, wide_width, space, run)
        if worst is None:
            search = max(1.0, 2 * space)
            print(f"{name:6} no line wider than {wide_width} um has another within {search} um over a run above {run} um")
            continue
        distance, limit, x, y = worst
        state = "ok" if not failures else f"{len(failures)} VIOLATIONS"
        print(f"{name:6} smallest space beside a line wider than {wide_width} um = {distance:.3f} um at ({x:.2f}, {y:.2f}),"
              f" limit {limit} um: {state}")
        for distance, limit, x, y in failures[:10]:
            print(f"       {distance:.3f} um under {limit} um at ({x:.2f}, {y:.2f})")
        failed |= bool(failures)

    print("rules: FAIL" if failed else "rules: pass")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
