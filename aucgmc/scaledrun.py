import argparse
import math
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from aucgmc import build, corners, filterbench, measure, ngspice, segments, state

CELL = "gmc_lpf"
CORNERS = ("ss_cold", "ff_hot")
ROWS = ("bw_fastest", "bw_slowest", "supply")
CODES = {"step": 64, "supply": 127}  # gain codes of the sign-off step and supply benches
LIMITS = build.ROOT / "signoff" / "gmc_lpf.limits.toml"
PENDING = build.ROOT / "signoff" / "pending"
NETLIST = build.ROOT / "build" / "spice" / "gmc_lpf.spice"
OUT = build.ROOT / "build" / "scaled"
PENDING_PREFIX = "scaled:"
SCALE_TOLERANCE = 1e-5  # the deck prints seg_scale from the factor rounded to six places
SEGMENT_TOLERANCE = 2e-3  # relative, simulated segment against the model card
SEGMENT_VOLTS = 0.01
SEGMENT_RAMP = ("1u", "1.9u", "2u")  # rise, state written, end
SEGMENT_STATE = "last.ic"
# Hang guard only, far above the longest run (the ff_hot step run, about 3 minutes beside three others).
TIMEOUT = 3600.0
FAILING = ("fail", "stale", "no figure")


class ScaledError(ValueError):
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

    @property
    def pick(self) -> str:
        """The side that a one-sided limit bounds, "min" or "max"."""
        if (self.low is None) == (self.high is None):
            raise ScaledError(f"row {self.row}: bounded on both sides, not on one")
        return "min" if self.high is None else "max"

    @property
    def bound(self) -> float:
        return self.low if self.pick == "min" else self.high

    def met(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value: float) -> float:
        """Distance from value to the nearer bound, negative past it."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)

    def text(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        return f"{self.pick} {self.bound:g} {self.unit}".strip()


# LIMITS AND PENDING ROWS

def _bound(value, row: str, side: str, path: Path) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ScaledError(f"{path}: row {row}: {side} = {value!r} is not a number")
    return float(value)


def limits(path: Path = LIMITS, rows: tuple[str, ...] = ROWS, benches: tuple[str, ...] = tuple(CODES),
           two_sided: bool = False) -> dict[str, Limit]:
    """The rows to judge, as the specification gives them. Without two_sided each row bounds one side."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise ScaledError(f"{path}: cannot read the limits ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ScaledError(f"{path}: not TOML ({error})") from None
    specs = table.get("spec")
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise ScaledError(f"{path}: no [[spec]] rows")
    found = {}
    for name in rows:
        matching = [spec for spec in specs if spec.get("name") == name]
        if len(matching) != 1:
            raise ScaledError(f"{path}: {len(matching)} rows named {name!r}, expected exactly one")
        spec = matching[0]
        figure = spec.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
            raise ScaledError(f"{path}: row {name}: figure {figure!r} is not BENCH.FIGURE")
        bench, key = figure.split(".")
        if bench not in benches:
            raise ScaledError(f"{path}: row {name}: bench {bench!r} is not one of {', '.join(benches)}")
        sides = [side for side in ("min", "max") if side in spec]
        if two_sided and not sides:
            raise ScaledError(f"{path}: row {name}: neither min nor max")
        if not two_sided and len(sides) != 1:
            raise ScaledError(f"{path}: row {name}: expected exactly one of min and max, found {sides or 'none'}")
        bounds = {side: _bound(spec[side], name, side, path) for side in sides}
        low, high = bounds.get("min"), bounds.get("max")
        if low is not None and high is not None and low > high:
            raise ScaledError(f"{path}: row {name}: min {low:g} is above max {high:g}")
        found[name] = Limit(name, bench, key, low, high, str(spec.get("unit", "")))
    return found


