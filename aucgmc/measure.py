import math
from pathlib import Path

import numpy

PICKS = ("max", "min", "abs")
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _number(value, what: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {number}")
    return number


def _series(x, y, x_name: str = "t", y_name: str = "y") -> tuple[numpy.ndarray, numpy.ndarray]:
    try:
        x = numpy.asarray(x, dtype=float)
        y = numpy.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{x_name} or {y_name} is not numeric: {error}") from None
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{x_name} and {y_name} must be 1-D and of equal length, got {x.shape} and {y.shape}")
    if len(x) < 2:
        raise MeasureError(f"{x_name} and {y_name} need at least two points, got {len(x)}")
    if not (numpy.isfinite(x).all() and numpy.isfinite(y).all()):
        raise MeasureError(f"{x_name} or {y_name} holds a value that is not finite")
    return x, y


def _rising(t: numpy.ndarray) -> None:
    if not (numpy.diff(t) > 0).all():
        raise MeasureError("t must rise strictly from sample to sample")


def _after(t: numpy.ndarray, y: numpy.ndarray, start: float) -> tuple[numpy.ndarray, numpy.ndarray]:
    """The record from start on, with y at start interpolated as its first point."""
    start = _number(start, "start")
    if not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:g} is outside the record ({t[0]:g} to {t[-1]:g})")
    later = t > start
    return (numpy.concatenate(([start], t[later])),
            numpy.concatenate(([numpy.interp(start, t, y)], y[later])))


# NGSPICE OUTPUT

