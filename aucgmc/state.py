import math
import re
from pathlib import Path

import numpy

from aucgmc.measure import MeasureError

RAIL_MARGIN = 0.5  # V outside VSS to VDD past which a node voltage is a state of the solver, not of the circuit
NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")


class RailError(MeasureError):
    """A node more than RAIL_MARGIN outside the rails."""


def _value(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_nodes(path: Path) -> dict[str, float]:
    """Node voltages from a file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no node state was written")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if match is None:
            raise MeasureError(f"{path}:{number}: not a node voltage: {line.strip()!r}")
        nodes[match.group(1)] = _value(match.group(2), f"{path}:{number}")
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def read_raw(path: Path) -> dict[str, numpy.ndarray]:
    """The voltage vectors of an ASCII raw file, without the devices' internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file was written")
    lines = path.read_text().splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: only real ASCII raw files are read, not {header.get('Flags')!r}")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append((fields[1], fields[2]))
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise MeasureError(f"{path}: no values section")
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values where {points} points of {count} variables need "
                           f"{points * (count + 1)}")
    table = numpy.array([_value(token, str(path)) for token in tokens]).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, (name, kind) in enumerate(names) if kind == "voltage" and "#" not in name}


def outside(nodes: dict, vdd: float, margin: float = RAIL_MARGIN) -> dict[str, float]:
    """Each node that leaves VSS - margin to VDD + margin anywhere, at its farthest value."""
    found = {}
    for name, values in nodes.items():
        values = numpy.atleast_1d(numpy.asarray(values, dtype=float))
        farthest = values[numpy.argmax(numpy.maximum(values - vdd, -values))]
        if farthest > vdd + margin or farthest < -margin:
            found[name] = float(farthest)
    return found


def check_rails(nodes: dict, vdd: float, where: str, margin: float = RAIL_MARGIN) -> None:
    """Fail where any node lies more than margin outside the rails, naming the farthest."""
    if not nodes:
        raise MeasureError(f"{where}: no node voltages to check")
    found = outside(nodes, vdd, margin)
    if found:
        name = max(found, key=lambda node: max(found[node] - vdd, -found[node]))
        raise RailError(f"{where}: {len(found)} nodes lie more than {margin} V outside 0 to {vdd} V, the farthest "
                        f"{name} at {found[name]:.4g} V")
