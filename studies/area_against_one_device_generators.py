"""Area of our arrays against the same devices drawn one per call by the kit's Magic device generators,
the nfets and resistors each in its own guard ring, on a plain grid at the smallest spacing that passes
Magic's DRC.

Usage: python studies/area_against_one_device_generators.py [--reports DIR] [--out DIR]
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# The virtual environment may hold an editable install of another checkout, and the study must
# measure the bank of this one, so this checkout goes first on the path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aucgmc import magic, segments  # noqa: E402
from aucgmc.build import PARAMS  # noqa: E402
from aucgmc.primitives import bank, mim_array, res_array  # noqa: E402

OUT = Path("build/studies/area_against_one_device_generators")
REPORTS = Path("build/reports")
MARK = "AREA_STUDY"
GAP_LIMIT = 400  # Magic internal units (2 um), the spacing the scan starts from and the overlap it stops at

class StudyError(RuntimeError):
    pass


@dataclass
class Kind:
    name: str
    generator: str
    parameters: dict
    array: str
    count: int = 0
    origin: str = ""


@dataclass
class Row:
    kind: Kind
    generator_area: float | None = None
    array_area: float | None = None
    notes: list = field(default_factory=list)
    failure: str = ""

    @property
    def ratio(self) -> float:
        return ratio(self.array_area, self.generator_area)


def ratio(array_area: float, generator_area: float) -> float:
    for what, value in (("our array", array_area), ("generator grid", generator_area)):
        if value is None or not value > 0:
            raise StudyError(f"area of the {what} is {value!r}, not a positive number")
    return array_area / generator_area


# COUNTS
def bank_count(params: bank.BankParams) -> tuple[int, str]:
    """Fingers of the bank's array, live and dummy, from the netlist and the drawn gates."""
    unit, length = params.finger_width_um, params.length_um
    fingers = [device for device in bank.devices(params)
               if device["w"] == unit and device["l"] == length and not device["name"].startswith("cas_")]
    live = sum(device["gate"] == "G" for device in fingers)

    # A gate is a channel rectangle of the diffusion with a poly rectangle of exactly its length over it.
    cell = bank.layout(params)
    diffusion = [rect for layer, rect in cell.paints if layer == "mvndiff"]
    poly = [rect for layer, rect in cell.paints if layer == "poly"]
    gates = [rect for rect in diffusion if any(p.x1 == rect.x1 and p.x2 == rect.x2 and p.y1 <= rect.y1 and p.y2 >= rect.y2
                                               for p in poly)]
    unit_nm, length_nm = round(unit * 1000), round(length * 1000)
    full = sum(rect.height == unit_nm and rect.width == length_nm for rect in gates)
    short = sum(rect.height == unit_nm and rect.width == bank.END_DUMMY < length_nm for rect in gates)
    if full < len(fingers):
        raise StudyError(f"the bank layout draws {full} fingers of {unit} x {length} um, fewer than the "
                         f"{len(fingers)} of its netlist")
    total = full + short
    origin = (f"{total} fingers of the array, {live} live and {total - live} dummy ({len(fingers) - live} off legs, "
              f"{full - len(fingers)} in the dummy rows, {short} of {bank.END_DUMMY / 1000:g} um at the row ends)")
    return total, origin


def kinds(reports: Path) -> list[Kind]:
    params = bank.BankParams.load(PARAMS / "prim_bank_n.toml")
    nfet = Kind("nfet_g5v0d10v5", bank.DEVICE, dict(w=params.finger_width_um, l=params.length_um, nf=1, m=1, guard=1),
                params.name)
    nfet.count, nfet.origin = bank_count(params)
    string = res_array.ResArrayParams.load(PARAMS / "prim_res_array.toml")
    res = Kind("res_xhigh_po_0p69", segments.MODEL,
               dict(w=string.width_um, l=string.length_um, nx=1, m=1, guard=1, hv_guard=1), string.name,
               string.segments + 2 * string.dummies,
               f"{string.segments} live and {2 * string.dummies} dummy segments of {string.name}")
    plates = mim_array.MimArrayParams.load(PARAMS / "prim_mim_array.toml")
    slots = plates.slots()
    mim = Kind("cap_mim_m3_1", segments.CAP_MODEL,
               dict(w=plates.side_um, l=plates.side_um, nx=1, ny=1, m=1), plates.name, len(slots),
               f"{len(slots)} units of {plates.name}, {sum(slots.values())} live")
    for kind in (res, mim):
        if not (reports / f"{kind.array}.size").is_file():
            kind.origin += f", {kind.array} is not built"
    return [nfet, res, mim]


# OUR ARRAYS
SIZE = re.compile(r"^(\w+) (\d+\.\d+) x (\d+\.\d+) um, (\d+\.\d+) um2$")


