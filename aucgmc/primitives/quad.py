from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from aucgmc import rules as r
from aucgmc.geometry import Rect, nm, snap
from aucgmc.magic import Layout
from aucgmc.primitives import guard_ring, mos_array, parameters
from aucgmc.primitives.bank import BUS_SPACE, END_DUMMY, ROW_SPACE
from aucgmc.primitives.centroid import place
from aucgmc.primitives.mos_array import PAD_HALF, LayoutError, Row, Segment, VIA, VIA_EXTRA

# The gate pads of a row without a strap lie under its diffusion, so the first track is lifted to
# keep metal1 spacing from them.
TRACK_OFFSET = 100
LINE_PITCH = VIA + r.MET2_2_SPACE  # metal2 lines side by side

# DEVICES
# device: (gate, source, drain). The pair AB sits on the larger tail.
QUAD = {
    "a": ("APLUS", "tab", "NL"),
    "b": ("AMINUS", "tab", "NR"),
    "c": ("AMINUS", "tcd", "NL"),
    "d": ("APLUS", "tcd", "NR"),
}
TAILS = {"ab": "tab", "cd": "tcd"}
PORTS = ["APLUS", "AMINUS", "NL", "NR", "NA", "VSS"]
BUSES = ["NL", "NR", "tab", "tcd"]
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
DUMMY = "dummy"


ParameterError = parameters.ParameterError


@dataclass(frozen=True)
class QuadParams:
    name: str
    finger_width_um: float
    finger_length_um: float
    stack: int
    pieces_ab: int
    pieces_cd: int
    tail_width_um: float
    tail_length_um: float
    tails_ab: int
    tails_cd: int
    rows: int
    columns: int

    @classmethod
    def load(cls, path: Path) -> "QuadParams":
        return cls.from_dict(parameters.read(path), str(path))

    @classmethod
    def from_dict(cls, table: dict, where: str = "quad parameters") -> "QuadParams":
        values = parameters.values(cls, table, where)
        params = cls(**values)
        params.check(where)
        return params

    def check(self, where: str = "quad parameters") -> None:
        for key in ("finger_width_um", "tail_width_um"):
            if nm(getattr(self, key)) < r.G5V0D10V5_W_MIN:
                raise ParameterError(f"{where}: parameter {key} = {getattr(self, key)} is below the "
                                     f"{r.G5V0D10V5_W_MIN / 1000:.2f} um of nfet_g5v0d10v5")
        for key in ("finger_length_um", "tail_length_um"):
            if nm(getattr(self, key)) < r.POLY_13_MV_GATE_LENGTH:
                raise ParameterError(f"{where}: parameter {key} = {getattr(self, key)} is below the "
                                     f"{r.POLY_13_MV_GATE_LENGTH / 1000} um of a thick-oxide gate")
        for key in ("pieces_ab", "pieces_cd", "tails_ab", "rows", "columns"):
            if getattr(self, key) % 2:
                raise ParameterError(f"{where}: parameter {key} = {getattr(self, key)} is odd; the centroid "
                                     f"needs an even count")
        if self.tails_ab <= self.tails_cd:
            raise ParameterError(f"{where}: the tail of AB ({self.tails_ab} units) must be the larger one, "
                                 f"against {self.tails_cd} for CD")
        if self.columns != 2:
            raise ParameterError(f"{where}: parameter columns = {self.columns}; the gate lines are drawn for two")
        slots = self.rows * self.columns
        if slots != 2 * (self.pieces_ab + self.pieces_cd):
            raise ParameterError(f"{where}: a {self.rows} x {self.columns} grid has {slots} slots for "
                                 f"{2 * (self.pieces_ab + self.pieces_cd)} pieces; the quad has no spare slots")

    def weights(self) -> dict:
        return {"a": self.pieces_ab, "b": self.pieces_ab, "c": self.pieces_cd, "d": self.pieces_cd}

    def grid(self):
        return place(self.weights(), self.rows, self.columns)

    def aspect(self, device: str) -> Fraction:
        """W / L of one quad device: its pieces in parallel, each a stack of fingers in series."""
        pieces = self.weights()[device]
        return Fraction(pieces * nm(self.finger_width_um), self.stack * nm(self.finger_length_um))


