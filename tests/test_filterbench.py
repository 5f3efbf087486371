import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

import benchrecords
from aucgmc import filterbench, measure, segments, state
from benchrecords import CODE, GRID, HALF, INN, US, VDD, VREF

CASES = Path(__file__).resolve().parent / "cases" / "filterbench"
BASE = dict(out=VREF, inp=INN, inn=INN, vref=VREF, clk=VDD, n2_a=INN, n2_b=INN, hold_a=VREF, hold_b=VREF,
            idd=-20e-6)


def grid(length: float) -> numpy.ndarray:
    return numpy.linspace(0, length, round(length / GRID) + 1)


def flat(t: numpy.ndarray, **changes) -> dict:
    table = {"x": t, **{name: numpy.full_like(t, value) for name, value in BASE.items()}}
    table.update(changes)
    return table


def clock(t: numpy.ndarray, edges: list[float]) -> numpy.ndarray:
    return numpy.where(numpy.searchsorted(edges, t - HALF) % 2 == 0, VDD, 0.0)


# SYNTHETIC PINGPONG RECORD
# The live unit holds OUT at VREF - G (INP - INN + Vos) and takes over one grid step after its edge,
# except from the probe step until the first glitch level, where OUT follows the live unit's level as a
# first-order response of TAU through every change of input and of live unit.
TAU = 8 * US


def held(gains: dict, offsets: dict, name: str, difference):
    return VREF - gains[name] * (difference + offsets[name])


def pingpong_record(gains: dict, offsets: dict, bump_at: float | None = None, bump: float = 0.0,
                    level_scale: float = 1.0) -> dict:
    p = filterbench.PINGPONG
    t = grid(p["length"])
    probe = filterbench.probe_step(CODE)
    level = level_scale * filterbench.GLITCH_TARGET / min(gains.values())
    probe_off = p.get("probe_off", p["positive_at"])
    difference = numpy.select([t < p["probe_at"] + HALF, t < probe_off + HALF, t < p["positive_at"] + HALF,
                               t < p["negative_at"] + HALF], [0.0, probe, 0.0, level], -level)
    live_b = numpy.searchsorted(p["edges"], t - HALF) % 2 == 1
    target = numpy.where(live_b, held(gains, offsets, "b", difference), held(gains, offsets, "a", difference))
    out = target.copy()

    # first-order responses from the probe step to the first glitch level
    inside = numpy.flatnonzero((t > p["probe_at"]) & (t < p["positive_at"] + HALF))
    value = out[inside[0] - 1]
    for k in inside:
        value = target[k] + (value - target[k]) * math.exp(-(t[k] - t[k - 1]) / TAU)
        out[k] = value

    # triangular bump peaking 0.5 us after its edge
    if bump_at is not None:
        out = out + bump * numpy.clip(1 - numpy.abs(t - bump_at - 0.5 * US) / (0.4 * US), 0, None)
    return flat(t, out=out, inp=INN + difference, clk=clock(t, p["edges"]))


def handovers(gains: dict, offsets: dict) -> list[tuple[float, float, float]]:
    """Edge, OUT step across it and OUT - VREF before it, by hand from the live units."""
    level = filterbench.GLITCH_TARGET / min(gains.values())
    rows = []
    for edge, _, sign in filterbench.PINGPONG["glitch"]:
        index = filterbench.PINGPONG["edges"].index(edge)
        old, new = ("b", "a") if index % 2 else ("a", "b")
        difference = -sign * level
        before = held(gains, offsets, old, difference)
        rows.append((edge, held(gains, offsets, new, difference) - before, before - VREF))
    return rows


# SYNTHETIC STEP RECORD
# Between events OUT relaxes to VREF - G (INP - INN) of the live unit at the present codes, with the time
# constant of the present band code.
def at(schedule: list[tuple[float, float]], time: float) -> float:
    return [value for start, value in schedule if start <= time][-1]


