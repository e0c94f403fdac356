"""Datasheet scripts"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import area_estimate  # noqa: E402
import offset_stats  # noqa: E402


def write_samples(folder, values):
    for k, value in enumerate(values, start=1):
        sample = folder / f"typ_sample_{k}"
        sample.mkdir()
        (sample / "run.log").write_text(f"offset_mv = 9.0\nsomething else\noffset_mv = {value}\n")


def test_offsets_take_each_sample_last_value(tmp_path):
    write_samples(tmp_path, [1.5, -2.5, 4.0])
    offsets = offset_stats.read_offsets(tmp_path)
    assert sorted(offsets) == [-2.5, 1.5, 4.0]
    assert offsets.mean() == pytest.approx(1.0)
    assert offsets.std(ddof=1) == pytest.approx(np.std([1.5, -2.5, 4.0], ddof=1))


def test_offsets_fail_without_samples(tmp_path):
    with pytest.raises(ValueError):
        offset_stats.read_offsets(tmp_path)


def test_offsets_fail_on_a_sample_without_figure(tmp_path):
    write_samples(tmp_path, [1.0])
    (tmp_path / "typ_sample_1" / "run.log").write_text("offset_mv = nan-ish\n")
    with pytest.raises(ValueError):
        offset_stats.read_offsets(tmp_path)


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.5u", 5e-7), ("10p", 1e-11), ("3meg", 3e6), ("7", 7.0)])
def test_values_with_suffixes(text, value):
    assert area_estimate.parse_value(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.parse_value("2uu")


def test_areas_and_counts_of_a_small_hierarchy(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(
        ".subckt leaf a b\n"
        "xm1 a b b b sg13_lv_nmos w=2u l=3u\n"
        "xc1 a b cap_cmim w=10u\n+ l=5u\n"
        ".ends leaf\n"
        ".subckt top a b\n"
        "x1 a b leaf\nx2 b a leaf\n"
        "xr a b vss rppd w=0.5u l=4u\n"
        ".ends top\n"
    )
    subcircuits = area_estimate.read_subcircuits([netlist])
    counts = area_estimate.count_instances(subcircuits, "top")
    assert counts == {"leaf": 2, "rppd": 1, "sg13_lv_nmos": 2, "cap_cmim": 2}
    devices, mim = area_estimate.own_areas(subcircuits, "leaf")
    assert devices == pytest.approx(6.0)
    assert mim == pytest.approx(50.0)
    assert area_estimate.own_areas(subcircuits, "top") == (pytest.approx(2.0), 0.0)
