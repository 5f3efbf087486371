import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

import benchrecords
from aucgmc import filter as lpf, filterbench, linearity, measure, ngspice, segments, state, unit

CASES = Path(__file__).resolve().parent / "cases" / "linearity"
US = 1e-6
VDD = 3.3
INN = 1.0
GM = 1.28e-6  # A/V, the unit's transconductance at g = 64 near tt
BASE = dict(out=filterbench.VREF, inn=INN, vref=filterbench.VREF, n2_a=INN + 0.0037, n2_b=INN + 0.0036,
            hold_a=1.3461, hold_b=1.3456, idd=-25e-6)
LIMIT_RATIO = 10 ** (linearity.LIMIT_DB / 20)


# SYNTHETIC RECORD
# INP follows the deck's own PWL on a 0.5 us grid, CLK is taken from its edges, and the live unit's output
# current is a given function of INP - INN, optionally shifted by a lag that rising and falling ramps see
# with opposite signs.
def inp_wave(t: numpy.ndarray, sweep: float = linearity.SWEEP, vdd: float = VDD) -> numpy.ndarray:
    points = linearity.timeline(sweep)["inp"]
    values = [eval(value.strip("{}"), {}, dict(vdd=vdd, inn=INN)) for _, value in points]
    return numpy.interp(t, [time for time, _ in points], values)


def record(currents: dict, lag: float = 0.0, sweep: float = linearity.SWEEP, vdd: float = VDD) -> dict:
    p = linearity.timeline(sweep)
    t = numpy.round(numpy.arange(0, p["length"] + 0.25 * US, 0.5 * US), 12)
    inp = inp_wave(t, sweep, vdd)
    rising = numpy.gradient(inp, t) > 0
    live_b = (t > p["edges"][0]) & (t <= p["edges"][1])
    x = inp - INN
    iout = numpy.where(live_b, currents["b"](x), currents["a"](x)) + numpy.where(rising, lag, -lag)
    clk = numpy.where(live_b, 0.0, vdd)
    table = {"x": t, **{name: numpy.full_like(t, value) for name, value in BASE.items()}}
    table.update(inp=inp, clk=clk, iout=iout)
    return table


def bowed(a: float):
    return lambda x: -GM * x + a * x ** 2


def hand_db(a: float, low: float = -INN, high: float = VDD - INN) -> float:
    """The least-squares line of a x^2 over a uniform sweep leaves h^2 / 3 at the middle and 2 h^2 / 3 at
    the ends (h half the sweep), so the ratio is |a| h / (3 |slope|) with slope -GM + 2 a (middle)."""
    middle, half = (low + high) / 2, (high - low) / 2
    return 20 * math.log10(abs(a) * half / (3 * abs(-GM + 2 * a * middle)))


def bow_for(ratio: float) -> float:
    """The a of bowed() that gives ratio, from hand_db solved for a."""
    middle, half = (VDD - 2 * INN) / 2, VDD / 2
    return 3 * ratio * GM / (half + 6 * ratio * middle)


# HAND VALUES
def test_quadratic_bow_gives_the_hand_value():
    a = 2.4e-9
    figures = linearity.figures(record(dict(a=bowed(a), b=bowed(a))), VDD)
    assert figures["nonlinearity_a_db"] == pytest.approx(hand_db(a), abs=0.02)
    assert figures["gm_a_ua_v"] == pytest.approx((GM - 2 * a * (VDD / 2 - INN)) * 1e6, rel=1e-4)
    assert figures["worst_inp_a_v"] in (pytest.approx(0.0, abs=1e-9), pytest.approx(VDD, abs=1e-9))


def test_lag_of_the_ramps_cancels_in_the_mean():
    a = 2.4e-9
    still = linearity.figures(record(dict(a=bowed(a), b=bowed(a))), VDD)
    lagged = linearity.figures(record(dict(a=bowed(a), b=bowed(a)), lag=20e-9), VDD)
    for name in ("gm_nonlinearity_db", "gm_a_ua_v", "linear_from_a_v", "linear_to_a_v"):
        assert lagged[name] == pytest.approx(still[name], abs=1e-6)