def step_record(units: dict, sense: float = 1.0, taus: dict | None = None) -> dict:
    p = filterbench.STEP
    t = grid(p["length"])
    inputs = [(time, sign * filterbench.STEP_INPUT) for time, sign in p["input"]]
    events = sorted({0.0, *p["edges"], *(time for time, _ in inputs), *(time for time, _ in p["codes"]),
                     *(time for time, _ in p["gains"])})
    difference = numpy.full_like(t, inputs[0][1])
    for time, value in inputs[1:]:
        difference[t > time] = value

    out = numpy.empty_like(t)
    value = None
    for start, stop in zip(events, events[1:] + [p["length"]]):
        name = "b" if sum(edge <= start for edge in p["edges"]) % 2 else "a"
        code = at(p["codes"], start)
        gain = units[name]["gain"][code] * (units[name]["carry"] if at(p["gains"], start) == 63 else 1.0)
        target = VREF - sense * gain * at(inputs, start)
        tau = (taus or LADDER_TAUS).get(code) or units[name]["tau"][code]
        value = target if value is None else value
        inside = (t >= start) & (t <= stop)
        out[inside] = target + (value - target) * numpy.exp(-(t[inside] - start) / tau)
        value = target + (value - target) * math.exp(-(stop - start) / tau)
    return flat(t, out=out, inp=INN + difference, clk=clock(t, p["edges"]))


# fc over the ladder as 1 / (2 pi RC) with R of 14 + b segments, 9.95 kHz at b = 0
LADDER_TAUS = {code: 16 * US * (14 + code) / 14 for code in filterbench.LADDER}


def step_unit(fast: float, slow: float, mid: float, gain: float, carry: float = 135 / 136) -> dict:
    gains = {0: 0.98, 255: 19.4, 128: gain, **{code: 0.98 * (14 + code) / 14 for code in filterbench.LADDER}}
    return dict(tau={0: fast, 255: slow, 128: mid}, gain=gains, carry=carry)


def fc_khz(tau: float) -> float:
    return 1e-3 / (2 * math.pi * tau)


# SYNTHETIC SUPPLY RECORD
# Static 20 uA after the first edge and 30 uA after the second, with triangles of 1 us rise and 1 us fall
# to 120 uA and 230 uA after the edges. Charge after the first edge 20 uA * 60 us + 100 uA * 1 us =
# 1300 pC; after the second 0.5 (20 + 230) + 0.5 (230 + 30) + 30 * 58 uA us = 1995 pC. Mean over 1 ms:
# (1300 pC + 1995 pC + 50 uA * 440 us) / 1 ms = 25.295 uA.
SUPPLY_CORNERS = [(0, 20e-6), (10, 20e-6), (11, 120e-6), (12, 20e-6), (70, 20e-6), (71, 230e-6), (72, 30e-6),
                  (130, 30e-6)]


def supply_record(sign: float = 1.0) -> dict:
    t = grid(filterbench.SUPPLY["length"])
    times, currents = zip(*SUPPLY_CORNERS)
    current = numpy.interp(t, numpy.array(times) * US, currents)
    return flat(t, idd=-sign * current, clk=clock(t, filterbench.SUPPLY["edges"]))


# FIRST-ORDER EXTRAPOLATION
@pytest.mark.parametrize("start, amplitude, tau", [(1.2, 0.3, 7 * US), (0.9, -0.45, 40 * US)])
def test_extrapolated_exact_exponential(start, amplitude, tau):
    t = grid(300 * US)
    origin = 20 * US
    y = numpy.where(t < origin, start, start + amplitude * (1 - numpy.exp(-(t - origin) / tau)))
    final, found = filterbench.extrapolated(t, y, filterbench.Sample(50 * US, 10 * US))
    assert final == pytest.approx(start + amplitude, rel=1e-6)
    assert found == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("shape, message", [("flat", "no response"), ("growing", "not a settling"),
                                            ("ringing", "not a settling")])
def test_extrapolated_refuses_what_is_not_a_settling_response(shape, message):
    t = grid(100 * US)
    y = dict(flat=numpy.ones_like(t), growing=numpy.exp(t / (10 * US)),
             ringing=numpy.cos(math.pi * t / (10 * US)))[shape]
    with pytest.raises(filterbench.BenchError, match=message):
        filterbench.extrapolated(t, y, filterbench.Sample(20 * US, 10 * US))


