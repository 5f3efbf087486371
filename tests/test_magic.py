import struct

import pytest

from aucgmc import magic
from aucgmc.geometry import Rect
from aucgmc.magic import Layout, MagicError


def gds_shapes(path):
    """Layer and corner list of every boundary in a GDS file, in nm."""
    data = path.read_bytes()
    shapes, layer, metres = [], None, None
    offset = 0
    while offset < len(data):
        size, kind = struct.unpack(">HB", data[offset:offset + 3])
        body = data[offset + 4:offset + size]
        if kind == 0x03:  # UNITS, an excess-64 real
            mantissa = int.from_bytes(body[9:16], "big") / 2 ** 56
            metres = mantissa * 16.0 ** ((body[8] & 0x7F) - 64)
        elif kind == 0x0D:
            (layer,) = struct.unpack(">h", body)
        elif kind == 0x10:
            values = struct.unpack(f">{len(body) // 4}i", body)
            shapes.append((layer, [round(value * metres * 1e9) for value in values]))
        offset += size
    return shapes


def tiny(tmp_path, gds=True):
    layout = Layout("tiny")
    layout.paint("metal1", Rect(0, 0, 500, 500))
    layout.label("A", "metal1", Rect(100, 100, 200, 200))
    mag_dir = tmp_path / "mag"
    mag_dir.mkdir()
    gds_path = tmp_path / "tiny.gds" if gds else None
    return layout.tcl(mag_dir, gds_path), mag_dir / "tiny.mag", tmp_path / "tiny.gds"


def test_paint_and_save(tmp_path):
    script, mag, gds = tiny(tmp_path)
    mag.write_text("stale")
    text = magic.run(script, tmp_path / "run", [mag, gds])

    assert magic.DONE in text
    assert "<< metal1 >>" in mag.read_text()
    assert "port 1" in mag.read_text()
    assert (68, [0, 0, 500, 0, 500, 500, 0, 500, 0, 0]) in gds_shapes(gds)
    assert (tmp_path / "run" / "magic.log").read_text() == text


def with_line(script, line):
    return script.replace("paint metal1\n", f"paint metal1\nbox values 300 0 400 20\n{line}\n", 1)


@pytest.mark.parametrize("line", [
    "nocommand 1 2",
    "paint nolayer",
    "label B c nolayer",
    "port make 9",
])
def test_error_line_fails(tmp_path, line):
    script, mag, _ = tiny(tmp_path, gds=False)
    with pytest.raises(MagicError, match="printed an error"):
        magic.run(with_line(script, line), tmp_path / "run", [mag])


@pytest.mark.parametrize("line, shown", [
    ("nocommand 1 2", "invalid command name \"nocommand\""),
    ("label B c nolayer", "Unknown layer: nolayer"),
    ("paint nolayer", "Unrecognized layer: nolayer"),
])
def test_error_message_quotes_the_line(tmp_path, line, shown):
    script, mag, _ = tiny(tmp_path, gds=False)
    with pytest.raises(MagicError, match=f"printed an error.*: {shown}"):
        magic.run(with_line(script, line), tmp_path / "run", [mag])


def test_missing_output_fails(tmp_path):
    script, mag, gds = tiny(tmp_path, gds=False)
    with pytest.raises(MagicError, match=rf"left no {gds}"):
        magic.run(script, tmp_path / "run", [mag, gds])
    assert mag.is_file()


def test_early_stop_fails(tmp_path):
    script, mag, _ = tiny(tmp_path, gds=False)
    script = script.replace(f'puts "{magic.DONE}"', f'quit -noprompt\nputs "{magic.DONE}"')
    with pytest.raises(MagicError, match="stopped before the end"):
        magic.run(script, tmp_path / "run", [mag])


def test_magic_missing_fails(tmp_path, monkeypatch):
    script, mag, _ = tiny(tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MagicError, match="not on PATH"):
        magic.run(script, tmp_path / "run", [mag])


def test_kit_missing_fails(tmp_path, monkeypatch):
    script, mag, _ = tiny(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        magic.run(script, tmp_path / "run", [mag])

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MagicError, match="magicrc is missing"):
        magic.run(script, tmp_path / "run", [mag])


def test_place_moves_paints_and_labels_of_the_other_layout():
    from aucgmc.geometry import Rect
    from aucgmc.magic import Layout

    part = Layout("part")
    part.paint("metal1", Rect(0, 0, 100, 200))
    part.label("A", "metal1", Rect(10, 20, 30, 40))
    whole = Layout("whole")
    whole.place(part, 1000, -50)
    assert whole.paints == [("metal1", Rect(1000, -50, 1100, 150))]
    assert [(label.text, label.rect) for label in whole.labels] == [("A", Rect(1010, -30, 1030, -10))]
    assert part.paints == [("metal1", Rect(0, 0, 100, 200))]
