import shutil
import struct
import subprocess
import tomllib
from pathlib import Path

import pytest

from aucgmc import build
from aucgmc.build import PARAMS, ROOT
from aucgmc.primitives import bank

CHECK = ROOT / "aucgmc" / "checks" / "rings.py"
CASES = tomllib.loads((Path(__file__).parent / "cases" / "rings.toml").read_text())
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20)}


# GDS WRITER
def record(kind: int, datatype: int, body: bytes = b"") -> bytes:
    return struct.pack(">HBB", 4 + len(body), kind, datatype) + body


def string(kind: int, text: str) -> bytes:
    data = text.encode()
    return record(kind, 0x06, data + b"\0" * (len(data) % 2))


def real8(value: float) -> bytes:
    exponent, mantissa = 64, value
    while mantissa >= 1:
        mantissa, exponent = mantissa / 16, exponent + 1
    while mantissa < 1 / 16:
        mantissa, exponent = mantissa * 16, exponent - 1
    return bytes([exponent]) + round(mantissa * 2 ** 56).to_bytes(7, "big")


def cell(title: str, parts: list[str], child: str | None = None) -> bytes:
    data = record(0x05, 0x02, bytes(24)) + string(0x06, title)
    for part in parts:
        for layer, rects in CASES["parts"][part].items():
            for x1, y1, x2, y2 in rects:
                x1, y1, x2, y2 = (round(value * 1000) for value in (x1, y1, x2, y2))
                points = [x1, y1, x2, y1, x2, y2, x1, y2, x1, y1]
                data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", LAYERS[layer][0]))
                data += record(0x0E, 0x02, struct.pack(">h", LAYERS[layer][1]))
                data += record(0x10, 0x03, struct.pack(">10i", *points)) + record(0x11, 0x00)
    if child:
        data += record(0x0A, 0x00) + string(0x12, child)
        data += record(0x10, 0x03, struct.pack(">2i", 0, 0)) + record(0x11, 0x00)
    return data + record(0x07, 0x00)


def library(cells: bytes) -> bytes:
    """A GDS stream of 1 nm database units around the given cells."""
    head = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, bytes(24))
    head += string(0x02, "cases") + record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    return head + cells + record(0x04, 0x00)


def write_case(case: str, folder: Path) -> Path:
    """A GDS of one case: the top cell holds "parts" and places "child" once at the origin, and
    "second_top" is a cell that nothing places."""
    spec = CASES["cases"][case]
    cells = b""
    if "child" in spec:
        cells += cell(f"{case}_child", spec["child"])
    cells += cell(case, spec["parts"], f"{case}_child" if "child" in spec else None)
    if "second_top" in spec:
        cells += cell(f"{case}_second", spec["second_top"])
    path = folder / f"{case}.gds"
    path.write_bytes(library(cells))
    return path


# CHECK RUNNER
def run(*arguments: str) -> subprocess.CompletedProcess:
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the ring check can't run")
    return subprocess.run(["klayout", "-b", "-r", str(CHECK), *arguments], capture_output=True, text=True,
                          timeout=60)


def check(path: Path) -> tuple[int, list[str]]:
    done = run("-rd", f"gds={path}")
    return done.returncode, done.stdout.splitlines()


def offenders(lines: list[str]) -> list[str]:
    return [line for line in lines if "not inside a closed tap ring" in line]


# PASSING CASES
@pytest.mark.parametrize("case", ["nfet_in_p_ring", "pfet_in_n_ring", "gate_in_child_cell"])
def test_gate_in_closed_ring_of_its_type_passes(tmp_path, case):
    status, lines = check(write_case(case, tmp_path))
    assert lines == [f"{case}: 1 gate checked, 0 offenders"]
    assert status == 0


def test_gds_without_gates_passes(tmp_path):
    status, lines = check(write_case("ring_alone", tmp_path))
    assert lines == ["ring_alone: the GDS holds no transistor gates"]
    assert status == 0


