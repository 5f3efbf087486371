import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from aucgmc import filter as lpf, filterbench, ngspice, segments, unit

# One mismatch sample at tt whose units both carry a clear offset of the same sign.
SEED = 7


@pytest.fixture(scope="module")
def forms(tmp_path_factory):
    folder = tmp_path_factory.mktemp("forms")
    netlist = folder / "gmc_lpf.spice"
    netlist.write_text(lpf.netlist())

    def run(bench):
        seed = None if bench == "step" else SEED
        ngspice.run(filterbench.deck(bench, 64, netlist, "tt", seed=seed), folder / bench, timeout=3600)
        return bench, filterbench.post(bench, folder / bench, 64)

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(run, ["pingpong", "pingpong_long", "step"]))


def test_short_form_offsets_match_the_long_form(forms):
    short, long = forms["pingpong"], forms["pingpong_long"]
    for name in ("offset_a_mv", "offset_b_mv"):
        assert abs(long[name]) > 0.02
        assert short[name] == pytest.approx(long[name], abs=0.01)


def test_short_form_glitches_match_the_long_form(forms):
    short, long = forms["pingpong"], forms["pingpong_long"]
    for unit in "ab":
        for side in ("below", "above"):
            name = f"glitch_{unit}_{side}_mv"
            assert short[name] == pytest.approx(long[name], abs=0.2)
    assert short["glitch_step_v"] == pytest.approx(long["glitch_step_v"], abs=0.01)


def test_short_form_gains_match_the_long_form(forms):
    short, long = forms["pingpong"], forms["pingpong_long"]
    for name in ("gain_a", "gain_b"):
        assert short[name] == pytest.approx(long[name], rel=2e-3)


# HAND VALUES AT TT
# G = K(64) R(128) / R1 from the segment counts, and fc = 1 / (2 pi R C) with R from the model card's
# segment and C from the model card's MIM units and the 1 pF load. The switches of R(b), Cpar and the
# banks' output resistance are left out of both, which the tolerances hold.
def hand_r(segment_count: int) -> float:
    return segment_count * segments.segment_ohms(27, body_tc=False)


def hand_c() -> float:
    table = lpf.load()["capacitor"]
    return segments.mim_capacitance(table["units"], table["side"], table["side"]) + 1e-12


def test_step_gain_against_the_segment_counts(forms):
    strings = lpf.load()["strings"]
    hand = (72 + 64) / 36 * (strings["fixed"] + 128) / unit.load()["strings"]["r1"]
    for name in ("gain_a", "gain_b"):
        assert forms["step"][name] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("figure, band", [("fc_fastest", 0), ("fc_slowest", 255), ("fc_mid", 128)])
def test_step_bandwidth_against_r_and_c(forms, figure, band):
    fixed = lpf.load()["strings"]["fixed"]
    hand = 1e-3 / (2 * math.pi * hand_r(fixed + band) * hand_c())
    for name in "ab":
        assert forms["step"][f"{figure}_{name}_khz"] == pytest.approx(hand, rel=0.03)


# The carry step of g, read at b = 0 and scaled to b = 128, measured 0.063 and 0.065 V/V at tt against the
# hand LSB of 0.0725, an error of the carry itself, so the bound is loose but still catches a factor of 2.
def test_gain_step_against_the_lsb_of_k(forms):
    for name in "ab":
        hand = forms["step"][f"gain_{name}"] / (72 + 64)
        assert forms["step"][f"gain_step_{name}_vv"] == pytest.approx(hand, rel=0.25)


# Adjacent codes differ by one segment of R(b), so fc(b) - fc(b + 1) = fc(b) / (15 + b) for fixed = 14,
# before the switches' share of R(b).
def test_band_step_against_one_segment_of_r(forms):
    code = int(forms["step"]["bw_step_code"])
    fixed = lpf.load()["strings"]["fixed"]
    hand = 1e3 * forms["step"][f"fc_b{code}_khz"] / (fixed + code + 1)
    assert forms["step"]["bw_step_hz"] == pytest.approx(hand, rel=0.05)
