from dataclasses import dataclass, field

from aucgmc import rules as r
from aucgmc.geometry import GeometryError, Rect
from aucgmc.magic import Layout

STRIP = 340  # source/drain strip: one licon with 85 nm to each gate
INTERNAL_STRIP = 300  # uncontacted diffusion between two gates in series
CONTACT_PITCH = r.LICON_1_SIZE + r.LICON_2_SPACE
TRACK = r.MCON_1_SIZE + 2 * r.MET1_4_ENCLOSURE
# a via1 landing on a track is 260 nm tall, so tracks keep 170 nm apart to leave it 140 nm
TRACK_PITCH = TRACK + 170
MIN_TRACK = 400  # long enough for met1.6 at the track's width
PAD_HALF = r.MCON_1_SIZE // 2 + r.MET1_5_ENCLOSURE_ONE_WAY  # metal1 over an mcon, long way
VIA_EXTRA = r.VIA_5A_MET1_ENCLOSURE_ONE_WAY - r.VIA_4A_MET1_ENCLOSURE  # metal past Magic's via1, one way
STRAP = r.LICON_1_SIZE + 2 * r.LICON_8A_POLY_ENCLOSURE_ONE_WAY
STRAP_GAP = 350  # an off dummy's poly stops 130 nm under the diffusion and 210 nm over the strap
SEGMENT_GAP = 400  # between diffusion islands of one row
VIA = r.VIA_1A_SIZE + 2 * r.VIA_4A_MET1_ENCLOSURE  # Magic draws via1 with its enclosure
TAP_STRIPE = r.LICON_1_SIZE + 2 * r.LICON_7_TAP_ENCLOSURE_ONE_WAY
TAP_GAP = 200  # tap stripe to the strap, so its contact keeps 0.235 um (licon.9 + psdm.5a)
STRAP_CONTACT = 600  # strap contact centre left of the diffusion, past licon.14

# POLARITIES
# diffusion and its contact, and the rail that off dummies are tied to
DIFFUSION = {"n": ("mvndiff", "mvndc"), "p": ("mvpdiff", "mvpdc")}
RAILS = {"n": "VSS", "p": "VDD"}
# a poly contact keeps this far from the device diffusion, which in a pfet is p+ (licon.9 + psdm.5a)
POLY_CONTACT_GAP = {"n": r.LICON_14_POLY_CONTACT_TO_DIFF, "p": r.LICON_9_PSDM_5A_POLY_CONTACT_TO_PDIFF}


class LayoutError(ValueError):
    pass


@dataclass
class Segment:
    """One continuous diffusion: strips[i] and strips[i + 1] are the two sides of gate i.

    A strip of None is the uncontacted node between two gates in series.
    """
    strips: list[str | None]
    widths: list[int]
    gates: list[str]
    lengths: list[int] | None = None  # per gate, where they differ from the row's length

    def __post_init__(self):
        if len(self.strips) != len(self.widths) + 1 or len(self.gates) != len(self.widths):
            raise LayoutError("a segment needs one strip more than it has gates")
        if self.lengths is not None and len(self.lengths) != len(self.widths):
            raise LayoutError("a segment needs one length for each gate")
        for width in self.widths:
            if width < r.G5V0D10V5_W_MIN:
                raise GeometryError(f"finger width {width / 1000:.3f} um is below the {r.G5V0D10V5_W_MIN / 1000:.2f} um "
                                    f"of nfet_g5v0d10v5")
            if width % r.GRID:
                raise GeometryError(f"finger width {width} nm is off the grid")


