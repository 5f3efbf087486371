from dataclasses import dataclass
from pathlib import Path

from aucgmc import rules as r
from aucgmc.geometry import Rect, nm, snap_up
from aucgmc.magic import Layout
from aucgmc.primitives import guard_ring, mos_array, parameters
from aucgmc.primitives.mos_array import VIA, VIA_EXTRA, Row, Segment

PORTS = ["A", "B", "ON", "ONB", "VDD", "VSS"]
DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
GATES = {"n": "ON", "p": "ONB"}
BODIES = {"n": "VSS", "p": "VDD"}
# The two rings stand apart by the larger of diff/tap.20 (n+ tap in the n-well to p+ tap) and the
# n-well's overlap of its tap plus diff/tap.11.
RING_GAP = max(r.DIFFTAP_20_MV_NWELL_DIFF_TO_PTAP, guard_ring.NWELL + r.DIFFTAP_11_PTAP_TO_NWELL)


ParameterError = parameters.ParameterError


@dataclass(frozen=True)
class TgParams:
    name: str
    fingers: int
    nfet_width_um: float
    pfet_width_um: float
    length_um: float

    @classmethod
    def load(cls, path: Path) -> "TgParams":
        return cls.from_dict(parameters.read(path), str(path))

    @classmethod
    def from_dict(cls, table: dict, where: str = "transmission gate parameters") -> "TgParams":
        values = parameters.values(cls, table, where)
        least = {"nfet_width_um": r.G5V0D10V5_W_MIN, "pfet_width_um": r.G5V0D10V5_W_MIN,
                 "length_um": r.POLY_13_MV_GATE_LENGTH}
        for key, smallest in least.items():
            if nm(values[key]) < smallest:
                raise ParameterError(f"{where}: parameter {key} = {values[key]} is below the "
                                     f"{smallest / 1000:g} um of a thick-oxide device")
        return cls(**values)

    def width_um(self, polarity: str) -> float:
        if polarity not in DEVICES:
            raise ParameterError(f"transmission gate polarity is n or p, not {polarity!r}")
        return self.nfet_width_um if polarity == "n" else self.pfet_width_um


def strips(params: TgParams) -> list[str]:
    """A and B alternate along the diffusion, so neighbouring fingers share a strip."""
    return [("A", "B")[k % 2] for k in range(params.fingers + 1)]


# NETLIST
def devices(params: TgParams) -> list[dict]:
    nodes = strips(params)
    found = []
    for polarity in ("n", "p"):
        for finger in range(params.fingers):
            found.append(dict(name=f"{polarity}{finger}", drain=nodes[finger + 1], gate=GATES[polarity],
                              source=nodes[finger], body=BODIES[polarity], model=DEVICES[polarity],
                              w=params.width_um(polarity), l=params.length_um))
    return found


# LAYOUT
def row(params: TgParams, polarity: str) -> Row:
    width = nm(params.width_um(polarity))
    gate = GATES[polarity]
    segment = Segment(strips(params), [width] * params.fingers, [gate] * params.fingers)
    return Row([segment], nm(params.length_um), True, ["A", "B"], strap_net=gate, polarity=polarity)


def _side(params: TgParams, polarity: str, toward: str) -> tuple[Layout, Rect, dict]:
    """One device in its own ring, drawn from x = 0. Returns the drawing, the ring's outer edge and, for
    A and B, the via1 centre on the strip of that net at the end named by toward (left or right)."""
    cell = Layout(params.name)
    drawn = mos_array.draw_row(cell, row(params, polarity), 0, 0, {})
    # The strap's pad is stretched leftwards to met1.6's area, because no wire joins it here.
    pad = drawn.gate_contacts["strap"]
    cell.paint("metal1", Rect(min(pad.x1, pad.x2 - snap_up(r.MET1_6_AREA / pad.height)), pad.y1, pad.x2, pad.y2))
    cell.label(GATES[polarity], "metal1", pad.grow(-r.MET1_5_ENCLOSURE_ONE_WAY))

    # VIAS TO THE METAL2 STRAPS
    half = VIA // 2
    pick = max if toward == "right" else min
    vias = {}
    for net in ("A", "B"):
        x = pick(x for name, x, _, _ in drawn.strips if name == net)
        y = int(drawn.tracks[net].cy) // r.GRID * r.GRID
        cell.paint("metal1", Rect(x - half - VIA_EXTRA, y - half, x + half + VIA_EXTRA, y + half))
        cell.paint("via1", Rect(x - half, y - half, x + half, y + half))
        vias[net] = (x, y)

    outer = guard_ring.draw(cell, cell.bbox().grow(guard_ring.SPACE), polarity=polarity)
    return cell, outer, vias


def layout(params: TgParams) -> Layout:
    cell = Layout(params.name)

    # NFET ON THE LEFT, PFET IN ITS N-WELL ON THE RIGHT, BASES ALIGNED SO THAT THEIR TRACKS LINE UP
    left, left_ring, left_vias = _side(params, "n", "right")
    right, right_ring, right_vias = _side(params, "p", "left")
    dx = left_ring.x2 + RING_GAP - right_ring.x1
    cell.place(left)
    cell.place(right, dx)

    # A AND B ON METAL2, ACROSS BOTH RINGS
    half = VIA // 2
    middle = (left_ring.x2 + right_ring.x1 + dx) // 2 // r.GRID * r.GRID
    for net in ("A", "B"):
        (x1, y), (x2, other) = left_vias[net], right_vias[net]
        if y != other:
            raise mos_array.LayoutError(f"the {net} tracks of the two devices are not level")
        cell.paint("metal2", Rect(x1 - half - VIA_EXTRA, y - half, x2 + dx + half + VIA_EXTRA, y + half))
        cell.label(net, "metal2", Rect(middle - 100, y - 50, middle + 100, y + 50))
    return cell