def array_area(reports: Path, name: str) -> float:
    """Bounding box area in um2 from the build report of one of our cells."""
    path = Path(reports) / f"{name}.size"
    if not path.is_file():
        raise StudyError(f"{name}: no area, because {path} is missing; build the cell first")
    lines = path.read_text().splitlines()
    match = SIZE.match(lines[0].strip()) if len(lines) == 1 else None
    if not match or match[1] != name:
        raise StudyError(f"{name}: can't read {path}: {path.read_text()[:80]!r}")
    width, height, area = float(match[2]), float(match[3]), float(match[4])
    if width <= 0 or height <= 0 or abs(width * height - area) > 0.1:
        raise StudyError(f"{name}: {path} gives {width} x {height} um but {area} um2")
    return width * height


# GRID SHAPE
def grid_shape(count: int, width: int, height: int, gap_x: int, gap_y: int) -> tuple[int, int]:
    """Columns and rows that hold exactly count cells with the outline closest to a square."""
    if count < 1:
        raise StudyError(f"a grid of {count} cells")
    best = None
    for columns in range(1, count + 1):
        if count % columns:
            continue
        rows = count // columns
        outline = (columns * (width + gap_x) - gap_x, rows * (height + gap_y) - gap_y)
        aspect = max(outline) / min(outline)
        if best is None or aspect < best[0]:
            best = (aspect, columns, rows)
    return best[1], best[2]


# MAGIC
def _tcl_value(value) -> str:
    return f"{value:g}" if isinstance(value, float) else str(value)


def _generate(kind: Kind) -> list[str]:
    parameters = " ".join(f"{key} {_tcl_value(value)}" for key, value in kind.parameters.items())
    return ["drc off",
            "snap internal",
            "drc style drc(full)",
            f"set parameters [dict merge [sky130::{kind.generator}_defaults] {{{parameters}}}]",
            f"set parameters [sky130::{kind.generator}_check $parameters]",
            f"set device [magic::gencell_makecell sky130::{kind.generator} {{*}}$parameters]",
            "load $device -silent",
            "select top cell",
            f'puts "{MARK} device [box values]"']


def device_script(kind: Kind) -> str:
    return "\n".join(_generate(kind) + [f'puts "{magic.DONE}"', "quit -noprompt"]) + "\n"


# The spacing is found by stepping the second cell of a pair in from 2 um apart, one grid step at a
# time, and it is the last one before the first DRC error. A scan up from abutment would stop too
# early, because abutted MIM cells pass with their bottom plates merged into one metal3 sheet.
# Every probe goes in a cell of its own, because erasing the uses of a cell loaded as top is refused
# in batch Magic.
SCAN = """drc on
proc pair_errors {device name dx dy} {
    load $name -silent
    box values 0 0 0 0
    getcell $device
    box values $dx $dy $dx $dy
    getcell $device
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}
proc errors_at {device axis size gap} {
    if {$axis == "x"} {
        return [pair_errors $device probe_x_$gap [expr {$size + $gap}] 0]
    }
    return [pair_errors $device probe_y_$gap 0 [expr {$size + $gap}]]
}
proc smallest_gap {device axis size limit} {
    if {[errors_at $device $axis $size $limit]} {return [expr {$limit + 1}]}
    for {set gap $limit} {$gap > -$limit} {incr gap -1} {
        if {[errors_at $device $axis $size [expr {$gap - 1}]]} {return $gap}
    }
    return -$limit
}
set box [box values]
set gap_x [smallest_gap $device x [expr {[lindex $box 2] - [lindex $box 0]}] {limit}]
set gap_y [smallest_gap $device y [expr {[lindex $box 3] - [lindex $box 1]}] {limit}]
puts "{mark} gap $gap_x $gap_y"
"""


def scan_script(kind: Kind) -> str:
    return "\n".join(_generate(kind) + [SCAN.replace("{limit}", str(GAP_LIMIT)).replace("{mark}", MARK),
                                        f'puts "{magic.DONE}"', "quit -noprompt"]) + "\n"


