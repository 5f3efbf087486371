from dataclasses import dataclass

from aucgmc.rules import GRID


class GeometryError(ValueError):
    pass


def on_grid(value: int, what: str = "coordinate") -> int:
    if not isinstance(value, int) or value % GRID:
        raise GeometryError(f"{what} {value} nm is off the {GRID} nm grid")
    return value


def snap(value: float) -> int:
    """Nearest grid point, in nm."""
    return int(round(value / GRID)) * GRID


def snap_up(value: float) -> int:
    return -int(-value // GRID) * GRID


def nm(microns: float) -> int:
    """Microns to nm; the value must already lie on the grid."""
    value = round(microns * 1000, 6)
    if abs(value - round(value)) > 1e-6:
        raise GeometryError(f"{microns} um is not a whole number of nm")
    return on_grid(int(round(value)), f"{microns} um =")


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            on_grid(value)
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise GeometryError(f"empty rectangle {self}")

    @property
    def width(self) -> int:
        return self.x2 - self.x1

    @property
    def height(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    def grow(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


def centred(cx: int, cy: int, width: int, height: int) -> Rect:
    """A rectangle of the given size around a centre; the centre may fall half a grid step off."""
    x1 = snap(cx - width / 2)
    y1 = snap(cy - height / 2)
    return Rect(x1, y1, x1 + width, y1 + height)
