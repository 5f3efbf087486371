import math
from pathlib import Path

import numpy
import pytest

from aucgmc import measure
from aucgmc.measure import MeasureError
from aucgmc.ngspice import run

CASES = Path(__file__).parent / "cases"

RC_DECK = """rc charged by a step, 1k and 1n
V1 in 0 pwl(0 0 1u 0 1.001u 1)
R1 in out 1k
C1 out 0 1n
.tran 5n 15u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out) v(in)
.endc
.end
"""


# READ_WRDATA

def test_rc_step_from_ngspice_gives_rc(tmp_path):
    run(RC_DECK, tmp_path)
    data = measure.read_wrdata(tmp_path / "rc.txt", ["v(out)", "v(in)"])
    assert list(data) == ["x", "v(out)", "v(in)"]
    assert data["v(in)"][-1] == pytest.approx(1.0)
    assert measure.time_constant(data["x"], data["v(out)"], 0.5e-6) == pytest.approx(1e-6, rel=0.01)


def test_good_file_reads_columns_in_order():
    data = measure.read_wrdata(CASES / "measure_good.txt", ["v(out)", "v(in)"])
    assert data["x"][0] == pytest.approx(1.60274841e-06)
    assert data["v(out)"][2] == pytest.approx(5.51949859e-01)
    assert (data["v(in)"] == 1.0).all()
    assert len(data["x"]) == 4


