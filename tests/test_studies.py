import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import bank_bit0  # noqa: E402
import bank_gate_line  # noqa: E402
import bank_output_resistance  # noqa: E402
import node_capacitance  # noqa: E402
from aucgmc import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_node_capacitance_matches_hand_sum():
    found = node_capacitance.capacitances((CASES / "caps.spice").read_text(), ["OUT", "G"])
    assert found["OUT"] == pytest.approx(4e-15, rel=1e-9)
    assert found["G"] == pytest.approx(10e-12 + 2.5e-15, rel=1e-9)


def test_node_capacitance_missing_node_fails():
    with pytest.raises(node_capacitance.NetlistError, match="REF"):
        node_capacitance.capacitances((CASES / "caps.spice").read_text(), ["OUT", "REF"])


@pytest.mark.parametrize("line", ["C9 OUT VSS 3x", "C9 OUT VSS", "C9 OUT VSS fF"])
def test_node_capacitance_garbled_value_fails(line):
    with pytest.raises(node_capacitance.NetlistError):
        node_capacitance.capacitances(f"{line}\n", ["OUT"])


def test_gate_line_reads_a_known_capacitor(tmp_path, monkeypatch):
    # a stand-in bank with 10 pF on its gate line: the AC reading must give 10 pF, not 2 pi times
    # more, nor a negative value
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt prim_bank_n G REF OUT CASREF CASBASE CAS6 CAS5 CAS4 CAS3 CAS2 CAS1 CAS0 CASD DUMP\n"
                       "+ VSS\nCG G VSS 10p\nRREF REF VSS 1meg\nROUT OUT VSS 1meg\n.ends prim_bank_n\n")
    monkeypatch.chdir(tmp_path)
    value = bank_gate_line.measure(netlist, "tt")
    assert value == pytest.approx(10e-12, rel=1e-3)


def test_gate_line_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        bank_gate_line.measure(tmp_path / "absent.spice", "tt")


# BIT 0 FORMS
def bit0_chain(devices):
    """Fingers in series from VSS to bit 0's drain node, and the cascodes on that node."""
    node = "n0"
    by_drain = {device["drain"]: device for device in devices if device["name"].startswith("b0_leg")}
    length, at = 0, node
    while at != "VSS":
        at = by_drain[at]["source"]
        length += 1
    cascodes = sorted((device["drain"], device["gate"], device["w"], device["l"]) for device in devices
                      if device["source"] == node)
    return length, cascodes


def test_bit0_forms_draw_what_they_say():
    assert bit0_chain(bank_bit0.devices("half")) == (2, [("OUT", "CAS0", 0.42, 1.0)])
    assert bit0_chain(bank_bit0.devices("four")) == (4, [("OUT", "CAS0", 0.42, 1.0)])
    assert bit0_chain(bank_bit0.devices("split 2x20")) == (2, [("DUMP", "CASD", 2.0, 20.0), ("OUT", "CAS0", 2.0, 20.0)])
    stacked = bank_bit0.devices("split 2x20/2")
    assert bit0_chain(stacked) == (2, [("cas_b0_dump_1", "CASD", 2.0, 20.0), ("cas_b0_out_1", "CAS0", 2.0, 20.0)])
    assert {device["drain"] for device in stacked if device["name"].endswith("_1")} >= {"OUT", "DUMP"}
    widths = {device["w"] for device in bank_bit0.devices("half") if device["name"].startswith("b0_leg")}
    assert widths == {0.5}
    # every other device is the committed bank's
    others = [device for device in bank_bit0.devices("four") if not device["name"].startswith(("b0_", "cas_b0"))]
    assert len(others) == len(bank_bit0.devices("half")) - 3


@pytest.mark.parametrize("form", ["quarter", "split 2y20", "split", "split 0.41x20", "split 2x0.495", "split 2x20/0",
                                  "split 2x20/x"])
def test_bit0_unknown_or_garbled_form_fails(form):
    with pytest.raises(bank_bit0.FormError):
        bank_bit0.devices(form)


# OUTPUT RESISTANCE
def test_output_resistance_reads_a_known_resistor(tmp_path, monkeypatch):
    # a stand-in bank with 1 GOhm from OUT to VSS and a 2 nA sink: the reading is 1 GOhm, positive,
    # and not the 0.1 GOhm of a wrong step or the sink's infinite resistance
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt prim_bank_n G REF OUT CASREF CASBASE CAS6 CAS5 CAS4 CAS3 CAS2 CAS1 CAS0 CASD DUMP\n"
                       "+ VSS\nRREF REF VSS 1meg\nROUT OUT VSS 1g\nIOUT OUT VSS 2n\n.ends prim_bank_n\n")
    monkeypatch.chdir(tmp_path)
    assert bank_output_resistance.measure(netlist, "tt", 64) == pytest.approx(1e9, rel=1e-6)


def test_output_resistance_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        bank_output_resistance.measure(tmp_path / "absent.spice", "tt", 64)