def pending(path: Path = PENDING, rows: tuple[str, ...] = ROWS) -> dict[str, str]:
    """{row: reason} of the open items of the scaled run. No file means no open items."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ScaledError(f"{path}: cannot read the open items ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        if not key.startswith(PENDING_PREFIX):
            continue
        row = key.removeprefix(PENDING_PREFIX)
        if row not in rows:
            raise ScaledError(f"{path}:{number}: {key} names no row of the scaled run ({', '.join(rows)})")
        if row in found:
            raise ScaledError(f"{path}:{number}: {key} is listed twice")
        reason = reason.strip(" \t|#")
        if len(reason.split()) < 3:
            raise ScaledError(f"{path}:{number}: {key} needs its reason, in three words or more")
        found[row] = reason
    return found


# JUDGING

def finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def judge(rows: dict[str, Limit], figures: dict[str, dict[str, float]], open_rows: dict[str, str],
          names: tuple[str, ...] = CORNERS) -> list[dict]:
    """One verdict per row from the figures of every corner ({corner: {BENCH.FIGURE: value}})."""
    verdicts = []
    for row, limit in rows.items():
        values = {corner: figures.get(corner, {}).get(limit.key) for corner in names}
        verdict = dict(row=row, limit=limit, values=values, corner=None, value=None, reason=open_rows.get(row))
        if not all(finite(value) for value in values.values()):
            verdict["status"] = "no figure"
            verdicts.append(verdict)
            continue
        corner, value = measure.worst(values, limit.pick)
        met = all(limit.met(value) for value in values.values())
        if row in open_rows:
            status = "stale" if met else "pending"
        else:
            status = "pass" if met else "fail"
        verdict.update(corner=corner, value=value, status=status)
        verdicts.append(verdict)
    return verdicts


def printed_value(printed: dict, name: str, corner: str) -> float:
    # ngspice can print the name under the plot that holds it (const.seg_scale_run).
    found = [value for key, value in printed.items() if key.split(".")[-1] == name]
    if len(found) != 1:
        raise ScaledError(f"{corner}: the run printed {name} {len(found)} times, expected once")
    return found[0]


def check_scale(printed: dict, corner: str) -> float:
    """The seg_scale that a run printed, which must be its corner's body factor."""
    name = corners.CORNERS[corner]
    factor = segments.body_factor(name.temp, name.res)
    scale = printed_value(printed, "seg_scale_run", corner)
    if not finite(scale) or abs(scale - factor) > SCALE_TOLERANCE:
        raise ScaledError(f"{corner}: the run scaled the segments by {scale!r}, but the body factor at "
                          f"{name.temp:g} C, res {name.res} is {factor:.6f}")
    return scale


def check_segment(simulated: float, corner: str) -> dict:
    """One scaled segment against the model card, sheet resistance times L / W times the body factor plus
    both heads."""
    name = corners.CORNERS[corner]
    hand = segments.segment_ohms(name.temp, name.res)
    if not finite(simulated) or simulated <= 0:
        raise ScaledError(f"{corner}: the segment resistance {simulated!r} is not a positive number")
    deviation = simulated / hand - 1
    if abs(deviation) > SEGMENT_TOLERANCE:
        raise ScaledError(f"{corner}: one scaled segment simulates at {simulated:.1f} Ohm against "
                          f"{hand:.1f} Ohm from the model card ({deviation:+.2%})")
    return dict(hand=hand, deviation=deviation)


# RUNS

def segment_deck(corner: str, scale: float) -> str:
    return (f"* gmc_lpf scaled run: one segment at {corner}, seg_scale {scale:.6f}\n"
            + corners.header(corner)
            + segments.string_netlist("seg_one", 1)
            + f"VSEG top 0 pwl(0 0 {SEGMENT_RAMP[0]} {SEGMENT_VOLTS})\n"
            + f"XSEG top 0 0 seg_one seg_scale={scale:.6f}\n"
            + f".control\nstop when time = {SEGMENT_RAMP[1]}\ntran 10n {SEGMENT_RAMP[2]} 0 10n uic\n"
            + f"wrnodev {SEGMENT_STATE}\nresume\n"
            + f"let r_segment = {SEGMENT_VOLTS} / -i(vseg)[length(time) - 1]\nprint r_segment\n.endc\n.end\n")


def fresh(folder: Path) -> Path:
    # Clear the folder, so that a run which writes nothing is not judged on an earlier run's files.
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def bench_deck(corner: str, bench: str, netlist: Path, code: int | None = None, ramp: dict | None = None) -> str:
    return filterbench.deck(bench, code=CODES[bench] if code is None else code, netlist=netlist, corner=corner,
                            tscale=1, scaled_corner=corner, ramp=ramp)


def run_bench(corner: str, bench: str, out: Path, netlist: Path, timeout: float = TIMEOUT) -> dict:
    folder = fresh(out / f"{corner}_{bench}")
    return read_run(corner, bench, folder, ngspice.run(bench_deck(corner, bench, netlist), folder, timeout=timeout))


def bench_figures(bench: str, folder: Path, code: int | None = None) -> dict:
    """The figures that a bench run wrote in folder, as {BENCH.FIGURE: value}."""
    figures = filterbench.post(bench, folder, CODES[bench] if code is None else code)
    return {f"{bench}.{key}": value for key, value in figures.items()}


def read_run(corner: str, bench: str, folder: Path, printed: dict, code: int | None = None) -> dict:
    """The scale and figures of one bench run from what ngspice printed and what the deck wrote in folder."""
    return dict(scale=check_scale(printed, corner), figures=bench_figures(bench, folder, code))


def run_segment(corner: str, scale: float, out: Path, timeout: float = TIMEOUT) -> dict:
    folder = fresh(out / f"{corner}_segment")
    printed = ngspice.run(segment_deck(corner, scale), folder, timeout=timeout)
    state.check_rails(state.read_nodes(folder / SEGMENT_STATE), SEGMENT_VOLTS, f"{folder / SEGMENT_STATE}")
    simulated = printed_value(printed, "r_segment", corner)
    return dict(simulated=simulated, scale=scale, **check_segment(simulated, corner))


