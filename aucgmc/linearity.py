import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from aucgmc import corners, filterbench, measure, render, segments, state
from aucgmc.filterbench import BenchError

# Nonlinearity of a sweep is the largest deviation of the output current from its least-squares straight
# line against INP - INN, over the line's own full-scale span (slope times the input span of the sweep),
# in dB (20 log10). The current is the mean of a rising and a falling ramp at each input, taken on a
# uniform grid of the input so that the solver's uneven time steps do not weight parts of the sweep.
LIMIT_DB = -67.0
COLUMNS = ["out", "inp", "inn", "vref", "clk", "n2_a", "n2_b", "hold_a", "hold_b", "idd", "iout"]
US = 1e-6
SWEEP = 300 * US  # INP from 0 V to VDD, and back
# Each ramp starts and ends this fraction of VDD (and of the sweep time) past the rails, so that the
# unit's lag behind the ramp has settled to a fixed shift at 0 V and at VDD. A ramp that started at 0 V
# put a 16 nA (-48 dB) step at the start of the sweep at tt.
LEAD = 0.06
POINTS_PER_SWEEP = 300  # solver steps per sweep at most tmax
GRID_POINTS = 1001
RANGE_STEP = 0.02  # V between the ends tried for the linear input range
LEAST_SAMPLES = 100  # samples of a sweep below which the record is short
RAIL_TOLERANCE = 1e-3  # V between a sweep end and its rail
AUTOZERO = 420 * US  # the incoming unit auto-zeroes at least this long before its sweep
FIRST_EDGE = 20 * US
TIME_TOLERANCE = 1e-12  # s, below the 9 digits that wrdata writes


def timeline(sweep: float = SWEEP) -> dict:
    """Times in s of one run. CLK starts high with unit A live and unit B in auto-zero, so the first edge
    makes B live and B is swept first. INP sits at INN across both edges, is taken below 0 V and then
    ramps to above VDD and back."""
    if not sweep > 0:
        raise ValueError(f"sweep length {sweep!r} is not a positive time")
    lead = LEAD * sweep
    ramp = sweep + 2 * lead
    first = FIRST_EDGE
    start_b = first + 40 * US
    second = max(first + AUTOZERO, start_b + 2 * ramp + 50 * US)
    start_a = second + 40 * US
    below, above = f"{{-{LEAD:g} * vdd}}", f"{{(1 + {LEAD:g}) * vdd}}"

    # rising and falling ramp with a corner at each rail, so that every sweep end is a time point
    def triangle(start: float) -> list[tuple[float, str]]:
        turn = start + ramp
        return [(start - 10 * US, below), (start, below), (start + lead, "0"), (turn - lead, "{vdd}"), (turn, above),
                (turn + lead, "{vdd}"), (turn + ramp - lead, "0"), (turn + ramp, below)]

    inp = [(0.0, "{inn}"), (first + 10 * US, "{inn}"), *triangle(start_b), (start_b + 2 * ramp + 40 * US, "{inn}"),
           (second + 10 * US, "{inn}"), *triangle(start_a)]
    exact = lambda time: round(time, 12)
    sweeps = {name: dict(up=(exact(start + lead), exact(start + ramp - lead)),
                         down=(exact(start + ramp + lead), exact(start + 2 * ramp - lead)))
              for name, start in (("b", start_b), ("a", start_a))}
    return dict(edges=[exact(first), exact(second)], sweeps=sweeps, inp=[(exact(time), value) for time, value in inp],
                checks=[exact(first + 10 * US), exact(second + 10 * US)], length=exact(start_a + 2 * ramp + 5 * US),
                tmax=sweep / POINTS_PER_SWEEP)


def _pwl(points: list[tuple[float, str]]) -> str:
    return " ".join(f"{time:.9g} {value}" for time, value in points)


def _clock_pwl(edges: list[float]) -> str:
    points, high = [(0.0, "{vdd}")], True
    for edge in edges:
        points += [(edge, "{vdd}" if high else "0"), (edge + filterbench.EDGE, "0" if high else "{vdd}")]
        high = not high
    return _pwl(points)


