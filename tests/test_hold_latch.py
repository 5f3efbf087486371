import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import hold_latch  # noqa: E402
from aucgmc import measure, state  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hold_latch"
COLUMNS = [f"v({node})" for node in hold_latch.CHECKS] + ["iaux"]
RELEASE, REFERENCE, BAND, WINDOW = 60e-6, 1.3, 1e-3, 500e-6


def record(name: str) -> dict:
    return measure.read_wrdata(CASES / name, COLUMNS)


def decide(name: str, reference: float = REFERENCE) -> dict:
    table = record(name)
    return hold_latch.settling(table["x"], table["v(hold)"], RELEASE, reference, BAND, WINDOW)


# SETTLING DECISION

def test_exponential_settles_at_the_hand_time():
    # 4.2 V down to 1.3 V with tau = 20 us enters 1 mV after 20 us * ln(2.9 / 0.001) = 159.4 us
    figures = decide("exponential.txt")
    assert figures["settled"]
    assert figures["settle_time"] == pytest.approx(20e-6 * math.log(2.9 / 1e-3), rel=0.01)


def test_entry_just_inside_the_half_period_settles():
    figures = decide("edge_499us.txt")
    assert figures["settled"]
    assert figures["settle_time"] == pytest.approx(499e-6, abs=1e-9)


def test_entry_just_past_the_half_period_does_not_settle():
    figures = decide("edge_501us.txt")
    assert not figures["settled"]
    assert figures["settle_time"] is None
    assert figures["end_error"] == pytest.approx(BAND * 1.1, rel=1e-6)


def test_hold_that_stays_at_a_latch_does_not_settle():
    figures = decide("latch.txt")
    assert not figures["settled"]
    assert figures["end_error"] == pytest.approx(3.14 - REFERENCE)


def test_hold_that_leaves_the_band_after_the_half_period_does_not_settle():
    assert not decide("leaves_again.txt")["settled"]


def test_reference_on_the_wrong_side_does_not_settle():
    # the same record measured against a reference 2 mV away never enters the band
    assert not decide("exponential.txt", REFERENCE + 2e-3)["settled"]


def test_record_ending_before_the_half_period_fails():
    with pytest.raises(hold_latch.LatchError, match="before the half period ends"):
        decide("short.txt")


def test_release_outside_the_record_fails():
    table = record("exponential.txt")
    with pytest.raises(hold_latch.LatchError, match="outside the record"):
        hold_latch.settling(table["x"], table["v(hold)"], 1e-3, REFERENCE, BAND, WINDOW)


@pytest.mark.parametrize("band, window", [(0.0, WINDOW), (-1e-3, WINDOW), (BAND, 0.0)])
def test_band_and_window_must_be_positive(band, window):
    table = record("exponential.txt")
    with pytest.raises(hold_latch.LatchError):
        hold_latch.settling(table["x"], table["v(hold)"], RELEASE, REFERENCE, band, window)


@pytest.mark.parametrize("reference", [math.nan, "1.3x"])
def test_garbled_reference_fails(reference):
    table = record("exponential.txt")
    with pytest.raises(measure.MeasureError):
        hold_latch.settling(table["x"], table["v(hold)"], RELEASE, reference, BAND, WINDOW)


def test_time_that_does_not_rise_fails():
    table = record("exponential.txt")
    t = table["x"].copy()
    t[[10, 11]] = t[[11, 10]]
    with pytest.raises(measure.MeasureError, match="rise"):
        hold_latch.settling(t, table["v(hold)"], RELEASE, REFERENCE, BAND, WINDOW)


