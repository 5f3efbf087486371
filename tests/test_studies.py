import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import bank_gate_line  # noqa: E402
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
    netlist.write_text(".subckt prim_bank_n G REF OUT CASREF CASBASE CAS6 CAS5 CAS4 CAS3 CAS2 CAS1 CAS0 VSS\n"
                       "CG G VSS 10p\nRREF REF VSS 1meg\nROUT OUT VSS 1meg\n.ends prim_bank_n\n")
    monkeypatch.chdir(tmp_path)
    value = bank_gate_line.measure(netlist, "tt")
    assert value == pytest.approx(10e-12, rel=1e-3)


def test_gate_line_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        bank_gate_line.measure(tmp_path / "absent.spice", "tt")