@pytest.mark.parametrize("scale, past", [(0.97, False), (1.03, True)])
def test_bow_just_inside_and_past_the_limit(scale, past):
    a = bow_for(scale * LIMIT_RATIO)
    figures = linearity.figures(record(dict(a=bowed(a), b=bowed(a))), VDD)
    assert (figures["gm_nonlinearity_db"] > linearity.LIMIT_DB) == past
    assert figures["gm_nonlinearity_db"] == pytest.approx(linearity.LIMIT_DB + 20 * math.log10(scale), abs=0.02)
    full = figures["linear_from_a_v"] == pytest.approx(0.0) and figures["linear_to_a_v"] == pytest.approx(VDD)
    assert full != past


def test_clipped_current_reads_poor_and_the_range_ends_at_the_clip():
    clip_inp = 2.6
    clipped = lambda x: -GM * numpy.minimum(x, clip_inp - INN)
    figures = linearity.figures(record(dict(a=clipped, b=bowed(1e-10))), VDD)
    assert figures["nonlinearity_a_db"] > -40
    assert figures["linear_from_a_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["linear_to_a_v"] == pytest.approx(clip_inp, abs=2 * linearity.RANGE_STEP)
    assert figures["linear_span_v"] == pytest.approx(figures["linear_to_a_v"], abs=1e-9)
    assert figures["n2_excursion_a_mv"] == pytest.approx(3.7, abs=1e-6)


@pytest.mark.parametrize("worse_unit", ["a", "b"])
def test_worse_unit_sets_the_row_figure(worse_unit):
    bows = dict(a=1e-9, b=1e-9)
    bows[worse_unit] = 4e-9
    figures = linearity.figures(record({name: bowed(a) for name, a in bows.items()}), VDD)
    other = "b" if worse_unit == "a" else "a"
    assert figures[f"nonlinearity_{worse_unit}_db"] == pytest.approx(hand_db(4e-9), abs=0.02)
    assert figures[f"nonlinearity_{other}_db"] == pytest.approx(hand_db(1e-9), abs=0.02)
    assert figures["gm_nonlinearity_db"] == figures[f"nonlinearity_{worse_unit}_db"]


@pytest.mark.parametrize("values, name", [(dict(a=-60.0, b=-70.0), "a"), (dict(a=-70.0, b=-60.0), "b")])
def test_worse_picks_the_higher_figure(values, name):
    assert linearity.worse(values) == (name, -60.0)


def test_worse_from_nothing_fails():
    with pytest.raises(filterbench.BenchError, match="no units"):
        linearity.worse({})


def test_nonlinearity_of_a_short_or_flat_sweep_fails():
    with pytest.raises(filterbench.BenchError, match="no deviation"):
        linearity.nonlinearity(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.0]))
    with pytest.raises(filterbench.BenchError, match="flat"):
        linearity.nonlinearity(numpy.linspace(0, 1, 11), numpy.full(11, 1e-6))


# RECORD CHECKS
def test_non_inverting_unit_fails():
    with pytest.raises(filterbench.BenchError, match="not inverting"):
        linearity.figures(record(dict(a=lambda x: GM * x + 1e-9 * x ** 2, b=bowed(1e-9))), VDD)


def test_exactly_straight_current_fails():
    with pytest.raises(filterbench.BenchError, match="to within rounding"):
        linearity.figures(record(dict(a=lambda x: -GM * x, b=lambda x: -GM * x)), VDD)


@pytest.mark.parametrize("direction, message", [("up", "does not rise"), ("down", "does not fall")])
def test_inp_that_stalls_in_a_sweep_fails(direction, message):
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)))
    start, stop = linearity.timeline()["sweeps"]["a"][direction]
    k = int(numpy.searchsorted(table["x"], (start + stop) / 2))
    table["inp"][k + 1] = table["inp"][k]
    with pytest.raises(filterbench.BenchError, match=message):
        linearity.figures(table, VDD)


def test_sweep_that_misses_a_rail_fails():
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)), vdd=VDD * 0.999)
    with pytest.raises(filterbench.BenchError, match=r"spans INP from 0\.0000 to 3\.2967 V, not 0 to 3\.3 V"):
        linearity.figures(table, VDD)


