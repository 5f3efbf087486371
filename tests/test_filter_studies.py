import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import filter_ci_time  # noqa: E402
import filter_results  # noqa: E402
from aucgmc import measure  # noqa: E402


def log(folder: Path, path: str, seconds: float | None) -> None:
    target = folder / path / "run.log"
    target.parent.mkdir(parents=True)
    target.write_text("Circuit: x\n" + (f"Total elapsed time (seconds) = {seconds} \n" if seconds is not None else ""))


def test_runs_are_grouped_into_sample_sets(tmp_path):
    log(tmp_path, "spec/pingpong/tt_sample_1", 30.0)
    log(tmp_path, "spec/pingpong/tt_sample_2", 50.0)
    log(tmp_path, "spec/pingpong/tt", 40.0)
    log(tmp_path, "faults/swapped/run/spec/pingpong/tt_sample_1", 20.0)
    sets = filter_ci_time.runs(tmp_path)
    assert sets == {("pingpong", "tt x samples"): [30.0, 50.0], ("pingpong", "tt"): [40.0],
                    ("fault swapped: pingpong", "tt x samples"): [20.0]}
    rows, total = filter_ci_time.table(sets)
    assert total == 140.0
    samples = [row for row in rows if row["set"] == "tt x samples" and row["bench"] == "pingpong"][0]
    assert samples["runs"] == 2
    assert samples["s per run"] == "40"
    assert samples["min on 2 cores"] == f"{80 / 2 / 60:.1f}"


def test_a_run_without_its_elapsed_time_fails(tmp_path):
    log(tmp_path, "spec/step/tt", None)
    with pytest.raises(measure.MeasureError, match="did not finish"):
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
