import json
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import bank_bit0  # noqa: E402
import bank_gate_line  # noqa: E402
import bank_output_resistance  # noqa: E402
import node_capacitance  # noqa: E402
import unit_characterisation  # noqa: E402
from aucgmc import measure, ngspice  # noqa: E402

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


# AUX RANGE AGAINST THE RAW SPREAD
def ends(low, high):
    return dict(full_low=low, full_high=high)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_aux_margin_reports_the_smaller_ratio(order):
    # tt has 2.0 on its sourcing end, ss_cold 1.2 on its sinking end, whichever comes first
    spreads = {name: {"tt": 100e-9, "ss_cold": 100e-9}[name] for name in order}
    table = {name: {"tt": ends(200e-9, -250e-9), "ss_cold": ends(150e-9, -120e-9)}[name] for name in order}
    ratio, where = unit_characterisation.aux_margin(spreads, table, order)
    assert where == "ss_cold"
    assert ratio == pytest.approx(1.2)


@pytest.mark.parametrize("low, met", [(149.9e-9, False), (150.1e-9, True)])
def test_aux_margin_either_side_of_the_limit(low, met):
    ratio, _ = unit_characterisation.aux_margin({"tt": 100e-9}, {"tt": ends(low, -300e-9)}, ("tt",))
    assert ratio == pytest.approx(low / 100e-9)
    assert (ratio >= unit_characterisation.AUX_MARGIN) is met


def test_aux_margin_missing_corner_fails():
    spreads = {"tt": 100e-9}
    table = {"tt": ends(200e-9, -200e-9)}
    with pytest.raises(measure.MeasureError, match="ss_cold"):
        unit_characterisation.aux_margin(spreads, table, ("tt", "ss_cold"))
    entries = unit_characterisation.MARGIN_ENTRIES
    spreads = {name: 100e-9 for name in entries if name != "ss_cold_4v2"}
    table = {name: ends(200e-9, -200e-9) for name in entries if name != "ss_cold_4v2"}
    with pytest.raises(measure.MeasureError, match="ss_cold_4v2"):
        unit_characterisation.aux_margin(spreads, table)


@pytest.mark.parametrize("spread, table", [
    (100e-9, {"full_low": 200e-9}),
    (100e-9, {"low": 200e-9, "high": -200e-9}),
    (100e-9, None),
    (100e-9, ends(float("nan"), -200e-9)),
    (100e-9, ends(200e-9, float("-inf"))),
    (float("nan"), ends(200e-9, -200e-9)),
    (0.0, ends(200e-9, -200e-9)),
    ("100n", ends(200e-9, -200e-9)),
    (100e-9, ends(-200e-9, 200e-9)),
])
def test_aux_margin_garbled_table_fails(spread, table):
    with pytest.raises(measure.MeasureError):
        unit_characterisation.aux_margin({"tt": spread}, {"tt": table}, ("tt",))


def test_aux_margin_without_runs_fails():
    # no raw runs and no sweep: the check fails instead of reading zero
    with pytest.raises(measure.MeasureError):
        unit_characterisation.raw_spread({"raw": {"tt_seed1": {"error": "SimulationError"}}}, "tt")
    with pytest.raises(measure.MeasureError):
        unit_characterisation.aux_ends({}, "tt")
    with pytest.raises(measure.MeasureError):
        unit_characterisation.aux_margin({}, {}, ())


@pytest.mark.parametrize("error, cause", [
    ("RailError: start: 3 nodes lie more than 0.5 V outside 0 to 4.2 V, the farthest xu.n2 at 4.94 V", "outside the rails"),
    ("MeasureError: start: node 2 sits at 0.700 V after the supply ramp with INN at 1.0 V", "node 2 away from INN"),
    ("SimulationError: run.log: no result within 1800 s, the hang guard", "hang guard"),
    ("PointLimit: step: the transient stopped at 3.000 us of 40.000 us on its limit of 4000 time points", "point limit"),
    ("SimulationError: run.log: Error: unknown subckt", "other"),
])
def test_failure_cause_of_each_kind(error, cause):
    assert unit_characterisation.failure_cause(error) == cause


def test_start_attempts_counts_runs_and_retries(tmp_path):
    for name, attempts in (("a/start", [{"step": 1e-7, "error": None}]),
                           ("b/start", [{"step": 1e-7, "error": "outside 0 to 4.2 V"}, {"step": 5e-8, "error": None}])):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "attempts.json").write_text(json.dumps(attempts))
    found = unit_characterisation.start_attempts(tmp_path)
    assert found["runs"] == 2 and list(found["retried"]) == ["b/start"]
    (tmp_path / "a/start/attempts.json").write_text("[]")
    with pytest.raises(measure.MeasureError, match="no attempts"):
        unit_characterisation.start_attempts(tmp_path)


def raw_results(values):
    return {"raw": {f"tt_seed{seed}": {"iout": value} for seed, value in enumerate(values, 1)}}


def test_raw_spread_is_three_sigma_of_every_seed():
    values = [(-1) ** seed * 10e-9 for seed in range(unit_characterisation.SAMPLES)]
    assert unit_characterisation.raw_spread(raw_results(values), "tt") == pytest.approx(
        3 * statistics.stdev(values))


@pytest.mark.parametrize("broken", [{"error": "MeasureError: node 2 sits at 3.44 V"}, None, {}])
def test_raw_spread_with_a_failed_seed_fails(broken):
    # the seed that did not solve may be the one outside the aux range, so 29 of 30 is no figure
    results = raw_results([seed * 1e-9 for seed in range(unit_characterisation.SAMPLES)])
    if broken is None:
        del results["raw"]["tt_seed28"]
    else:
        results["raw"]["tt_seed28"] = broken
    with pytest.raises(measure.MeasureError, match="28"):
        unit_characterisation.raw_spread(results, "tt")
