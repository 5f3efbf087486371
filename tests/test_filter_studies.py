import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import filter_ci_time  # noqa: E402
import filter_results  # noqa: E402
from aucgmc import measure  # noqa: E402


RUSAGE = """Total elapsed time (seconds) = {seconds} 
Total iterations = {iterations}
Transient iterations = {transient}
Transient iterations for the last time point = 0
Transient timepoints = 601
Accepted timepoints = 447
Rejected timepoints = 250
Total analysis time (seconds) = {analysis}
Transient analysis time = {transient_s}
"""


def log(folder: Path, path: str, seconds: float | None, iterations: int = 4740) -> None:
    target = folder / path / "run.log"
    target.parent.mkdir(parents=True)
    lines = RUSAGE.format(seconds=seconds, iterations=iterations, transient=iterations - 1000,
                          analysis=0.9 * (seconds or 0), transient_s=0.6 * (seconds or 0))
    target.write_text("Circuit: x\n" + (lines if seconds is not None else ""))


def test_runs_are_grouped_into_sample_sets(tmp_path):
    log(tmp_path, "spec/pingpong/tt_sample_1", 30.0)
    log(tmp_path, "spec/pingpong/tt_sample_2", 50.0)
    log(tmp_path, "spec/pingpong/tt", 40.0)
    log(tmp_path, "faults/swapped/run/spec/pingpong/tt_sample_1", 20.0)
    sets = filter_ci_time.runs(tmp_path)
    assert {key: [cost["elapsed_s"] for cost in costs] for key, costs in sets.items()} == {
        ("pingpong", "tt x samples"): [30.0, 50.0], ("pingpong", "tt"): [40.0],
        ("fault swapped: pingpong", "tt x samples"): [20.0]}
    rows, total = filter_ci_time.table(sets)
    assert total == 140.0
    samples = [row for row in rows if row["set"] == "tt x samples" and row["bench"] == "pingpong"][0]
    assert samples["runs"] == 2
    assert samples["s per run"] == "40"
    assert samples["largest s"] == "50"
    assert samples["start share"] == f"{1000 / 4740:.0%}"
    assert samples["points (rejected)"] == "447 (250)"
    assert samples["min on 2 cores"] == f"{80 / 2 / 60:.1f}"


@pytest.mark.parametrize("order", [(30.0, 50.0), (50.0, 30.0)])
def test_the_largest_run_is_found_in_either_order(tmp_path, order):
    for k, seconds in enumerate(order, 1):
        log(tmp_path, f"spec/pingpong/tt_sample_{k}", seconds)
    costs = filter_ci_time.runs(tmp_path)[("pingpong", "tt x samples")]
    assert filter_ci_time.largest(costs) == 50.0


def test_a_run_without_rusage_fails(tmp_path):
    log(tmp_path, "spec/step/tt", None)
    with pytest.raises(measure.MeasureError, match="no rusage or did not finish"):
        filter_ci_time.runs(tmp_path)
    assert filter_ci_time.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("line, garbled", [("Total iterations = 4740", "Total iterations = 47x0"),
                                           ("Rejected timepoints = 250", "Rejected timepoints = "),
                                           ("Transient iterations = 3740", "Transient iterations = 9740")])
