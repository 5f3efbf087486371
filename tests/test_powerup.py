import math
import re

import numpy
import pytest

from aucgmc import filterbench, measure, state
from benchrecords import CODE, GRID, HALF, INN, US, VDD, VREF

TAU = 8 * US
P = filterbench.POWERUP


# SYNTHETIC POWER-UP RECORD
# Both hold nodes sit on their tie rail until the switches open and at VREF after it. The live unit holds OUT at
# VREF - G (INP - INN + Vos), and OUT follows it as a first-order response of TAU through every change.
def powerup_record(gains: dict, offsets: dict, hold_start: int = 0, tied: float | None = None) -> dict:
    t = numpy.linspace(0, P["length"], round(P["length"] / GRID) + 1)
    difference = numpy.zeros_like(t)
    probe = filterbench.probe_step(CODE)
    for on, off in P["probes"]:
        difference[(t > on + HALF) & (t < off + HALF)] = probe
    live_b = numpy.searchsorted(P["edges"], t - HALF) % 2 == 1
    target = numpy.where(live_b, VREF - gains["b"] * (difference + offsets["b"]),
                         VREF - gains["a"] * (difference + offsets["a"]))
    out = target.copy()
    for k in range(1, len(t)):
        out[k] = target[k] + (out[k - 1] - target[k]) * math.exp(-(t[k] - t[k - 1]) / TAU)

    closed = t <= P["release"] + HALF
    rail = VDD if hold_start else 0.0
    hold = numpy.where(closed, rail if tied is None else tied, VREF)
    tie = numpy.where(closed, 1.0, 0.0)
    columns = dict(out=out, inp=INN + difference, inn=INN, vref=VREF, clk=VDD, n2_a=INN, n2_b=INN, hold_a=hold,
                   hold_b=hold, idd=-20e-6, tie_high=tie * hold_start, tie_low=tie * (1 - hold_start))
    return {"x": t, **{name: numpy.broadcast_to(value, t.shape).astype(float) for name, value in columns.items()}}


def figures(record: dict) -> dict:
    return filterbench.powerup_figures(record, VDD, CODE)


# OFFSET AND GAIN
@pytest.mark.parametrize("offsets, worse", [(dict(a=0.3e-3, b=-0.5e-3), -0.5), (dict(a=-0.5e-3, b=0.3e-3), -0.5)])
def test_worse_unit_is_picked_in_both_orders(offsets, worse):
    found = figures(powerup_record(dict(a=0.98, b=0.99), offsets))
    assert found["startup_offset_mv"] == pytest.approx(abs(worse), abs=2e-3)
    assert found["startup_offset_a_mv"] == pytest.approx(offsets["a"] * 1e3, abs=2e-3)
    assert found["startup_offset_b_mv"] == pytest.approx(offsets["b"] * 1e3, abs=2e-3)


def test_gain_and_offset_against_hand_values():
    # OUT - VREF = -0.98 * 0.4 mV in unit A's reading, so the input-referred offset is +0.4 mV
    found = figures(powerup_record(dict(a=0.98, b=1.02), dict(a=0.4e-3, b=0.0)))
    assert found["gain_a"] == pytest.approx(0.98, rel=1e-3)
    assert found["gain_b"] == pytest.approx(1.02, rel=1e-3)
    assert found["startup_offset_a_mv"] == pytest.approx(0.4, abs=2e-3)


def test_a_gain_that_is_not_inverting_fails():
    with pytest.raises(filterbench.BenchError, match="not inverting"):
        figures(powerup_record(dict(a=-0.98, b=0.98), dict(a=0.0, b=0.0)))


# HOLD TIES
@pytest.mark.parametrize("hold_start, rail", [(0, 0.0), (1, VDD)])
def test_tied_hold_nodes_are_printed(hold_start, rail):
    found = figures(powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0), hold_start=hold_start))
    assert found["hold_tied_a_v"] == pytest.approx(rail)
    assert found["hold_tied_b_v"] == pytest.approx(rail)