# NETLIST
def devices(params: QuadParams) -> list[dict]:
    """Every live transistor of the quad and its tails, from the piece counts alone."""
    found = []
    for device, (gate, source, drain) in QUAD.items():
        for piece in range(params.weights()[device]):
            chain = [source] + [f"{device}_{piece}_{k}" for k in range(1, params.stack)] + [drain]
            for k in range(params.stack):
                found.append(dict(name=f"{device}_{piece}_{k}", drain=chain[k + 1], gate=gate, source=chain[k],
                                  w=params.finger_width_um, l=params.finger_length_um))
    for pair, node in TAILS.items():
        for unit in range(getattr(params, f"tails_{pair}")):
            found.append(dict(name=f"t{pair}_{unit}", drain=node, gate="NA", source="VSS",
                              w=params.tail_width_um, l=params.tail_length_um))
    return found


# LAYOUT
def _quad_row(params: QuadParams, slots: list) -> tuple[Row, list]:
    """One grid row: the two pieces on one diffusion, sharing the strip between them, with a dummy
    finger on a diffusion of its own at each end.

    Returns the row and the owner of each gate, left to right.
    """
    left, right = slots
    gate_left, *nets_left = QUAD[left]
    gate_right, *nets_right = QUAD[right]
    shared = [net for net in nets_left if net in nets_right]
    if not shared:
        raise LayoutError(f"pieces {left} and {right} have no net in common, so they can't share a strip")
    inner = shared[0]
    outer_left = next((net for net in nets_left if net != inner), inner)
    outer_right = next((net for net in nets_right if net != inner), inner)
    series = [None] * (params.stack - 1)
    width, length = nm(params.finger_width_um), nm(params.finger_length_um)

    # An end dummy with both sides on VSS is a shorted device, which LVS drops; one that shared the
    # outer drain strip would be a device of the netlist.
    end = Segment(["VSS", "VSS"], [width], ["VSS"], [END_DUMMY])
    pieces = Segment([outer_left] + series + [inner] + series + [outer_right], [width] * (2 * params.stack),
                     [gate_left] * params.stack + [gate_right] * params.stack)
    owners = [DUMMY] + [left] * params.stack + [right] * params.stack + [DUMMY]
    tracks = ["VSS"] + list(dict.fromkeys(net for net in pieces.strips if net is not None))
    return Row([end, pieces, end], length, False, tracks, TRACK_OFFSET, tap=True), owners


def _alternate(count: int, drain: str) -> list:
    return ["VSS" if k % 2 == 0 else drain for k in range(count + 1)]


def _tail_row(params: QuadParams) -> tuple[Row, list]:
    """The tails in one row: half of AB's units, CD's units, the other half of AB's, mirrored about
    the centre, each group on its own diffusion with VSS at the outer ends."""
    width, length = nm(params.tail_width_um), nm(params.tail_length_um)
    half = params.tails_ab // 2
    side = _alternate(half, TAILS["ab"])
    left = Segment(["VSS"] + side, [width] * (half + 1), ["VSS"] + ["NA"] * half, [END_DUMMY] + [length] * half)
    centre = Segment(_alternate(params.tails_cd, TAILS["cd"]), [width] * params.tails_cd, ["NA"] * params.tails_cd,
                     [length] * params.tails_cd)
    right = Segment(side[::-1] + ["VSS"], [width] * (half + 1), ["NA"] * half + ["VSS"], [length] * half + [END_DUMMY])
    owners = [DUMMY] + ["ab"] * half + ["cd"] * params.tails_cd + ["ab"] * half + [DUMMY]
    return Row([left, centre, right], length, False, ["VSS", TAILS["ab"], TAILS["cd"]], TRACK_OFFSET, tap=True), owners