@dataclass
class Row:
    segments: list[Segment]
    length: int
    strap: bool = True  # one poly strap under the gates; otherwise each gate has its own contact below
    tracks: list[str] = field(default_factory=list)  # metal1 tracks, bottom up
    track_offset: int = 0
    strap_net: str = "G"  # gates of another net in a strap row are off dummies, contacted above to a rail strip
    tap: bool = False  # a tap stripe under the row, so that no diffusion is 15 um from a tap (LU.2)
    polarity: str = "n"

    def __post_init__(self):
        if self.polarity not in DIFFUSION:
            raise LayoutError(f"row polarity is n or p, not {self.polarity!r}")
        for length in [self.length] + [value for segment in self.segments for value in segment.lengths or []]:
            if length < r.POLY_13_MV_GATE_LENGTH:
                raise GeometryError(f"gate length {length / 1000:.3f} um is below the "
                                    f"{r.POLY_13_MV_GATE_LENGTH / 1000:.2f} um of a thick-oxide gate")
            if length % r.GRID:
                raise GeometryError(f"gate length {length} nm is off the grid")
        nets = {net for segment in self.segments for net in segment.strips if net is not None}
        missing = sorted(nets - set(self.tracks))
        if missing:
            raise LayoutError(f"row has no track for {', '.join(missing)}")

    @property
    def rail(self) -> str:
        return RAILS[self.polarity]

    @property
    def off_contact(self) -> int:
        """Gap from the diffusion to an off dummy's poly contact above it."""
        return POLY_CONTACT_GAP[self.polarity]

    @property
    def off_top(self) -> int:
        return self.off_contact + r.LICON_1_SIZE + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY

    @property
    def width(self) -> int:
        gates = sum(sum(segment.lengths or [self.length] * len(segment.widths)) for segment in self.segments)
        strips = sum(STRIP if net else INTERNAL_STRIP for segment in self.segments for net in segment.strips)
        return gates + strips + (len(self.segments) - 1) * SEGMENT_GAP

    @property
    def diffusion_height(self) -> int:
        return max(width for segment in self.segments for width in segment.widths)

    @property
    def tap_zone(self) -> int:
        return TAP_STRIPE + TAP_GAP if self.tap else 0

    @property
    def gate_zone(self) -> int:
        """Height from the row base to the bottom of the diffusion."""
        if self.strap:
            return self.tap_zone + STRAP + STRAP_GAP
        return self.tap_zone + self.off_contact + r.LICON_1_SIZE + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY

    @property
    def off_gates(self) -> bool:
        return self.strap and any(gate != self.strap_net for segment in self.segments for gate in segment.gates)

    @property
    def height(self) -> int:
        top = max(self.diffusion_height + (self.off_top if self.off_gates else r.POLY_8_ENDCAP),
                  self.track_offset + len(self.tracks) * TRACK_PITCH)
        return self.gate_zone + top


@dataclass
class Drawn:
    """Where a drawn row put the things that the level above connects to."""
    tracks: dict  # net -> metal1 track rectangle
    strap: Rect | None
    gate_contacts: dict  # gate net -> metal1 pad; "strap" for a strap row
    diffusion: Rect
    tap: tuple | None  # y range of the tap stripe, which the level above draws across the whole ring
    strips: list  # (net, x centre, diffusion bottom, contacted height)
    gates: list  # (gate net, x of the left edge, width, length)


