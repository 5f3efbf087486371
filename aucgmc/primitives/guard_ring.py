from dataclasses import dataclass, field

from aucgmc import rules as r
from aucgmc.geometry import Rect
from aucgmc.magic import Layout

TAP = r.LICON_1_SIZE + 2 * r.LICON_7_TAP_ENCLOSURE_ONE_WAY
METAL = r.MCON_1_SIZE + 2 * r.MET1_4_ENCLOSURE
PITCH = 400  # one licon and one mcon every 0.4 um along the ring
END = 60  # li and metal1 stop this far inside the tap's outer corner
CORNER = 100  # cuts keep this far from the inner corner, so the two bars' cuts stay 0.19 um apart (mcon.2)
NWELL = r.DIFFTAP_19_NWELL_MV_NTAP_ENCLOSURE
SPACE = 500  # from everything drawn inside to the ring's tap, past difftap.15b and poly.9

# TAP OF EACH DEVICE POLARITY
# p+ tap and its contact around nfets, n+ tap in the n-well around pfets
TAPS = {"n": ("mvpsd", "mvpsc"), "p": ("mvnsd", "mvnsc")}
RAILS = {"n": "VSS", "p": "VDD"}


def sides(inner: Rect) -> list[Rect]:
    """The four tap bars of a ring whose tap starts at inner's edge: bottom, top, left, right."""
    outer = inner.grow(TAP)
    return [Rect(outer.x1, outer.y1, outer.x2, inner.y1), Rect(outer.x1, inner.y2, outer.x2, outer.y2),
            Rect(outer.x1, inner.y1, inner.x1, inner.y2), Rect(inner.x2, inner.y1, outer.x2, inner.y2)]


def _cuts(start: int, stop: int) -> list[int]:
    count = (stop - start - r.LICON_1_SIZE) // PITCH + 1
    used = (count - 1) * PITCH + r.LICON_1_SIZE
    first = start + ((stop - start - used) // 2 // r.GRID) * r.GRID
    return [first + k * PITCH for k in range(count)]


def _taps(polarity: str) -> tuple:
    if polarity not in TAPS:
        raise ValueError(f"ring polarity is n or p, not {polarity!r}")
    return TAPS[polarity]


@dataclass
class Enclosed:
    """What a ring takes in: the inside edge of its tap, metal1 that runs into its left or right wall
    (rectangle, to the left wall, to the right wall) and the y of every tap stripe across it."""
    inner: Rect
    runs: list = field(default_factory=list)
    stripes: list = field(default_factory=list)

    def moved(self, dx: int, dy: int) -> "Enclosed":
        shift = lambda rect: Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)
        return Enclosed(shift(self.inner), [(shift(rect), left, right) for rect, left, right in self.runs],
                        [y + dy for y in self.stripes])


def enclose(layout: Layout, parts: list[Enclosed], net: str | None = None, label: bool = True,
            polarity: str = "n") -> Rect:
    """One tap ring around parts placed left to right, each one tap width from the next, so that two
    neighbours share the wall between them. The ring takes the height of the tallest part. A ring
    around pfets also paints their n-well out past its outer edge. Returns the ring's outer edge."""
    tap, cut_layer = _taps(polarity)
    net = net or RAILS[polarity]
    if not parts:
        raise ValueError("a ring needs at least one part inside it")
    for left, right in zip(parts, parts[1:]):
        if right.inner.x1 != left.inner.x2 + TAP:
            raise ValueError("neighbouring parts of one ring must sit one tap width apart to share a wall")
    y1, y2 = min(part.inner.y1 for part in parts), max(part.inner.y2 for part in parts)
    inners = [Rect(part.inner.x1, y1, part.inner.x2, y2) for part in parts]
    outer = Rect(inners[0].x1, y1, inners[-1].x2, y2).grow(TAP)
    half = r.LICON_1_SIZE // 2
    bottom, top = Rect(outer.x1, outer.y1, outer.x2, y1), Rect(outer.x1, y2, outer.x2, outer.y2)
    walls = [Rect(inners[0].x1 - TAP, y1, inners[0].x1, y2)] + [Rect(inner.x2, y1, inner.x2 + TAP, y2)
                                                               for inner in inners]
    for bar in [bottom, top] + walls:
        layout.paint(tap, bar)
    if polarity == "p":
        layout.paint("nwell", outer.grow(NWELL))

    # HORIZONTAL BARS
    for bar in (bottom, top):
        cy = bar.y1 + TAP // 2
        layout.paint("locali", Rect(outer.x1 + END, cy - half, outer.x2 - END, cy + half))
        layout.paint("metal1", Rect(outer.x1 + END, cy - METAL // 2, outer.x2 - END, cy + METAL // 2))
        for inner in inners:
            for x in _cuts(inner.x1 + CORNER, inner.x2 - CORNER):
                cut = Rect(x, cy - half, x + r.LICON_1_SIZE, cy + half)
                layout.paint(cut_layer, cut)
                layout.paint("mcon", cut)

    # WALLS
    centres = []
    for bar in walls:
        cx = bar.x1 + TAP // 2
        centres.append(cx)
        layout.paint("locali", Rect(cx - half, outer.y1 + END, cx + half, outer.y2 - END))
        layout.paint("metal1", Rect(cx - METAL // 2, outer.y1 + END, cx + METAL // 2, outer.y2 - END))
        for y in _cuts(y1 + CORNER, y2 - CORNER):
            cut = Rect(cx - half, y, cx + half, y + r.LICON_1_SIZE)
            layout.paint(cut_layer, cut)
            layout.paint("mcon", cut)

    # RUNS INTO THE WALLS AND TAP STRIPES
    for k, part in enumerate(parts):
        for rect, to_left, to_right in part.runs:
            layout.paint("metal1", Rect(centres[k] if to_left else rect.x1, rect.y1,
                                        centres[k + 1] if to_right else rect.x2, rect.y2))
        for y in part.stripes:
            stripe(layout, part.inner.x1, part.inner.x2, y, polarity)

    if label:
        cy = bottom.y1 + TAP // 2
        layout.label(net, "metal1", Rect(inners[0].x1, cy - 50, inners[0].x1 + 200, cy + 50))
    return outer


def draw(layout: Layout, inner: Rect, net: str | None = None, label: bool = True, polarity: str = "n") -> Rect:
    """A tap ring around inner alone; see enclose."""
    return enclose(layout, [Enclosed(inner)], net, label, polarity)


def stripe(layout: Layout, x1: int, x2: int, y1: int, polarity: str = "n") -> Rect:
    """A contacted tap stripe from x1 to x2, TAP tall, with li along it."""
    tap, cut_layer = _taps(polarity)
    half = r.LICON_1_SIZE // 2
    bar = layout.paint(tap, Rect(x1, y1, x2, y1 + TAP))
    cy = y1 + TAP // 2
    layout.paint("locali", Rect(x1 + END, cy - half, x2 - END, cy + half))
    for x in _cuts(x1 + TAP, x2 - TAP):
        layout.paint(cut_layer, Rect(x, cy - half, x + r.LICON_1_SIZE, cy + half))
    return bar
