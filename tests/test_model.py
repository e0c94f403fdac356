"""Model parameters and the compiled biquad against known answers"""

import re
from dataclasses import replace

import numpy as np
import pytest

from narif.measure import MeasureError
from narif.model import fit, sim


def butterworth(freq, corner):
    s = 1j * freq / corner
    return 1 / (s**2 + np.sqrt(2) * s + 1)


def write_complex(path, freq, *vectors):
    columns = []
    for vector in vectors:
        columns += [freq, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# tanh fit


def test_tanh_fit_finds_gm_and_vlim():
    voltage = np.linspace(-0.4, 0.4, 161)
    current = fit.tanh_current(voltage, 4.4e-6, 0.15)
    gm, vlim, residual = fit.tanh_fit(voltage, current, 0.1)
    assert gm == pytest.approx(4.4e-6, rel=1e-4)
    assert vlim == pytest.approx(0.15, rel=1e-3)
    assert residual < 1e-6


def test_tanh_fit_uses_only_its_span():
    voltage = np.linspace(-0.4, 0.4, 161)
    current = fit.tanh_current(voltage, 2e-6, 0.3)
    current[np.abs(voltage) > 0.2] = 0.0
    gm, vlim, _ = fit.tanh_fit(voltage, current, 0.2)
    assert gm == pytest.approx(2e-6, rel=1e-4)
    assert vlim == pytest.approx(0.3, rel=1e-3)


def test_tanh_fit_refuses_a_swapped_sign():
    voltage = np.linspace(-0.4, 0.4, 161)
    with pytest.raises(MeasureError, match="sign"):
        fit.tanh_fit(voltage, -fit.tanh_current(voltage, 4.4e-6, 0.15), 0.1)


def test_tanh_fit_refuses_a_short_sweep():
    voltage = np.linspace(-0.05, 0.05, 21)
    with pytest.raises(MeasureError, match="cover"):
        fit.tanh_fit(voltage, fit.tanh_current(voltage, 4.4e-6, 0.15), 0.1)


def test_tanh_fit_refuses_nan():
    voltage = np.linspace(-0.4, 0.4, 161)
    current = fit.tanh_current(voltage, 4.4e-6, 0.15)
    current[80] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.tanh_fit(voltage, current, 0.1)


# admittance


def test_admittance_gives_conductance_and_capacitance():
    freq = np.logspace(-1, 6, 71)
    admittance = 2e-9 + 2j * np.pi * freq * 110e-15
    conductance, capacitance = fit.admittance_at(freq, admittance, 100e3)
    assert conductance == pytest.approx(2e-9, rel=1e-9)
    assert capacitance == pytest.approx(110e-15, rel=1e-6)


def test_admittance_refuses_an_inductive_reading():
    freq = np.logspace(-1, 6, 71)
    with pytest.raises(MeasureError, match="sign"):
        fit.admittance_at(freq, 1e-9 - 2j * np.pi * freq * 1e-13, 100e3)


def test_admittance_refuses_a_frequency_outside_the_sweep():
    freq = np.logspace(-1, 4, 51)
    with pytest.raises(MeasureError, match="outside"):
        fit.admittance_at(freq, 2j * np.pi * freq * 1e-13, 100e3)


def test_resistance_refuses_a_negative_conductance():
    assert fit.resistance(2e-9) == pytest.approx(5e8)
    with pytest.raises(MeasureError):
        fit.resistance(-1e-9)


# netlist readers


NETLIST = """* test
.subckt pair a b vss
* floating
XCf a b cap_cmim
+ w=10u l=10u
XCg a vss cap_cmim w=5u l=5u
XW a vss cparasitic c=30f
R1 a b 1k
.ends pair
"""


def test_instances_join_continuations_and_skip_other_models():
    found = fit.instances(NETLIST, "pair", {"cap_cmim", "cparasitic"})
    assert [(name, nodes) for name, nodes, _, _ in found] == [
        ("XCf", ["a", "b"]),
        ("XCg", ["a", "vss"]),
        ("XW", ["a", "vss"]),
    ]
    assert found[0][3] == "w=10u l=10u"


def test_instances_refuse_a_missing_subcircuit():
    with pytest.raises(MeasureError, match="no complete"):
        fit.instances(NETLIST, "biquad", {"cap_cmim"})


def test_capacitor_deck_drives_one_pair_and_grounds_the_rest(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(NETLIST)
    setup = sim.Setup("typ", 1.2, tmp_path / "header.spice", netlist, tmp_path)
    deck = sim.capacitor_deck(setup, netlist, "pair", {"node": ("a", "b")})
    assert "XCf_node node_p node_n cap_cmim w=10u l=10u" in deck
    assert "XCg_node node_p 0 cap_cmim w=5u l=5u" in deck
    assert "R1" not in deck


ARRAY = """* extracted array
.subckt caps n1p n1n outp
+ outn vss
C1 n1p n1n 1p
.ends caps
"""


def test_subckt_ports_join_continuations():
    assert fit.subckt_ports(ARRAY, "caps") == ["n1p", "n1n", "outp", "outn", "vss"]
    with pytest.raises(MeasureError, match="no subcircuit"):
        fit.subckt_ports(ARRAY, "bank")


def test_array_deck_drives_one_pair_and_grounds_the_other_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    setup = sim.Setup("typ", 1.2, tmp_path / "header.spice", netlist, tmp_path)
    deck = sim.array_deck(setup, {"node2": ("outp", "outn")})
    assert "Xcaps_node2 0 0 node2_p node2_n 0 caps" in deck
    with pytest.raises(MeasureError, match="no ports"):
        sim.array_deck(setup, {"crep": ("capp", "capn")})


# bench outputs


CODE_13 = "\ncode0 1.2\ncode1 0\ncode2 1.2\ncode3 1.2\ncode4 0\n"


def test_read_search_gives_code_and_both_corners(tmp_path):
    (tmp_path / "search_code.txt").write_text(CODE_13)
    freq = np.logspace(3, 6, 301)
    write_complex(tmp_path / "search_ac.txt", freq, butterworth(freq, 100.5e3))
    write_complex(tmp_path / "search_ac_fsel.txt", freq, butterworth(freq, 25.3e3))
    code, corner, corner25 = sim.read_search(tmp_path, 1.2)
    assert code == 13
    assert corner == pytest.approx(100.5e3, rel=2e-3)
    assert corner25 == pytest.approx(25.3e3, rel=2e-3)


@pytest.mark.parametrize("missing", ["search_ac.txt", "search_ac_fsel.txt"])
def test_read_search_refuses_a_missing_response(tmp_path, missing):
    (tmp_path / "search_code.txt").write_text(CODE_13)
    freq = np.logspace(3, 6, 301)
    for name in {"search_ac.txt", "search_ac_fsel.txt"} - {missing}:
        write_complex(tmp_path / name, freq, butterworth(freq, 100e3))
    with pytest.raises(MeasureError, match="missing"):
        sim.read_search(tmp_path, 1.2)


def test_read_search_refuses_a_garbled_code(tmp_path):
    (tmp_path / "search_code.txt").write_text("code0 1.2\nError: no such vector\n")
    freq = np.logspace(3, 6, 301)
    write_complex(tmp_path / "search_ac.txt", freq, butterworth(freq, 100e3))
    write_complex(tmp_path / "search_ac_fsel.txt", freq, butterworth(freq, 25e3))
    with pytest.raises(MeasureError):
        sim.read_search(tmp_path, 1.2)


def test_read_search_refuses_a_garbled_fsel_response(tmp_path):
    (tmp_path / "search_code.txt").write_text(CODE_13)
    freq = np.logspace(3, 6, 301)
    write_complex(tmp_path / "search_ac.txt", freq, butterworth(freq, 100e3))
    (tmp_path / "search_ac_fsel.txt").write_text("1e3 0.99 0.0\nError: vector h not found\n")
    with pytest.raises(MeasureError):
        sim.read_search(tmp_path, 1.2)


# banks


# A bank of ideal parts: 15 pF floating in two swapped halves behind 300 ohm switches, plates held
# at vcm when off, and 50 fF of open switch on each node. The switches are behavioural conductances
# because ngspice's sw element stays open in .ac whatever its control.
BANK = """* test bank
.subckt bank np nn vcm on hold vss
Bp np pa i=v(np,pa) * (v(on,vss) > 0.6 ? 1/300 : 1e-13)
Bn nn pb i=v(nn,pb) * (v(on,vss) > 0.6 ? 1/300 : 1e-13)
Bhp pa vcm i=v(pa,vcm) * (v(hold,vss) > 0.6 ? 1/300 : 1e-13)
Bhn pb vcm i=v(pb,vcm) * (v(hold,vss) > 0.6 ? 1/300 : 1e-13)
Ca pa pb 7.5p
Cb pb pa 7.5p
Cjp np vss 50f
Cjn nn vss 50f
.ends bank
"""

BANKED = """* test biquad
.subckt biquad n1p n1n outp outn vcm bon bhold vss
XB1 n1p n1n vcm bon bhold vss bank
XB2a outp outn vcm bon bhold vss bank
XB2b outn outp vcm bon bhold vss bank
XC1 n1p n1n cap_cmim w=10u l=10u
.ends biquad
"""


def bank_setup(tmp_path, netlist_text=BANKED):
    (tmp_path / "header.spice").write_text("* test header\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(BANK)
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(netlist_text)
    return sim.Setup("typ", 1.2, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path), netlist


def test_bank_deck_maps_ports_by_position(tmp_path):
    setup, netlist = bank_setup(tmp_path)
    deck = sim.bank_deck(setup, netlist, "biquad", sim.BIQUAD_NODES)
    assert "XB1_node1_on node1_on_p node1_on_n bank_vcm high 0 0 bank" in deck
    assert "XB1_node1_off node1_off_p node1_off_n bank_vcm 0 high 0 bank" in deck
    assert "XB2b_node2_on node2_on_n node2_on_p bank_vcm high 0 0 bank" in deck
    assert "XC1" not in deck and "XB2a_node1" not in deck


def test_bank_capacitance_of_ideal_banks(tmp_path):
    # one unit on node 1 and two on node 2, each 2 x 15 pF per side when on
    setup, netlist = bank_setup(tmp_path)
    banks = sim.bank_capacitance(setup, netlist, "biquad", sim.BIQUAD_NODES)
    assert banks["node1"]["off"] == pytest.approx(50e-15, rel=1e-3)
    assert banks["node2"]["off"] == pytest.approx(100e-15, rel=1e-3)
    assert banks["node1"]["on"] - banks["node1"]["off"] == pytest.approx(30e-12, rel=1e-3)
    assert banks["node2"]["on"] - banks["node2"]["off"] == pytest.approx(60e-12, rel=1e-3)


def test_bank_deck_refuses_a_netlist_without_banks(tmp_path):
    setup, netlist = bank_setup(tmp_path, NETLIST)
    with pytest.raises(MeasureError, match="no bank"):
        sim.bank_deck(setup, netlist, "pair", {"node": ("a", "b")})


def test_bank_deck_refuses_a_bank_on_no_node(tmp_path):
    stray = BANKED.replace("XB2b outn outp", "XB2b outn n1p")
    setup, netlist = bank_setup(tmp_path, stray)
    with pytest.raises(MeasureError, match="XB2b"):
        sim.bank_deck(setup, netlist, "biquad", sim.BIQUAD_NODES)


def write_banks(folder, pairs):
    freq = np.logspace(3, 6, 31)
    vectors = [2j * np.pi * freq * value for pair in pairs for value in pair]
    write_complex(folder / "biquad_banks.txt", freq, *vectors)


def test_read_banks_gives_each_state(tmp_path):
    write_banks(tmp_path, [(30.05e-12, 50e-15), (60.1e-12, 100e-15)])
    banks = sim.read_banks(tmp_path, "biquad", sim.BIQUAD_NODES)
    assert banks["node1"]["on"] == pytest.approx(30.05e-12, rel=1e-6)
    assert banks["node2"]["off"] == pytest.approx(100e-15, rel=1e-6)


def test_read_banks_refuses_swapped_gates(tmp_path):
    write_banks(tmp_path, [(30.05e-12, 50e-15), (100e-15, 60.1e-12)])
    with pytest.raises(MeasureError, match="swapped"):
        sim.read_banks(tmp_path, "biquad", sim.BIQUAD_NODES)


def test_read_banks_refuses_a_short_table(tmp_path):
    write_banks(tmp_path, [(30.05e-12, 50e-15)])
    with pytest.raises(MeasureError):
        sim.read_banks(tmp_path, "biquad", sim.BIQUAD_NODES)


def test_node_totals_keep_open_banks_in_c1_and_c2():
    passive = {"node1": 10e-12, "node2": 20e-12}
    banks = {"node1": {"on": 30.05e-12, "off": 50e-15}, "node2": {"on": 60.1e-12, "off": 100e-15}}
    cell = {"cout": 100e-15, "cin": 200e-15}
    counts = {"node1": {"outputs": 3, "inputs": 2}, "node2": {"outputs": 1, "inputs": 1}}
    totals, added = sim.node_totals(passive, banks, cell, counts)
    assert totals["node1"] == pytest.approx(10.75e-12, rel=1e-9)
    assert totals["node2"] == pytest.approx(20.4e-12, rel=1e-9)
    assert added["node1"] == pytest.approx(30e-12, rel=1e-9)
    assert added["node2"] == pytest.approx(60e-12, rel=1e-9)


def test_error_pct_of_the_model():
    assert fit.error_pct(99.48e3, 100.52e3) == pytest.approx(1.0346, rel=1e-4)
    assert fit.error_pct(25.5e3, 25e3) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.error_pct(25e3, 0.0)
    with pytest.raises(MeasureError):
        fit.error_pct(float("nan"), 25e3)


def test_model_card_carries_the_banks():
    values = sim.Parameters(gm=4.4e-6, vlim=0.2, rout=1e9, c1=10e-12, c2=20e-12, c1bank=30e-12, c2bank=60e-12)
    card = values.model_card("biquad_0")
    assert "c1bank=3.000000e-11" in card and "c2bank=6.000000e-11" in card
    assert card.endswith("fsel=0")


def test_read_transconductor_gives_every_parameter(tmp_path):
    voltage = np.linspace(-0.4, 0.4, 161)
    np.savetxt(tmp_path / "ota_dc_c7.txt", np.column_stack([voltage, fit.tanh_current(voltage, 3e-6, 0.12)]))
    freq = np.logspace(-1, 6, 71)
    output = 1 / 2e9 + 2j * np.pi * freq * 100e-15
    inputs = 2j * np.pi * freq * 200e-15
    write_complex(tmp_path / "ota_ac_c7.txt", freq, output, inputs)
    cell = sim.read_transconductor(tmp_path, 7)
    assert cell["gm"] == pytest.approx(3e-6, rel=1e-4)
    assert cell["vlim"] == pytest.approx(0.12, rel=1e-3)
    assert cell["rout"] == pytest.approx(2e9, rel=1e-6)
    assert cell["cout"] == pytest.approx(100e-15, rel=1e-6)
    assert cell["cin"] == pytest.approx(200e-15, rel=1e-6)


def test_read_transconductor_refuses_swapped_admittance_columns(tmp_path):
    voltage = np.linspace(-0.4, 0.4, 161)
    np.savetxt(tmp_path / "ota_dc_c7.txt", np.column_stack([voltage, fit.tanh_current(voltage, 3e-6, 0.12)]))
    freq = np.logspace(-1, 6, 71)
    write_complex(tmp_path / "ota_ac_c7.txt", freq, 2j * np.pi * freq * 1e-13)
    with pytest.raises(MeasureError, match="columns"):
        sim.read_transconductor(tmp_path, 7)


# the model against the netlist and a hand calculation


def model_wiring():
    """(inputs, outputs) of each transconductor, read from the model's contributions."""
    text = (sim.DECKS / "narif_biquad.va").read_text()
    outputs = {}
    pattern = r"I\((\w+), vcm\) <\+ (-?)ota\(V\((\w+), (\w+)\)\)"
    for node, sign, positive, negative in re.findall(pattern, text):
        side = 0 if sign == "-" else 1
        outputs.setdefault((positive, negative), [None, None])[side] = node
    return {(inputs, tuple(nodes)) for inputs, nodes in outputs.items()}


def netlist_wiring():
    text = (sim.ROOT / "netlists" / "biquad.spice").read_text()
    transconductors = fit.instances(text, "biquad", {"ota"})
    return {(tuple(nodes[0:2]), tuple(nodes[2:4])) for _, nodes, _, _ in transconductors}


def test_model_is_wired_as_the_biquad_netlist():
    wiring = model_wiring()
    assert len(wiring) == 4
    assert wiring == netlist_wiring()


def test_terminal_counts_on_each_node():
    netlist = sim.ROOT / "netlists" / "biquad.spice"
    assert sim.terminals_on(netlist, "biquad", "n1p", "n1n") == {"outputs": 3, "inputs": 2}
    assert sim.terminals_on(netlist, "biquad", "outp", "outn") == {"outputs": 1, "inputs": 1}


def test_banks_on_each_node():
    # one unit on node 1 and two on node 2 make three times each node's C
    text = (sim.ROOT / "netlists" / "biquad.spice").read_text()
    units = [frozenset(nodes[0:2]) for _, nodes, _, _ in fit.instances(text, "biquad", {"bank"})]
    assert units.count(frozenset(sim.BIQUAD_NODES["node1"])) == 1
    assert units.count(frozenset(sim.BIQUAD_NODES["node2"])) == 2
    assert len(units) == 3


def test_compiled_model_meets_the_hand_calculation(tmp_path):
    # w0 = 2 Gm / sqrt(C1 C2) and Q = sqrt(C1 / C2); the ADC load is part of C2
    gm, c1, c2 = 4.44e-6, 10e-12, 20e-12
    butterworth_set = sim.Parameters(gm=gm, vlim=0.2, rout=1e13, c1=c1, c2=c2 - sim.ADC_LOAD)
    equal_set = sim.Parameters(gm=gm, vlim=0.2, rout=1e13, c1=c1, c2=c1 - sim.ADC_LOAD)
    setup = sim.Setup("typ", 1.2, tmp_path / "none", tmp_path / "none", tmp_path)
    corners = sim.model_corner(setup, [butterworth_set, equal_set])

    w0 = 2 * gm / np.sqrt(c1 * c2)
    assert corners[0] == pytest.approx(w0 / (2 * np.pi), rel=3e-3)
    assert corners[0] == pytest.approx(99.93e3, rel=3e-3)

    # Q = 1 puts the -3 dB point at 1.272 f0
    w0 = 2 * gm / c1
    assert corners[1] == pytest.approx(1.2720 * w0 / (2 * np.pi), rel=3e-3)


def test_compiled_model_takes_the_banks_with_fsel_high(tmp_path):
    # three times each node's C in its bank puts the corner at a quarter, Q unchanged
    gm, c1, c2 = 4.44e-6, 10e-12, 20e-12
    low = sim.Parameters(gm=gm, vlim=0.2, rout=1e13, c1=c1, c2=c2 - sim.ADC_LOAD, c1bank=3 * c1, c2bank=3 * c2)
    high = replace(low, fsel=1)
    node1_only = replace(high, c2bank=0.0)
    setup = sim.Setup("typ", 1.2, tmp_path / "none", tmp_path / "none", tmp_path)
    corners = sim.model_corner(setup, [low, high, node1_only])

    f0 = 2 * gm / np.sqrt(c1 * c2) / (2 * np.pi)
    assert corners[0] == pytest.approx(f0, rel=3e-3)
    assert corners[1] == pytest.approx(f0 / 4, rel=3e-3)
    assert corners[1] == pytest.approx(24.98e3, rel=3e-3)

    # C1 four times larger alone: w0 halves and Q = sqrt(4 C1 / C2) = 1.414
    assert corners[2] == pytest.approx(np.sqrt(2) * f0 / 2, rel=3e-3)


def test_run_fails_on_an_ngspice_error(tmp_path):
    setup = sim.Setup("typ", 1.2, tmp_path / "none", tmp_path / "none", tmp_path)
    with pytest.raises(sim.SimulationError):
        sim.run(setup, "broken", "broken deck\nR1 a 0 nomodel_here\n.op\n.end\n")


# records


def test_search_lands_on_the_last_code_that_is_not_too_fast():
    from narif.model import records

    for target in (0, 1, 13, 14, 30, 31):
        assert records.successive_approximation(lambda code: code > target) == target


def test_replica_ramp_of_the_planned_design():
    from narif.model import records

    # 2 Gm / Crep N T (cal_in - vcm) is about 142 mV at 4.44 uS and 10 pF, less the tanh
    settings = {"cal_in_mv": 20.0, "cal_th_mv": 144.0, "ramp_cycles": 8}
    assert records.replica_ramp(4.44e-6, 100.0, 10e-12, settings) == pytest.approx(0.14208, rel=1e-4)
    compressed = records.replica_ramp(4.44e-6, 0.175, 10e-12, settings)
    assert compressed / 0.14208 == pytest.approx(np.tanh(0.02 / 0.175) / (0.02 / 0.175), rel=1e-4)


def test_search_range_stops_at_the_first_miss():
    from narif.model import records

    fc = [100e3] * len(records.GM_SCALES)
    unit = records.GM_SCALES.index(1.0)
    fc[unit - 3] = 90e3
    fc[unit + 2] = 110e3
    result = {"fc_landed": fc}
    low, high = records.GM_SCALES[unit - 2], records.GM_SCALES[unit + 1]
    assert records.within(result, 0.05) == f"{low:.2f} to {high:.2f}"
    fc[unit] = 90e3
    assert records.within(result, 0.05) == "none"


def test_record_header_takes_the_corner_sections():
    from narif.model import records

    corner = {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": 0, "res": "wcs", "cap": "wcs"}
    header = records.header_text(corner)
    assert "cornerMOSlv.lib mos_ss" in header
    assert "cornerRES.lib res_wcs" in header
    assert "cornerCAP.lib cap_wcs" in header
    assert "cornerHBT.lib hbt_typ" in header
    assert ".temp 0" in header and ".param vdd=1.14" in header


def test_record_cells_hold_every_leaf_cell_of_the_biquad(tmp_path, monkeypatch):
    from narif.model import records

    extracted = tmp_path / "ota.spice"
    extracted.write_text(".subckt ota a b\n.ends ota\n")
    monkeypatch.setattr(records, "EXTRACTED_OTA", extracted)
    text = records.cells_text()
    for cell in ("ota", "bias", "repsw", "strongarm", "bank"):
        assert re.search(rf"^\.subckt {cell}\s", text, re.MULTILINE | re.IGNORECASE), cell