# GLITCH
def test_glitch_takes_out_the_slope_before_the_edge():
    t = grid(20 * US)
    ramp = 1.0 + 2e3 * t
    bump = 7e-3 * numpy.clip(1 - numpy.abs(t - 10.5 * US) / (0.4 * US), 0, None)
    assert filterbench.glitch(t, ramp, 10 * US) == pytest.approx(0.0, abs=1e-12)
    assert filterbench.glitch(t, ramp - bump, 10 * US) == pytest.approx(7e-3, rel=1e-9)
    with pytest.raises(filterbench.BenchError, match="too near an end"):
        filterbench.glitch(t, ramp, 3 * US)


# PICKS
@pytest.mark.parametrize("values, name", [(dict(a=0.4e-3, b=-0.9e-3), "b"), (dict(a=-0.9e-3, b=0.4e-3), "a")])
def test_larger_keeps_the_sign_of_the_larger_magnitude(values, name):
    assert filterbench.larger(values) == (name, values[name])


@pytest.mark.parametrize("values, name", [(dict(a=10.3, b=9.6), "b"), (dict(a=9.6, b=10.3), "a"),
                                          (dict(a=10.5, b=9.8), "a"), (dict(a=9.8, b=10.5), "b")])
def test_farther_picks_the_entry_farther_from_target(values, name):
    assert filterbench.farther(values, 10.0) == (name, values[name])


def test_picks_from_nothing_fail():
    with pytest.raises(filterbench.BenchError):
        filterbench.larger({})
    with pytest.raises(filterbench.BenchError):
        filterbench.farther({}, 10.0)


# STEP FIGURES
@pytest.mark.parametrize("worse", ["a", "b"])
@pytest.mark.parametrize("worse_gain", [10.45, 9.55])
def test_step_figures_hand_values_follow_the_worse_unit(worse, worse_gain):
    # the worse unit has the lower fc at b = 0, the higher at b = 255 and the gain farther from 10
    better_gain = 9.8 if worse_gain > 10 else 10.2
    units = {worse: step_unit(3.6 * US, 62 * US, 31 * US, worse_gain),
             "ab".replace(worse, ""): step_unit(3.0 * US, 70 * US, 35 * US, better_gain)}
    figures = filterbench.step_figures(step_record(units), VDD)
    for name, unit in units.items():
        assert figures[f"fc_fastest_{name}_khz"] == pytest.approx(fc_khz(unit["tau"][0]), rel=1e-6)
        assert figures[f"fc_slowest_{name}_khz"] == pytest.approx(fc_khz(unit["tau"][255]), rel=1e-6)
        assert figures[f"fc_mid_{name}_khz"] == pytest.approx(fc_khz(unit["tau"][128]), rel=1e-6)
        assert figures[f"gain_{name}"] == pytest.approx(unit["gain"][128], rel=1e-6)
    assert figures["bw_fastest_khz"] == pytest.approx(fc_khz(3.6 * US), rel=1e-6)
    assert figures["bw_slowest_khz"] == pytest.approx(fc_khz(62 * US), rel=1e-6)
    assert figures["gain_mid"] == pytest.approx(worse_gain, rel=1e-6)


@pytest.mark.parametrize("larger_step", ["a", "b"])
def test_gain_step_hand_values_follow_the_larger_step(larger_step):
    # the hand LSB at the carry is G / 136; the other unit steps by half of that
    units = {name: step_unit(3.0 * US, 70 * US, 35 * US, 9.934, carry=1 - (1 if name == larger_step else 0.5) / 136)
             for name in "ab"}
    figures = filterbench.step_figures(step_record(units), VDD)
    other = "ab".replace(larger_step, "")
    assert figures[f"gain_step_{larger_step}_vv"] == pytest.approx(9.934 / 136, rel=1e-4)
    assert figures[f"gain_step_{other}_vv"] == pytest.approx(9.934 / 272, rel=1e-4)
    assert figures["gain_step_vv"] == pytest.approx(0.07304, abs=1e-4)


