import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import switch_ron  # noqa: E402
from aucgmc import ngspice, switches  # noqa: E402
from aucgmc.segments import ParameterError  # noqa: E402


def stand_in(tmp_path: Path, body: str) -> Path:
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(f".subckt stand_in a b on onb vdd vss\n{body}\n.ends stand_in\n")
    return netlist


# RON READING
def test_ron_reads_a_known_resistor(tmp_path):
    netlist = stand_in(tmp_path, "R1 a b 4.7k")
    ron = switch_ron.measure(netlist, "stand_in", "tt", 0.8, 1.7, tmp_path)
    assert ron == pytest.approx(4.7e3, rel=1e-3)


@pytest.mark.parametrize("current, worst", [
    # R = 1k * (1 + V(a)) rises with the common mode, worst at the top: 1k * (1 + 1.105)
    ("v(a, b) / (1k * (1 + v(a)))", 2.105e3),
    # R = 1k * (3 - V(a)) falls with it, worst at the bottom: 1k * (3 - 0.805)
    ("v(a, b) / (1k * (3 - v(a)))", 2.195e3),
])
def test_ron_takes_worst_point_of_range(tmp_path, current, worst):
    netlist = stand_in(tmp_path, f"B1 a b I = {{{current}}}")
    ron = switch_ron.measure(netlist, "stand_in", "ss_cold", 0.8, 1.1, tmp_path)
    assert ron == pytest.approx(worst, rel=1e-3)


def test_ron_missing_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(switch_ron, "DECK", switch_ron.DECK.replace("print ron_max ron_min", "print ron_min"))
    netlist = stand_in(tmp_path, "R1 a b 4.7k")
    with pytest.raises(ngspice.SimulationError, match="no value printed for ron_max"):
        switch_ron.measure(netlist, "stand_in", "tt", 0.8, 1.7, tmp_path)


def test_ron_open_gate_fails(tmp_path):
    netlist = stand_in(tmp_path, "R1 on vss 1k")
    with pytest.raises(ngspice.SimulationError):
        switch_ron.measure(netlist, "stand_in", "tt", 0.8, 1.7, tmp_path)


def test_ron_reversed_reading_fails(tmp_path):
    # a source that drives current back into a reads negative and must not pass as a resistance
    netlist = stand_in(tmp_path, "B1 b a I = {v(a, b) / 1k}")
    with pytest.raises(ngspice.SimulationError, match="Ron reads"):
        switch_ron.measure(netlist, "stand_in", "tt", 0.8, 1.7, tmp_path)


def test_ron_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        switch_ron.measure(tmp_path / "absent.spice", "stand_in", "tt", 0.8, 1.7, tmp_path)


def test_ron_empty_range_fails(tmp_path):
    with pytest.raises(ValueError, match="empty range"):
        switch_ron.measure(stand_in(tmp_path, "R1 a b 1k"), "stand_in", "tt", 1.7, 0.8, tmp_path)


# RULES BY HAND
# One segment from the model card: body 2000 ohm/sq * 17.3558 / 0.634 at 25 C times the sheet
# ratio and the body factor, plus two 92.07 ohm heads with their own coefficient.
def hand_r1(sheet: float, head_scale: float, temp_c: float, body_tc: bool) -> float:
    delta = temp_c - 25
    factor = 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2 if body_tc else 1
    head = 188.2 / 2.044 * head_scale * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
    return 54 * (sheet * 17.3558 / 0.634 * factor + 2 * head)


def test_rules_take_lower_r1_in_both_orders():
    # at ss_cold the unscaled R1 is the lower (3.41 MOhm against 4.03), at ff_hot the scaled one
    # (2.01 MOhm against 2.52)
    ss_cold = hand_r1(2300, 1.125, -40, body_tc=False)
    ff_hot = hand_r1(1700, 0.875, 125, body_tc=True)
    assert ss_cold < hand_r1(2300, 1.125, -40, body_tc=True)
    assert ff_hot < hand_r1(1700, 0.875, 125, body_tc=False)
    assert switch_ron.limit_ohms("s_r2", "ss_cold") == pytest.approx(0.002 * ss_cold, rel=1e-3)
    assert switch_ron.limit_ohms("s_r2", "ff_hot") == pytest.approx(0.002 * ff_hot, rel=1e-3)
    assert switch_ron.limit_ohms("s_r2", "ss_cold") == pytest.approx(6.82e3, rel=2e-3)
    assert switch_ron.limit_ohms("s_r2", "ff_hot") == pytest.approx(4.01e3, rel=2e-3)


