from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from aucgmc import render, rules as r
from aucgmc.geometry import Rect, nm
from aucgmc.magic import Layout
from aucgmc.primitives import guard_ring, mos_array, parameters
from aucgmc.primitives.centroid import place
from aucgmc.primitives.mos_array import PAD_HALF, Row, Segment, VIA, VIA_EXTRA

ROW_SPACE = 300  # between one row's top and the next row's tap stripe, past poly.2 and li.3
BUS_SPACE = 800  # from the last diffusion to the first metal2 bus
# A row-end dummy only has to give the outer cell the same poly and diffusion edge within a few um,
# so it is short instead of a full 20 um finger.
END_DUMMY = 2000

# WEIGHT TABLE
# group: (cells, live fingers per cell, finger width as a share of the unit finger, drain node,
#         cascode gate, cascode drain)
# Bits 1 and 0 each hold one leg of a unit cell, and the other leg of their slots is an off dummy, so
# every live finger is 1.0 um wide and in one width bin of the model. Bit 0's leg carries two LSB,
# and two matched cascodes split it: one to OUT, gated by CAS0, and one to DUMP, whose gate CASD
# always sits at the cascode bias.
GROUPS = {
    "ref": (9, 2, Fraction(1), "nref", "CASREF", "REF"),
    "base": (18, 2, Fraction(1), "nbase", "CASBASE", "OUT"),
    "b6": (16, 2, Fraction(1), "n6", "CAS6", "OUT"),
    "b5": (8, 2, Fraction(1), "n5", "CAS5", "OUT"),
    "b4": (4, 2, Fraction(1), "n4", "CAS4", "OUT"),
    "b3": (2, 2, Fraction(1), "n3", "CAS3", "OUT"),
    "b2": (1, 2, Fraction(1), "n2", "CAS2", "OUT"),
    "b1": (1, 1, Fraction(1), "n1", "CAS1", "OUT"),
    "b0": (1, 1, Fraction(1), "n0", "CAS0", "OUT"),
}
SPLIT = ("b0", "CASD", "DUMP")  # group whose leg two cascodes share, the second cascode's gate and drain
PORTS = ["G", "REF", "OUT", "CASREF", "CASBASE", "CAS6", "CAS5", "CAS4", "CAS3", "CAS2", "CAS1", "CAS0", "CASD", "DUMP",
         "VSS"]
FINGERS = 2  # a unit cell is two fingers that share their drain
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"

# POLARITIES
# The source bank is the same array of pfets, with VDD as rail, body and off-gate level.
DEVICES = {"n": DEVICE, "p": "sky130_fd_pr__pfet_g5v0d10v5"}
RAILS = {"n": "VSS", "p": "VDD"}


def ports(polarity: str = "n") -> list[str]:
    return PORTS[:-1] + [RAILS[polarity]]


ParameterError = parameters.ParameterError


