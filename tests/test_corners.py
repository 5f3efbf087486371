from pathlib import Path

import pytest

from aucgmc import corners

FIXTURES = Path(__file__).parent / "fixtures"


def lines(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_header_matches_the_sign_off_run_deck():
    # signoff_ss_cold_header.sp is the head of a deck that `signoff sim` wrote for ss_cold; our own
    # runs must load the same model files with the same switches, so the two agree line by line
    # apart from the mismatch switch, which signoff sets per sample
    ours = lines(corners.header("ss_cold", seed=1))
    theirs = lines((FIXTURES / "signoff_ss_cold_header.sp").read_text())
    assert [line.replace(" ", "") for line in ours] == [line.replace(" ", "") for line in theirs]


def test_mismatch_switch_and_seed():
    text = corners.header("tt", mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert ".param MC_MM_SWITCH=0" in corners.header("tt")


@pytest.mark.parametrize("name, process, temp, res", [("ss_cold", "ss", -40, "high"), ("ff_hot", "ff", 125, "low")])
def test_extreme_corners_take_their_process_and_passives(name, process, temp, res):
    text = corners.header(name)
    assert f"parameters_fet_{process}.spice" in text and f".temp {temp}" in text
    assert f"parameters_res_{res}.spice" in text and f"res_{res}__cap_{res}.spice" in text


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.header("nokit")


def test_garbled_corner_fails():
    with pytest.raises(corners.CornerError):
        corners.header(corners.Corner("odd", "tt", 3.3, 27, res="medium"))
    with pytest.raises(corners.CornerError):
        corners.header(corners.Corner("odd", "xx", 3.3, 27))


def test_mismatch_without_seed_fails():
    with pytest.raises(corners.CornerError, match="seed"):
        corners.header("tt", mismatch=True)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(corners.CornerError, match="missing"):
        corners.header("tt")