def test_output_switch_rule_hand_value():
    # 0.1 V / (5.53 * (4.2 V - 0.8 V) / 2.005 MOhm) = 10.66 kOhm
    current = (4.2 - 0.8) / hand_r1(1700, 0.875, 125, body_tc=True)
    assert switch_ron.limit_ohms("s_out", "ff_hot") == pytest.approx(0.1 / (5.53 * current), rel=1e-3)
    assert switch_ron.limit_ohms("s_out", "ff_hot") == pytest.approx(10.66e3, rel=2e-3)


def test_hold_switch_rule_hand_value():
    assert switch_ron.limit_ohms("s1", "tt") == pytest.approx(1e-6 / 4e-12, rel=1e-9)


@pytest.mark.parametrize("switch, corner", [("s1", "ss_cold"), ("s_r2", "ff_hot"), ("s_out", "ss_cold")])
def test_rule_just_past_limit_fails(switch, corner):
    limit = switch_ron.limit_ohms(switch, corner)
    assert switch_ron.meets(switch, corner, limit * 0.999)
    assert not switch_ron.meets(switch, corner, limit * 1.001)


@pytest.mark.parametrize("ron", [math.nan, math.inf, 0.0, -1e3])
def test_rule_garbled_ron_fails(ron):
    with pytest.raises(ValueError, match="is not a resistance"):
        switch_ron.meets("s1", "tt", ron)


@pytest.mark.parametrize("switch", ["s_r3", ""])
def test_rule_unknown_switch_fails(switch):
    with pytest.raises(ValueError, match="unknown switch"):
        switch_ron.limit_ohms(switch, "tt")


def test_switch_ranges():
    assert switch_ron.span("s_r2", "ss_cold") == pytest.approx((0.8, 1.1))
    assert switch_ron.span("s_rd", "ff_hot") == pytest.approx((0.8, 2.6))
    assert switch_ron.span("s1", "tt") == pytest.approx((0.75, 1.95))
    assert switch_ron.span("s_out", "tt") == pytest.approx((0.8, 1.9))


# TEMPLATE
def test_gate_repeats_fingers_without_multiplier():
    gate = switches.Gate(wn=2.0, ln=0.5, wp=3.0, lp=0.6, fingers=2)
    text = switches.tg_netlist("tg_test", gate)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert instances == [
        "XMN1 a on b vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5",
        "XMN2 a on b vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5",
        "XMP1 a onb b vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.0 L=0.6",
        "XMP2 a onb b vdd sky130_fd_pr__pfet_g5v0d10v5 W=3.0 L=0.6",
    ]
    assert ".subckt tg_test a b on onb vdd vss" in text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert gate.area_um2() == pytest.approx(2 * (2.0 * 0.5 + 3.0 * 0.6))


@pytest.mark.parametrize("gate, message", [
    (switches.Gate(0.41, 0.5, 0.42, 0.5), "wn = 0.41 um is below the 0.42 um"),
    (switches.Gate(0.42, 0.5, 0.42, 0.45), "lp = 0.45 um is below the 0.5 um"),
    (switches.Gate(-2.0, 0.5, 2.0, 0.5), "wn = -2.0 um is below"),
    (switches.Gate(2.0, 0.5, 2.0, 0.5, fingers=0), "fingers = 0"),
    (switches.Gate(2.0, "0.5", 2.0, 0.5), "ln = '0.5' is not a length"),
    (switches.Gate(2.0001, 0.5, 2.0, 0.5), "wn: "),
])
def test_gate_garbled_parameters_fail(gate, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        switches.tg_netlist("tg_test", gate)


def test_unit_switches_are_legal_and_copies_match():
    for name, gate in switches.UNIT.items():
        switches.tg_netlist(name, gate)
    assert switches.UNIT["s_r1"] == switches.UNIT["s_r2"] == switches.UNIT["s_rd"]
