import math
import re

from aucgmc import measure


class LeverError(measure.MeasureError):
    pass


# TOLERANCES
# A lever is kept only where every row figure of a bench stays this close to today's form. Each pattern names
# the figures that it holds; the per-unit figures are held with their row's figure.
TOLERANCES = [
    (re.compile(r"^(startup_)?offset(_[ab])?_mv$"), "absolute", 0.02, "mV"),
    (re.compile(r"^glitch(_[ab]_(below|above))?_mv$"), "absolute", 0.1, "mV"),
    (re.compile(r"^glitch_step_v$"), "absolute", 0.5e-3, "V"),
    (re.compile(r"^gain_(mid|a|b|carry_[ab])$"), "relative", 1e-3, ""),
    (re.compile(r"^gain_step(_[ab])?_vv$"), "absolute", 0.005, "V/V"),
    (re.compile(r"^(bw_fastest|bw_slowest)_khz$|^fc_\w+_khz$"), "relative", 5e-3, ""),
    (re.compile(r"^bw_step_hz$"), "relative", 0.02, ""),
    (re.compile(r"^idd\w*_ua$"), "relative", 5e-3, ""),
    (re.compile(r"^gm_nonlinearity(_[ab])?_db$"), "absolute", 0.5, "dB"),
]

# RUSAGE
# The lines of ngspice's `rusage all` that the cost table reads, by the name it gives them.
RUSAGE = {
    "elapsed_s": "Total elapsed time (seconds)",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def tolerance(name: str) -> tuple[str, float, str] | None:
    for pattern, kind, limit, unit in TOLERANCES:
        if pattern.match(name):
            return kind, limit, unit
    return None


def within(name: str, base: float, value: float) -> tuple[bool, float]:
    """Whether value stays within the tolerance of name around base, and the difference in the tolerance's
    own terms (absolute in the figure's unit, or relative)."""
    rule = tolerance(name)
    if rule is None:
        raise LeverError(f"no tolerance holds {name}")
    kind, limit, _ = rule
    for what, number in (("today's", base), ("the lever's", value)):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise LeverError(f"{name}: {what} figure is not a finite number ({number!r})")
    if kind == "absolute":
        difference = abs(value - base)
    else:
        if base == 0:
            raise LeverError(f"{name}: a relative tolerance needs a figure other than zero")
        difference = abs(value - base) / abs(base)
    return difference <= limit, difference


def compare(base: dict, lever: dict) -> list[str]:
    """Every held figure that a lever moves past its tolerance, or that one form lacks."""
    misses = []
    held = sorted(name for name in set(base) | set(lever) if tolerance(name))
    if not held:
        raise LeverError("neither form printed a figure that a tolerance holds")
    for name in held:
        if name not in base or name not in lever:
            misses.append(f"{name} only in {'the lever' if name in lever else 'today'}")
            continue
        good, difference = within(name, base[name], lever[name])
        if not good:
            kind, limit, unit = tolerance(name)
            shown = f"{difference:.4g} {unit}".strip() if kind == "absolute" else f"{difference * 100:.3g} %"
            allowed = f"{limit:g} {unit}".strip() if kind == "absolute" else f"{limit * 100:g} %"
            misses.append(f"{name} {base[name]:.6g} -> {lever[name]:.6g} ({shown}, tolerance {allowed})")
    return misses


def read_figures(text: str) -> dict[str, float]:
    """The "name = number" lines that a post step prints."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            raise LeverError(f"unparsed line of the post step: {line!r}")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise LeverError(f"{found[1]} is not a number: {found[2]!r}") from None
    if not figures:
        raise LeverError("the post step printed no figure")
    return figures


def read_rusage(text: str, where: str = "run log") -> dict[str, float]:
    """The cost of one ngspice run from its `rusage all` lines; the last block stands."""
    cost = {}
    for key, label in RUSAGE.items():
        lines = [line for line in text.splitlines() if line.split("=")[0].strip() == label]
        if not lines:
            raise LeverError(f"{where}: no line '{label}', so the run printed no rusage or did not finish")
        found = re.fullmatch(re.escape(label) + r"\s*=\s*([-+0-9.eE]+)\s*", lines[-1].strip())
        if not found:
            raise LeverError(f"{where}: garbled rusage line {lines[-1].strip()!r}")
        try:
            cost[key] = float(found[1])
        except ValueError:
            raise LeverError(f"{where}: garbled rusage line {lines[-1].strip()!r}") from None
    if cost["transient_iterations"] > cost["iterations"] or cost["transient_s"] > cost["analysis_s"]:
        raise LeverError(f"{where}: the transient's share of the run is larger than the run")
    cost["start_iterations"] = cost["iterations"] - cost["transient_iterations"]
    cost["start_share"] = (cost["analysis_s"] - cost["transient_s"]) / cost["analysis_s"] if cost["analysis_s"] else 0.0
    return cost