# OFFENDERS
def test_deleted_ring_names_gate_and_place(tmp_path):
    # poly 3.0 to 3.5 um over diff 3.0 to 4.0 um
    status, lines = check(write_case("nfet_ring_deleted", tmp_path))
    assert lines == ["nfet_ring_deleted: nfet gate at (3.250, 3.500) um is not inside a closed tap ring of p+ tap",
                     "nfet_ring_deleted: 1 gate checked, 1 offender"]
    assert status != 0


@pytest.mark.parametrize("case", ["nfet_ring_gap_pitch", "nfet_ring_gap_grid", "nfet_in_n_ring"])
def test_open_or_wrong_ring_fails(tmp_path, case):
    status, lines = check(write_case(case, tmp_path))
    assert offenders(lines) == [f"{case}: nfet gate at (3.250, 3.500) um is not inside a closed tap ring of p+ tap"]
    assert status != 0


def test_pfet_in_p_ring_fails(tmp_path):
    status, lines = check(write_case("pfet_in_p_ring", tmp_path))
    assert offenders(lines) == ["pfet_in_p_ring: pfet gate at (3.250, 3.500) um is not inside a closed tap ring of "
                                "n+ tap"]
    assert status != 0


def test_gate_without_implant_fails(tmp_path):
    status, lines = check(write_case("gate_without_implant", tmp_path))
    assert len(offenders(lines)) == 1
    assert "gate at (3.250, 3.500) um is neither n+ outside the n-well nor p+ inside it" in lines[0]
    assert status != 0


@pytest.mark.parametrize("case", ["inside_drawn_first", "outside_drawn_first"])
def test_only_the_gate_outside_is_reported(tmp_path, case):
    status, lines = check(write_case(case, tmp_path))
    assert lines == [f"{case}: nfet gate at (9.250, 3.500) um is not inside a closed tap ring of p+ tap",
                     f"{case}: 2 gates checked, 1 offender"]
    assert status != 0


# BAD INPUT
def test_missing_argument_fails():
    done = run()
    assert done.returncode != 0
    assert "no GDS given" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run("-rd", f"gds={tmp_path / 'none.gds'}")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_text_named_gds_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    done = run("-rd", f"gds={path}")
    assert done.returncode != 0
    assert "not a GDS file" in done.stderr


def test_truncated_gds_fails(tmp_path):
    path = write_case("nfet_in_p_ring", tmp_path)
    path.write_bytes(path.read_bytes()[:150])
    done = run("-rd", f"gds={path}")
    assert done.returncode != 0
    assert "can't be read" in done.stderr


def test_gds_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(library(b""))
    done = run("-rd", f"gds={path}")
    assert done.returncode != 0
    assert "holds no cell" in done.stderr


def test_two_top_cells_fail(tmp_path):
    done = run("-rd", f"gds={write_case('two_top_cells', tmp_path)}")
    assert done.returncode != 0
    assert "2 top cells (two_top_cells, two_top_cells_second)" in done.stderr
    assert not done.stdout


# BUILT BANKS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["all", "--out", str(out)]) == 0
    return out / "gds"


@pytest.mark.parametrize("name, polarity", [("prim_bank_n", "n"), ("prim_bank_p", "p")])
def test_built_bank_passes(built, name, polarity):
    # every finger of the grid rows, the two dummy rows and the cascode row is a gate, and a dummy
    # row has as many fingers as a grid row
    params = bank.BankParams.load(PARAMS / f"{name}.toml")
    array = [bank._array_row(params, line, polarity) for line in params.grid()]
    rows = array + array[:1] * 2 + [bank._cascode_row(params, polarity)]
    count = sum(len(segment.gates) for row in rows for segment in row.segments)

    status, lines = check(built / f"{name}.gds")
    assert lines == [f"{name}: {count} gates checked, 0 offenders"]
    assert status == 0


def test_shared_ring_holds_every_gate_of_both_parts(built):
    # the shared cell's gates are those of the bank and of the quad, each cell checked on its own
    counts = []
    for name in ("prim_bank_n", "prim_quad_n"):
        status, lines = check(built / f"{name}.gds")
        assert status == 0
        counts.append(int(lines[-1].split(": ")[1].split()[0]))
    status, lines = check(built / "prim_ring_shared.gds")
    assert lines == [f"prim_ring_shared: {sum(counts)} gates checked, 0 offenders"]
    assert status == 0
