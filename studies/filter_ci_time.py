"""CI time of the filter's sign-off runs, from the logs of one `signoff run signoff/gmc_lpf.toml`.

Usage: python studies/filter_ci_time.py [build/signoff/gmc_lpf]

Each ngspice run prints its own elapsed time (rusage). Runs are grouped into the sample sets of the
configuration and of its faults (bench, corner and parameters, with or without mismatch), and the
time of each set is given for two and for eight runs at once. The elapsed times were measured with
as many runs at once as signoff started, so they carry that load.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

from aucgmc import measure

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


def runs(folder: Path) -> dict[tuple[str, str], list[float]]:
    """Elapsed seconds of every run, by bench and sample set."""
    sets = defaultdict(list)
    logs = [(log, "") for log in sorted(folder.glob("spec/*/*/run.log"))]
    logs += [(log, f"fault {log.parents[4].name}: ") for log in sorted(folder.glob("faults/*/run/spec/*/*/run.log"))]
    for log, fault in logs:
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if not found:
            raise measure.MeasureError(f"{log}: no elapsed time, the run did not finish")
        bench, entry = log.parent.parent.name, log.parent.name
        name = SAMPLE.sub(" x samples", entry)
        sets[(fault + bench, name)].append(float(found[-1]))
    if not sets:
        raise measure.MeasureError(f"{folder}: no run logs under spec/")
    return sets


def table(sets: dict) -> tuple[list[dict], float]:
    rows, total = [], 0.0
    for (bench, name), seconds in sorted(sets.items()):
        cpu = sum(seconds)
        total += cpu
        rows.append({"bench": bench, "set": name, "runs": len(seconds), "s per run": f"{cpu / len(seconds):.0f}",
                     "min on 2 cores": f"{cpu / 2 / 60:.1f}", "min on 8 cores": f"{cpu / 8 / 60:.1f}"})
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