def attempt(work, *args) -> tuple[dict | None, str | None]:
    try:
        return work(*args), None
    except (ngspice.SimulationError, measure.MeasureError, ScaledError, ValueError, OSError) as error:
        return None, str(error)
    except Exception as error:
        # A crash in one run is that run's failure, so the other runs are still judged and printed.
        return None, f"{type(error).__name__}: {error}"


def check_tools(netlist: Path) -> None:
    if not Path(netlist).is_file():
        raise ScaledError(f"{netlist}: no filter netlist; build it first (make filter)")
    if shutil.which("ngspice") is None:
        raise ScaledError("ngspice is not on PATH")


def run_all(out: Path, netlist: Path, jobs: int, timeout: float = TIMEOUT) -> tuple[dict, dict, list[str]]:
    """Every bench at every corner, then one segment at each corner with the scale its step run printed."""
    tasks = [(corner, bench) for corner in CORNERS for bench in CODES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(tasks, pool.map(lambda task: attempt(run_bench, *task, out, netlist, timeout), tasks)))
    figures = {corner: {} for corner in CORNERS}
    errors = []
    for (corner, bench), (result, error) in results.items():
        if error:
            errors.append(f"{corner} {bench}: {error}")
        else:
            figures[corner].update(result["figures"])

    # SEGMENT AGAINST THE MODEL CARD
    checked = {}
    for corner in CORNERS:
        step, _ = results[(corner, "step")]
        if step is None:
            errors.append(f"{corner} segment: no seg_scale from the step run to check")
            continue
        result, error = attempt(run_segment, corner, step["scale"], out, timeout)
        if error:
            errors.append(f"{corner} segment: {error}")
        else:
            checked[corner] = result
    return figures, checked, errors


# REPORT

def _number(value) -> str:
    return measure.engineering(value) if finite(value) else "none"


def report(verdicts: list[dict], checked: dict, errors: list[str], names: tuple[str, ...] = CORNERS) -> tuple[str, bool]:
    """The report text and whether the run passed."""
    rows = []
    for verdict in verdicts:
        limit = verdict["limit"]
        row = {"row": verdict["row"], "figure": limit.key,
               "limit": limit.text()}
        row.update({corner: _number(verdict["values"][corner]) for corner in names})
        row.update({"worse corner": verdict["corner"] or "none", "verdict": verdict["status"]})
        rows.append(row)
    text = measure.table(rows, ["row", "figure", "limit", *names, "worse corner", "verdict"])
    if checked:
        segment_rows = [{"corner": corner, "seg_scale": f"{result['scale']:.6f}",
                         "simulated (Ohm)": f"{result['simulated']:.1f}", "model card (Ohm)": f"{result['hand']:.1f}",
                         "deviation": f"{result['deviation']:+.4%}"} for corner, result in checked.items()]
        text += "\n" + measure.table(segment_rows, ["corner", "seg_scale", "simulated (Ohm)", "model card (Ohm)",
                                                     "deviation"])
    lines = []
    for verdict in verdicts:
        if verdict["status"] == "pending":
            lines.append(f"open {verdict['row']}: {verdict['value']:.4g} {verdict['limit'].unit} at "
                         f"{verdict['corner']} [{verdict['reason']}]")
        elif verdict["status"] == "stale":
            lines.append(f"stale {verdict['row']}: met at both corners, so its pending row must go")
        elif verdict["status"] == "fail":
            lines.append(f"fail {verdict['row']}: {verdict['value']:.4g} {verdict['limit'].unit} at "
                         f"{verdict['corner']}, {verdict['limit'].pick} {verdict['limit'].bound:g}")
        elif verdict["status"] == "no figure":
            missing = [corner for corner, value in verdict["values"].items() if not finite(value)]
            lines.append(f"fail {verdict['row']}: no figure at {', '.join(missing)}")
    lines += [f"error {error}" for error in errors]
    passed = not errors and bool(verdicts) and not any(verdict["status"] in FAILING for verdict in verdicts)
    if not passed:
        verdict = "SCALED FAIL"
    elif any(verdict["status"] == "pending" for verdict in verdicts):
        verdict = "SCALED OPEN"
    else:
        verdict = "SCALED PASS"
    return text + ("\n" + "\n".join(lines) if lines else "") + f"\n{verdict}", passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucgmc.scaledrun")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--pending", type=Path, default=PENDING)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: at least one run must be allowed")

    # INPUTS BEFORE ANY RUN
    try:
        rows = limits(args.limits)
        open_rows = pending(args.pending)
        check_tools(args.netlist)
    except ScaledError as error:
        print(f"scaledrun: {error}")
        print("SCALED FAIL")
        return 1

    start = time.monotonic()
    figures, checked, errors = run_all(args.out.resolve(), args.netlist.resolve(), args.jobs)
    text, passed = report(judge(rows, figures, open_rows), checked, errors)
    print(f"scaled run of {CELL} at {', '.join(CORNERS)} in {time.monotonic() - start:.0f} s, "
          f"up to {args.jobs} ngspice at once")
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