@dataclass(frozen=True)
class BankParams:
    name: str
    finger_width_um: float
    length_um: float
    cascode_width_um: float
    cascode_length_um: float
    split_width_um: float
    split_length_um: float
    split_stack: int
    stack: int
    rows: int
    columns: int

    @classmethod
    def load(cls, path: Path) -> "BankParams":
        return cls.from_dict(parameters.read(path), str(path))

    @classmethod
    def from_dict(cls, table: dict, where: str = "bank parameters") -> "BankParams":
        values = parameters.values(cls, table, where, least=dict(rows=2, columns=2))
        for key in ("rows", "columns"):
            if values[key] % 2:
                raise ParameterError(f"{where}: parameter {key} = {values[key]} is odd; the centroid grid needs an "
                                     f"even count")
        params = cls(**values)
        params.widths()
        return params

    def widths(self) -> dict:
        """Finger width of every group in nm, checked against the device's smallest width."""
        unit = nm(self.finger_width_um)
        widths = {}
        for group, (_, _, share, *_rest) in GROUPS.items():
            width = unit * share
            if width.denominator != 1 or width % r.GRID:
                raise ParameterError(f"finger width of {group} ({float(width) / 1000} um) is off the {r.GRID} nm grid")
            if width < r.G5V0D10V5_W_MIN:
                raise ParameterError(f"finger width of {group} is {float(width) / 1000:.3f} um, below the "
                                     f"{r.G5V0D10V5_W_MIN / 1000:.2f} um of nfet_g5v0d10v5")
            widths[group] = int(width)
        for key in ("length_um", "cascode_length_um", "split_length_um"):
            if nm(getattr(self, key)) < r.POLY_13_MV_GATE_LENGTH:
                raise ParameterError(f"parameter {key} = {getattr(self, key)} is below the "
                                     f"{r.POLY_13_MV_GATE_LENGTH / 1000} um of a thick-oxide gate")
        for key in ("cascode_width_um", "split_width_um"):
            if nm(getattr(self, key)) < r.G5V0D10V5_W_MIN:
                raise ParameterError(f"parameter {key} = {getattr(self, key)} is below the "
                                     f"{r.G5V0D10V5_W_MIN / 1000:.2f} um of nfet_g5v0d10v5")
        return widths

    def cascode_widths(self) -> dict:
        """Cascode width of every group, scaled with its current from the reference cascode's, so that
        every cell sees the same drain voltage, and held at the device's smallest width. The two
        cascodes of the split leg have a width of their own."""
        widths = {}
        for group, (cells, fingers, share, *_rest) in GROUPS.items():
            if group == SPLIT[0]:
                widths[group] = nm(self.split_width_um)
                continue
            current = Fraction(cells * fingers, 2) * share / GROUPS["ref"][0]
            width = int(round(nm(self.cascode_width_um) * current / r.GRID)) * r.GRID
            widths[group] = max(width, r.G5V0D10V5_W_MIN)
        return widths

    def grid(self):
        return place({group: spec[0] for group, spec in GROUPS.items()}, self.rows, self.columns)


# NETLIST
def devices(params: BankParams, polarity: str = "n") -> list[dict]:
    """Every transistor of the bank, from the weight table alone."""
    if polarity not in RAILS:
        raise ParameterError(f"bank polarity is n or p, not {polarity!r}")
    rail = RAILS[polarity]
    widths = params.widths()
    cascodes = params.cascode_widths()
    found = []
    for group, (cells, fingers, _, node, cascode_gate, cascode_drain) in GROUPS.items():
        for cell in range(cells):
            for finger in range(FINGERS):
                gate = "G" if finger < fingers else rail
                chain = [rail] + [f"{node}_{cell}_{finger}_{k}" for k in range(1, params.stack)] + [node]
                for k in range(params.stack):
                    found.append(dict(name=f"{group}_{cell}_{finger}_{k}", drain=chain[k + 1], gate=gate,
                                      source=chain[k], w=widths[group] / 1000, l=params.length_um))
        if group != SPLIT[0]:
            found.append(dict(name=f"cas_{group}", drain=cascode_drain, gate=cascode_gate, source=node,
                              w=cascodes[group] / 1000, l=params.cascode_length_um))
            continue
        for name, drain, gate in ((f"cas_{group}", cascode_drain, cascode_gate), (f"cas_{group}_dump", SPLIT[2], SPLIT[1])):
            chain = [node] + [f"{name}_{k}" for k in range(1, params.split_stack)] + [drain]
            for k in range(params.split_stack):
                found.append(dict(name=name + (f"_{k}" if k else ""), drain=chain[k + 1], gate=gate, source=chain[k],
                                  w=cascodes[group] / 1000, l=params.split_length_um))
    return found


# LAYOUT
def netlist(params: BankParams, polarity: str = "n", name: str | None = None) -> str:
    return render.render("bank.sp.j2", name=name or params.name, params=params.name, ports=ports(polarity),
                         devices=devices(params, polarity), model=DEVICES[polarity], rail=RAILS[polarity])


