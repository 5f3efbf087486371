"""Cost of the filter's sign-off runs, from the logs of one `signoff run signoff/gmc_lpf.toml`.

Usage: python studies/filter_ci_time.py [build/signoff/gmc_lpf]

Each ngspice run prints its own rusage lines. Runs are grouped into the sample sets of the
configuration and of its faults (bench, corner and parameters, with or without mismatch). For each
set the table gives the mean and the largest time of a run, the Newton iterations with the share
of the start (the optran supply ramp), the accepted and rejected time points, and the set's time
for two and for eight runs at once. The times were measured with as many runs at once as signoff
started, so they carry that load.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aucgmc import levers, measure  # noqa: E402

SAMPLE = re.compile(r"_sample_\d+$")


def runs(folder: Path) -> dict[tuple[str, str], list[dict]]:
    """The rusage figures of every run, by bench and sample set."""
    sets = defaultdict(list)
    logs = [(log, "") for log in sorted(folder.glob("spec/*/*/run.log"))]
    logs += [(log, f"fault {log.parents[4].name}: ") for log in sorted(folder.glob("faults/*/run/spec/*/*/run.log"))]
    for log, fault in logs:
        cost = levers.read_rusage(log.read_text(errors="replace"), str(log))
        bench, entry = log.parent.parent.name, log.parent.name
        sets[(fault + bench, SAMPLE.sub(" x samples", entry))].append(cost)
    if not sets:
        raise measure.MeasureError(f"{folder}: no run logs under spec/")
    return sets


def largest(costs: list[dict], key: str = "elapsed_s") -> float:
    if not costs:
        raise measure.MeasureError("no runs to pick the largest from")
    return max(cost[key] for cost in costs)


def table(sets: dict) -> tuple[list[dict], float]:
    rows, total = [], 0.0
    for (bench, name), costs in sorted(sets.items()):
        seconds = sum(cost["elapsed_s"] for cost in costs)
        total += seconds
        count = len(costs)
        iterations = sum(cost["iterations"] for cost in costs)
        start = sum(cost["start_iterations"] for cost in costs)
        rows.append({
            "bench": bench, "set": name, "runs": count,
            "s per run": f"{seconds / count:.0f}", "largest s": f"{largest(costs):.0f}",
            "iterations": f"{iterations / count:.0f}", "start share": f"{start / iterations:.0%}",
            "points (rejected)": f"{sum(c['accepted'] for c in costs) / count:.0f} "
                                 f"({sum(c['rejected'] for c in costs) / count:.0f})",
            "min on 2 cores": f"{seconds / 2 / 60:.1f}", "min on 8 cores": f"{seconds / 8 / 60:.1f}",
        })
    return rows, total


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/signoff/gmc_lpf")
    try:
        rows, total = table(runs(folder))
    except measure.MeasureError as error:
        print(f"filter_ci_time: {error}", file=sys.stderr)
        return 1
    print(measure.table(rows, list(rows[0])))
    print(f"\nall runs: {total / 60:.1f} CPU minutes, {total / 2 / 60:.1f} min on 2 cores, "
          f"{total / 8 / 60:.1f} min on 8 cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
