import math
import tomllib
from pathlib import Path

from aucgmc.geometry import GeometryError, nm

PARAMS = Path(__file__).resolve().parent.parent / "params"


class ParameterError(ValueError):
    pass


def read(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None


def values(cls, table: dict, where: str, least: dict | None = None) -> dict:
    """Every field of the dataclass cls from table: a cell name, a whole number (at least 1, or what
    least gives for its key), a table or a positive length in um on the grid."""
    least = least or {}
    fields = cls.__dataclass_fields__
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise ParameterError(f"{where}: unknown parameter {unknown[0]}")
    found = {}
    for key, spec in fields.items():
        if key not in table:
            raise ParameterError(f"{where}: parameter {key} is missing")
        value = table[key]
        if spec.type in (str, "str"):
            if not isinstance(value, str) or not value.isidentifier():
                raise ParameterError(f"{where}: parameter {key} = {value!r} is not a cell name")
        elif spec.type in (int, "int"):
            smallest = least.get(key, 1)
            if not isinstance(value, int) or isinstance(value, bool) or value < smallest:
                raise ParameterError(f"{where}: parameter {key} = {value!r} is not a whole number of at least {smallest}")
        elif spec.type in (dict, "dict"):
            if not isinstance(value, dict):
                raise ParameterError(f"{where}: parameter {key} = {value!r} is not a table")
            value = dict(value)
        else:
            if (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)
                    or value <= 0):
                raise ParameterError(f"{where}: parameter {key} = {value!r} is not a positive length in um")
            try:
                nm(value)
            except GeometryError as error:
                raise ParameterError(f"{where}: parameter {key}: {error}") from None
        found[key] = value
    return found