def test_record_that_stops_short_fails():
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)))
    kept = table["x"] < linearity.timeline()["length"] - 1 * US
    with pytest.raises(filterbench.BenchError, match="the transient stopped"):
        linearity.figures({name: values[kept] for name, values in table.items()}, VDD)


def test_sweep_with_too_few_samples_fails():
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)))
    start, stop = linearity.timeline()["sweeps"]["b"]["down"]
    kept = (table["x"] <= start) | (table["x"] >= stop) | (numpy.arange(len(table["x"])) % 8 == 0)
    with pytest.raises(filterbench.BenchError, match=r"falling sweep of unit B holds \d+ samples, fewer than 100"):
        linearity.figures({name: values[kept] for name, values in table.items()}, VDD)


@pytest.mark.parametrize("value, fails", [(VDD + 0.49, False), (VDD + 0.51, True)])
def test_node_in_the_record_just_inside_and_past_the_rails(value, fails):
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)))
    table["hold_b"][100] = value
    if fails:
        with pytest.raises(state.RailError, match="hold_b reaches 3.810 V"):
            linearity.figures(table, VDD)
    else:
        linearity.figures(table, VDD)


def test_node2_off_inn_before_a_sweep_fails():
    table = record(dict(a=bowed(1e-9), b=bowed(1e-9)))
    table["n2_a"][:] = INN + 0.06
    with pytest.raises(filterbench.BenchError, match="node 2 of unit A"):
        linearity.figures(table, VDD)


def test_record_columns_hold_those_that_the_record_check_reads():
    assert set(filterbench.COLUMNS) <= set(linearity.COLUMNS)


# POST AND COMMAND LINE
def run_folder(tmp_path: Path, first: str | None = "good.ic", last: str | None = "good.ic",
               data: str | dict | None = None) -> Path:
    return benchrecords.run_folder(tmp_path, CASES, linearity.COLUMNS, first, last, data)


