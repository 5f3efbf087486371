import re
import shutil
from pathlib import Path

import pytest

from aucgmc import corners, filterbench, measure, ngspice, scaledrun, segments

CASES = Path(__file__).resolve().parent / "cases" / "scaledrun"
ROWS = scaledrun.limits()
FACTORS = {name: segments.body_factor(corners.CORNERS[name].temp, corners.CORNERS[name].res) for name in scaledrun.CORNERS}


def met_figures(changes: dict | None = None) -> dict:
    """Figures well inside every row at both corners, with changes as {(corner, row): value}."""
    changes = changes or {}
    figures = {}
    for corner in scaledrun.CORNERS:
        figures[corner] = {}
        for row, limit in ROWS.items():
            inside = limit.bound * (1.2 if limit.pick == "min" else 0.8)
            figures[corner][limit.key] = changes.get((corner, row), inside)
    return figures


def verdicts(figures: dict, open_rows: dict | None = None) -> dict:
    return {verdict["row"]: verdict for verdict in scaledrun.judge(ROWS, figures, open_rows or {})}


# LIMITS FROM THE SPECIFICATION

def test_limits_follow_the_specification_rows():
    assert {row: (limit.key, limit.pick) for row, limit in ROWS.items()} == {
        "bw_fastest": ("step.bw_fastest_khz", "min"),
        "bw_slowest": ("step.bw_slowest_khz", "max"),
        "supply": ("supply.idd_ua", "max"),
    }


@pytest.mark.parametrize("name, message", [
    ("limits_garbled.toml", "not TOML"),
    ("limits_missing_row.toml", "0 rows named 'supply'"),
    ("limits_both_sides.toml", "exactly one of min and max"),
    ("limits_no_bench.toml", "is not BENCH.FIGURE"),
    ("limits_text_bound.toml", "is not a number"),
    ("no_such_limits.toml", "cannot read the limits"),
])
def test_missing_or_garbled_limits_fail(name, message):
    with pytest.raises(scaledrun.ScaledError, match=re.escape(message)):
        scaledrun.limits(CASES / name)


def test_two_sided_limit_has_no_single_bound():
    limit = scaledrun.Limit("gain", "step", "gain_mid", 9.5, 10.5, "V/V")
    assert limit.text() == "9.5 to 10.5 V/V"
    assert (limit.margin(9.6), limit.margin(10.6)) == pytest.approx((0.1, -0.1))
    with pytest.raises(scaledrun.ScaledError, match="both sides"):
        limit.bound


# JUDGING

@pytest.mark.parametrize("row", sorted(ROWS))
@pytest.mark.parametrize("corner", scaledrun.CORNERS)
def test_just_past_each_limit_fails(row, corner):
    limit = ROWS[row]
    past = limit.bound * (1 - 1e-4 if limit.pick == "min" else 1 + 1e-4)
    verdict = verdicts(met_figures({(corner, row): past}))[row]
    assert verdict["status"] == "fail"
    assert (verdict["corner"], verdict["value"]) == (corner, past)


@pytest.mark.parametrize("row", sorted(ROWS))
def test_exactly_at_each_limit_passes(row):
    verdict = verdicts(met_figures({(corner, row): ROWS[row].bound for corner in scaledrun.CORNERS}))[row]
    assert verdict["status"] == "pass"


@pytest.mark.parametrize("worse", scaledrun.CORNERS)
@pytest.mark.parametrize("row", sorted(ROWS))
def test_worse_corner_is_picked_in_both_orders(row, worse):
    limit = ROWS[row]
    better = next(corner for corner in scaledrun.CORNERS if corner != worse)
    step = 0.05 if limit.pick == "min" else -0.05
    changes = {(worse, row): limit.bound * (1 + step), (better, row): limit.bound * (1 + 3 * step)}
    verdict = verdicts(met_figures(changes))[row]
    assert verdict["status"] == "pass"
    assert (verdict["corner"], verdict["value"]) == (worse, limit.bound * (1 + step))


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "5.2", True])
def test_missing_or_garbled_figure_fails(value):
    figures = met_figures()
    if value is None:
        del figures["ff_hot"]["supply.idd_ua"]
    else:
        figures["ff_hot"]["supply.idd_ua"] = value
    result = verdicts(figures, {"supply": "the bias branch is being resized"})
    assert result["supply"]["status"] == "no figure"
    text, passed = scaledrun.report(list(result.values()), {}, [])
    assert not passed
    assert "fail supply: no figure at ff_hot" in text
    assert text.splitlines()[-1] == "SCALED FAIL"


