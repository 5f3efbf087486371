import argparse
import json
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aucgmc import filterbench, measure, ngspice, scaledrun

CROSSINGS = ("ss_cold_3v3", "ff_hot_2v7", "ss_cold_4v2", "ss_cold_rc_low", "ff_hot_rc_high")
CODES = {"step": 64, "supply": filterbench.SUPPLY_CODE[0], "pingpong": 64}
ROWS = ("gain", "bw_fastest", "bw_slowest", "supply", "offset", "glitch", "glitch_step")
LIMITS = Path("signoff/gmc_lpf.limits.toml")
NETLIST = Path("build/spice/gmc_lpf.spice")
OUT = Path("build/crossings")
JOBS = 3
TIMEOUT = 3600.0  # hang guard only
RETRY = "half_ramp"
OUTPUTS = (*filterbench.FILES.values(), "run.log")
LOG_COUNTS = {"iterations": "Total iterations", "transient_iterations": "Transient iterations",
              "timepoints": "Accepted timepoints", "analysis_s": "Total analysis time (seconds)"}


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    @property
    def key(self) -> str:
        return f"{self.bench}.{self.figure}"

    def met(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.low is not None:
            return f"min {self.low:g} {self.unit}".strip()
        return f"max {self.high:g} {self.unit}".strip()


# LIMITS

def _bound(value, row: str, side: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{path}: row {row}: {side} = {value!r} is not a number")
    return float(value)


def limits(path: Path = LIMITS, rows: tuple[str, ...] = ROWS) -> dict[str, Limit]:
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CrossingError(f"{path}: cannot read the limits ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not TOML ({error})") from None
    specs = table.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise CrossingError(f"{path}: no [[spec]] rows")
    found = {}
    for name in rows:
        matching = [spec for spec in specs if spec.get("name") == name]
        if len(matching) != 1:
            raise CrossingError(f"{path}: {len(matching)} rows named {name!r}, expected exactly one")
        spec = matching[0]
        figure = spec.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
            raise CrossingError(f"{path}: row {name}: figure {figure!r} is not BENCH.FIGURE")
        bench, key = figure.split(".")
        if bench not in CODES:
            raise CrossingError(f"{path}: row {name}: bench {bench!r} is not one of {', '.join(CODES)}")
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{path}: row {name}: neither min nor max")
        low = _bound(spec["min"], name, "min", path) if "min" in spec else None
        high = _bound(spec["max"], name, "max", path) if "max" in spec else None
        if low is not None and high is not None and low > high:
            raise CrossingError(f"{path}: row {name}: min {low:g} is above max {high:g}")
        found[name] = Limit(name, bench, key, low, high, str(spec.get("unit", "")))
    return found


# JUDGING

def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def judge(rows: dict[str, Limit], figures: dict[str, dict[str, float]],
          names: tuple[str, ...] = CROSSINGS) -> dict[str, dict[str, dict]]:
    """{crossing: {row: {value, status}}}, status pass, miss or failed (no figure)."""
    verdicts = {}
    for name in names:
        found = figures.get(name) or {}
        verdicts[name] = {}
        for row, limit in rows.items():
            value = found.get(limit.key)
            if not _finite(value):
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
        if not values or not all(_finite(value) for value in values.values()):
            picked[row] = None
            continue
        margins = {}
        for name, value in values.items():
            sides = []
            if limit.low is not None:
                sides.append(value - limit.low)
            if limit.high is not None:
                sides.append(limit.high - value)
            margins[name] = min(sides)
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
                folder = run_folder(out, crossing, bench, retry)
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                text = filterbench.deck(bench, code, netlist=netlist, corner=crossing, tscale=1,
                                        scaled_corner=crossing, ramp=half_ramp() if retry else None)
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


def run_once(crossing: str, bench: str, folder: Path, timeout: float = TIMEOUT) -> dict:
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    record = dict(crossing=crossing, bench=bench, folder=str(folder), figures={}, error=None)
    start = time.monotonic()
    try:
        printed = ngspice.run(folder / "deck.sp", folder, timeout=timeout)
        record["start_retries"] = scaledrun.printed_value(printed, "start_retries", crossing)
        record["scale"] = scaledrun.check_scale(printed, crossing)
        figures = filterbench.post(bench, folder, CODES[bench])
        record["figures"] = {f"{bench}.{key}": value for key, value in figures.items()}
    except (ngspice.SimulationError, measure.MeasureError, scaledrun.ScaledError, ValueError, OSError) as error:
        record["error"] = str(error)
    except Exception as error:
        # A crash in one run is that run's failure, so the other runs are still judged.
        record["error"] = f"{type(error).__name__}: {error}"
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
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--only", nargs="+", choices=CROSSINGS, default=list(CROSSINGS))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs {args.jobs}: from 1 to {JOBS} ngspice runs at once")

    # INPUTS BEFORE ANY RUN
    try:
        rows = limits(args.limits)
        if not args.netlist.is_file():
            raise CrossingError(f"{args.netlist}: no filter netlist; build it first (make filter)")
        if shutil.which("ngspice") is None:
            raise CrossingError("ngspice is not on PATH")
    except CrossingError as error:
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