def test_a_garbled_rusage_line_fails(tmp_path, line, garbled):
    log(tmp_path, "spec/step/tt", 40.0)
    path = tmp_path / "spec/step/tt/run.log"
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, garbled))
    with pytest.raises(measure.MeasureError, match="garbled|larger than the run"):
        filter_ci_time.runs(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no run logs"):
        filter_ci_time.runs(tmp_path)
    assert filter_ci_time.main([str(tmp_path)]) == 1


# RESULT TABLES
def run(folder: Path, path: str, post: str | None) -> None:
    target = folder / path
    target.mkdir(parents=True)
    (target / "run.log").write_text("Circuit: x\n")
    if post is not None:
        (target / "post.log").write_text(post)


def test_figures_and_failed_runs_are_told_apart(tmp_path):
    run(tmp_path, "spec/pingpong/ss_cold_vdd_4.2_sample_2", "offset_a_mv = 0.2\noffset_b_mv = -0.4\noffset_mv = 0.4\n"
        "glitch_mv = 2.5\nglitch_step_v = 0.52\n")
    run(tmp_path, "spec/pingpong/ss_cold_vdd_4.2_sample_1", "offset_a_mv = -0.7\noffset_b_mv = 0.1\noffset_mv = 0.7\n"
        "glitch_mv = 1.5\nglitch_step_v = 0.51\n")
    run(tmp_path, "spec/pingpong/ss_cold_vdd_4.2_sample_3", "filterbench: node 2 of unit A sits at 0.2 V\n")
    run(tmp_path, "spec/step/tt", None)
    found, failed = filter_results.figures(tmp_path)
    assert set(found) == {("pingpong", "ss_cold_vdd_4.2_sample_1"), ("pingpong", "ss_cold_vdd_4.2_sample_2")}
    assert failed == {("pingpong", "ss_cold_vdd_4.2_sample_3"): "filterbench: node 2 of unit A sits at 0.2 V",
                      ("step", "tt"): "no post log"}

    # the worst of a set whichever sample holds it, and the samples in their order
    table = filter_results.sample_sets(found)
    assert "| pingpong | ss_cold_vdd_4.2 | 2 | 2.5 | 0.7 | 0.51 |" in table
    rows = filter_results.crossing(found, bench_name="pingpong").splitlines()[2:]
    assert rows[0].startswith("| 1 | -0.700 | 0.100 |") and rows[1].startswith("| 2 | 0.200 | -0.400 |")


def test_a_folder_without_runs_has_no_result_tables(tmp_path):
    with pytest.raises(measure.MeasureError, match="no runs"):
        filter_results.figures(tmp_path)
    assert filter_results.main([str(tmp_path)]) == 1


# EXTRACTION COST PROJECTION
import filter_extraction_cost  # noqa: E402

SMALL = """.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5
XMP y a mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5
XR mid vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=17.4
.ends inv
"""


def test_junctions_and_wiring_follow_the_hand_values():
    text, devices, capacitors = filter_extraction_cost.loaded(SMALL, 0.5, "10f")
    assert (devices, capacitors) == (2, 1)
    assert "W=2.0 L=0.5 ad=1 as=1 pd=5 ps=5" in text
    assert "w=4.0 l=0.5 ad=2 as=2 pd=9 ps=9" in text
    assert "CWIRE_mid mid 0 10f" in text
    assert "CWIRE_a " not in text and "CWIRE_y " not in text


@pytest.mark.parametrize("text, message", [
    (SMALL.replace(" W=2.0", ""), "without its width"),
    (SMALL.replace(".subckt inv a y vdd vss\n", ""), "without its .subckt"),
    (SMALL.replace(".ends inv\n", ""), "no .ends"),
    (SMALL.replace("XMN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.0 L=0.5\n", "").replace(
        "XMP y a mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5\n", ""), "no g5v0d10v5 transistor"),
])
def test_a_garbled_netlist_fails(text, message):
    with pytest.raises(filter_extraction_cost.LoadError, match=message):
        filter_extraction_cost.loaded(text, 0.5, "10f")


# LEVER STUDY
import filter_levers  # noqa: E402


def lever_run(folder: Path, case: str, form: str, post: str, iterations: int = 4740) -> None:
    target = folder / case / form
    target.mkdir(parents=True)
    (target / "post.log").write_text(post)
    (target / "run.log").write_text(RUSAGE.format(seconds=40.0, iterations=iterations, transient=iterations - 1000,
                                                  analysis=36.0, transient_s=24.0))


def test_a_form_whose_text_the_deck_lacks_fails(monkeypatch):
    monkeypatch.setitem(filter_levers.FORMS, "nowhere", [("no such line in any deck", "x")])
    with pytest.raises(measure.MeasureError, match="has no"):
        filter_levers.deck_text(filter_levers.CASES["supply_tt"], "nowhere")


def test_the_summary_holds_each_form_to_today(tmp_path, capsys):
    lever_run(tmp_path, "supply_tt", "today", "idd_ua = 33.20\n")
    lever_run(tmp_path, "supply_tt", "gear", "idd_ua = 33.21\n", iterations=3555)
    lever_run(tmp_path, "offset_tt", "today", "offset_mv = 0.10\n")
    lever_run(tmp_path, "offset_tt", "gear", "offset_mv = 0.13\n", iterations=3555)
    lever_run(tmp_path, "offset_tt", "trap_trtol3", "filterbench: node 2 of unit A sits at 4.9 V\n")
    assert filter_levers.summary(tmp_path, "today") == 0
    printed = capsys.readouterr().out
    assert "| gear | 2 | 0.750 | offset_tt (1) | none |" in printed
    assert "| trap_trtol3 | 0 |  | none | offset_tt |" in printed


def test_a_lever_folder_without_runs_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no runs"):
        filter_levers.collect(tmp_path)
