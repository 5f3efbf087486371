import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aucgmc import build, filterbench, measure, ngspice, scaledrun
from aucgmc.scaledrun import Limit, ScaledError, finite

CROSSINGS = ("ss_cold_3v3", "ff_hot_2v7", "ss_cold_4v2", "ss_cold_rc_low", "ff_hot_rc_high")
CODES = {"step": 64, "supply": filterbench.SUPPLY_CODE[0], "pingpong": 64}
ROWS = ("gain", "bw_fastest", "bw_slowest", "supply", "offset", "glitch", "glitch_step")
OUT = build.ROOT / "build" / "crossings"
JOBS = 3
TIMEOUT = 3600.0  # hang guard only
RETRY = "half_ramp"
OUTPUTS = (*filterbench.FILES.values(), "run.log")
LOG_COUNTS = {"iterations": "Total iterations", "transient_iterations": "Transient iterations",
              "timepoints": "Accepted timepoints", "analysis_s": "Total analysis time (seconds)"}


# LIMITS

def limits(path: Path = scaledrun.LIMITS, rows: tuple[str, ...] = ROWS) -> dict[str, Limit]:
    return scaledrun.limits(path, rows, tuple(CODES), two_sided=True)


# JUDGING

def judge(rows: dict[str, Limit], figures: dict[str, dict[str, float]],
          names: tuple[str, ...] = CROSSINGS) -> dict[str, dict[str, dict]]:
    """{crossing: {row: {value, status}}}, status pass, miss or failed (no figure)."""
    verdicts = {}
    for name in names:
        found = figures.get(name) or {}
        verdicts[name] = {}
        for row, limit in rows.items():
            value = found.get(limit.key)
            if not finite(value):
                verdicts[name][row] = dict(value=None, status="failed")
            else:
                verdicts[name][row] = dict(value=float(value), status="pass" if limit.met(value) else "miss")
    return verdicts


def worst(verdicts: dict[str, dict[str, dict]], rows: dict[str, Limit]) -> dict[str, tuple[str, float] | None]:
    """{row: (crossing, value)} of the value farthest past or nearest to the row's limit, None where a
    crossing gave no figure."""
    picked = {}
    for row, limit in rows.items():
        values = {name: verdicts[name][row]["value"] for name in verdicts}
        if not values or not all(finite(value) for value in values.values()):
            picked[row] = None
            continue
        margins = {name: limit.margin(value) for name, value in values.items()}
        name = min(sorted(margins), key=lambda key: margins[key])
        picked[row] = (name, values[name])
    return picked


def _cell(verdict: dict) -> str:
    if verdict["status"] == "failed":
        return "no figure, failed"
    return f"{measure.engineering(verdict['value'])} {verdict['status']}"


def table(rows: dict[str, Limit], verdicts: dict[str, dict[str, dict]]) -> str:
    names = list(verdicts)
    lines = []
    for row, limit in rows.items():
        line = {"row": row, "figure": limit.key, "limit": limit.text()}
        line.update({name: _cell(verdicts[name][row]) for name in names})
        lines.append(line)
    return measure.table(lines, ["row", "figure", "limit", *names])


def passed(verdicts: dict[str, dict[str, dict]], errors: list[str]) -> bool:
    cells = [verdict for crossing in verdicts.values() for verdict in crossing.values()]
    return bool(cells) and not errors and all(verdict["status"] == "pass" for verdict in cells)


# RUNS

def run_folder(out: Path, crossing: str, bench: str, retry: bool = False) -> Path:
    return out / f"{crossing}_{bench}{'_' + RETRY if retry else ''}"


def half_ramp() -> dict:
    return dict(filterbench.RAMP, steps=tuple(step / 2 for step in filterbench.RAMP["steps"]))


def render_all(out: Path, netlist: Path, names: tuple[str, ...] = CROSSINGS) -> list[tuple[str, str]]:
    """Every deck of the study, first runs and retries, written before any run starts."""
    tasks = []
    for crossing in names:
        for bench, code in CODES.items():
            for retry in (False, True):
                folder = scaledrun.fresh(run_folder(out, crossing, bench, retry))
                folder.mkdir(parents=True)
                text = scaledrun.bench_deck(crossing, bench, netlist, code, half_ramp() if retry else None)
                (folder / "deck.sp").write_text(text)
            tasks.append((crossing, bench))
    return tasks


def log_counts(log: Path) -> dict:
    counts = {}
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return counts
    for name, label in LOG_COUNTS.items():
        found = re.findall(rf"^{re.escape(label)} = (\S+)", text, re.M)
        if found:
            counts[name] = float(found[-1])
    return counts


