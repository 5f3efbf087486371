import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import filter_crossings as crossings  # noqa: E402
from aucgmc import scaledrun  # noqa: E402

CASES = ROOT / "tests" / "cases" / "filter_crossings"
ROWS = crossings.limits()


def figures(name: str) -> dict:
    return json.loads((CASES / name).read_text())


def met(changes: dict | None = None) -> dict:
    """The met case with changes as {(crossing, row): value}."""
    found = figures("figures_met.json")
    for (crossing, row), value in (changes or {}).items():
        found[crossing][ROWS[row].key] = value
    return found


# LIMITS FROM THE SPECIFICATION

def test_limits_follow_the_specification_rows():
    assert {row: (limit.key, limit.low, limit.high) for row, limit in ROWS.items()} == {
        "gain": ("step.gain_mid", 9.5, 10.5),
        "bw_fastest": ("step.bw_fastest_khz", 5.0, None),
        "bw_slowest": ("step.bw_slowest_khz", None, 1.0),
        "supply": ("supply.idd_ua", None, 60.0),
        "offset": ("pingpong.offset_mv", None, 1.0),
        "glitch": ("pingpong.glitch_mv", None, 10.0),
        "glitch_step": ("pingpong.glitch_step_v", 0.5, None),
    }


@pytest.mark.parametrize("name, rows, message", [
    ("limits_garbled.toml", ("gain",), "not TOML"),
    ("limits_missing_row.toml", crossings.ROWS, "0 rows named 'bw_fastest'"),
    ("limits_text_bound.toml", ("gain",), "min = '9.5' is not a number"),
    ("limits_crossed_bounds.toml", ("gain",), "min 10.5 is above max 9.5"),
    ("limits_no_bound.toml", ("gain",), "neither min nor max"),
    ("limits_unit_bench.toml", ("gain",), "bench 'unit' is not one of"),
    ("no_such_limits.toml", ("gain",), "cannot read the limits"),
])
def test_missing_or_garbled_limits_fail(name, rows, message):
    with pytest.raises(scaledrun.ScaledError, match=re.escape(message)):
        crossings.limits(CASES / name, rows)


# JUDGING

def test_met_case_passes_everywhere():
    verdicts = crossings.judge(ROWS, met())
    assert {verdict["status"] for crossing in verdicts.values() for verdict in crossing.values()} == {"pass"}
    assert crossings.passed(verdicts, [])


def _past(limit: scaledrun.Limit, side: str, factor: float) -> float:
    return limit.low * (1 - factor) if side == "low" else limit.high * (1 + factor)


SIDES = [(row, side) for row, limit in ROWS.items() for side in ("low", "high") if getattr(limit, side) is not None]


@pytest.mark.parametrize("row, side", SIDES)
def test_just_past_each_limit_misses(row, side):
    verdicts = crossings.judge(ROWS, met({("ss_cold_4v2", row): _past(ROWS[row], side, 1e-4)}))
    assert verdicts["ss_cold_4v2"][row]["status"] == "miss"
    assert verdicts["ff_hot_2v7"][row]["status"] == "pass"
    assert not crossings.passed(verdicts, [])


@pytest.mark.parametrize("row, side", SIDES)
def test_just_inside_each_limit_passes(row, side):
    verdicts = crossings.judge(ROWS, met({("ss_cold_4v2", row): _past(ROWS[row], side, -1e-4)}))
    assert verdicts["ss_cold_4v2"][row]["status"] == "pass"


@pytest.mark.parametrize("first, second", [(9.4, 10.3), (10.3, 9.4), (10.6, 9.8), (9.8, 10.6)])
def test_worst_gain_is_the_one_farther_past_its_side(first, second):
    verdicts = crossings.judge(ROWS, met({("ss_cold_3v3", "gain"): first, ("ff_hot_rc_high", "gain"): second}))
    name, value = crossings.worst(verdicts, ROWS)["gain"]
    assert value == (first if first in (9.4, 10.6) else second)
    assert name == ("ss_cold_3v3" if value == first else "ff_hot_rc_high")


@pytest.mark.parametrize("first, second", [(45.0, 61.0), (61.0, 45.0)])
def test_worst_supply_in_both_orders(first, second):
    verdicts = crossings.judge(ROWS, met({("ss_cold_3v3", "supply"): first, ("ff_hot_2v7", "supply"): second}))
    assert crossings.worst(verdicts, ROWS)["supply"] == (("ff_hot_2v7", 61.0) if second > first else ("ss_cold_3v3", 61.0))


# RUNS THAT GAVE NO FIGURE

def test_run_without_figures_shows_as_failed():
    verdicts = crossings.judge(ROWS, figures("figures_no_pingpong.json"))
    for row in ("offset", "glitch", "glitch_step"):
        assert verdicts["ff_hot_2v7"][row] == dict(value=None, status="failed")
        assert crossings.worst(verdicts, ROWS)[row] is None
    assert verdicts["ff_hot_2v7"]["supply"]["status"] == "pass"
    assert not crossings.passed(verdicts, [])
    text = crossings.table(ROWS, verdicts)
    assert text.count("no figure, failed") == 3
    assert "||" not in text.replace(" ", "")


def test_garbled_figures_fail():
    verdicts = crossings.judge(ROWS, figures("figures_garbled.json"))
    assert verdicts["ss_cold_4v2"]["gain"]["status"] == "failed"
    assert verdicts["ss_cold_4v2"]["supply"]["status"] == "failed"
    assert verdicts["ss_cold_rc_low"]["offset"]["status"] == "failed"


def test_missing_crossing_fails():
    found = met()
    del found["ss_cold_rc_low"]
    verdicts = crossings.judge(ROWS, found)
    assert {verdict["status"] for verdict in verdicts["ss_cold_rc_low"].values()} == {"failed"}


def test_no_crossings_is_not_a_pass():
    assert not crossings.passed({}, [])


def test_retry_figures_stand_and_both_errors_are_reported():
    records = figures("records_retry.json")
    found, errors = crossings.collect(records)
    assert found["ss_cold_4v2"]["step.gain_mid"] == 10.02
    assert "supply.idd_ua" not in found["ss_cold_4v2"]
    assert errors == [
        "ss_cold_4v2 step (first): xf.xua.xr1.x0.t1 reaches 6.120 V, outside 0 to 4.2 V",
        "ss_cold_4v2 supply (first): the transient stopped at 12.000 us of 130.000 us",
        "ss_cold_4v2 supply (half_ramp): the transient stopped at 14.000 us of 130.000 us",
    ]
    text, verdicts, ok = crossings.report(ROWS, records, ("ss_cold_4v2",))
    assert not ok
    assert verdicts["ss_cold_4v2"]["supply"]["status"] == "failed"
    assert verdicts["ss_cold_4v2"]["gain"]["status"] == "pass"
    assert text.endswith("CROSSINGS FAIL")


def test_log_counts():
    assert crossings.log_counts(CASES / "run_counts.log") == dict(iterations=9824, transient_iterations=5402,
                                                                  timepoints=1153, analysis_s=99.0777)
    assert crossings.log_counts(CASES / "no_such.log") == {}
