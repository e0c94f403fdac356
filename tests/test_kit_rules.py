"""Kit rules measured on small layouts with known answers"""

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import kit_rules as rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "kit_rules.py"
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


def build(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for number, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    return layout, cell


def tie(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# latch-up tie distance


@pytest.mark.parametrize("gap, expected", [(18.9, 19.9), (19.1, 20.1), (25.0, 26.0)])
def test_tie_distance_of_a_square(gap, expected):
    layout, cell = build([(rules.ACTIV, (0, 0, 1, 1))] + tie(1 + gap, 0, 2 + gap, 1))
    distance, _ = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order", [(0, 30), (30, 0)])
def test_tie_distance_takes_the_worst_area_in_either_order(order):
    shapes = [(rules.ACTIV, (order[0], 0, order[0] + 1, 1)), (rules.ACTIV, (order[1], 40, order[1] + 1, 41))]
    layout, cell = build(shapes + tie(0, 10, 31, 11))
    distance, _ = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(30.0, abs=0.01)


def test_tie_distance_ignores_n_plus_in_a_well():
    layout, cell = build([(rules.ACTIV, (0, 0, 1, 1)), (rules.ACTIV, (50, 0, 51, 1)), (rules.NWELL, (49, -1, 52, 2))]
                         + tie(5, 0, 6, 1))
    distance, _ = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(5.0, abs=0.01)


def test_cell_of_ties_and_metal_has_nothing_to_tie():
    layout, cell = build(tie(0, 0, 1, 1) + [(METAL2, (0, 0, 10, 10))])
    assert rules.tie_distance(layout, cell) == (None, None)


# space beside wide lines


@pytest.mark.parametrize(
    "metal, width, wide_width, limit, space, fails",
    [
        (METAL2, 0.5, 0.39, 0.24, 0.23, True),
        (METAL2, 0.5, 0.39, 0.24, 0.25, False),
        (METAL1, 0.4, 0.30, 0.22, 0.21, True),
        (METAL1, 0.4, 0.30, 0.22, 0.23, False),
    ],
)
def test_space_just_inside_and_outside(metal, width, wide_width, limit, space, fails):
    layout, cell = build([(metal, (0, 0, 5, width)), (metal, (0, width + space, 5, width + 0.2 + space))])
    worst, failures = rules.wide_spacing(layout, cell, metal, wide_width, limit)
    assert worst[0] == pytest.approx(space, abs=1e-6)
    assert bool(failures) == fails


def test_narrow_lines_and_short_runs_are_not_held():
    layout, cell = build([(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.52, 5, 0.82))])
    assert rules.wide_spacing(layout, cell, METAL2, 0.39, 0.24) == (None, [])
    layout, cell = build([(METAL2, (0, 0, 5, 0.5)), (METAL2, (4.2, 0.72, 5, 0.92))])
    assert rules.wide_spacing(layout, cell, METAL2, 0.39, 0.24) == (None, [])


@pytest.mark.parametrize("first, second", [(0.25, 0.30), (0.30, 0.25)])
def test_space_takes_the_smaller_in_either_order(first, second):
    layout, cell = build([(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.5 + first, 5, 0.7 + first)),
                          (METAL2, (0, -second - 0.2, 5, -second))])
    worst, failures = rules.wide_spacing(layout, cell, METAL2, 0.39, 0.24)
    assert worst[0] == pytest.approx(0.25, abs=1e-6)
    assert not failures


def test_very_wide_line_needs_more_space():
    layout, cell = build([(METAL3, (0, 0, 15, 12)), (METAL3, (0, 12.5, 15, 12.7))])
    worst, failures = rules.wide_spacing(layout, cell, METAL3, 0.39, 0.24)
    assert failures and worst[1] == 0.6


# the script on files


def write(tmp_path, shapes, name):
    layout, _ = build(shapes)
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_script_fails_on_a_violation_and_passes_a_clean_layout(tmp_path):
    bad = write(tmp_path, [(rules.ACTIV, (0, 0, 1, 1))] + tie(30, 0, 31, 1), "bad.gds")
    good = write(tmp_path, [(rules.ACTIV, (0, 0, 1, 1))] + tie(3, 0, 4, 1), "good.gds")
    assert run_script(bad).returncode != 0
    assert run_script(good).returncode == 0


def test_script_fails_on_a_missing_or_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert run_script(tmp_path / "none.gds").returncode != 0
    assert run_script(garbled).returncode != 0