def test_missing_corner_fails():
    figures = met_figures()
    del figures["ss_cold"]
    result = verdicts(figures)
    assert {verdict["status"] for verdict in result.values()} == {"no figure"}


def test_pending_row_covers_a_miss():
    open_rows = scaledrun.pending(CASES / "pending_supply.txt")
    assert list(open_rows) == ["supply"]
    result = verdicts(met_figures({("ff_hot", "supply"): 61.3}), open_rows)
    assert result["supply"]["status"] == "pending"
    text, passed = scaledrun.report(list(result.values()), {}, [])
    assert passed
    assert "open supply: 61.3 uA at ff_hot" in text
    assert text.splitlines()[-1] == "SCALED OPEN"


def test_stale_pending_row_fails():
    open_rows = scaledrun.pending(CASES / "pending_supply.txt")
    result = verdicts(met_figures(), open_rows)
    assert result["supply"]["status"] == "stale"
    text, passed = scaledrun.report(list(result.values()), {}, [])
    assert not passed
    assert "stale supply" in text
    assert text.splitlines()[-1] == "SCALED FAIL"


def test_pending_row_leaves_other_rows_judged():
    open_rows = scaledrun.pending(CASES / "pending_supply.txt")
    result = verdicts(met_figures({("ff_hot", "supply"): 61.3, ("ss_cold", "bw_fastest"): 4.9}), open_rows)
    assert (result["supply"]["status"], result["bw_fastest"]["status"]) == ("pending", "fail")


@pytest.mark.parametrize("name, message", [
    ("pending_unknown_row.txt", "names no row of the scaled run"),
    ("pending_short_reason.txt", "three words or more"),
    ("pending_twice.txt", "listed twice"),
])
def test_garbled_pending_rows_fail(name, message):
    with pytest.raises(scaledrun.ScaledError, match=message):
        scaledrun.pending(CASES / name)


def test_pending_row_with_a_tab_is_read():
    assert scaledrun.pending(CASES / "pending_tab.txt") == {"bw_slowest": "the slowest code is being retrimmed at ff_hot"}


def test_project_pending_list_is_read():
    assert set(scaledrun.pending()) <= set(scaledrun.ROWS)


def test_no_pending_file_means_no_open_rows():
    assert scaledrun.pending(CASES / "no_such_pending") == {}


def test_report_passes_and_ends_with_the_verdict():
    text, passed = scaledrun.report(scaledrun.judge(ROWS, met_figures(), {}), {}, [])
    assert passed
    assert text.splitlines()[-1] == "SCALED PASS"


def test_run_error_fails_even_with_every_figure():
    text, passed = scaledrun.report(scaledrun.judge(ROWS, met_figures(), {}), {}, ["ff_hot segment: no value"])
    assert not passed
    assert text.splitlines()[-2:] == ["error ff_hot segment: no value", "SCALED FAIL"]


# SCALE OF A RUN

@pytest.mark.parametrize("corner", scaledrun.CORNERS)
def test_printed_scale_is_the_corner_factor(corner):
    assert scaledrun.check_scale({"const.seg_scale_run": round(FACTORS[corner], 6)}, corner) == pytest.approx(FACTORS[corner], abs=1e-6)


@pytest.mark.parametrize("printed", [{}, {"const.seg_scale_run": 1.0}, {"seg_scale_run": 1.0},
                                     {"const.seg_scale_run": 1.181708, "seg_scale_run": 1.181708},
                                     {"const.seg_scale": 1.181708}])
def test_unscaled_or_missing_scale_fails(printed):
    with pytest.raises(scaledrun.ScaledError):
        scaledrun.check_scale(printed, "ss_cold")


def test_other_corner_scale_fails():
    with pytest.raises(scaledrun.ScaledError, match="body factor at 125 C, res low"):
        scaledrun.check_scale({"const.seg_scale_run": round(FACTORS["ss_cold"], 6)}, "ff_hot")


# BENCH OUTPUT

def test_run_output_gives_the_supply_figure():
    result = scaledrun.read_run("ff_hot", "supply", CASES / "supply_run", {"const.seg_scale_run": FACTORS["ff_hot"]})
    assert result["figures"]["supply.idd_ua"] == pytest.approx(30.0, rel=1e-9)