def contact_column(x: int, y1: int, y2: int) -> list[Rect]:
    """Licons centred at x between y1 and y2 (enclosure already taken off)."""
    size = r.LICON_1_SIZE
    count = (y2 - y1 - size) // CONTACT_PITCH + 1
    if count < 1:
        raise LayoutError(f"no room for a contact between {y1} and {y2}")
    span = (count - 1) * CONTACT_PITCH + size
    start = y1 + ((y2 - y1 - span) // 2 // r.GRID) * r.GRID
    return [Rect(x - size // 2 - 0, start + k * CONTACT_PITCH, x + size // 2, start + k * CONTACT_PITCH + size)
            for k in range(count)]


def draw_row_flipped(layout: Layout, row: Row, x0: int, y0: int, track_ends: dict) -> Drawn:
    """As draw_row, mirrored top to bottom about the centre of the row's strap, so that a row drawn
    at the same place shares that strap. The strips keep their unflipped y."""
    if not row.strap or row.tap:
        raise LayoutError("only a strap row without a tap stripe can share its strap")
    scratch = Layout(layout.name)
    drawn = draw_row(scratch, row, x0, y0, track_ends)
    twice = 2 * y0 + STRAP

    def flip(rect: Rect) -> Rect:
        return Rect(rect.x1, twice - rect.y2, rect.x2, twice - rect.y1)

    for layer, rect in scratch.paints:
        layout.paint(layer, flip(rect))
    for label in scratch.labels:
        layout.label(label.text, label.layer, flip(label.rect), label.port)
    return Drawn({net: flip(track) for net, track in drawn.tracks.items()}, flip(drawn.strap),
                 {net: flip(pad) for net, pad in drawn.gate_contacts.items()}, flip(drawn.diffusion), None,
                 drawn.strips, drawn.gates)


def _nearest_rail(strips: list, gate: int, rail: str) -> int:
    """Strip index of the rail strip that an off gate's li can reach without crossing another contacted strip."""
    for step, start in ((1, gate + 1), (-1, gate)):
        index = start
        while 0 <= index < len(strips):
            net = strips[index][0]
            if net == rail:
                return index
            if net is not None:
                break
            index += step
    raise LayoutError(f"off gate {gate} has no {rail} strip within reach")


def draw_row(layout: Layout, row: Row, x0: int, y0: int, track_ends: dict) -> Drawn:
    """Paint one row with its lower left corner at (x0, y0).

    track_ends maps a net to (x_left, x_right) of its metal1 track; a net absent there spans
    its own strips only.
    """
    stripe = (y0, y0 + TAP_STRIPE) if row.tap else None
    yb = y0 + row.gate_zone
    y0 += row.tap_zone
    half = r.LICON_1_SIZE // 2
    diff, diff_contact = DIFFUSION[row.polarity]
    tracks = {}
    for index, net in enumerate(row.tracks):
        bottom = yb + row.track_offset + index * TRACK_PITCH
        tracks[net] = (bottom, bottom + TRACK)

    strips, gates = [], []
    x = x0
    diffusion = None
    for segment in row.segments:

        # STRIPS AND GATES
        for index, net in enumerate(segment.strips):
            left = segment.widths[index - 1] if index > 0 else 0
            right = segment.widths[index] if index < len(segment.widths) else 0
            tall, short = max(left, right), min(left, right) or max(left, right)
            span = STRIP if net else INTERNAL_STRIP
            if net is None and left != right:
                raise LayoutError("gates in series must have the same width")
            if left == right or not left or not right:
                layout.paint(diff, Rect(x, yb, x + span, yb + tall))
            elif left > right:
                layout.paint(diff, Rect(x, yb, x + span - r.POLY_4_TO_DIFF, yb + tall))
                layout.paint(diff, Rect(x, yb, x + span, yb + short))
            else:
                layout.paint(diff, Rect(x + r.POLY_4_TO_DIFF, yb, x + span, yb + tall))
                layout.paint(diff, Rect(x, yb, x + span, yb + short))
            centre = x + span // 2
            strips.append((net, centre, yb, short))
            piece = Rect(x, yb, x + span, yb + tall)
            diffusion = piece if diffusion is None else diffusion.union(piece)
            x += span
            if index < len(segment.widths):
                width = segment.widths[index]
                length = segment.lengths[index] if segment.lengths else row.length
                layout.paint(diff, Rect(x, yb, x + length, yb + width))
                gates.append((segment.gates[index], x, width, length))
                x += length
        x += SEGMENT_GAP
    x_end = x - SEGMENT_GAP

    # POLY
    if row.off_gates and len(row.segments) > 1:
        raise LayoutError("off dummies are drawn only in a row of one segment")
    raised = {}  # strip index -> top of its li column, for strips that tie an off dummy's gate
    for index, (net, gx, width, length) in enumerate(gates):
        if row.strap and net != row.strap_net:
            if net != row.rail:
                raise LayoutError(f"gate net {net} is neither the strap's nor {row.rail}")
            layout.paint("poly", Rect(gx, yb - r.POLY_8_ENDCAP, gx + length, yb + width + row.off_top))
            cx = gx + length // 2
            contact = Rect(cx - half, yb + width + row.off_contact, cx + half,
                           yb + width + row.off_contact + r.LICON_1_SIZE)
            layout.paint("pc", contact)
            layout.paint("locali", Rect(cx - half, contact.y1 - r.LI_5_ENCLOSURE_ONE_WAY, cx + half,
                                        contact.y2 + r.LI_5_ENCLOSURE_ONE_WAY))
            side = _nearest_rail(strips, index, row.rail)
            sx = strips[side][1]
            layout.paint("locali", Rect(min(cx, sx) - half, contact.y1, max(cx, sx) + half, contact.y2))
            raised[side] = contact.y2
        else:
            layout.paint("poly", Rect(gx, y0, gx + length, yb + width + r.POLY_8_ENDCAP))
    strap = None
    gate_contacts = {}
    if row.strap:
        cx = x0 - STRAP_CONTACT
        strap = Rect(cx - half - r.LICON_8A_POLY_ENCLOSURE_ONE_WAY, y0, x_end - STRIP, y0 + STRAP)
        layout.paint("poly", strap)
        contact = Rect(cx - half, y0 + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY, cx + half,
                       y0 + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY + r.LICON_1_SIZE)
        layout.paint("pc", contact)
        layout.paint("locali", Rect(cx - half, y0, cx + half, y0 + STRAP))
        layout.paint("mcon", contact)
        gate_contacts["strap"] = layout.paint("metal1", Rect(cx - PAD_HALF, contact.y1 - (VIA - r.LICON_1_SIZE) // 2, cx + PAD_HALF,
                                                            contact.y2 + (VIA - r.LICON_1_SIZE) // 2))
    else:
        # gates in series on one net share a poly bridge below the diffusion and the first one's contact
        joined = set()
        for index in range(1, len(gates)):
            (net, gx, _, length), (before, bx, _, blength) = gates[index], gates[index - 1]
            if net == before and gx == bx + blength + INTERNAL_STRIP:
                layout.paint("poly", Rect(bx, y0, gx + length, y0 + STRAP))
                joined.add(index)
        for index, (net, gx, width, length) in enumerate(gates):
            if index in joined:
                continue
            cx = gx + length // 2
            contact = Rect(cx - half, y0 + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY, cx + half,
                           y0 + r.LICON_8A_POLY_ENCLOSURE_ONE_WAY + r.LICON_1_SIZE)
            layout.paint("pc", contact)
            pad = Rect(cx - half, contact.y1 - r.LI_5_ENCLOSURE_ONE_WAY, cx + half, contact.y2 + r.LI_5_ENCLOSURE_ONE_WAY)
            layout.paint("locali", pad)
            layout.paint("mcon", Rect(cx - half, contact.y1, cx + half, contact.y2))
            metal = Rect(cx - PAD_HALF, contact.y1 - r.MET1_5_ENCLOSURE_ONE_WAY, cx + PAD_HALF,
                         contact.y2 + r.MET1_5_ENCLOSURE_ONE_WAY)
            layout.paint("metal1", metal)
            gate_contacts[net] = metal

    # CONTACTS, LI COLUMNS AND TRACK TAPS
    edge = r.LICON_5A_DIFF_ENCLOSURE
    for index, (net, cx, ybottom, short) in enumerate(strips):
        if net is None:
            continue
        contacts = contact_column(cx, ybottom + edge, ybottom + short - edge)
        for contact in contacts:
            layout.paint(diff_contact, contact)
        low, high = tracks[net]
        tap = Rect(cx - half, low + r.MET1_4_ENCLOSURE, cx + half, high - r.MET1_4_ENCLOSURE)
        y1 = min(contacts[0].y1 - r.LI_5_ENCLOSURE_ONE_WAY, tap.y1)
        y2 = max(contacts[-1].y2 + r.LI_5_ENCLOSURE_ONE_WAY, tap.y2, raised.get(index, 0))
        layout.paint("locali", Rect(cx - half, y1, cx + half, y2))
        layout.paint("mcon", tap)

    # METAL1 TRACKS
    drawn_tracks = {}
    for net, (low, high) in tracks.items():
        xs = [cx for name, cx, _, _ in strips if name == net]
        left, right = min(xs) - PAD_HALF, max(xs) + PAD_HALF
        if right - left < MIN_TRACK:  # met1.6 area
            left, right = (left + right) // 2 - MIN_TRACK // 2, (left + right) // 2 + MIN_TRACK // 2
        if net in track_ends:
            left, right = min(left, track_ends[net][0]), max(right, track_ends[net][1])
        drawn_tracks[net] = layout.paint("metal1", Rect(left, low, right, high))

    return Drawn(drawn_tracks, strap, gate_contacts, diffusion, stripe, strips, gates)
