import re
from dataclasses import dataclass
from pathlib import Path

from aucgmc import rules as r
from aucgmc.geometry import Rect, nm
from aucgmc.magic import Layout
from aucgmc.primitives import guard_ring, parameters

ENDS = ("A", "B")
SUB = "SUB"
HEAD = r.LICON_1C_LI_5_RES_HEAD
MCON_PITCH = r.MCON_1_SIZE + r.MCON_2_SPACE
MCON_MARGIN = 100  # mcons keep this far inside the head's ends


ParameterError = parameters.ParameterError


def model_name(width_um: float) -> str:
    """The kit's subcircuit of a res_xhigh_po of this width, for example sky130_fd_pr__res_xhigh_po_0p69."""
    return "sky130_fd_pr__res_xhigh_po_" + f"{width_um:.2f}".replace(".", "p")


@dataclass(frozen=True)
class ResArrayParams:
    name: str
    width_um: float
    length_um: float
    spacing_um: float
    segments: int
    dummies: int
    taps: dict

    @classmethod
    def load(cls, path: Path) -> "ResArrayParams":
        return cls.from_dict(parameters.read(path), str(path))

    @classmethod
    def from_dict(cls, table: dict, where: str = "resistor array parameters") -> "ResArrayParams":
        values = parameters.values(cls, table, where)
        params = cls(**values)
        params.check(where)
        return params

    def check(self, where: str = "resistor array parameters") -> None:
        if nm(self.width_um) not in r.RES_XHIGH_PO_WIDTHS:
            widths = ", ".join(f"{width / 1000:g}" for width in r.RES_XHIGH_PO_WIDTHS)
            raise ParameterError(f"{where}: parameter width_um = {self.width_um} is not one of the kit's "
                                 f"res_xhigh_po widths ({widths} um)")
        if nm(self.length_um) < r.RES_XHIGH_PO_L_MIN:
            raise ParameterError(f"{where}: parameter length_um = {self.length_um} is below the "
                                 f"{r.RES_XHIGH_PO_L_MIN / 1000:g} um of a res_xhigh_po")
        if nm(self.spacing_um) < r.POLY_2_SPACE:
            raise ParameterError(f"{where}: parameter spacing_um = {self.spacing_um} is below the "
                                 f"{r.POLY_2_SPACE / 1000:g} um between precision resistors (poly.2)")
        positions, names = {}, {port.upper() for port in ENDS + (SUB,)}
        for tap, position in self.taps.items():
            # SPICE folds case, and the inner nodes are n1, n2 and so on
            if (not isinstance(tap, str) or not tap.isidentifier() or tap.upper() in names
                    or re.fullmatch(r"[nN]\d+", tap)):
                raise ParameterError(f"{where}: parameter taps: {tap!r} is not a port name of its own")
            names.add(tap.upper())
            if not isinstance(position, int) or isinstance(position, bool):
                raise ParameterError(f"{where}: parameter taps: {tap} = {position!r} is not a whole number of "
                                     f"segments")
            if not 1 <= position <= self.segments - 1:
                raise ParameterError(f"{where}: parameter taps: {tap} = {position} lies outside the string; a "
                                     f"tap sits 1 to {self.segments - 1} segments from A")
            if position in positions:
                raise ParameterError(f"{where}: parameter taps: {positions[position]} and {tap} are both "
                                     f"{position} segments from A")
            positions[position] = tap

    @property
    def model(self) -> str:
        return model_name(self.width_um)

    def ordered_taps(self) -> list[tuple[str, int]]:
        """Taps from A to B, each with its count of segments from A."""
        return sorted(self.taps.items(), key=lambda item: item[1])

    def ports(self) -> list[str]:
        return [ENDS[0]] + [tap for tap, _ in self.ordered_taps()] + [ENDS[1], SUB]

    def nodes(self) -> list[str]:
        """Node after each count of segments from A, 0 to segments."""
        names = {position: tap for tap, position in self.taps.items()}
        names[0], names[self.segments] = ENDS
        return [names.get(position, f"n{position}") for position in range(self.segments + 1)]