def _array_row(params: BankParams, slots: list, polarity: str) -> Row:
    rail = RAILS[polarity]
    widths = params.widths()
    unit = nm(params.finger_width_um)
    inner = [None] * (params.stack - 1)
    strips, fingers, gates = [rail, rail], [unit], [rail]
    for group in slots:
        if group is None:
            raise ParameterError("the bank layout has no drawing for spare slots; choose rows and columns "
                                 "that the cells fill")
        live = GROUPS[group][1]
        strips += inner + [GROUPS[group][3]] + inner + [rail]
        fingers += [widths[group]] * FINGERS * params.stack
        gates += ["G"] * (live * params.stack) + [rail] * ((FINGERS - live) * params.stack)
    strips.append(rail)
    fingers.append(unit)
    gates.append(rail)
    lengths = [nm(params.length_um)] * len(gates)
    lengths[0] = lengths[-1] = min(lengths[0], END_DUMMY)
    nets = [GROUPS[group][3] for group in GROUPS if group in slots]
    return Row([Segment(strips, fingers, gates, lengths)], nm(params.length_um), True, [rail] + nets,
               polarity=polarity)


def _cascode_row(params: BankParams, polarity: str = "n") -> Row:
    widths = params.cascode_widths()
    order = list(GROUPS)
    segments = [Segment([GROUPS["ref"][3], "REF"], [widths["ref"]], [GROUPS["ref"][4]])]
    outputs = order[1:]
    length, split = nm(params.cascode_length_um), nm(params.split_length_um)
    for left, right in zip(outputs[0::2], outputs[1::2]):
        if left == SPLIT[0]:
            raise ParameterError("the split leg's cascodes are drawn only as the right group of a pair")
        strips = [GROUPS[left][3], "OUT", GROUPS[right][3]]
        widths_here, gates, lengths = [widths[left], widths[right]], [GROUPS[left][4], GROUPS[right][4]], [length, length]
        if right == SPLIT[0]:
            # the two cascodes of the split leg share its drain strip, mirrored about it
            inner = [None] * (params.split_stack - 1)
            strips = [GROUPS[left][3], "OUT"] + inner + [GROUPS[right][3]] + inner + [SPLIT[2]]
            widths_here = [widths[left]] + [widths[right]] * 2 * params.split_stack
            gates = [GROUPS[left][4]] + [GROUPS[right][4]] * params.split_stack + [SPLIT[1]] * params.split_stack
            lengths = [length] + [split] * 2 * params.split_stack
        segments.append(Segment(strips, widths_here, gates, lengths))
    tracks = [GROUPS[group][3] for group in order] + ["OUT", "REF", SPLIT[2]]
    return Row(segments, length, False, tracks, track_offset=100, polarity=polarity)