def test_garbled_run_output_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        scaledrun.read_run("ff_hot", "supply", CASES / "garbled_run", {"const.seg_scale_run": FACTORS["ff_hot"]})
    result, error = scaledrun.attempt(scaledrun.read_run, "ff_hot", "supply", CASES / "garbled_run",
                                      {"const.seg_scale_run": FACTORS["ff_hot"]})
    assert result is None and "not a number" in error


# SEGMENT AGAINST THE MODEL CARD
# sheet * (l - 0.0592) / (0.69 - 0.056) * body factor, plus two heads of 188.2 / (weff + 1.41) * head scale
# * (1 + tc1 dT + tc2 dT^2), dT from 25 C
HAND = {
    "ss_cold": 2300 * 17.3558 / 0.634 * (1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2)
               + 2 * 188.2 / 2.044 * 1.125 * (1 + 4.3e-4 * 65 - 1.3e-5 * 65 ** 2),
    "ff_hot": 1700 * 17.3558 / 0.634 * (1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2)
              + 2 * 188.2 / 2.044 * 0.875 * (1 - 4.3e-4 * 100 - 1.3e-5 * 100 ** 2),
}


@pytest.mark.parametrize("corner", scaledrun.CORNERS)
def test_segment_hand_value(corner):
    assert scaledrun.check_segment(HAND[corner], corner)["hand"] == pytest.approx(HAND[corner], rel=1e-9)


@pytest.mark.parametrize("corner", scaledrun.CORNERS)
@pytest.mark.parametrize("ratio, fails", [(1.0019, False), (0.9981, False), (1.0021, True), (0.9979, True),
                                          (2.0, True), (0.5, True)])
def test_segment_tolerance(corner, ratio, fails):
    if fails:
        with pytest.raises(scaledrun.ScaledError, match="model card"):
            scaledrun.check_segment(HAND[corner] * ratio, corner)
    else:
        scaledrun.check_segment(HAND[corner] * ratio, corner)


@pytest.mark.parametrize("simulated", [float("nan"), -HAND["ff_hot"], 0.0, None])
def test_garbled_segment_value_fails(simulated):
    with pytest.raises(scaledrun.ScaledError, match="not a positive number"):
        scaledrun.check_segment(simulated, "ff_hot")


@pytest.mark.parametrize("corner", scaledrun.CORNERS)
def test_simulated_segment_meets_the_hand_value(tmp_path, corner):
    result = scaledrun.run_segment(corner, round(FACTORS[corner], 6), tmp_path)
    assert result["simulated"] == pytest.approx(HAND[corner], rel=scaledrun.SEGMENT_TOLERANCE)

    # a segment left at its 25 C body is what the sign-off corner simulates, and must fail
    with pytest.raises(scaledrun.ScaledError, match="model card"):
        scaledrun.run_segment(corner, 1.0, tmp_path)


# COMMAND LINE

def test_missing_netlist_fails(tmp_path, capsys):
    status = scaledrun.main(["--out", str(tmp_path), "--netlist", str(tmp_path / "gmc_lpf.spice")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert "no filter netlist" in lines[0]
    assert lines[-1] == "SCALED FAIL"


def test_garbled_limits_fail_before_any_run(tmp_path, capsys):
    status = scaledrun.main(["--out", str(tmp_path), "--limits", str(CASES / "limits_garbled.toml")])
    assert status == 1
    assert capsys.readouterr().out.splitlines()[-1] == "SCALED FAIL"
    assert not any(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "gmc_lpf.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    status = scaledrun.main(["--out", str(tmp_path / "out"), "--netlist", str(netlist)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert "ngspice is not on PATH" in lines[0]
    assert lines[-1] == "SCALED FAIL"


def test_failed_runs_give_no_figure(tmp_path, monkeypatch):
    def broken(deck, folder, expect=(), timeout=0):
        raise ngspice.SimulationError(None, "Timestep too small")

    monkeypatch.setattr(scaledrun.ngspice, "run", broken)
    netlist = tmp_path / "gmc_lpf.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setattr(scaledrun.filterbench, "inner_nodes", lambda text=None: [])
    figures, checked, errors = scaledrun.run_all(tmp_path / "out", netlist, jobs=2)
    assert figures == {corner: {} for corner in scaledrun.CORNERS}
    assert checked == {}
    assert len(errors) == 6 and all("Timestep too small" in error or "no seg_scale" in error for error in errors)


def test_crash_in_a_run_is_its_failure():
    result, error = scaledrun.attempt(lambda: {}["seg_scale_run"])
    assert result is None and error == "KeyError: 'seg_scale_run'"