def test_gain_step_of_a_falling_carry_reads_its_size():
    # a gain that rises across 64 -> 63 is a step all the same
    units = {name: step_unit(3.0 * US, 70 * US, 35 * US, 9.934, carry=1 + 1 / 136) for name in "ab"}
    figures = filterbench.step_figures(step_record(units), VDD)
    assert figures["gain_step_a_vv"] == pytest.approx(-9.934 / 136, rel=1e-4)
    assert figures["gain_step_vv"] == pytest.approx(9.934 / 136, rel=1e-4)


def test_band_steps_hand_values():
    # fc = 9.947 kHz * 14 / (14 + b) is inside 1 to 5 kHz from b = 14
    taus = LADDER_TAUS
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 9.9), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    figures = filterbench.step_figures(step_record(units, taus=taus), VDD)
    fc = {code: fc_khz(tau) for code, tau in taus.items()}
    inside = {code: 1e3 * (fc[code] - fc[code + 1]) for code in fc if code + 1 in fc and fc[code] <= 5.0}
    assert figures["bw_step_code"] == min(inside)
    assert figures["bw_step_hz"] == pytest.approx(inside[min(inside)], rel=1e-4)
    for code in filterbench.LADDER:
        assert figures[f"fc_b{code}_khz"] == pytest.approx(fc[code], rel=1e-6)


@pytest.mark.parametrize("bump_code", [14, 23])
def test_band_steps_pick_the_larger_step_in_either_order(bump_code):
    # one code slower than its neighbours gives the largest step, wherever it lies in the ladder
    taus = dict(LADDER_TAUS)
    taus[bump_code + 1] *= 1.2
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 9.9), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    figures = filterbench.step_figures(step_record(units, taus=taus), VDD)
    assert figures["bw_step_code"] == bump_code
    assert figures["bw_step_hz"] == pytest.approx(1e3 * (fc_khz(taus[bump_code]) - fc_khz(taus[bump_code + 1])),
                                                 rel=1e-4)


@pytest.mark.parametrize("fc_23, fails", [(4.999, False), (5.001, True)])
def test_band_steps_range_just_inside_and_past(fc_23, fails):
    # only the pair (23, 24) can lie inside, with b = 23 just inside or just past 5 kHz
    fc = {code: 6.0 for code in filterbench.LADDER}
    fc[23], fc[24] = fc_23, 4.9
    taus = {code: 1e-3 / (2 * math.pi * value) for code, value in fc.items()}
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 9.9), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    record = step_record(units, taus=taus)
    if fails:
        with pytest.raises(filterbench.BenchError, match="no pair of adjacent ladder codes"):
            filterbench.step_figures(record, VDD)
    else:
        figures = filterbench.step_figures(record, VDD)
        assert figures["bw_step_code"] == 23
        assert figures["bw_step_hz"] == pytest.approx(99.0, rel=1e-4)


def test_gain_step_with_the_carry_levels_swapped_fails():
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 10.1), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    table = step_record(units)
    t = table["x"]
    sample = filterbench.STEP["carry_high_63"]["b"]
    inside = (t > sample.start - 5 * US) & (t < sample.times()[2] + 5 * US)
    table["inp"] = numpy.where(inside, 2 * INN - table["inp"], table["inp"])
    with pytest.raises(filterbench.BenchError, match="carry_high_63 against carry_low_63"):
        filterbench.step_figures(table, VDD)


def test_step_figures_non_inverting_unit_reads_negative():
    # OUT rising with INP - INN gives a negative gain, which then is the one farthest from 10
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 10.1), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    figures = filterbench.step_figures(step_record(units, sense=-1.0), VDD)
    assert figures["gain_a"] == pytest.approx(-10.1, rel=1e-6)
    assert figures["gain_mid"] == pytest.approx(-10.1, rel=1e-6)