def _dummy_row(params: QuadParams, row: Row) -> Row:
    """A row of off fingers on the VSS strap, with the diffusions and gates of a grid row."""
    segments = []
    for segment in row.segments:
        count = len(segment.widths)
        segments.append(Segment(["VSS"] * (count + 1), segment.widths, ["VSS"] * count,
                                segment.lengths or [row.length] * count))
    return Row(segments, row.length, True, ["VSS"], tap=True, strap_net="VSS")


def _pads(drawn: mos_array.Drawn, owners: list) -> list:
    """(owner, gate rectangle, metal1 pad) of every gate of a row drawn without a strap."""
    spans = {(pad.y1, pad.y2) for pad in drawn.gate_contacts.values()}
    if len(spans) != 1:
        raise LayoutError("the gate pads of a row without a strap must lie in one line")
    ((y1, y2),) = spans
    found = []
    for owner, (_, x, width, length) in zip(owners, drawn.gates, strict=True):
        cx = x + length // 2
        gate = Rect(x, drawn.diffusion.y1, x + length, drawn.diffusion.y1 + width)
        found.append((owner, gate, Rect(cx - PAD_HALF, y1, cx + PAD_HALF, y2)))
    return found


def _draw(params: QuadParams) -> tuple[Layout, dict, guard_ring.Enclosed]:
    cell = Layout(params.name)
    grid = params.grid()
    quad_rows = [_quad_row(params, line) for line in grid]
    tails, tail_owners = _tail_row(params)
    dummy = _dummy_row(params, quad_rows[0][0])

    # BUSES AT THE RIGHT
    x0 = 0
    array_width = max(row.width for row, _ in quad_rows)
    tail_x0 = snap((array_width - tails.width) / 2)
    bus_x0 = x0 + array_width + BUS_SPACE
    buses = {net: bus_x0 + k * LINE_PITCH for k, net in enumerate(BUSES)}
    track_ends = {net: (x, x + VIA // 2 + VIA_EXTRA) for net, x in buses.items()}

    # ROWS, BOTTOM UP: dummy row, the grid, dummy row, tails
    pads = []
    low = mos_array.draw_row(cell, dummy, x0, 0, track_ends)
    y = dummy.height + ROW_SPACE
    drawn = [low]
    for row, owners in quad_rows:
        drawn.append(mos_array.draw_row(cell, row, x0, y, track_ends))
        pads.append(_pads(drawn[-1], owners))
        y += row.height + ROW_SPACE
    high = mos_array.draw_row(cell, dummy, x0, y, track_ends)
    y += dummy.height + ROW_SPACE
    drawn += [high, mos_array.draw_row(cell, tails, tail_x0, y, track_ends)]
    tail_pads = _pads(drawn[-1], tail_owners)
    stripes = [part.tap[0] for part in drawn]

    # DEVICE GATES
    gates = {device: [] for device in list(QUAD) + list(TAILS)}
    for owner, gate, _ in [item for row in pads for item in row] + tail_pads:
        if owner != DUMMY:
            gates[owner].append(gate)

    # DUMMY STRAPS TO THEIR VSS TRACK
    for part in (low, high):
        pad = part.gate_contacts["strap"]
        cell.paint("metal1", Rect(pad.x1, pad.y1, pad.x2, part.tracks["VSS"].y2))

    # GATE LINES ON METAL2
    # Each grid column has an APLUS and an AMINUS line over the middle of its pieces. The APLUS lines
    # are the inner pair and join below the grid, the AMINUS lines join above it, so no two cross.
    half = VIA // 2
    middles = set()
    bars = []
    for line, row in zip(grid, pads):
        live = [(gate, pad) for owner, gate, pad in row if owner != DUMMY]
        size = len(live) // params.columns
        for column, device in enumerate(line):
            owned = live[column * size:(column + 1) * size]
            middles.add((column, snap((owned[0][0].x1 + owned[-1][0].x2) / 2)))
            bars.append((column, QUAD[device][0], owned))
    if len(middles) != params.columns:
        raise LayoutError("the pieces of one grid column don't line up, so their gate lines can't be shared")
    middle = dict(middles)
    lines = {(0, "AMINUS"): middle[0] - LINE_PITCH // 2, (0, "APLUS"): middle[0] + LINE_PITCH // 2,
             (1, "APLUS"): middle[1] - LINE_PITCH // 2, (1, "AMINUS"): middle[1] + LINE_PITCH // 2}
    reach = {key: [] for key in lines}
    for column, net, owned in bars:
        x = lines[(column, net)]
        first, last = owned[0][1], owned[-1][1]
        bar = Rect(min(first.x1, x - half - VIA_EXTRA), first.y1, max(last.x2, x + half + VIA_EXTRA), first.y2)
        cell.paint("metal1", bar)
        cy = int(bar.cy) // r.GRID * r.GRID
        cell.paint("via1", Rect(x - half, cy - half, x + half, cy + half))
        reach[(column, net)].append(cy)

    joins = {"APLUS": _row_middle(low), "AMINUS": _row_middle(high)}
    for (column, net), ys in reach.items():
        x, join = lines[(column, net)], joins[net]
        cell.paint("metal2", Rect(x - half, min(ys + [join]) - half - VIA_EXTRA, x + half,
                                  max(ys + [join]) + half + VIA_EXTRA))
    for net, join in joins.items():
        xs = [x for (_, name), x in lines.items() if name == net]
        cell.paint("metal2", Rect(min(xs) - half, join - half, max(xs) + half, join + half))
        cx = snap((min(xs) + max(xs)) / 2)
        cell.label(net, "metal2", Rect(cx - 50, join - 50, cx + 50, join + 50))

    # TAIL GATE LINE ON METAL1
    live = [pad for owner, _, pad in tail_pads if owner != DUMMY]
    line = cell.paint("metal1", Rect(live[0].x1, live[0].y1, live[-1].x2, live[0].y2))
    cx, cy = snap(line.cx), snap(line.cy)
    cell.label("NA", "metal1", Rect(cx - 50, cy - 50, cx + 50, cy + 50))

    # DRAIN AND TAIL BUSES ON METAL2
    for net, x in buses.items():
        ys = []
        for part in drawn:
            if net in part.tracks:
                cy = int(part.tracks[net].cy) // r.GRID * r.GRID
                ys.append(cy)
                cell.paint("metal1", Rect(x - half - VIA_EXTRA, cy - half, x + half + VIA_EXTRA, cy + half))
                cell.paint("via1", Rect(x - half, cy - half, x + half, cy + half))
        bus = cell.paint("metal2", Rect(x - half, min(ys) - half - VIA_EXTRA, x + half, max(ys) + half + VIA_EXTRA))
        if net in PORTS:
            cy = snap(bus.cy)
            cell.label(net, "metal2", Rect(x - half, cy - 50, x + half, cy + 50))

    # WHAT THE RING TAKES IN: EVERY VSS TRACK AND THE END DUMMIES' GATES RUN INTO ITS WALLS
    content = cell.bbox()
    for stripe in stripes:
        content = content.union(Rect(content.x1, stripe, content.x2, stripe + mos_array.TAP_STRIPE))
    runs = [(part.tracks["VSS"], True, True) for part in drawn if "VSS" in part.tracks]
    for row in pads + [tail_pads]:
        runs += [(row[0][2], True, False), (row[-1][2], False, True)]
    return cell, gates, guard_ring.Enclosed(content.grow(guard_ring.SPACE), runs, stripes)


def _row_middle(part: mos_array.Drawn) -> int:
    return int(part.diffusion.cy) // r.GRID * r.GRID


def draw(params: QuadParams) -> tuple[Layout, guard_ring.Enclosed]:
    """The quad without its guard ring, and what the ring must take in."""
    cell, _, enclosed = _draw(params)
    return cell, enclosed


def layout(params: QuadParams) -> Layout:
    cell, enclosed = draw(params)
    guard_ring.enclose(cell, [enclosed])
    return cell


def gate_areas(params: QuadParams) -> dict:
    """The drawn gate rectangles of every device of the quad (a to d) and of both tails (ab, cd)."""
    return _draw(params)[1]