def draw(params: BankParams, polarity: str = "n") -> tuple[Layout, guard_ring.Enclosed]:
    """The bank without its guard ring, and what the ring must take in."""
    if polarity not in RAILS:
        raise ParameterError(f"bank polarity is n or p, not {polarity!r}")
    rail = RAILS[polarity]
    cell = Layout(params.name)
    grid = params.grid()
    unit = nm(params.finger_width_um)

    # ROWS, BOTTOM UP: dummy row, pairs of grid rows that share a strap, dummy row, cascodes
    array = [_array_row(params, line, polarity) for line in grid]
    lengths = array[0].segments[0].lengths
    dummy = Row([Segment([rail] * (len(lengths) + 1), [unit] * len(lengths), [rail] * len(lengths), lengths)],
                nm(params.length_um), True, [rail], tap=True, strap_net=rail, polarity=polarity)
    height = max(row.height for row in array)
    cascodes = _cascode_row(params, polarity)

    x0 = 0
    bus_x0 = x0 + array[0].width + BUS_SPACE
    buses = {GROUPS[group][3]: bus_x0 + k * (VIA + r.MET2_2_SPACE) for k, group in enumerate(GROUPS)}
    track_ends = {net: (x0, x + VIA // 2 + VIA_EXTRA) for net, x in buses.items()}

    # Each pair has a tap stripe below it, and the top dummy row brings its own.
    drawn, stripes, straps = [], [], []
    drawn.append(mos_array.draw_row(cell, dummy, x0, 0, track_ends))
    stripes.append(drawn[-1].tap[0])
    straps.append((dummy, drawn[-1]))
    top = dummy.height
    for lower, upper in zip(array[0::2], array[1::2]):
        stripes.append(top + ROW_SPACE)
        base = stripes[-1] + mos_array.TAP_STRIPE + ROW_SPACE + height - mos_array.STRAP
        drawn.append(mos_array.draw_row_flipped(cell, lower, x0, base, track_ends))
        drawn.append(mos_array.draw_row(cell, upper, x0, base, track_ends))
        straps.append((upper, drawn[-1]))
        top = base + height
    drawn.append(mos_array.draw_row(cell, dummy, x0, top + ROW_SPACE, track_ends))
    stripes.append(drawn[-1].tap[0])
    straps.append((dummy, drawn[-1]))
    drawn_cascodes = mos_array.draw_row(cell, cascodes, x0, top + ROW_SPACE + dummy.height + ROW_SPACE, track_ends)

    # GROUP BUSES ON METAL2
    half = VIA // 2
    for net, x in buses.items():
        ys = []
        for part in drawn + [drawn_cascodes]:
            if net in part.tracks:
                track = part.tracks[net]
                cy = int(track.cy) // r.GRID * r.GRID
                ys.append(cy)
                cell.paint("metal1", Rect(x - half - VIA_EXTRA, cy - half, x + half + VIA_EXTRA, cy + half))
                cell.paint("via1", Rect(x - half, cy - half, x + half, cy + half))
        cell.paint("metal2", Rect(x - half, min(ys) - half - VIA_EXTRA, x + half, max(ys) + half + VIA_EXTRA))

    # GATE LINE ON METAL2
    gate_x = x0 - mos_array.STRAP_CONTACT - PAD_HALF - 400 - half
    ys = []
    for row, part in straps:
        pad = part.gate_contacts["strap"]
        if row.strap_net == rail:
            cell.paint("metal1", Rect(pad.x1, pad.y1, pad.x2, part.tracks[rail].y2))
            continue
        cy = int(pad.cy) // r.GRID * r.GRID
        ys.append(cy)
        cell.paint("metal1", Rect(gate_x - half - VIA_EXTRA, cy - half, pad.x2, cy + half))
        cell.paint("via1", Rect(gate_x - half, cy - half, gate_x + half, cy + half))
    gate_bus = cell.paint("metal2", Rect(gate_x - half, min(ys) - half - VIA_EXTRA, gate_x + half, max(ys) + half + VIA_EXTRA))
    cy = int(gate_bus.cy) // r.GRID * r.GRID
    cell.label("G", "metal2", Rect(gate_x - half, cy - 50, gate_x + half, cy + 50))

    # CASCODE PORTS
    for net, pad in drawn_cascodes.gate_contacts.items():
        cell.label(net, "metal1", pad.grow(-r.MET1_5_ENCLOSURE_ONE_WAY))
    for net in ("OUT", "REF", SPLIT[2]):
        track = drawn_cascodes.tracks[net]
        cy = int(track.cy) // r.GRID * r.GRID
        cell.label(net, "metal1", Rect(track.x1, cy - 50, track.x1 + 200, cy + 50))

    # WHAT THE RING TAKES IN: EVERY RAIL TRACK RUNS INTO BOTH WALLS
    content = cell.bbox()
    for stripe in stripes:
        content = content.union(Rect(content.x1, stripe, content.x2, stripe + mos_array.TAP_STRIPE))
    runs = [(part.tracks[rail], True, True) for part in drawn]
    return cell, guard_ring.Enclosed(content.grow(guard_ring.SPACE), runs, stripes)


def layout(params: BankParams, polarity: str = "n") -> Layout:
    cell, enclosed = draw(params, polarity)
    guard_ring.enclose(cell, [enclosed], polarity=polarity)
    return cell