def read_wrdata(path, names: list[str]) -> dict[str, numpy.ndarray]:
    """Read a file written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`.

    That form is one header line of names followed by rows of whitespace-separated numbers, the
    scale first (its name is "time" in a transient and the sweep vector in a DC run) and then one
    column per vector. The header must list exactly `names` after the scale. Without
    wr_singlescale, ngspice repeats the scale before every vector, and without wr_vecnames it
    writes no header. Both forms are refused rather than guessed at. A name holding whitespace
    cannot be told apart in the header, so it is refused as well.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vector names asked for")
    for name in names:
        if not name or name.split() != [name]:
            raise MeasureError(f"{path}: vector name {name!r} is empty or holds whitespace")

    # HEADER
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames before wrdata)")
    if header[1:] != names:
        raise MeasureError(f"{path}: header lists {' '.join(header)}, expected a scale and then {' '.join(names)}")

    # ROWS
    width = len(names) + 1
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least two are needed")

    columns = numpy.array(rows).T
    return {"x": columns[0], **{name: column for name, column in zip(names, columns[1:])}}


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


# SMALL-SIGNAL FIGURES

def slope(x1, y1, x2, y2) -> float:
    x1, y1, x2, y2 = (_number(value, name) for value, name in zip((x1, y1, x2, y2), ("x1", "y1", "x2", "y2")))
    if x1 == x2:
        raise MeasureError(f"slope needs two different x values, both are {x1:g}")
    return (y2 - y1) / (x2 - x1)


def transconductance(v1, i1, v2, i2) -> float:
    """gm of the unit as -dI_out / d(INP - INN), so the inverting unit reads positive."""
    return -slope(v1, i1, v2, i2)


def output_resistance(v1, i1, v2, i2) -> float:
    """dV / dI at a node, with the currents taken as flowing into the node."""
    v1, i1, v2, i2 = (_number(value, name) for value, name in zip((v1, i1, v2, i2), ("v1", "i1", "v2", "i2")))
    if i1 == i2:
        raise MeasureError(f"output resistance needs two different currents, both are {i1:g}")
    return (v2 - v1) / (i2 - i1)


# STEP RESPONSE

def settling_time(t, y, start, band, final=None) -> float:
    """Time from start until y enters final +- band for the last time.

    The final value defaults to y[-1]. A given final that y[-1] lies outside of means the run
    ended before y settled, and that fails. The result is 0 when y stays in the band from start.
    """
    t, y = _series(t, y)
    _rising(t)
    band = _number(band, "band")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:g}")
    if final is None:
        final = y[-1]
    else:
        final = _number(final, "final")
        if abs(y[-1] - final) > band:
            raise MeasureError(f"not settled by the end of the run: y = {y[-1]:g} at t = {t[-1]:g}, "
                               f"outside {final:g} +- {band:g}")
    start = _number(start, "start")
    t, y = _after(t, y, start)

    outside = numpy.flatnonzero(numpy.abs(y - final) > band)
    if len(outside) == 0:
        return 0.0

    # BAND EDGE CROSSING
    last = outside[-1]
    edge = final + math.copysign(band, y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def time_constant(t, y, start) -> float:
    """First-order time constant, from the times y crosses 1 - 1/e and 1 - 1/e^2 of its step.

    The step runs from y at start to y[-1]. Taking the difference of two crossings leaves out any
    delay between start and the edge.
    """
    t, y = _series(t, y)
    _rising(t)
    start = _number(start, "start")
    t, y = _after(t, y, start)
    step = y[-1] - y[0]
    if step == 0:
        raise MeasureError(f"no step after t = {start:g}: y starts and ends at {y[0]:g}")
    progress = (y - y[0]) / step

    # The last sample always sits at the full step, so a level first reached there was never
    # crossed within the record.
    crossings = []
    for level in (1 - math.exp(-1), 1 - math.exp(-2)):
        k = numpy.flatnonzero(progress >= level)[0]
        if k == len(progress) - 1:
            raise MeasureError(f"y never crosses {level:.3f} of its step between t = {start:g} and the last sample")
        fraction = (level - progress[k - 1]) / (progress[k] - progress[k - 1])
        crossings.append(t[k - 1] + fraction * (t[k] - t[k - 1]))
    return float(crossings[1] - crossings[0])


# CORNER SUMMARY

def worst(values: dict[str, float], pick: str) -> tuple[str, float]:
    """The greatest ("max"), least ("min") or largest-magnitude ("abs", sign kept) entry."""
    if pick not in PICKS:
        raise MeasureError(f"unknown pick {pick!r}, expected one of {', '.join(PICKS)}")
    if not values:
        raise MeasureError("no values to pick from")
    numbers = {name: _number(value, name) for name, value in values.items()}
    key = {"max": lambda name: numbers[name],
           "min": lambda name: -numbers[name],
           "abs": lambda name: abs(numbers[name])}[pick]
    name = max(numbers, key=key)
    return name, numbers[name]


# AUX PAIR SWEEP

def keeps_sign(v, i, centre, least) -> tuple[float, float]:
    """Check that i has one sign below centre and the other above, and more than least at both ends.

    v is the hold node voltage of a DC sweep, in either direction, and i the aux current. Which
    sign belongs below centre is left to the caller. Returns i at the lowest and at the highest v.
    """
    v, i = _series(v, i, "v", "i")
    centre = _number(centre, "centre")
    least = _number(least, "least")
    if least < 0:
        raise MeasureError(f"least must not be negative, got {least:g}")
    order = numpy.argsort(v, kind="stable")
    v, i = v[order], i[order]
    if not v[0] < centre < v[-1]:
        raise MeasureError(f"centre {centre:g} V is not inside the sweep ({v[0]:g} to {v[-1]:g} V)")

    # SIGN ON EACH SIDE
    low_sign, high_sign = numpy.sign(i[0]), numpy.sign(i[-1])
    if low_sign == 0 or high_sign == 0 or low_sign == high_sign:
        raise MeasureError(f"i has the same sign or is zero at both ends: {i[0]:g} A at {v[0]:g} V, "
                           f"{i[-1]:g} A at {v[-1]:g} V")
    for side, sign, where in (("below", low_sign, v < centre), ("above", high_sign, v > centre)):
        turned = numpy.flatnonzero(where & (numpy.sign(i) != sign))
        if len(turned):
            k = turned[0] if side == "below" else turned[-1]
            raise MeasureError(f"i turns sign {side} the centre {centre:g} V: {i[k]:g} A at {v[k]:g} V")

    # DRIVE AT THE ENDS
    for end, k in (("low", 0), ("high", -1)):
        if abs(i[k]) <= least:
            raise MeasureError(f"{end} end is short: |i| = {abs(i[k]):g} A at {v[k]:g} V, "
                               f"not above {least:g} A")
    return float(i[0]), float(i[-1])


# REPORT TABLE

def engineering(value: float) -> str:
    """A number to 4 significant digits with an SI prefix (1.235u, 47.00k, 0)."""
    value = _number(value, "value")
    if value == 0:
        return "0"
    sign = "-" if value < 0 else ""

    # Shift the decimal point in the printed digits rather than divide, which would bring back
    # rounding error (1e-4 / 1e-6 is 99.99999999999999).
    mantissa, decade = f"{abs(value):.3e}".split("e")
    digits = mantissa.replace(".", "")
    decade = int(decade)
    exponent = 3 * (decade // 3)
    point = 1 + decade - exponent
    text = f"{sign}{digits[:point]}.{digits[point:]}"
    if exponent in PREFIXES:
        return text + PREFIXES[exponent]
    return f"{text}e{exponent}"


def table(rows: list[dict], columns: list[str]) -> str:
    """A Markdown table, floats in engineering form and every other entry as text."""
    if not columns:
        raise MeasureError("a table needs at least one column")
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for number, row in enumerate(rows, start=1):
        cells = []
        for column in columns:
            if column not in row:
                raise MeasureError(f"row {number} has no value for {column}")
            value = row[column]
            if isinstance(value, (float, numpy.floating)):
                try:
                    cells.append(engineering(value))
                except MeasureError as error:
                    raise MeasureError(f"row {number}, {column}: {error}") from None
            elif value is None:
                raise MeasureError(f"row {number}, {column}: no value")
            else:
                cells.append(str(value).replace("|", "\\|"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
