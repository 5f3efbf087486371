import re

import pytest

from aucgmc import segments, unit, unitbench

CASES = unit.PARAMS.parent


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("unit") / "gmc_unit.spice"
    path.write_text(unit.netlist())
    return path


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def test_every_cell_is_defined_once(netlist):
    text = netlist.read_text()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    used = set(re.findall(r"^X\S+ .* (gmc_\w+|prim_\w+)(?: seg_scale=\S+)?$", text, re.M))
    assert used <= set(names)


def test_no_multiplier_on_own_cells(netlist):
    assert not re.search(r"\bm\s*=", netlist.read_text(), re.I)


def test_s_r1_is_the_s_r2_cell(netlist):
    body = subckt(netlist.read_text(), unit.NAME)
    assert re.search(rf"^XSR1 nrp n2 AZ AZB VDD VSS {unit.CELLS['s_r2']}$", body, re.M)
    assert re.search(rf"^XSR2 nr n2 LIVE LIVEB VDD VSS {unit.CELLS['s_r2']}$", body, re.M)


def test_input_resistors_have_the_planned_segment_count(netlist):
    text = netlist.read_text()
    assert re.search(rf"^\* {unit.CELLS['r1']}: 54 res_xhigh_po_0p69 segments in series", text, re.M)
    body = subckt(text, unit.CELLS["r1"])
    devices = re.findall(rf"^XR\d+ a b sub {segments.MODEL} l=\{{ 0.0592 \+ (\S+) \* seg_scale \}}$", body, re.M)
    assert devices == [f"{segments.merged_body_um(54):.4f}"]

    segmented = subckt(unit.netlist(merged=False), unit.CELLS["r1"])
    assert len(re.findall(rf"^XR\d+ .* {segments.MODEL} ", segmented, re.M)) == 54


def test_node2_source_copies_the_source_bank_reference(netlist):
    text = netlist.read_text()
    reference = [line for line in subckt(text, unit.CELLS["bank_p"]).splitlines() if line.startswith("XMref_")]
    copy = [line for line in subckt(text, unit.NAME).splitlines() if line.startswith("XMSn2_ref_")]
    assert len(copy) == len(reference) == 36
    assert {line.split()[-2:] == reference[0].split()[-2:] for line in copy} == {True}


def test_garbled_parameters_are_refused(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[strings]\nr1 = \n")
    with pytest.raises(segments.ParameterError, match="not valid TOML"):
        unit.netlist(path)


def test_gm_matches_k_over_r1_and_inverts(netlist, tmp_path):
    # At tt the unit's gm is K(64) / R1 with R1 = 54 segments; a lost mirror cell, a doubled R1 or a
    # swapped input sense all land far outside 2 %
    values = unitbench.run(tmp_path / "gm", "gm", netlist, ["ilow", "ihigh"], corner="tt", code=64)
    figures = unitbench.gm_figures(values, 64, 54 * segments.segment_ohms(27, "nom", body_tc=False))
    assert figures["gm"] > 0
    assert figures["gm_ratio"] == pytest.approx(1.0, abs=0.02)


def test_source_bank_ties_its_off_dummies_to_vdd():
    from aucgmc.primitives import bank
    params = bank.BankParams.load(unit.PARAMS.parent / "prim_bank_p.toml")
    devices = bank.devices(params, "p")
    assert {d["gate"] for d in devices if not d["name"].startswith("cas_")} == {"G", "VDD"}
    with pytest.raises(bank.ParameterError, match="nokit"):
        bank.devices(params, "nokit")
