from dataclasses import dataclass
from pathlib import Path

from aucgmc import rules as r
from aucgmc import segments
from aucgmc.geometry import Rect, nm
from aucgmc.magic import Layout
from aucgmc.primitives import parameters

PORTS = ["TOP", "BOT"]
DEVICE = segments.CAP_MODEL

GAP = r.CAPM_2A_SPACE  # between the top plates of neighbouring units
# Magic draws mimcc and via3 as contact regions that reach via3.4 past the cuts.
VIA3 = r.VIA3_1_SIZE + 2 * r.VIA3_4_MET3_ENCLOSURE
CONTACT_INSET = r.CAPM_4_VIA3_ENCLOSURE - r.VIA3_4_MET3_ENCLOSURE  # top plate edge to its mimcc
MET4_OVER_VIA3 = r.MET4_3_VIA3_ENCLOSURE - r.VIA3_4_MET3_ENCLOSURE
MET3_OVER_VIA3 = r.VIA3_5_MET3_ENCLOSURE_ONE_WAY - r.VIA3_4_MET3_ENCLOSURE
TIE_SPACE = 500  # outer top plate edge to the via3 row that ties the dummies down, past capm.5
STRAP = 1000  # metal4 strap over the plate contacts and across the gap between two plates of one net
EDGE = TIE_SPACE + VIA3 + MET3_OVER_VIA3  # outer top plate edge to the edge of the bottom plate sheet


ParameterError = parameters.ParameterError


@dataclass(frozen=True)
class MimArrayParams:
    name: str
    side_um: float
    units: int
    rows: int
    columns: int

    @classmethod
    def load(cls, path: Path) -> "MimArrayParams":
        return cls.from_dict(parameters.read(path), str(path))

    @classmethod
    def from_dict(cls, table: dict, where: str = "MIM array parameters") -> "MimArrayParams":
        values = parameters.values(cls, table, where)
        params = cls(**values)
        params.check(where)
        return params

    def check(self, where: str) -> None:
        side = nm(self.side_um)
        if side > nm(segments.CAP_SIDE_MAX_UM):
            raise ParameterError(f"{where}: parameter side_um = {self.side_um} is above the "
                                 f"{segments.CAP_SIDE_MAX_UM:g} um maximum of cap_mim_m3_1")
        if side < nm(segments.CAP_SIDE_MIN_UM):
            raise ParameterError(f"{where}: parameter side_um = {self.side_um} is below the "
                                 f"{segments.CAP_SIDE_MIN_UM:g} um minimum of cap_mim_m3_1")
        slots = self.rows * self.columns
        if slots < self.units:
            raise ParameterError(f"{where}: the {self.rows} x {self.columns} grid has {slots} slots, "
                                 f"fewer than the {self.units} units")
        # Spare slots become dummies, but a whole row or column of them only costs area.
        if (self.rows - 1) * self.columns >= self.units or self.rows * (self.columns - 1) >= self.units:
            raise ParameterError(f"{where}: the {self.rows} x {self.columns} grid leaves a whole row or "
                                 f"column empty for {self.units} units")

    def slots(self) -> dict:
        """Every slot of the grid with its dummy ring, (column, row) from the lower left, as live or
        dummy. Live units fill the inner grid row by row from the bottom, so spare slots lie at the
        right end of its top row."""
        found = {}
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                inner = 1 <= row <= self.rows and 1 <= column <= self.columns
                index = (row - 1) * self.columns + column - 1
                found[(column, row)] = inner and index < self.units
        return found


# NETLIST
def devices(params: MimArrayParams) -> list[dict]:
    """The live units, top plate first. Every dummy has both plates on BOT, so it is left out."""
    return [dict(name=str(unit + 1), top="TOP", bottom="BOT", w=params.side_um, l=params.side_um)
            for unit in range(params.units)]


# LAYOUT
def plate(params: MimArrayParams, column: int, row: int) -> Rect:
    """Top plate of one slot, with the sheet's lower left corner at the origin."""
    side = nm(params.side_um)
    pitch = side + GAP
    x1, y1 = EDGE + column * pitch, EDGE + row * pitch
    return Rect(x1, y1, x1 + side, y1 + side)


def _centre(rect: Rect) -> tuple[int, int]:
    return int(rect.cx) // r.GRID * r.GRID, int(rect.cy) // r.GRID * r.GRID


def layout(params: MimArrayParams) -> Layout:
    cell = Layout(params.name)
    slots = params.slots()
    half = STRAP // 2
    arm = half - MET4_OVER_VIA3

    # BOTTOM PLATES, ONE METAL3 SHEET
    corner = plate(params, params.columns + 1, params.rows + 1)
    sheet = cell.paint("metal3", Rect(0, 0, corner.x2 + EDGE, corner.y2 + EDGE))

    # TOP PLATES, EACH CONTACTED ALONG A CROSS OF METAL4
    # Magic takes metal4 over a plate as coupling to the metal3 under it, which the plate shields in
    # silicon, so the contact is kept to a cross instead of the whole plate.
    centres = {}
    for slot in slots:
        top = cell.paint("mimcap", plate(params, *slot))
        cx, cy = centres[slot] = _centre(top)
        inner = top.grow(-CONTACT_INSET)
        for contact in (Rect(inner.x1, cy - arm, inner.x2, cy + arm), Rect(cx - arm, inner.y1, cx + arm, inner.y2)):
            cell.paint("mimcc", contact)
            cell.paint("metal4", contact.grow(MET4_OVER_VIA3))

    # STRAPS BETWEEN NEIGHBOURS ON ONE NET, TOP BETWEEN LIVE UNITS AND BOT BETWEEN DUMMIES
    for (column, row), live in slots.items():
        x1, y1 = centres[(column, row)]
        for neighbour in ((column + 1, row), (column, row + 1)):
            if slots.get(neighbour) == live:
                x2, y2 = centres[neighbour]
                cell.paint("metal4", Rect(x1 - half, y1 - half, x2 + half, y2 + half))

    # DUMMY TIES, A METAL4 FRAME ON A VIA3 ROW ROUND THE SHEET
    outer = sheet.grow(-MET3_OVER_VIA3)
    inner = outer.grow(-VIA3)
    for bar in (Rect(outer.x1, outer.y1, outer.x2, inner.y1), Rect(outer.x1, inner.y2, outer.x2, outer.y2),
                Rect(outer.x1, inner.y1, inner.x1, inner.y2), Rect(inner.x2, inner.y1, outer.x2, inner.y2)):
        cell.paint("via3", bar)
        cell.paint("metal4", bar.grow(MET4_OVER_VIA3))
    last_column, last_row = params.columns + 1, params.rows + 1
    for (column, row), (cx, cy) in centres.items():
        if column == 0:
            cell.paint("metal4", Rect(outer.x1, cy - half, cx, cy + half))
        if column == last_column:
            cell.paint("metal4", Rect(cx, cy - half, outer.x2, cy + half))
        if row == 0:
            cell.paint("metal4", Rect(cx - half, outer.y1, cx + half, cy))
        if row == last_row:
            cell.paint("metal4", Rect(cx - half, cy, cx + half, outer.y2))

    # PORTS
    cx, cy = centres[(1, 1)]
    cell.label("TOP", "metal4", Rect(cx - 100, cy - 100, cx + 100, cy + 100))
    cx, cy = _centre(sheet)[0], (outer.y1 + inner.y1) // 2 // r.GRID * r.GRID
    cell.label("BOT", "metal4", Rect(cx - 100, cy - 100, cx + 100, cy + 100))
    return cell
