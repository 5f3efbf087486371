import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import filter_ci_time  # noqa: E402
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