@pytest.mark.parametrize("away, fails", [(filterbench.HOLD_TIED * 1.05, True), (filterbench.HOLD_TIED * 0.95, False)])
def test_hold_node_just_away_from_vdd_when_its_switch_opens(away, fails):
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0), hold_start=1, tied=VDD - away)
    if fails:
        with pytest.raises(filterbench.BenchError, match="when its switch to 3.3 V opens"):
            figures(record)
    else:
        assert figures(record)["hold_tied_a_v"] == pytest.approx(VDD - away)


def test_a_run_without_a_tie_fails():
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0))
    record["tie_low"] = numpy.zeros_like(record["x"])
    with pytest.raises(filterbench.BenchError, match="no bench switch"):
        figures(record)


def test_ties_to_both_rails_fail():
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0))
    record["tie_high"] = record["tie_low"].copy()
    with pytest.raises(filterbench.BenchError):
        figures(record)


# RECORD
def test_a_record_without_its_tie_columns_fails():
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0))
    del record["tie_high"]
    with pytest.raises(filterbench.BenchError, match="tie_high"):
        figures(record)


def test_a_short_record_fails():
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0))
    kept = record["x"] < P["length"] - 20 * US
    with pytest.raises(filterbench.BenchError, match="stopped"):
        figures({name: values[kept] for name, values in record.items()})


def test_a_hold_node_outside_the_rails_fails():
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.0, b=0.0))
    record["hold_b"] = record["hold_b"].copy()
    record["hold_b"][-5] = VDD + state.RAIL_MARGIN + 0.01
    with pytest.raises(state.RailError, match="hold_b"):
        figures(record)


def test_post_reads_the_files_and_fails_on_a_garbled_record(tmp_path):
    record = powerup_record(dict(a=0.98, b=0.98), dict(a=0.1e-3, b=-0.2e-3))
    names = filterbench.POWERUP_COLUMNS
    rows = numpy.column_stack([record["x"]] + [record[name] for name in names])
    numpy.savetxt(tmp_path / "data.txt", rows, header=" ".join(["time", *names]), comments="")
    nodes = "\n".join([f".ic v(vdd)={VDD}", f".ic v(inn)={INN}", f".ic v(xf.xua.n2)={INN}", f".ic v(xf.xub.n2)={INN}"])
    for name in ("first.ic", "last.ic"):
        (tmp_path / name).write_text(nodes + "\n")
    assert filterbench.post("powerup", tmp_path, CODE)["startup_offset_mv"] == pytest.approx(0.2, abs=2e-3)

    text = (tmp_path / "data.txt").read_text().splitlines()
    text[100] = text[100].replace(" ", " x", 1)
    (tmp_path / "data.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        filterbench.post("powerup", tmp_path, CODE)


# DECK
def test_powerup_deck_ties_both_hold_nodes_and_releases_them():
    text = filterbench.deck("powerup", CODE)
    assert ".param hold_start=0\n" in text
    for line in ("STIEHA vdd xf.hold_a tie_high 0 tie_switch", "STIEHB vdd xf.hold_b tie_high 0 tie_switch",
                 "STIELA xf.hold_a 0 tie_low 0 tie_switch", "STIELB xf.hold_b 0 tie_low 0 tie_switch"):
        assert line in text
    release = re.search(r"^VTIEH tie_high 0 pwl\(0 \{hold_start_run\} (\S+) \{hold_start_run\} (\S+) 0\)$", text, re.M)
    assert float(release.group(1)) == pytest.approx(P["release"])
    assert "optran" in text
    assert "wrdata data.txt " + " ".join(filterbench.POWERUP_COLUMNS) in text


def test_other_decks_have_no_ties():
    for bench in ("pingpong", "step", "supply"):
        assert "tie_switch" not in filterbench.deck(bench, CODE)


def test_powerup_reads_fall_in_the_right_live_phases():
    # CLK is high from the start, so unit A is live before the first edge and after the second
    edges = P["edges"]
    assert edges[0] < P["offset_b"][0] < P["offset_b"][1] < edges[1] < P["offset_a"][0]
    assert P["gain_b"].times()[-1] < edges[1] - 300 * US
    assert all(off <= P["length"] * (1 + 1e-9) for _, off in P["probes"])