@pytest.mark.parametrize("name", ["garbled.txt", "no_aux_column.txt", "missing.txt"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(measure.MeasureError):
        record(name)


def test_summary_reads_the_end_of_the_half_period():
    figures = hold_latch.summary(record("latch.txt"), RELEASE, REFERENCE)
    assert figures["hold_end"] == pytest.approx(3.14)
    assert figures["iaux_end"] == pytest.approx(2e-9)
    assert not figures["settled"]


# SLOWEST SAMPLE

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_picks_the_longest_time_in_either_order(order):
    entries = dict(list({"seed 1": dict(settled=True, settle_time=20e-6),
                         "seed 2": dict(settled=True, settle_time=90e-6)}.items())[::order])
    assert hold_latch.slowest(entries) == ("seed 2", 90e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_puts_an_unsettled_sample_first_in_either_order(order):
    entries = dict(list({"seed 1": dict(settled=True, settle_time=400e-6),
                         "seed 2": dict(settled=False, settle_time=None)}.items())[::order])
    assert hold_latch.slowest(entries) == ("seed 2", math.inf)


@pytest.mark.parametrize("entries", [{}, {"seed 1": {"error": "no reference hold voltage"}},
                                     {"seed 1": dict(settled=True, settle_time=20e-6), "seed 2": {"error": "x"}}])
def test_slowest_fails_on_no_entries_or_a_failed_one(entries):
    with pytest.raises(hold_latch.LatchError):
        hold_latch.slowest(entries)


# AUX CURRENT PROBES

NETLIST = """\
.subckt gmc_aux APLUS AMINUS REF NA PA VDD VSS
XMNA0 nl APLUS tab VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20.0
XMP1 REF VSS nl VDD sky130_fd_pr__pfet_g5v0d10v5 W=6.0 L=1.0
XMSR0 REF dump VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=8.0
.ends gmc_aux
"""


def test_aux_devices_are_the_ones_draining_into_ref():
    assert hold_latch.aux_devices(NETLIST) == [("xmp1", "pfet"), ("xmsr0", "nfet")]


def test_aux_current_takes_the_pfet_in_and_the_nfet_out():
    vectors, expression = hold_latch.aux_expression(hold_latch.aux_devices(NETLIST))
    assert expression == f"(0 + {vectors[0]} - {vectors[1]})"
    assert "xmp1.msky130_fd_pr__pfet" in vectors[0]


def test_ammeter_copy_moves_every_ref_drain_behind_the_source():
    copy = hold_latch.with_ammeter(NETLIST)
    assert hold_latch.AMMETER in copy
    assert hold_latch.aux_devices(copy, "ref_probe") == [("xmp1", "pfet"), ("xmsr0", "nfet")]
    assert "XMNA0 nl APLUS" in copy


@pytest.mark.parametrize("text, message", [
    ("* no aux here\n", "no gmc_aux"),
    (NETLIST.replace("REF NA", "OUT NA", 1), "not APLUS AMINUS REF"),
    (NETLIST.replace("XMP1 REF", "XMP1 ref2").replace("XMSR0 REF", "XMSR0 ref2"), "no device"),
    (NETLIST.replace("pfet_g5v0d10v5 W=6.0", "res_xhigh_po W=6.0"), "neither"),
])
def test_garbled_aux_netlist_fails(text, message):
    with pytest.raises(hold_latch.LatchError, match=message):
        hold_latch.aux_devices(text)


# DECK

def test_powerup_deck_ties_the_hold_node_and_ramps_every_source(tmp_path):
    netlist = tmp_path / "unit.spice"
    netlist.write_text(NETLIST)
    text = hold_latch.deck("powerup", netlist, "ss_cold_4v2", 3, hold=3.14, tstop=660e-6)
    assert "VDD vdd 0 pwl(0 0 5e-05 4.2)" in text
    assert "VSET hold_set 0 pwl(0 0 5e-05 3.14)" in text
    assert "STIE hold_set hold tie 0 tie_switch" in text
    assert "uic" in text and ".option seed=3" in text


def test_deck_at_an_unknown_corner_fails(tmp_path):
    netlist = tmp_path / "unit.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(KeyError):
        hold_latch.deck("powerup", netlist, "nokit", 3, hold=3.14, tstop=660e-6)


# HAND ESTIMATE

def test_hand_time_of_a_linear_sweep_is_first_order():
    # I = -gma (V - V0) all the way gives C / gma * ln((start - V0) / band)
    a_minus = [0.0 + 0.02 * k for k in range(211)]
    gma, zero, capacitance = 0.5e-6, 1.3, 4.5e-12
    current = [-gma * (v - zero) for v in a_minus]
    time = hold_latch.hand_settle_time(a_minus, current, zero, gma, capacitance, 4.2)
    assert time == pytest.approx(capacitance / gma * math.log((4.2 - zero) / 1e-3), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_hand_time_reads_the_sweep_in_either_direction(order):
    a_minus = [0.02 * k for k in range(211)][::order]
    current = [-1e-6 if v > 1.3 else 1e-6 for v in a_minus]
    time = hold_latch.hand_settle_time(a_minus, current, 1.3, 0.5e-6, 4.5e-12, 4.2)
    # 2.8 V at 1 uA on 4.5 pF is 12.6 us, then 4.6 time constants of 9 us
    assert time == pytest.approx(4.5e-12 * 2.8 / 1e-6 + 9e-6 * math.log(100), rel=1e-3)


def test_hand_time_fails_where_the_sweep_pushes_the_wrong_way():
    a_minus = [0.02 * k for k in range(211)]
    current = [1e-6 for v in a_minus]
    with pytest.raises(hold_latch.LatchError, match="does not pull"):
        hold_latch.hand_settle_time(a_minus, current, 1.3, 0.5e-6, 4.5e-12, 4.2)


@pytest.mark.parametrize("start", [1.35, 5.0])
def test_hand_time_fails_for_a_start_outside_the_sweep(start):
    a_minus = [0.02 * k for k in range(211)]
    with pytest.raises(hold_latch.LatchError, match="start"):
        hold_latch.hand_settle_time(a_minus, [-1e-6] * 211, 1.3, 0.5e-6, 4.5e-12, start)


# SETTLING LIMITS

@pytest.mark.parametrize("offset, settles", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_final_value_just_inside_or_past_the_band(offset, settles):
    assert decide("exponential.txt", REFERENCE + offset)["settled"] is settles


def _flat_record(end: float) -> tuple[list[float], list[float]]:
    t = [k * 1e-6 for k in range(int(round(end * 1e6)))] + [end]
    return t, [REFERENCE] * len(t)


def test_record_ending_at_the_half_period_is_read():
    t, hold = _flat_record(RELEASE + WINDOW)
    assert hold_latch.settling(t, hold, RELEASE, REFERENCE, BAND, WINDOW)["settle_time"] == 0.0


def test_record_ending_just_before_the_half_period_fails():
    t, hold = _flat_record(RELEASE + WINDOW - 1e-9)
    with pytest.raises(hold_latch.LatchError, match="before the half period ends"):
        hold_latch.settling(t, hold, RELEASE, REFERENCE, BAND, WINDOW)


@pytest.mark.parametrize("release, fails", [(0.0, False), (-1e-9, True), (660e-6 - 1e-9, False), (660e-6, True)])
def test_release_at_the_ends_of_the_record(release, fails):
    t, hold = _flat_record(660e-6)
    if fails:
        with pytest.raises(hold_latch.LatchError, match="outside the record"):
            hold_latch.settling(t, hold, release, REFERENCE, BAND, 1e-9)
    else:
        hold_latch.settling(t, hold, release, REFERENCE, BAND, 1e-9)


def test_hold_record_with_a_gap_fails():
    table = record("exponential.txt")
    hold = table["v(hold)"].copy()
    hold[40] = math.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        hold_latch.settling(table["x"], hold, RELEASE, REFERENCE, BAND, WINDOW)


# TRANSIENT CHECKS

STATE = ".ic v(hold) = 1.3\n.ic v(xu.n2) = 1.0\n"
TSTOP = 660e-6


def fake_run(tend: float = TSTOP, state: str = STATE, data: str | None = None):
    text = data if data is not None else (CASES / "exponential.txt").read_text()

    def run(deck, folder, expect=(), timeout=0):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("release.ic", "end.ic"):
            (folder / name).write_text(state)
        (folder / hold_latch.DATA).write_text(text)
        return {"tend": tend}

    return run


def with_probe(column: str, value: float) -> str:
    lines = (CASES / "exponential.txt").read_text().splitlines()
    index = lines[0].split().index(column)
    fields = lines[20].split()
    fields[index] = f"{value:.9e}"
    lines[20] = " " + " ".join(fields)
    return "\n".join(lines) + "\n"


def run_transient(tmp_path, monkeypatch, **fake):
    monkeypatch.setattr(hold_latch.ngspice, "run", fake_run(**fake))
    return hold_latch.transient(tmp_path, "* deck", "ss_cold_4v2", TSTOP, ["release.ic", "end.ic"])


def test_transient_that_reaches_its_end_is_read(tmp_path, monkeypatch):
    run = run_transient(tmp_path, monkeypatch)
    assert run["table"]["x"][-1] == pytest.approx(TSTOP)


def test_transient_stopped_just_short_fails(tmp_path, monkeypatch):
    with pytest.raises(hold_latch.LatchError, match="stopped at"):
        run_transient(tmp_path, monkeypatch, tend=TSTOP * (1 - 2e-6))


@pytest.mark.parametrize("value, fails", [(4.2 + 0.4, False), (4.2 + 0.6, True), (-0.4, False), (-0.6, True)])
def test_probed_node_just_past_the_rails_fails(tmp_path, monkeypatch, value, fails):
    data = with_probe("v(xu.g)", value)
    if fails:
        with pytest.raises(state.RailError, match="xu.g"):
            run_transient(tmp_path, monkeypatch, data=data)
    else:
        run_transient(tmp_path, monkeypatch, data=data)


@pytest.mark.parametrize("value, fails", [(4.2 + 0.4, False), (4.2 + 0.6, True)])
def test_state_node_just_past_the_rails_fails(tmp_path, monkeypatch, value, fails):
    text = STATE + f".ic v(xu.xbn.n4) = {value}\n"
    if fails:
        with pytest.raises(state.RailError, match="xu.xbn.n4"):
            run_transient(tmp_path, monkeypatch, state=text)
    else:
        run_transient(tmp_path, monkeypatch, state=text)


@pytest.mark.parametrize("text", ["", ".ic v(hold) = x\n"])
def test_missing_or_garbled_state_fails(tmp_path, monkeypatch, text):
    with pytest.raises(measure.MeasureError):
        run_transient(tmp_path, monkeypatch, state=text)


# RETRY OF A START OUTSIDE THE RAILS

def run_powerup(tmp_path, monkeypatch, outcomes: list) -> tuple[dict, list[str]]:
    decks = []

    def run(folder, text, corner, tstop, states):
        decks.append(text)
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return {"table": outcome}

    netlist = tmp_path / "unit.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(hold_latch, "transient", run)
    return hold_latch.powerup(tmp_path, netlist, "ss_cold_4v2", 3, None), decks


def test_start_outside_the_rails_passes_on_its_retry(tmp_path, monkeypatch):
    result, decks = run_powerup(tmp_path, monkeypatch, [state.RailError("xu.xbn.n3 at 6.359 V"), {"x": []}])
    assert result["retry"] == "xu.xbn.n3 at 6.359 V"
    assert result["tied"] == 4.2
    assert f"tran {hold_latch.TMAX / 25:g} " in decks[1] and f" {hold_latch.TMAX / 5:g} uic" in decks[1]


def test_start_outside_the_rails_twice_is_voided(tmp_path, monkeypatch):
    with pytest.raises(state.RailError, match="13.68 V"):
        run_powerup(tmp_path, monkeypatch, [state.RailError("14.99 V"), state.RailError("xu.xbn.n4 at 13.68 V")])


def test_start_that_stops_short_is_not_retried(tmp_path, monkeypatch):
    with pytest.raises(hold_latch.LatchError, match="stopped"):
        run_powerup(tmp_path, monkeypatch, [hold_latch.LatchError("the transient stopped at 12.0 us"), {"x": []}])


# HAND ESTIMATE LIMITS

@pytest.mark.parametrize("start, fails", [(1.4, True), (1.4 + 1e-6, False), (4.2, False), (4.2 + 1e-6, True)])
def test_hand_start_at_the_ends_of_its_range(start, fails):
    a_minus = [0.02 * k for k in range(211)]
    current = [-1e-6 if v > 1.3 else 1e-6 for v in a_minus]
    if fails:
        with pytest.raises(hold_latch.LatchError, match="start"):
            hold_latch.hand_settle_time(a_minus, current, 1.3, 0.5e-6, 4.5e-12, start)
    else:
        assert hold_latch.hand_settle_time(a_minus, current, 1.3, 0.5e-6, 4.5e-12, start) > 0


def test_hand_time_fails_where_the_sweep_current_just_turns():
    # pulls down everywhere but at one sweep point near the top, where it pushes by 1 pA
    a_minus = [0.02 * k for k in range(211)]
    current = [-1e-6] * 211
    current[200] = 1e-12
    with pytest.raises(hold_latch.LatchError, match="does not pull"):
        hold_latch.hand_settle_time(a_minus, current, 1.3, 0.5e-6, 4.5e-12, 4.2)
