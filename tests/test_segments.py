import re

import pytest

from aucgmc import build, ngspice, segments, unit

# MODEL CARD BY HAND
# res_xhigh_po at w = 0.69 um: weff = 0.634 um, leff = l - 0.0592 um, head = 188.2 / (weff + 1.41)
WEFF = 0.69 - 0.056
LEFF = 17.415 - 0.0592
HEAD = 188.2 / (WEFF + 1.41)


def hand_segment(temp_c: float, factor: float) -> float:
    delta = temp_c - 25
    return 2000 * LEFF / WEFF * factor + 2 * HEAD * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)


def run_segments(tmp_path, temp_c: float, scale: float, count: int = 1) -> dict:
    deck = f"""* segment resistance
.lib {build.kit_models()} tt
.temp {temp_c}
{segments.string_netlist("seg_one", 1)}
{segments.string_netlist("seg_string", count)}
VONE one 0 10m
VSTRING string 0 {0.01 * count}
VRAW raw 0 10m
XONE one 0 0 seg_one seg_scale={scale}
XSTRING string 0 0 seg_string seg_scale={scale}
XRAW raw 0 0 seg_one
.control
op
let r_one = 0.01 / -i(vone)
let r_string = {0.01 * count} / -i(vstring)
let r_raw = 0.01 / -i(vraw)
print r_one r_string r_raw
.endc
.end
"""
    return ngspice.run(deck, tmp_path, expect=["r_one", "r_string", "r_raw"])


@pytest.mark.parametrize("temp_c", [-40, 125])
def test_scaled_segment_follows_model_card(tmp_path, temp_c):
    values = run_segments(tmp_path, temp_c, segments.body_factor(temp_c, "nom"))
    factor = 1 + (-1.47e-3 - 5e-7 * 2000) * (temp_c - 25) + 2.7e-6 * (temp_c - 25) ** 2
    assert values["r_one"] == pytest.approx(hand_segment(temp_c, factor), rel=0.01)
    assert segments.segment_ohms(temp_c) == pytest.approx(hand_segment(temp_c, factor), rel=1e-9)

    # the unscaled segment keeps its 25 C body, which is what the sign-off corners see
    assert values["r_raw"] == pytest.approx(hand_segment(temp_c, 1.0), rel=0.01)
    assert segments.segment_ohms(temp_c, body_tc=False) == pytest.approx(values["r_raw"], rel=0.01)
    if temp_c == -40:
        assert abs(values["r_raw"] / hand_segment(temp_c, factor) - 1) > 0.10


def test_string_is_count_times_one_segment(tmp_path):
    values = run_segments(tmp_path, 27, 1.0, count=54)
    assert values["r_string"] == pytest.approx(54 * values["r_one"], rel=0.005)
    assert values["r_one"] == pytest.approx(54.94e3, rel=0.001)


@pytest.mark.parametrize("temp_c, res, hand", [
    (-40, "nom", 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),  # 1.172
    (125, "nom", 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2),  # 0.780
    (-40, "high", 1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2),
    (125, "low", 1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2),
])
def test_body_factor_hand_values(temp_c, res, hand):
    assert segments.body_factor(temp_c, res) == pytest.approx(hand, rel=1e-9)


def test_body_factor_rounded_values():
    assert segments.body_factor(-40, "nom") == pytest.approx(1.172, abs=5e-4)
    assert segments.body_factor(125, "nom") == pytest.approx(0.780, abs=5e-4)
    assert segments.body_factor(25, "high") == 1


@pytest.mark.parametrize("res", ["typical", "", "NOM", None])
def test_body_factor_unknown_corner_fails(res):
    with pytest.raises(ValueError, match="unknown resistor corner"):
        segments.body_factor(27, res)


@pytest.mark.parametrize("count", [1, 2, 54])
def test_string_has_count_segments_and_no_multiplier(count):
    text = segments.string_netlist("r_test", count)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == count
    assert all("sky130_fd_pr__res_xhigh_po_0p69" in line for line in instances)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".subckt r_test a b sub seg_scale=1" in text

    # chain a, a_1 ... a_{count-1}, b with every body on sub
    nodes = [line.split()[1:4] for line in instances]
    chain = ["a"] + [f"a_{index}" for index in range(1, count)] + ["b"]
    assert [node[0] for node in nodes] == chain[:-1]
    assert [node[1] for node in nodes] == chain[1:]
    assert {node[2] for node in nodes} == {"sub"}
    assert all("l={ 0.0592 + 17.3558 * seg_scale }" in line for line in instances)


@pytest.mark.parametrize("count, length_um", [(0, 17.415), (2.0, 17.415), ("54", 17.415), (True, 17.415),
                                              (54, 0.0592), (54, -1.0), (54, float("nan"))])
def test_string_garbled_parameters_fail(count, length_um):
    with pytest.raises(segments.ParameterError):
        segments.string_netlist("r_test", count, length_um)


# MIM BY HAND
# cap_mim_m3_1 at cap nom: C = 2 fF/um2 * (W + 0.15 um) * (L + 0.15 um) per unit
def hand_mim(units: int, side_um: float) -> float:
    return units * 2e-15 * (side_um + 0.15) ** 2


def test_mim_arrays_measure_hand_value(tmp_path):
    deck = f"""* MIM array capacitance
.lib {build.kit_models()} tt
{segments.mim_netlist("c_hold", unit.load()["hold"]["units"])}
{segments.mim_netlist("c_filter", 20)}
VHOLD hold 0 dc 0 ac 1
VFILTER filter 0 dc 0 ac 1
XHOLD hold 0 c_hold
XFILTER filter 0 c_filter
.control
ac lin 1 10k 10k
let c_hold = -imag(i(vhold)) / (2 * 3.14159265358979 * 10e3)
let c_filter = -imag(i(vfilter)) / (2 * 3.14159265358979 * 10e3)
print c_hold c_filter
.endc
.end
"""
    values = ngspice.run(deck, tmp_path, expect=["c_hold", "c_filter"])
    assert values["c_hold"] == pytest.approx(hand_mim(4, 22.21), rel=0.05)
    assert values["c_hold"] == pytest.approx(4e-12, rel=0.05)
    assert values["c_filter"] == pytest.approx(20e-12, rel=0.05)
    assert segments.mim_capacitance(4, 22.21, 22.21) == pytest.approx(hand_mim(4, 22.21), rel=1e-9)


def test_mim_array_repeats_units_without_multiplier():
    text = segments.mim_netlist("c_hold", 4, 22.21, 22.21)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert instances == [f"XC{unit} top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21" for unit in range(1, 5)]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("units, width_um, length_um, message", [
    (4, -22.21, 22.21, "width_um = -22.21 must be a number above 0"),
    (4, 22.21, 30.5, "length_um = 30.5 is outside the 2 to 30 um"),
    (4, 1.5, 22.21, "width_um = 1.5 is outside the 2 to 30 um"),
    (0, 22.21, 22.21, "units = 0 must be a whole number"),
    (4, "22.21", 22.21, "width_um = '22.21' must be a number"),
])
def test_mim_garbled_parameters_fail(units, width_um, length_um, message):
    with pytest.raises(segments.ParameterError, match=re.escape(message)):
        segments.mim_netlist("c_hold", units, width_um, length_um)


def test_mim_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown capacitor corner"):
        segments.mim_capacitance(4, 22.21, 22.21, "typical")