def deck(code: int = 64, netlist: Path | None = None, corner: str | None = None, seed: int | None = None,
         tscale: int = 0, sweep: float = SWEEP, ramp: dict | None = None, tmax: float | None = None) -> str:
    """The linearity deck as signoff runs it, or with models and netlist of its own when netlist is given."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
        raise ValueError(f"gain code {code!r} is not a whole number from 0 to 127")
    p = timeline(sweep)
    largest_step = f"{tmax or p['tmax']:g}"
    ramp = ramp or filterbench.RAMP
    scaled = corners.CORNERS[filterbench.SCALED_CORNER]
    header = corners.header(corner or "tt", mismatch=seed is not None, seed=seed) if netlist else ""
    return filterbench.saving_read_vectors(render.render(
        "benches/linearity.sp.j2", gain_code=code, sweep_us=f"{sweep / US:g}", header=header,
        netlist=Path(netlist).resolve() if netlist else "", vref=filterbench.VREF, tscale=tscale,
        scaled=dict(temp=scaled.temp, res=scaled.res, factor=segments.body_factor(scaled.temp, scaled.res)),
        inp_pwl=_pwl(p["inp"]), clk_pwl=_clock_pwl(p["edges"]),
        ramp=dict(steps=[f"{step:g}" for step in ramp["steps"]], stop=f"{ramp['stop']:g}", rise=f"{ramp['rise']:g}"),
        inner_nodes=filterbench.inner_nodes(), margin=state.RAIL_MARGIN, files=filterbench.FILES, columns=COLUMNS,
        first_at=f"{filterbench.FIRST_AT:g}", last_at=f"{p['length'] - filterbench.LAST_BEFORE:g}",
        tstep=largest_step, tstop=f"{p['length']:g}", tmax=largest_step))


# FIGURES
def nonlinearity(x: numpy.ndarray, current: numpy.ndarray) -> dict:
    """Nonlinearity in dB of one sweep on a uniform input grid, the slope of its best line and the input
    at its largest deviation."""
    if len(x) < 3:
        raise BenchError(f"a sweep of {len(x)} points has no deviation from a line")
    slope, intercept = numpy.polyfit(x, current, 1)
    deviation = current - (slope * x + intercept)
    span = abs(slope) * (x[-1] - x[0])
    if not span > 1e-9 * numpy.abs(current).max():
        raise BenchError("the best line of the sweep is flat, the unit has no transconductance")
    worst = int(numpy.argmax(numpy.abs(deviation)))
    ratio = abs(deviation[worst]) / span
    return dict(ratio=ratio, db=20 * math.log10(max(ratio, 1e-300)), slope=float(slope), worst_at=float(x[worst]))


def uniform(rising: tuple, falling: tuple, points: int = GRID_POINTS) -> tuple[numpy.ndarray, numpy.ndarray]:
    """The mean current of a rising and a falling sweep, each given as (input, current), on a uniform grid
    of the input range that both cover."""
    (x_up, i_up), (x_down, i_down) = rising, falling
    if (numpy.diff(x_up) <= 0).any():
        raise BenchError("INP does not rise from sample to sample over the rising sweep")
    if (numpy.diff(x_down) >= 0).any():
        raise BenchError("INP does not fall from sample to sample over the falling sweep")
    grid = numpy.linspace(max(x_up[0], x_down[-1]), min(x_up[-1], x_down[0]), points)
    return grid, (numpy.interp(grid, x_up, i_up) + numpy.interp(grid, x_down[::-1], i_down[::-1])) / 2


def linear_range(x: numpy.ndarray, current: numpy.ndarray, limit_db: float = LIMIT_DB,
                 step: float = RANGE_STEP) -> tuple[float, float]:
    """The widest input window, with ends on a step grid and at the sweep ends, whose own nonlinearity stays
    at or below limit_db. Of equally wide windows the lower one is taken."""
    ends = numpy.unique(numpy.concatenate((numpy.arange(x[0], x[-1], step), [x[-1]])))
    windows = sorted(((high - low, -low, low, high) for k, low in enumerate(ends) for high in ends[k + 1:]),
                     reverse=True)
    for _, _, low, high in windows:
        inside = (x >= low - 1e-12) & (x <= high + 1e-12)
        if inside.sum() < 3:
            continue
        if nonlinearity(x[inside], current[inside])["ratio"] <= 10 ** (limit_db / 20):
            return float(low), float(high)
    raise BenchError(f"no input window of the sweep stays within {limit_db} dB of a line")


def sweep_figures(rising: tuple, falling: tuple) -> dict:
    """Figures of one unit from its rising and falling sweeps, each (INP - INN, current in A)."""
    grid, values = uniform(rising, falling)
    whole = nonlinearity(grid, values)
    if whole["ratio"] < 1e-12:
        raise BenchError("the output current lies on a line to within rounding, finer than a record's 9 digits "
                         "can show")
    if whole["slope"] >= 0:
        raise BenchError(f"the output current rises with the input ({whole['slope'] * 1e6:.4g} uA/V), "
                         "the unit is not inverting")
    low, high = linear_range(grid, values)
    return dict(db=whole["db"], gm_ua_v=-whole["slope"] * 1e6, worst_at=whole["worst_at"], low=low, high=high)


def worse(values: dict[str, float]) -> tuple[str, float]:
    """The unit of the higher nonlinearity."""
    if not values:
        raise BenchError("no units to pick from")
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]


def _columns(table: dict) -> tuple[numpy.ndarray, dict]:
    missing = [name for name in ["x", *COLUMNS] if name not in table]
    if missing:
        raise BenchError(f"the record has no {', '.join(missing)}")
    t = numpy.asarray(table["x"], dtype=float)
    if (numpy.diff(t) < 0).any():
        raise BenchError("time falls from one sample to the next")

    # ngspice can write two points at one time at a breakpoint; the later one stands
    kept = numpy.append(numpy.diff(t) > 0, True)
    return t[kept], {name: numpy.asarray(table[name], dtype=float)[kept] for name in COLUMNS}


def figures(table: dict, vdd: float, sweep: float = SWEEP) -> dict:
    """Nonlinearity of the worse unit, and gm, nonlinearity, linear input range and node 2 excursion of each."""
    p = timeline(sweep)
    t, c = _columns(table)
    filterbench.check_record(t, c, vdd, p["length"], p["checks"])
    result, per_unit = {}, {}
    for name in "ab":
        sweeps, excursion = {}, 0.0
        for direction, (start, stop) in p["sweeps"][name].items():
            inside = (t >= start - TIME_TOLERANCE) & (t <= stop + TIME_TOLERANCE)
            where = f"the {'rising' if direction == 'up' else 'falling'} sweep of unit {name.upper()}"
            if inside.sum() < LEAST_SAMPLES:
                raise BenchError(f"{where} holds {inside.sum()} samples, fewer than {LEAST_SAMPLES}")
            inp, inn = c["inp"][inside], c["inn"][inside]
            ends = (inp[0], inp[-1]) if direction == "up" else (inp[-1], inp[0])
            if abs(ends[0]) > RAIL_TOLERANCE or abs(ends[1] - vdd) > RAIL_TOLERANCE:
                raise BenchError(f"{where} spans INP from {ends[0]:.4f} to {ends[1]:.4f} V, not 0 to {vdd} V")
            sweeps[direction] = (inp - inn, c["iout"][inside])
            excursion = max(excursion, float(numpy.abs(c[f"n2_{name}"][inside] - inn).max()))
        unit = sweep_figures(sweeps["up"], sweeps["down"])
        level = float(numpy.mean(c["inn"]))
        per_unit[name] = unit["db"]
        result.update({
            f"gm_{name}_ua_v": unit["gm_ua_v"],
            f"nonlinearity_{name}_db": unit["db"],
            f"worst_inp_{name}_v": unit["worst_at"] + level,
            f"linear_from_{name}_v": round(unit["low"] + level, 9),
            f"linear_to_{name}_v": round(unit["high"] + level, 9),
            f"n2_excursion_{name}_mv": excursion * 1e3,
        })
    result["linear_span_v"] = min(result[f"linear_to_{name}_v"] - result[f"linear_from_{name}_v"] for name in "ab")
    return dict(gm_nonlinearity_db=worse(per_unit)[1], **result)


# POST
def post(folder: Path, sweep: float = SWEEP) -> dict:
    """The figures of one run from what its deck wrote in folder, after the state checks."""
    folder = Path(folder)
    first = state.read_nodes(folder / filterbench.FILES["first"])
    if "vdd" not in first:
        raise BenchError(f"{folder / filterbench.FILES['first']}: no supply node vdd")
    vdd = first["vdd"]
    state.check_rails(first, vdd, f"{folder / filterbench.FILES['first']}")
    for name in "ab":
        node2 = first.get(f"xf.xu{name}.n2")
        if node2 is None or "inn" not in first:
            raise BenchError(f"{folder / filterbench.FILES['first']}: no node 2 of unit {name.upper()} or no INN")
        if abs(node2 - first["inn"]) > filterbench.NODE2_TOLERANCE:
            raise BenchError(f"node 2 of unit {name.upper()} sits at {node2:.3f} V after the supply ramp with INN "
                             f"at {first['inn']:.3f} V")
    state.check_rails(state.read_nodes(folder / filterbench.FILES["last"]), vdd, f"{folder / filterbench.FILES['last']}")
    return figures(measure.read_wrdata(folder / filterbench.FILES["data"], COLUMNS), vdd, sweep)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m aucgmc.linearity")
    parser.add_argument("action", choices=["post"])
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--sweep-us", type=float, default=SWEEP / US)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = post(folder, args.sweep_us * US)
    except (measure.MeasureError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
