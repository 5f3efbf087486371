import math

import pytest

from aucgmc import levers

# One figure of each tolerance, today's value and the tolerance in its own terms.
CASES = [
    ("offset_mv", 0.131, 0.02, "absolute"),
    ("startup_offset_b_mv", -0.2, 0.02, "absolute"),
    ("glitch_mv", 2.31, 0.1, "absolute"),
    ("glitch_a_below_mv", 1.9, 0.1, "absolute"),
    ("glitch_step_v", 0.519, 0.5e-3, "absolute"),
    ("gain_mid", 9.857, 1e-3, "relative"),
    ("gain_carry_b", 9.79, 1e-3, "relative"),
    ("gain_step_vv", 0.065, 0.005, "absolute"),
    ("bw_fastest_khz", 9.82, 5e-3, "relative"),
    ("fc_b14_khz", 4.6, 5e-3, "relative"),
    ("bw_step_hz", 172.0, 0.02, "relative"),
    ("idd_ua", 33.218, 5e-3, "relative"),
    ("gm_nonlinearity_db", -57.0, 0.5, "absolute"),
]


def moved(base: float, limit: float, kind: str, factor: float) -> float:
    return base + factor * limit * (abs(base) if kind == "relative" else 1)


@pytest.mark.parametrize("name, base, limit, kind", CASES)
def test_just_inside_the_tolerance_is_kept(name, base, limit, kind):
    for sign in (1, -1):
        good, _ = levers.within(name, base, moved(base, limit, kind, 0.98 * sign))
        assert good
    assert levers.compare({name: base}, {name: moved(base, limit, kind, 0.98)}) == []


@pytest.mark.parametrize("name, base, limit, kind", CASES)
def test_just_past_the_tolerance_is_a_miss(name, base, limit, kind):
    for sign in (1, -1):
        good, _ = levers.within(name, base, moved(base, limit, kind, 1.02 * sign))
        assert not good
    misses = levers.compare({name: base}, {name: moved(base, limit, kind, -1.02)})
    assert len(misses) == 1 and misses[0].startswith(name)


def test_a_tolerance_is_applied_in_both_orders():
    assert levers.within("offset_mv", 0.10, 0.13) == levers.within("offset_mv", 0.13, 0.10)
    assert levers.within("idd_ua", 33.0, 33.1)[0] and levers.within("idd_ua", 33.1, 33.0)[0]
    assert levers.compare({"offset_mv": 0.10}, {"offset_mv": 0.13}) != []
    assert levers.compare({"offset_mv": 0.13}, {"offset_mv": 0.10}) != []


def test_a_figure_that_one_form_lacks_is_a_miss():
    assert levers.compare({"offset_mv": 0.1, "glitch_mv": 2.0}, {"offset_mv": 0.1}) == ["glitch_mv only in today"]
    assert levers.compare({"offset_mv": 0.1}, {"offset_mv": 0.1, "gain_a": 9.9}) == ["gain_a only in the lever"]


def test_figures_without_a_tolerance_are_not_held_but_none_at_all_fails():
    assert levers.compare({"offset_mv": 0.1, "tau_us": 1.0}, {"offset_mv": 0.1, "tau_us": 9.0}) == []
    with pytest.raises(levers.LeverError, match="printed a figure that a tolerance holds"):
        levers.compare({"tau_us": 1.0}, {"tau_us": 1.0})
    with pytest.raises(levers.LeverError, match="no tolerance"):
        levers.within("tau_us", 1.0, 1.0)


@pytest.mark.parametrize("base, value", [(math.nan, 0.1), (0.1, math.inf), ("0.1", 0.1)])
def test_a_figure_that_is_not_a_finite_number_fails(base, value):
    with pytest.raises(levers.LeverError, match="not a finite number"):
        levers.within("offset_mv", base, value)


def test_a_relative_tolerance_on_zero_fails():
    with pytest.raises(levers.LeverError, match="other than zero"):
        levers.within("idd_ua", 0.0, 0.0)


def test_post_figures_are_read_and_a_garbled_line_fails():
    assert levers.read_figures("offset_mv = 0.131\ngain_a = 9.85\n") == {"offset_mv": 0.131, "gain_a": 9.85}
    with pytest.raises(levers.LeverError, match="unparsed line"):
        levers.read_figures("offset_mv = 0.131\nfilterbench: node 2 of unit A sits at 4.9 V\n")
    with pytest.raises(levers.LeverError, match="not a number"):
        levers.read_figures("offset_mv = 0.1.3\n")
    with pytest.raises(levers.LeverError, match="no figure"):
        levers.read_figures("")