def _read(record: dict, crossing: str, bench: str, folder: Path, timeout: float) -> None:
    printed = ngspice.run(folder / "deck.sp", folder, timeout=timeout)
    record["start_retries"] = scaledrun.printed_value(printed, "start_retries", crossing)
    record["scale"] = scaledrun.check_scale(printed, crossing)
    record["figures"] = scaledrun.bench_figures(bench, folder, CODES[bench])


def run_once(crossing: str, bench: str, folder: Path, timeout: float = TIMEOUT) -> dict:
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    record = dict(crossing=crossing, bench=bench, folder=str(folder), figures={}, error=None)
    start = time.monotonic()
    _, record["error"] = scaledrun.attempt(_read, record, crossing, bench, folder, timeout)
    record["wall_s"] = time.monotonic() - start
    record.update(log_counts(folder / "run.log"))
    return record


def run_task(crossing: str, bench: str, out: Path, timeout: float = TIMEOUT) -> list[dict]:
    first = run_once(crossing, bench, run_folder(out, crossing, bench), timeout)
    if first["error"] is None:
        return [first]
    return [first, run_once(crossing, bench, run_folder(out, crossing, bench, retry=True), timeout)]


def collect(records: list[dict]) -> tuple[dict, list[str]]:
    """Figures of each crossing from the last attempt of every run, and every failed attempt's error."""
    figures, errors, last = {}, [], {}
    for record in records:
        if record["error"]:
            retry = RETRY if record["folder"].endswith(RETRY) else "first"
            errors.append(f"{record['crossing']} {record['bench']} ({retry}): {record['error']}")
        last[(record["crossing"], record["bench"])] = record
    for (crossing, _), record in last.items():
        figures.setdefault(crossing, {})
        if record["error"] is None:
            figures[crossing].update(record["figures"])
    return figures, errors


def runs_table(records: list[dict]) -> str:
    lines = []
    for record in records:
        lines.append({"crossing": record["crossing"], "bench": record["bench"],
                      "attempt": RETRY if record["folder"].endswith(RETRY) else "first",
                      "wall (s)": f"{record['wall_s']:.0f}",
                      "iterations": f"{record['iterations']:.0f}" if "iterations" in record else "none",
                      "start retries": f"{record['start_retries']:.0f}" if "start_retries" in record else "none",
                      "result": "error" if record["error"] else "ok"})
    return measure.table(lines, ["crossing", "bench", "attempt", "wall (s)", "iterations", "start retries", "result"])


def report(rows: dict[str, Limit], records: list[dict], names: tuple[str, ...] = CROSSINGS) -> tuple[str, dict, bool]:
    figures, errors = collect(records)
    verdicts = judge(rows, figures, names)
    text = table(rows, verdicts) + "\n\n" + runs_table(records)
    nearest = [f"nearest {row}: {value:.4g} {rows[row].unit} at {name}".rstrip()
               for row, found in worst(verdicts, rows).items() if found for name, value in [found]]
    if nearest:
        text += "\n\n" + "\n".join(nearest)
    if errors:
        text += "\n\n" + "\n".join(f"error {error}" for error in errors)
    ok = passed(verdicts, [])
    text += "\n\n" + ("CROSSINGS PASS" if ok else "CROSSINGS FAIL")
    return text, verdicts, ok


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python studies/filter_crossings.py")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--netlist", type=Path, default=scaledrun.NETLIST)
    parser.add_argument("--limits", type=Path, default=scaledrun.LIMITS)
    parser.add_argument("--only", nargs="+", choices=CROSSINGS, default=list(CROSSINGS))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs {args.jobs}: from 1 to {JOBS} ngspice runs at once")

    # INPUTS BEFORE ANY RUN
    try:
        rows = limits(args.limits)
        scaledrun.check_tools(args.netlist)
    except ScaledError as error:
        print(f"filter_crossings: {error}")
        print("CROSSINGS FAIL")
        return 1

    out = args.out.resolve()
    names = tuple(args.only)
    tasks = render_all(out, args.netlist.resolve(), names)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda task: run_task(*task, out), tasks))
    records = [record for attempts in results for record in attempts]
    text, verdicts, ok = report(rows, records, names)
    (out / "results.json").write_text(json.dumps(dict(
        limits={row: dict(figure=limit.key, min=limit.low, max=limit.high, unit=limit.unit) for row, limit in rows.items()},
        verdicts=verdicts, runs=records, passed=ok), indent=1) + "\n")
    print(f"gmc_lpf at {len(names)} crossings in {time.monotonic() - start:.0f} s, up to {args.jobs} ngspice at once\n")
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