# NETLIST
def devices(params: ResArrayParams) -> list[dict]:
    """Every segment of the string from A to B, then the dummies with both heads and body on SUB."""
    nodes = params.nodes()
    found = [dict(name=f"R{k + 1}", r0=nodes[k], r1=nodes[k + 1], sub=SUB, l=params.length_um)
             for k in range(params.segments)]
    found += [dict(name=f"D{k + 1}", r0=SUB, r1=SUB, sub=SUB, l=params.length_um) for k in range(2 * params.dummies)]
    return found


# LAYOUT
def _head(cell: Layout, x: int, y: int, width: int) -> Rect:
    """A contacted head with its column of mcons; returns its metal1."""
    head = Rect(x, y, x + width, y + HEAD)
    cell.paint("xpc", head)
    count = (HEAD - 2 * MCON_MARGIN - r.MCON_1_SIZE) // MCON_PITCH + 1
    used = (count - 1) * MCON_PITCH + r.MCON_1_SIZE
    y0 = y + (HEAD - used) // 2 // r.GRID * r.GRID
    x0 = x + (width - r.MCON_1_SIZE) // 2 // r.GRID * r.GRID
    for k in range(count):
        cell.paint("mcon", Rect(x0, y0 + k * MCON_PITCH, x0 + r.MCON_1_SIZE, y0 + k * MCON_PITCH + r.MCON_1_SIZE))
    return cell.paint("metal1", head)


def _label_box(rect: Rect) -> Rect:
    cx, cy = int(rect.cx) // r.GRID * r.GRID, int(rect.cy) // r.GRID * r.GRID
    return Rect(cx - 100, cy - 50, cx + 100, cy + 50)


def draw(params: ResArrayParams) -> tuple[Layout, guard_ring.Enclosed]:
    """The array without its guard ring, and what the ring must take in."""
    cell = Layout(params.name)
    width = nm(params.width_um)
    body = nm(params.length_um) - r.RES_XHIGH_PO_EXTRACTED_L_EXTRA
    pitch = width + nm(params.spacing_um)
    top = HEAD + body
    columns = params.segments + 2 * params.dummies

    # SEGMENTS, DUMMIES INCLUDED, EACH WITH A HEAD AT EITHER END
    heads = []
    for column in range(columns):
        x = column * pitch
        cell.paint("xres", Rect(x, HEAD, x + width, top))
        heads.append((_head(cell, x, 0, width), _head(cell, x, top, width)))

    # SNAKE: LINKS ALTERNATE TOP AND BOTTOM, SO SEGMENT 1 RUNS UP FROM A
    live = heads[params.dummies:params.dummies + params.segments]
    links = {}
    for k in range(params.segments - 1):
        end = 1 if k % 2 == 0 else 0
        first, second = live[k][end], live[k + 1][end]
        links[k + 1] = cell.paint("metal1", Rect(first.x1, first.y1, second.x2, first.y2))

    # PORTS: THE FREE HEADS OF THE FIRST AND LAST SEGMENT, AND THE LINKS THAT TAPS SIT ON
    first, last = live[0][0], live[-1][1 if params.segments % 2 else 0]
    cell.label(ENDS[0], "metal1", _label_box(first))
    for tap, position in params.ordered_taps():
        cell.label(tap, "metal1", _label_box(links[position]))
    cell.label(ENDS[1], "metal1", _label_box(last))

    # DUMMIES: HEADS STRAPPED AND RUN INTO THE NEAR WALL OF THE RING, WHICH IS SUB
    runs = []
    for group, to_left in ((heads[:params.dummies], True), (heads[params.dummies + params.segments:], False)):
        for end in (0, 1):
            left, right = group[0][end], group[-1][end]
            runs.append((cell.paint("metal1", Rect(left.x1, left.y1, right.x2, left.y2)), to_left, not to_left))
    return cell, guard_ring.Enclosed(cell.bbox().grow(guard_ring.SPACE), runs, [])


def layout(params: ResArrayParams) -> Layout:
    cell, enclosed = draw(params)
    guard_ring.enclose(cell, [enclosed], net=SUB)
    return cell