def test_step_figures_with_the_input_steps_swapped_fail():
    units = dict(a=step_unit(3.0 * US, 70 * US, 35 * US, 10.1), b=step_unit(3.0 * US, 70 * US, 35 * US, 9.9))
    table = step_record(units)
    table["inp"] = 2 * INN - table["inp"]
    with pytest.raises(filterbench.BenchError, match="not higher in the high step"):
        filterbench.step_figures(table, VDD)


# PINGPONG FIGURES
@pytest.mark.parametrize("gains, offsets, bump_edge", [
    (dict(a=1.02, b=0.96), dict(a=0.8e-3, b=-1.7e-3), 2),
    (dict(a=0.96, b=1.02), dict(a=-1.7e-3, b=0.8e-3), 0),
])
def test_pingpong_figures_hand_values(gains, offsets, bump_edge):
    rows = handovers(gains, offsets)
    edge, step, _ = rows[bump_edge]
    bump = math.copysign(0.05, step)
    figures = filterbench.pingpong_figures(pingpong_record(gains, offsets, edge, bump), VDD, CODE)

    assert figures["gain_a"] == pytest.approx(gains["a"], rel=1e-6)
    assert figures["gain_b"] == pytest.approx(gains["b"], rel=1e-6)
    assert figures["offset_a_mv"] == pytest.approx(offsets["a"] * 1e3, rel=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(offsets["b"] * 1e3, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(1.7, rel=1e-4)
    assert figures["tau_us"] == pytest.approx(TAU / US, rel=1e-6)

    # each hand-over shows its own OUT step, and the bumped one the bump on top
    glitches = [abs(step) + (abs(bump) if k == bump_edge else 0) for k, (_, step, _) in enumerate(rows)]
    for (_, incoming, sign), value in zip(filterbench.PINGPONG["glitch"], glitches):
        name = f"glitch_{incoming}_{'below' if sign < 0 else 'above'}_mv"
        assert figures[name] == pytest.approx(value * 1e3, rel=1e-6)
    assert figures["glitch_mv"] == pytest.approx(max(glitches) * 1e3, rel=1e-6)
    assert figures["glitch_mv"] == pytest.approx((abs(step) + 0.05) * 1e3, rel=1e-6)
    assert figures["glitch_step_v"] == pytest.approx(min(abs(before) for _, _, before in rows), rel=1e-6)


def test_pingpong_out_below_vref_for_a_positive_input():
    gains, offsets = dict(a=1.0, b=1.0), dict(a=0.0, b=0.0)
    table = pingpong_record(gains, offsets)
    t = table["x"]
    for edge, _, sign in filterbench.PINGPONG["glitch"]:
        difference = float(numpy.interp(edge, t, table["inp"] - table["inn"]))
        out = float(numpy.interp(edge, t, table["out"]))
        assert difference == pytest.approx(-sign * 0.52, rel=1e-9)
        assert out - VREF == pytest.approx(sign * 0.52, rel=1e-9)
    assert filterbench.pingpong_figures(table, VDD, CODE)["glitch_step_v"] == pytest.approx(0.52, rel=1e-9)


# LIMITS
@pytest.mark.parametrize("unit_name", ["a", "b"])
@pytest.mark.parametrize("offset, fails", [(0.051, True), (-0.051, True), (0.049, False), (-0.049, False)])
def test_node2_just_inside_and_past_the_tolerance(unit_name, offset, fails):
    t = grid(100 * US)
    table = flat(t, **{f"n2_{unit_name}": numpy.full_like(t, INN + offset)})
    columns = {name: table[name] for name in filterbench.COLUMNS}
    if fails:
        with pytest.raises(filterbench.BenchError, match=f"node 2 of unit {unit_name.upper()}"):
            filterbench.check_record(t, columns, VDD, 100 * US, [50 * US])
    else:
        filterbench.check_record(t, columns, VDD, 100 * US, [50 * US])


@pytest.mark.parametrize("value, fails", [(VDD + 0.51, True), (-0.51, True), (VDD + 0.49, False), (-0.49, False)])
def test_rails_just_inside_and_past_the_margin(value, fails):
    # one sample of the hold node is enough
    t = grid(100 * US)
    hold = numpy.full_like(t, VREF)
    hold[400] = value
    columns = {name: flat(t, hold_a=hold)[name] for name in filterbench.COLUMNS}
    if fails:
        with pytest.raises(state.RailError, match="hold_a reaches"):
            filterbench.check_record(t, columns, VDD, 100 * US, [])
    else:
        filterbench.check_record(t, columns, VDD, 100 * US, [])


def test_supply_current_is_not_a_rail():
    t = grid(100 * US)
    columns = {name: flat(t, idd=numpy.full_like(t, -5.0))[name] for name in filterbench.COLUMNS}
    filterbench.check_record(t, columns, VDD, 100 * US, [])


@pytest.mark.parametrize("end, fails", [(100 * US * (1 - 2e-6), True), (99 * US, True),
                                        (100 * US * (1 - 0.5e-6), False)])
def test_record_that_stops_short_fails(end, fails):
    t = numpy.linspace(0, end, 1001)
    columns = {name: flat(t)[name] for name in filterbench.COLUMNS}
    if fails:
        with pytest.raises(filterbench.BenchError, match="the transient stopped"):
            filterbench.check_record(t, columns, VDD, 100 * US, [])
    else:
        filterbench.check_record(t, columns, VDD, 100 * US, [])


@pytest.mark.parametrize("name", ["n2_a", "hold_b"])
def test_record_with_a_value_that_is_not_finite_fails(name):
    t = grid(100 * US)
    columns = {column: flat(t, **{name: numpy.full_like(t, numpy.nan)})[column] for column in filterbench.COLUMNS}
    with pytest.raises(measure.MeasureError):
        filterbench.check_record(t, columns, VDD, 100 * US, [50 * US])


@pytest.mark.parametrize("level_scale, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_glitch_level_just_inside_and_past_the_gains(level_scale, fails):
    table = pingpong_record(dict(a=1.02, b=0.96), dict(a=0.8e-3, b=-1.7e-3), level_scale=level_scale)
    if fails:
        with pytest.raises(filterbench.BenchError, match="the gains ask for"):
            filterbench.pingpong_figures(table, VDD, CODE)
    else:
        filterbench.pingpong_figures(table, VDD, CODE)


def test_out_on_the_wrong_side_of_vref_fails():
    table = pingpong_record(dict(a=1.02, b=0.96), dict(a=0.8e-3, b=-1.7e-3))
    after = table["x"] > filterbench.PINGPONG["positive_at"] + HALF
    table["out"] = numpy.where(after, 2 * VREF - table["out"], table["out"])
    with pytest.raises(filterbench.BenchError, match="wrong side of VREF"):
        filterbench.pingpong_figures(table, VDD, CODE)


@pytest.mark.parametrize("gains", [dict(a=-1.02, b=-0.96), dict(a=1.02, b=-0.96)])
def test_non_inverting_gain_fails(gains):
    with pytest.raises(filterbench.BenchError, match="not inverting"):
        filterbench.pingpong_figures(pingpong_record(gains, dict(a=0.0, b=0.0)), VDD, CODE)


# SUPPLY FIGURES
def test_supply_figures_hand_mean():
    figures = filterbench.supply_figures(supply_record(), VDD)
    assert figures["idd_ua"] == pytest.approx(25.295, rel=1e-9)
    assert figures["charge_to_clk_low_pc"] == pytest.approx(1300, rel=1e-9)
    assert figures["charge_to_clk_high_pc"] == pytest.approx(1995, rel=1e-9)


def test_supply_figures_names_follow_the_clk_level():
    figures = filterbench.supply_figures(supply_record(), VDD)
    assert figures["idd_clk_high_ua"] == pytest.approx(30, rel=1e-9)
    assert figures["idd_clk_low_ua"] == pytest.approx(20, rel=1e-9)


def test_supply_current_of_the_wrong_sign_fails():
    with pytest.raises(filterbench.BenchError, match="must deliver current"):
        filterbench.supply_figures(supply_record(sign=-1.0), VDD)


# POST AND COMMAND LINE
def run_folder(tmp_path: Path, first: str | None = "good.ic", last: str | None = "good.ic",
               data: str | dict | None = None) -> Path:
    return benchrecords.run_folder(tmp_path, CASES, filterbench.COLUMNS, first, last, data)


def test_post_reads_a_written_run(tmp_path, capsys):
    folder = run_folder(tmp_path, data=supply_record())
    assert filterbench.post("supply", folder, CODE)["idd_ua"] == pytest.approx(25.295, rel=1e-6)
    assert filterbench.main(["post", "supply", "--folder", str(folder)]) == 0
    assert "idd_ua = 25.295\n" in capsys.readouterr().out


@pytest.mark.parametrize("first, last, data, error, message", [
    ("good.ic", "good.ic", None, measure.MeasureError, "cannot be read"),
    (None, "good.ic", "header_swapped.txt", measure.MeasureError, "no node state"),
    ("good.ic", None, "header_swapped.txt", measure.MeasureError, "no node state"),
    ("good.ic", "good.ic", "header_swapped.txt", measure.MeasureError, "header lists"),
    ("good.ic", "good.ic", "header_missing.txt", measure.MeasureError, "no header line"),
    ("good.ic", "good.ic", "not_a_number.txt", measure.MeasureError, "not a number"),
    ("good.ic", "good.ic", "column_missing.txt", measure.MeasureError, "header lists"),
    ("good.ic", "good.ic", "row_short.txt", measure.MeasureError, "line 3 has 10 columns"),
    ("no_node2.ic", "good.ic", "header_swapped.txt", filterbench.BenchError, "no node 2 of unit B"),
    ("no_vdd.ic", "good.ic", "header_swapped.txt", filterbench.BenchError, "no supply node vdd"),
])
def test_post_missing_or_garbled_input_fails(tmp_path, first, last, data, error, message):
    with pytest.raises(error, match=message):
        filterbench.post("pingpong", run_folder(tmp_path, first, last, data), CODE)


@pytest.mark.parametrize("first, last, error, message", [
    ("node2_past.ic", "good.ic", filterbench.BenchError, "node 2 of unit B sits at 1.051 V after the supply ramp"),
    ("rail_past.ic", "good.ic", state.RailError, "xf.hold_a at 3.81 V"),
    ("good.ic", "rail_below.ic", state.RailError, "xf.hold_a at -0.51 V"),
])
def test_post_start_and_end_state_past_the_limits_fail(tmp_path, first, last, error, message):
    with pytest.raises(error, match=re.escape(message)):
        filterbench.post("supply", run_folder(tmp_path, first, last, supply_record()), CODE)


def test_post_start_state_just_inside_the_limit_passes(tmp_path):
    figures = filterbench.post("supply", run_folder(tmp_path, "node2_inside.ic", "good.ic", supply_record()), CODE)
    assert figures["idd_ua"] == pytest.approx(25.295, rel=1e-6)


def test_command_line_on_a_garbled_folder_prints_nothing(tmp_path, capsys):
    folder = run_folder(tmp_path, data="header_swapped.txt")
    assert filterbench.main(["post", "pingpong", "--folder", str(folder), "--code", "64"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("filterbench: ")


# DECKS
@pytest.mark.parametrize("bench", ["pingpong", "step", "supply"])
def test_deck_keeps_the_signoff_parameters(bench):
    text = filterbench.deck(bench, CODE)
    assert text.startswith(f"* gmc_lpf {bench}: gain code {CODE}")
    assert ".param inn_high_run={inn_high}" in text
    assert ".param tscale_run={tscale}" in text
    assert ".param tscale=0" in text


def test_deck_with_tscale_scales_segments_for_ff_hot():
    text = filterbench.deck("step", CODE, tscale=1)
    assert ".param tscale=1\n" in text
    factor = re.search(r"^\.param seg_scale=\{1 \+ tscale_run \* (\S+)\}$", text, re.M)
    assert factor, "no seg_scale line"
    assert 1 + float(factor.group(1)) == pytest.approx(segments.body_factor(125, "low"), abs=1e-6)


def test_deck_gain_code_bits():
    text = filterbench.deck("supply", 0b1010011)
    levels = dict(re.findall(r"^VG(\d) g\d 0 (\S+)$", text, re.M))
    assert levels == {"6": "{vdd}", "5": "0", "4": "{vdd}", "3": "0", "2": "0", "1": "{vdd}", "0": "{vdd}"}


def test_pingpong_deck_sets_the_glitch_level_from_the_least_gain():
    text = filterbench.deck("pingpong", CODE)
    probe = filterbench.probe_step(CODE)
    assert probe == pytest.approx(0.25 / filterbench.nominal_gain(CODE, 0), abs=5e-5)
    # the short form has taken the probe off before it sets the levels, the long form keeps it on
    assert "let level = 0.52 / gain_least - 0\n" in text
    assert "let level = -0.52 / gain_least - 0\n" in text
    long = filterbench.deck("pingpong_long", CODE)
    assert f"let level = 0.52 / gain_least - {probe:.6g}\n" in long
    assert f"let level = -0.52 / gain_least - {probe:.6g}\n" in long


@pytest.mark.parametrize("code", [0, 127])
def test_deck_takes_the_end_codes(code):
    assert f"gain code {code}," in filterbench.deck("step", code)


@pytest.mark.parametrize("bench, code, message", [("settling", 64, "no filter bench"), ("step", 128, "not a whole"),
                                                  ("step", -1, "not a whole")])
def test_deck_refuses_unknown_bench_and_code(bench, code, message):
    with pytest.raises(ValueError, match=message):
        filterbench.deck(bench, code)


def test_deck_refuses_a_gain_code_that_is_not_whole():
    with pytest.raises(ValueError):
        filterbench.deck("step", 64.5)


# TIME POINTS
def test_a_repeated_time_point_keeps_the_later_value():
    t = grid(100 * US)
    table = flat(t)
    repeat = len(t) // 2
    table["x"] = numpy.insert(t, repeat, t[repeat])
    for name in filterbench.COLUMNS:
        table[name] = numpy.insert(table[name], repeat, -7.0 if name == "out" else table[name][repeat])
    kept, columns = filterbench._columns(table)
    assert len(kept) == len(t)
    assert (numpy.diff(kept) > 0).all()
    assert -7.0 not in columns["out"]


def test_time_that_falls_fails():
    t = grid(100 * US)
    table = flat(t)
    table["x"] = t.copy()
    table["x"][10], table["x"][11] = t[11], t[10]
    with pytest.raises(filterbench.BenchError, match="time falls"):
        filterbench._columns(table)


# SAVED VECTORS
@pytest.mark.parametrize("bench", ["pingpong", "offset", "step", "supply", "powerup"])
def test_deck_saves_every_vector_its_control_section_reads(bench):
    text = filterbench.deck(bench)
    saves = [line for line in text.splitlines() if line.startswith(".save ")]
    assert len(saves) == 1
    saved = set(saves[0].split()[1:])
    control = text.split("\n.control\n")[1]
    assert {f"{kind}({name})" for kind, name in re.findall(r"\b([vi])\(([^()\s]+)\)", control)} == saved
    assert {"v(out)", "v(xf.hold_a)", "v(xf.hold_b)", "i(vdd)"} <= saved


@pytest.mark.parametrize("text, message", [
    ("* deck\nR1 a 0 1\n.end\n", "exactly one .control"),
    ("* deck\n.control\nrun\n.endc\n.control\nrun\n.endc\n", "exactly one .control"),
    ("* deck\nR1 a 0 1\n.control\nrun\n.endc\n.end\n", "reads no vector"),
])
def test_saved_vectors_of_a_garbled_deck_fail(text, message):
    with pytest.raises(filterbench.BenchError, match=message):
        filterbench.saving_read_vectors(text)