@pytest.mark.parametrize("case, message", [
    ("measure_missing_column.txt", "line 3 has 2 columns, expected 3"),
    ("measure_garbled.txt", "line 4 holds a field that is not a number"),
    ("measure_nan.txt", "line 5 holds a value that is not finite"),
    ("measure_empty.txt", "empty file"),
    ("measure_wrong_header.txt", "header lists time v\\(in\\) v\\(out\\)"),
    ("measure_no_header.txt", "no header line"),
    ("measure_repeated_scale.txt", "header lists time v\\(out\\) time v\\(in\\)"),
    ("measure_one_row.txt", "1 data rows"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_wrdata(CASES / case, ["v(out)", "v(in)"])
    assert case in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="nothing.txt"):
        measure.read_wrdata(tmp_path / "nothing.txt", ["v(out)"])


def test_name_with_space_fails():
    with pytest.raises(MeasureError, match="whitespace"):
        measure.read_wrdata(CASES / "measure_good.txt", ["v(out) - v(in)"])


# SMALL-SIGNAL FIGURES

def test_slope_equal_x_fails():
    assert measure.slope(1, 2, 3, 8) == pytest.approx(3)
    with pytest.raises(MeasureError, match="two different x"):
        measure.slope(1.5, 2, 1.5, 3)


def test_slope_not_finite_fails():
    with pytest.raises(MeasureError, match="y2 is not finite"):
        measure.slope(0, 0, 1, math.nan)


def test_transconductance_of_a_resistor():
    # 1 MOhm from OUT (held at 0 V) to the input at v, so the current leaving OUT is -v / R: the
    # element inverts and reads +1 uS
    resistance = 1e6
    points = [(v, -v / resistance) for v in (0.1, 0.3)]
    (v1, i1), (v2, i2) = points
    assert measure.transconductance(v1, i1, v2, i2) == pytest.approx(1e-6, rel=1e-12)
    assert measure.transconductance(v2, i2, v1, i1) == pytest.approx(1e-6, rel=1e-12)
    assert measure.transconductance(v1, -i1, v2, -i2) == pytest.approx(-1e-6, rel=1e-12)


def test_output_resistance_hand_case():
    # 0.5 GOhm to ground: 1.0 V and 1.1 V drive 2.0 nA and 2.2 nA into the node
    assert measure.output_resistance(1.0, 2.0e-9, 1.1, 2.2e-9) == pytest.approx(0.5e9, rel=1e-9)
    assert measure.output_resistance(1.1, 2.2e-9, 1.0, 2.0e-9) == pytest.approx(0.5e9, rel=1e-9)
    assert measure.output_resistance(1.0, -2.0e-9, 1.1, -2.2e-9) == pytest.approx(-0.5e9, rel=1e-9)


def test_output_resistance_equal_currents_fails():
    with pytest.raises(MeasureError, match="two different currents"):
        measure.output_resistance(1.0, 3e-9, 1.2, 3e-9)


# SETTLING TIME

TAU = 1e-6
STEP = 1e-8
T = numpy.arange(0, 20e-6 + STEP / 2, STEP)


def exponential(delay: float = 0.0) -> numpy.ndarray:
    return numpy.where(T > delay, 1 - numpy.exp(-(T - delay) / TAU), 0.0)


def test_settling_time_of_an_exponential():
    found = measure.settling_time(T, exponential(), 0.0, 0.01, final=1.0)
    assert found == pytest.approx(TAU * math.log(100), abs=STEP)


def test_settling_time_counts_from_start():
    found = measure.settling_time(T, exponential(delay=2e-6), 2e-6, 0.01, final=1.0)
    assert found == pytest.approx(TAU * math.log(100), abs=STEP)


def test_settling_time_defaults_to_the_last_value():
    y = exponential()
    found = measure.settling_time(T, y, 0.0, 0.01)
    assert found == pytest.approx(TAU * math.log(100 / (1 - 100 * math.exp(-20))), abs=STEP)


def test_settling_time_just_past_the_band():
    # a late sample 0.1 % past the band moves the settling point to it, 0.1 % inside does not
    y = numpy.full(len(T), 1.0)
    y[1000] = 1.01001
    assert measure.settling_time(T, y, 0.0, 0.01, final=1.0) == pytest.approx(T[1000], abs=STEP)
    y[1000] = 1.00999
    assert measure.settling_time(T, y, 0.0, 0.01, final=1.0) == 0.0


def test_settling_time_never_settled_fails():
    y = 1 - numpy.exp(-T / (10 * TAU))
    with pytest.raises(MeasureError, match="not settled by the end of the run"):
        measure.settling_time(T, y, 0.0, 0.01, final=1.0)


def test_settling_time_start_outside_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settling_time(T, exponential(), 25e-6, 0.01, final=1.0)


def test_time_constant_of_a_falling_exponential():
    y = 3.0 - 2.0 * exponential(delay=1e-6)
    assert measure.time_constant(T, y, 0.5e-6) == pytest.approx(TAU, rel=1e-3)


def test_time_constant_without_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        measure.time_constant(T, numpy.ones(len(T)), 0.0)


def test_time_constant_level_never_crossed_fails():
    # the step arrives with the last sample, so neither level is crossed inside the record
    y = numpy.zeros(len(T))
    y[-1] = 1.0
    with pytest.raises(MeasureError, match="never crosses 0.632"):
        measure.time_constant(T, y, 0.0)


# WORST

@pytest.mark.parametrize("pick, values, expected", [
    ("max", {"tt": 1.0, "ff_hot": 3.0}, ("ff_hot", 3.0)),
    ("max", {"ff_hot": 3.0, "tt": 1.0}, ("ff_hot", 3.0)),
    ("min", {"tt": 1.0, "ss_cold": -2.0}, ("ss_cold", -2.0)),
    ("min", {"ss_cold": -2.0, "tt": 1.0}, ("ss_cold", -2.0)),
    ("abs", {"tt": 3.0, "ss_cold": -5.0}, ("ss_cold", -5.0)),
    ("abs", {"ss_cold": -5.0, "tt": 3.0}, ("ss_cold", -5.0)),
    ("abs", {"tt": -3.0, "ff_hot": 5.0}, ("ff_hot", 5.0)),
    ("abs", {"ff_hot": 5.0, "tt": -3.0}, ("ff_hot", 5.0)),
])
def test_worst_picks(pick, values, expected):
    assert measure.worst(values, pick) == expected


@pytest.mark.parametrize("values, pick, message", [
    ({}, "max", "no values"),
    ({"tt": 1.0, "ff_hot": math.nan}, "max", "ff_hot is not finite"),
    ({"tt": 1.0, "ff_hot": "1.2x"}, "min", "ff_hot is not a number"),
    ({"tt": 1.0}, "mean", "unknown pick"),
])
def test_worst_bad_input_fails(values, pick, message):
    with pytest.raises(MeasureError, match=message):
        measure.worst(values, pick)


# KEEPS_SIGN

V = numpy.linspace(0.8, 2.0, 13)
CENTRE = 1.4


def aux_current(v: numpy.ndarray) -> numpy.ndarray:
    return -50e-9 * numpy.tanh((v - CENTRE) / 0.1)


def test_keeps_sign_passes_in_both_sweep_directions():
    low, high = measure.keeps_sign(V, aux_current(V), CENTRE, 35e-9)
    assert low == pytest.approx(50e-9 * math.tanh(6))
    assert high == pytest.approx(-50e-9 * math.tanh(6))
    assert measure.keeps_sign(V[::-1], aux_current(V[::-1]), CENTRE, 35e-9) == (low, high)


def test_keeps_sign_turn_inside_fails():
    current = aux_current(V)
    current[2] = -1e-9
    with pytest.raises(MeasureError, match="turns sign below the centre 1.4 V: -1e-09 A at 1 V"):
        measure.keeps_sign(V, current, CENTRE, 35e-9)


def test_keeps_sign_turn_above_centre_fails():
    current = aux_current(V)
    current[9] = 2e-9
    with pytest.raises(MeasureError, match="turns sign above the centre"):
        measure.keeps_sign(V, current, CENTRE, 35e-9)


def test_keeps_sign_same_sign_at_both_ends_fails():
    with pytest.raises(MeasureError, match="same sign"):
        measure.keeps_sign(V, numpy.abs(aux_current(V)) + 1e-9, CENTRE, 35e-9)


def test_keeps_sign_end_just_below_least_fails():
    current = aux_current(V)
    current[-1] = -34.9e-9
    with pytest.raises(MeasureError, match="high end is short"):
        measure.keeps_sign(V, current, CENTRE, 35e-9)
    current[-1] = -35.1e-9
    assert measure.keeps_sign(V, current, CENTRE, 35e-9)[1] == pytest.approx(-35.1e-9)


def test_keeps_sign_low_end_just_below_least_fails():
    current = aux_current(V)
    current[0] = 34.9e-9
    with pytest.raises(MeasureError, match="low end is short"):
        measure.keeps_sign(V, current, CENTRE, 35e-9)
    current[0] = 35.1e-9
    assert measure.keeps_sign(V, current, CENTRE, 35e-9)[0] == pytest.approx(35.1e-9)


def test_keeps_sign_centre_outside_sweep_fails():
    with pytest.raises(MeasureError, match="not inside the sweep"):
        measure.keeps_sign(V, aux_current(V), 2.5, 35e-9)


def test_keeps_sign_nan_fails():
    current = aux_current(V)
    current[4] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.keeps_sign(V, current, CENTRE, 35e-9)


# TABLE

def test_table_formats_engineering_numbers():
    rows = [{"corner": "tt", "gm (S)": 1.23456e-6, "code": 127, "Ro (Ohm)": 0.5e9},
            {"corner": "ff_hot", "gm (S)": -4.7e-3, "code": 0, "Ro (Ohm)": 999.96}]
    assert measure.table(rows, ["corner", "code", "gm (S)", "Ro (Ohm)"]) == (
        "| corner | code | gm (S) | Ro (Ohm) |\n"
        "|---|---|---|---|\n"
        "| tt | 127 | 1.235u | 500.0M |\n"
        "| ff_hot | 0 | -4.700m | 1.000k |\n"
    )


@pytest.mark.parametrize("value, text", [
    (1e-4, "100.0u"), (0.5, "500.0m"), (3.3, "3.300"), (12e-12, "12.00p"), (0.0, "0"), (1e-18, "1.000e-18"),
])
def test_engineering_form(value, text):
    assert measure.engineering(value) == text


def test_table_missing_or_nan_fails():
    with pytest.raises(MeasureError, match="row 2 has no value for gm"):
        measure.table([{"gm": 1.0}, {"Ro": 2.0}], ["gm"])
    with pytest.raises(MeasureError, match="row 1, gm: value is not finite"):
        measure.table([{"gm": math.nan}], ["gm"])