def grid_script(kind: Kind, device: tuple, gaps: tuple, shape: tuple, gds: Path) -> str:
    width, height = device[2] - device[0], device[3] - device[1]
    lines = _generate(kind) + ["drc on", f"load {kind.name}_grid -silent"]
    columns, rows = shape
    for row in range(rows):
        for column in range(columns):
            x, y = column * (width + gaps[0]), row * (height + gaps[1])
            lines += [f"box values {x} {y} {x} {y}", "getcell $device"]
    lines += ["select top cell",
              f'puts "{MARK} grid [box values]"',
              "drc check",
              "drc catchup",
              f'puts "{MARK} grid_drc [drc list count total]"',
              "gds compress 0",
              f"gds write {Path(gds).resolve()}",
              f'puts "{magic.DONE}"',
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


FIELDS = {"device": 4, "gap": 2, "grid": 4, "grid_drc": 1}


def parse(text: str, keys: list[str]) -> dict[str, tuple]:
    """Whole numbers that the scripts print after the mark, one line per key."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if len(words) < 2 or words[1] not in FIELDS:
            raise StudyError(f"unknown line in Magic's output: {line.strip()!r}")
        key, values = words[1], words[2:]
        if len(values) != FIELDS[key] or not all(re.fullmatch(r"-?\d+", value) for value in values):
            raise StudyError(f"can't read Magic's {key} line: {line.strip()!r}")
        if key in found:
            raise StudyError(f"Magic printed its {key} line twice")
        found[key] = tuple(int(value) for value in values)
    missing = [key for key in keys if key not in found]
    if missing:
        raise StudyError(f"Magic printed no {', '.join(missing)} line")
    for key in ("device", "grid"):
        if key in found:
            x1, y1, x2, y2 = found[key]
            if x2 <= x1 or y2 <= y1:
                raise StudyError(f"Magic's {key} box {found[key]} is empty")
    return found


def um(units: int) -> float:
    return units * magic.INTERNAL / 1000


def device_size(kind: Kind, folder: Path) -> tuple[float, float]:
    """Width and height in um of one device as the generator draws it."""
    box = parse(magic.run(device_script(kind), folder, []), ["device"])["device"]
    return um(box[2] - box[0]), um(box[3] - box[1])


def generator_grid(kind: Kind, folder: Path) -> tuple[float, list[str]]:
    """Bounding box area in um2 of kind.count generated devices on a grid, and notes on how it was drawn."""
    folder = Path(folder)
    scanned = parse(magic.run(scan_script(kind), folder / "scan", []), ["device", "gap"])
    device, gaps = scanned["device"], scanned["gap"]
    if max(gaps) > GAP_LIMIT:
        raise StudyError(f"{kind.name}: two cells {um(GAP_LIMIT):g} um apart fail Magic's DRC")
    if min(gaps) <= -GAP_LIMIT:
        raise StudyError(f"{kind.name}: two cells pass Magic's DRC even {um(GAP_LIMIT):g} um into each other, "
                         f"so their rings merge and no spacing of their own is found")
    width, height = device[2] - device[0], device[3] - device[1]
    shape = grid_shape(kind.count, width, height, *gaps)
    gds = folder / f"{kind.name}_grid.gds"
    drawn = parse(magic.run(grid_script(kind, device, gaps, shape, gds), folder / "grid", [gds]),
                  ["device", "grid", "grid_drc"])
    if drawn["device"] != device:
        raise StudyError(f"{kind.name}: the generator drew {drawn['device']} in the grid run and {device} in the scan")
    box = drawn["grid"]
    expected = (shape[0] * (width + gaps[0]) - gaps[0], shape[1] * (height + gaps[1]) - gaps[1])
    if (box[2] - box[0], box[3] - box[1]) != expected:
        raise StudyError(f"{kind.name}: the grid measures {box} in Magic, not {expected} units as placed")
    if drawn["grid_drc"][0]:
        raise StudyError(f"{kind.name}: Magic's DRC finds {drawn['grid_drc'][0]} errors in the grid ({gds})")
    notes = [f"cell {um(width):.3f} x {um(height):.3f} um",
             f"{shape[0]} x {shape[1]} grid (columns by rows)",
             f"spacing {um(gaps[0]):.3f} um between columns and {um(gaps[1]):.3f} um between rows, "
             f"negative where the cell outlines overlap"]
    return um(expected[0]) * um(expected[1]), notes


# TABLE
def table(rows: list[Row]) -> str:
    lines = ["| Device kind | Count | One-device-generator grid (um2) | Our array (um2) | Ours / generator |",
             "|---|---|---|---|---|"]
    for row in rows:
        generator = f"{row.generator_area:.1f}" if row.generator_area is not None else "not run"
        ours = f"{row.array_area:.1f} ({row.kind.array})" if row.array_area is not None else f"not run ({row.kind.array})"
        share = f"{row.ratio:.3f}" if row.generator_area is not None and row.array_area is not None else "not run"
        lines.append(f"| {row.kind.name} | {row.kind.count} | {generator} | {ours} | {share} |")
    lines.append("")
    for row in rows:
        lines.append(f"- {row.kind.name}: {row.kind.origin}; " + "; ".join(row.notes + ([row.failure] if row.failure else [])))
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python studies/area_against_one_device_generators.py")
    parser.add_argument("--reports", type=Path, default=REPORTS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        found = kinds(args.reports)
    except (bank.ParameterError, StudyError) as error:
        print(f"area study: {error}", file=sys.stderr)
        return 1

    # Magic runs one at a time.
    rows = []
    for kind in found:
        row = Row(kind)
        rows.append(row)
        try:
            row.generator_area, row.notes = generator_grid(kind, args.out / kind.name)
        except (magic.MagicError, StudyError) as error:
            row.failure = f"generator grid not run: {error}"
        try:
            row.array_area = array_area(args.reports, kind.array)
        except StudyError as error:
            row.failure = "; ".join(part for part in (row.failure, f"comparison not run: {error}") if part)

    text = table(rows)
    print(text, end="")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "report.md").write_text(text)
    failed = [row for row in rows if row.failure]
    for row in failed:
        print(f"area study: {row.kind.name}: {row.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
