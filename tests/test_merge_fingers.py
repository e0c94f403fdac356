"""Finger merging of extracted netlists, on small netlists with known answers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers as mf  # noqa: E402


def devices(text):
    return [line for line in text if line[:1] in "xX"]


def params(line):
    return mf.split_device(line)[3]


def test_fingers_become_one_device_with_their_sums():
    lines = [
        ".subckt cell a b c vss",
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0",
        "X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0",
        "X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0",
        "C0 a vss 1f",
        ".ends cell",
    ]
    text, merged, dropped = mf.merge(lines)
    assert (merged, dropped) == (2, 0)
    (line,) = devices(text)
    name, nets, model, p = mf.split_device(line)
    assert nets == ["a", "b", "c", "vss"] and model == "sg13_lv_nmos"
    assert float(p["m"]) == 3 and p["w"] == "2u" and p["l"] == "1u"
    # m times the mean gives back the fingers' sum; X1 is drawn with drain and source swapped
    assert 3 * mf.parse_value(p["ad"]) == pytest.approx(1e-12 + 1e-12 + 1e-12)
    assert 3 * mf.parse_value(p["as"]) == pytest.approx(2e-12 + 3e-12 + 1e-12)
    assert 3 * mf.parse_value(p["pd"]) == pytest.approx(4e-6 + 4e-6 + 4e-6)
    assert 3 * mf.parse_value(p["ps"]) == pytest.approx(6e-6 + 8e-6 + 4e-6)
    assert "C0 a vss 1f" in text and text[0] == ".subckt cell a b c vss"


def test_other_nets_or_sizes_stay_apart():
    lines = [
        "X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 a b d vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u",
        "X3 a b c vdd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X4 a b c vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    ]
    text, merged, dropped = mf.merge(lines)
    assert (merged, dropped) == (0, 0)
    assert len(devices(text)) == 5
    assert all(float(params(line)["m"]) == 1 for line in devices(text))


def test_a_given_m_adds_up():
    lines = [
        "X0 a b c vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u m=2",
        "X1 a b c vss sg13_lv_pmos ad=4p pd=4u as=1p ps=4u w=2u l=1u",
    ]
    text, merged, _ = mf.merge(lines)
    (line,) = devices(text)
    p = params(line)
    assert merged == 1 and float(p["m"]) == 3
    assert 3 * mf.parse_value(p["ad"]) == pytest.approx(2e-12 + 4e-12)


def test_shorted_dummies_are_left_out_and_capacitors_kept():
    lines = [
        "X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u",
        "X1 vss vss vss rppd l=56.8u w=0.5u b=0",
        "X2 vss vss cap_cmim l=6.71u w=6.71u",
        "X3 a vss cap_cmim l=6.71u w=6.71u",
        "X4 a vss cap_cmim l=6.71u w=6.71u",
        "X5 vss vss a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    ]
    text, merged, dropped = mf.merge(lines)
    assert (merged, dropped) == (0, 3)
    assert [line.split()[0] for line in devices(text)] == ["X3", "X4", "X5"]


def test_scale_letters():
    assert mf.parse_value("76f") == pytest.approx(76e-15)
    assert mf.parse_value("0.136p") == pytest.approx(0.136e-12)
    assert mf.parse_value("5.26206m") == pytest.approx(5.26206e-3)
    assert mf.parse_value("1e-12") == pytest.approx(1e-12)


def test_blank_and_comment_lines_are_copied():
    lines = ["* ota, extracted by Magic", "", "X0 a b c vss sg13_lv_nmos w=2u l=1u", ".ends"]
    text, _, _ = mf.merge(lines)
    assert text[:2] == ["* ota, extracted by Magic", ""] and text[-1] == ".ends"
