from pathlib import Path

import pytest

from aucgmc.render import RenderError, render, write

CASES = Path(__file__).parent / "cases"


def test_values_are_substituted():
    text = render("divider.sp.j2", CASES, vin=1, r_top="1k", r_bottom="3k", measure=False)
    assert text == "resistor divider\nV1 in 0 1\nR1 in out 1k\nR2 out 0 3k\n.end\n"


def test_missing_parameter_is_named():
    with pytest.raises(RenderError, match=r"^divider\.sp\.j2: .*'r_bottom'"):
        render("divider.sp.j2", CASES, vin=1, r_top="1k", measure=False)


def test_missing_parameter_in_block_is_named():
    with pytest.raises(RenderError, match=r"^divider\.sp\.j2: .*'measure'"):
        render("divider.sp.j2", CASES, vin=1, r_top="1k", r_bottom="3k")


def test_garbled_template_fails():
    with pytest.raises(RenderError, match=r"^garbled\.sp\.j2: line \d+"):
        render("garbled.sp.j2", CASES, vin=1, r_top="1k", steps=[])


def test_unknown_template_fails():
    with pytest.raises(RenderError, match=r"^nokit\.sp\.j2: "):
        render("nokit.sp.j2", CASES)


def test_write_creates_folders(tmp_path):
    path = write(tmp_path / "decks" / "divider.sp", "divider.sp.j2", CASES,
                 vin=1, r_top="1k", r_bottom="3k", measure=True)
    assert path.read_text().startswith("resistor divider\n")
    assert ".meas tran vout avg v(out)\n" in path.read_text()