def test_post_reads_a_written_run(tmp_path, capsys):
    a = 2.4e-9
    folder = run_folder(tmp_path, data=record(dict(a=bowed(a), b=bowed(1e-9))))
    assert linearity.post(folder)["gm_nonlinearity_db"] == pytest.approx(hand_db(a), abs=0.02)
    assert linearity.main(["post", "--folder", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gm_nonlinearity_db"]) == pytest.approx(hand_db(a), abs=0.02)
    assert {"gm_a_ua_v", "gm_b_ua_v", "nonlinearity_a_db", "nonlinearity_b_db", "linear_from_a_v",
            "linear_to_b_v", "linear_span_v"} <= set(lines)


def test_post_reads_signoff_dir_by_default(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, data=record(dict(a=bowed(2.4e-9), b=bowed(1e-9))))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert linearity.main(["post"]) == 0
    assert "gm_nonlinearity_db = " in capsys.readouterr().out


@pytest.mark.parametrize("first, last, data, error, message", [
    ("good.ic", "good.ic", None, measure.MeasureError, "cannot be read"),
    (None, "good.ic", "not_a_number.txt", measure.MeasureError, "no node state"),
    ("good.ic", None, "not_a_number.txt", measure.MeasureError, "no node state"),
    ("good.ic", "good.ic", "not_a_number.txt", measure.MeasureError, "not a number"),
    ("good.ic", "good.ic", "no_current.txt", measure.MeasureError, "header lists"),
    ("good.ic", "good.ic", "row_short.txt", measure.MeasureError, "line 3 has 11 columns, expected 12"),
    ("garbled.ic", "good.ic", "not_a_number.txt", measure.MeasureError, "is not a number"),
    ("no_node2.ic", "good.ic", "not_a_number.txt", filterbench.BenchError, "no node 2 of unit A"),
    ("no_vdd.ic", "good.ic", "not_a_number.txt", filterbench.BenchError, "no supply node vdd"),
])
def test_post_missing_or_garbled_input_fails(tmp_path, first, last, data, error, message):
    with pytest.raises(error, match=message):
        linearity.post(run_folder(tmp_path, first, last, data))


@pytest.mark.parametrize("first, last, error, message", [
    ("node2_past.ic", "good.ic", filterbench.BenchError, "node 2 of unit B sits at 1.051 V after the supply ramp"),
    ("rail_past.ic", "good.ic", state.RailError, "xf.xua.xr1.x0.t1 at 3.81 V"),
    ("good.ic", "rail_below.ic", state.RailError, "xf.xua.xr1.x0.t1 at -0.51 V"),
])
def test_post_start_and_end_state_past_the_limits_fail(tmp_path, first, last, error, message):
    table = record(dict(a=bowed(2.4e-9), b=bowed(1e-9)))
    with pytest.raises(error, match=re.escape(message)):
        linearity.post(run_folder(tmp_path, first, last, table))


def test_post_start_state_just_inside_the_limit_passes(tmp_path):
    table = record(dict(a=bowed(2.4e-9), b=bowed(1e-9)))
    assert linearity.post(run_folder(tmp_path, "node2_inside.ic", "good.ic", table))["gm_a_ua_v"] > 0


def test_command_line_on_a_garbled_folder_prints_nothing(tmp_path, capsys):
    assert linearity.main(["post", "--folder", str(run_folder(tmp_path, data="not_a_number.txt"))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("linearity: ")


# DECKS
def test_deck_keeps_the_signoff_parameters():
    text = linearity.deck()
    assert text.startswith("* gmc_lpf linearity: gain code 64, b = 0")
    assert ".param tscale_run={tscale}" in text
    assert ".param inn_high_run={inn_high}" in text
    assert ".include" not in text


def test_deck_holds_out_at_vref_and_records_its_current():
    text = linearity.deck()
    assert re.search(r"^VOUT out vref 0$", text, re.M)
    assert "let iout = i(vout)" in text
    assert not re.search(r"^C\S* out ", text, re.M)
    assert re.search(r"^VB\d b\d 0 0$", text, re.M)


def test_deck_ramps_inp_past_both_rails_with_corners_at_the_rails():
    text = linearity.deck()
    points = re.search(r"^VINP inp 0 pwl\((.*)\)$", text, re.M).group(1)
    pairs = {float(time): value for time, value in re.findall(r"(\S+) (\{[^}]*\}|\S+)", points)}
    p = linearity.timeline()
    for sweep in p["sweeps"].values():
        assert pairs[sweep["up"][0]] == "0" and pairs[sweep["up"][1]] == "{vdd}"
        assert pairs[sweep["down"][0]] == "{vdd}" and pairs[sweep["down"][1]] == "0"
    assert "{-0.06 * vdd}" in pairs.values() and "{(1 + 0.06) * vdd}" in pairs.values()


def test_incoming_unit_auto_zeroes_long_enough():
    p = linearity.timeline()
    assert p["edges"][1] - p["edges"][0] >= linearity.AUTOZERO
    assert p["sweeps"]["a"]["up"][0] > p["edges"][1] > p["sweeps"]["b"]["down"][1]


@pytest.mark.parametrize("code", [-1, 128, 64.5, True])
def test_deck_refuses_a_gain_code_out_of_range(code):
    with pytest.raises(ValueError, match="not a whole number"):
        linearity.deck(code)


def test_deck_gain_code_bits():
    levels = dict(re.findall(r"^VG(\d) g\d 0 (\S+)$", linearity.deck(0b1000001), re.M))
    assert levels == {"6": "{vdd}", "5": "0", "4": "0", "3": "0", "2": "0", "1": "0", "0": "{vdd}"}


# SIMULATION
# One run at tt on the schematic. gm = K(64) / R1 from the segment counts and the model card's segment,
# without the switch in series with R1 and the finite gain of A1, which the tolerance holds.
def test_gm_at_tt_matches_the_segment_counts(tmp_path):
    netlist = tmp_path / "gmc_lpf.spice"
    netlist.write_text(lpf.netlist())
    ngspice.run(linearity.deck(64, netlist, "tt"), tmp_path / "run", timeout=3600)
    figures = linearity.post(tmp_path / "run")
    r1 = unit.load()["strings"]["r1"] * segments.segment_ohms(27, body_tc=False)
    hand = (72 + 64) / 36 / r1 * 1e6
    for name in "ab":
        assert figures[f"gm_{name}_ua_v"] == pytest.approx(hand, rel=0.03)
    assert figures["gm_nonlinearity_db"] < -40
