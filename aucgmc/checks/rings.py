import sys
from pathlib import Path

import pya

# GDS LAYERS
# Layer and datatype as the kit's KLayout layer properties and the GDS output of its Magic
# technology give them for sky130A.
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDS stream


class CheckError(Exception):
    pass


def load(path: str):
    if not path:
        raise CheckError("no GDS given (run with -rd gds=FILE)")
    file = Path(path)
    if not file.is_file():
        raise CheckError(f"{path}: no such file")
    with file.open("rb") as stream:
        if stream.read(len(HEADER)) != HEADER:
            raise CheckError(f"{path}: not a GDS file")

    layout = pya.Layout()
    try:
        layout.read(str(file))
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise CheckError(f"{path}: the GDS can't be read ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: the GDS holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: the GDS has {len(tops)} top cells ({names}), the check needs exactly one")
    return layout, tops[0]


def flat(layout, top, name: str):
    index = layout.find_layer(pya.LayerInfo(*LAYERS[name]))
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def place(layout, polygon) -> str:
    centre = polygon.bbox().center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def counted(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def check(path: str) -> int:
    layout, top = load(path)
    shapes = {name: flat(layout, top, name) for name in LAYERS}
    well = shapes["nwell"]

    # GATES BY TYPE
    gates = shapes["poly"] & shapes["diff"]
    if gates.is_empty():
        print(f"{top.name}: the GDS holds no transistor gates")
        return 0
    nfets = gates.inside(shapes["nsdm"]).outside(well)
    pfets = gates.inside(shapes["psdm"]).inside(well)
    others = gates - nfets - pfets

    # RING HOLES BY TAP TYPE
    p_holes = ((shapes["tap"] & shapes["psdm"]) - well).holes()
    n_holes = ((shapes["tap"] & shapes["nsdm"]) & well).holes()

    offenders = []
    for polygon in nfets.not_inside(p_holes).each():
        offenders.append((polygon, f"nfet gate at {place(layout, polygon)} is not inside a closed tap ring of p+ tap"))
    for polygon in pfets.not_inside(n_holes).each():
        offenders.append((polygon, f"pfet gate at {place(layout, polygon)} is not inside a closed tap ring of n+ tap"))
    for polygon in others.each():
        offenders.append((polygon, f"gate at {place(layout, polygon)} is neither n+ outside the n-well nor p+ inside "
                                   f"it, so it is not inside a closed tap ring of its own type"))

    offenders.sort(key=lambda item: (item[0].bbox().center().y, item[0].bbox().center().x))
    for _, line in offenders:
        print(f"{top.name}: {line}")
    print(f"{top.name}: {counted(gates.count(), 'gate')} checked, {counted(len(offenders), 'offender')}")
    return 1 if offenders else 0


try:
    status = check(globals().get("gds", ""))
except CheckError as error:
    print(f"rings: {error}", file=sys.stderr)
    status = 1
sys.exit(status)
