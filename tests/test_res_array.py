import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from aucgmc import build, ngspice, rules as r, segments
from aucgmc.build import PARAMS
from aucgmc.geometry import Rect
from aucgmc.primitives import guard_ring, res_array
from aucgmc.primitives.res_array import ParameterError, ResArrayParams

CASES = Path(__file__).parent / "cases"
STAND_INS = CASES / "res_array_stand_ins.spice"
COMMITTED = tomllib.loads((PARAMS / "prim_res_array.toml").read_text())
KEYS = list(ResArrayParams.__dataclass_fields__)
FIGURES = ["r_total", "ratio_t0", "ratio_t1", "ratio_t2", "ratio_t3", "err_t0", "err_t1", "err_t2", "err_t3",
           "err_worst"]
BELOW = {"t0": 15, "t1": 14, "t2": 12, "t3": 8}  # segments between each tap and B


@pytest.fixture(scope="module")
def params():
    return ResArrayParams.load(PARAMS / "prim_res_array.toml")


@pytest.fixture(scope="module")
def layout(params):
    return res_array.layout(params)


@pytest.fixture(scope="module")
def netlist(params, tmp_path_factory):
    path = tmp_path_factory.mktemp("res_array") / "prim_res_array.spice"
    path.write_text(build.res_array_netlist(params))
    return path


def with_value(**changes):
    return ResArrayParams.from_dict({**COMMITTED, **changes})


# PARAMETERS
def test_committed_params_load(params):
    assert params == ResArrayParams(**COMMITTED)
    assert set(COMMITTED) == set(KEYS)
    assert (params.model, params.width_um, params.length_um) == (segments.MODEL, segments.WIDTH_UM, segments.LENGTH_UM)
    assert params.ports() == ["A", "T0", "T1", "T2", "T3", "B", "SUB"]


@pytest.mark.parametrize("key", KEYS)
def test_missing_parameter_is_named(key):
    table = {name: value for name, value in COMMITTED.items() if name != key}
    with pytest.raises(ParameterError, match=rf"parameter {key} is missing"):
        ResArrayParams.from_dict(table)


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter fingers\b"):
        ResArrayParams.from_dict({**COMMITTED, "fingers": 2})


@pytest.mark.parametrize("key, value", [
    ("name", "prim res"),
    ("width_um", "0.69"),
    ("length_um", True),
    ("length_um", float("nan")),
    ("spacing_um", -0.48),
    ("length_um", 17.4151),
    ("segments", 29.0),
    ("dummies", "1"),
    ("taps", [14, 15]),
    ("taps", {"T0": 14.0}),
    ("taps", {"T0": "14"}),
    ("taps", {"SUB": 14}),
    ("taps", {"b": 14}),
    ("taps", {"n3": 14}),
    ("taps", {"T0": 14, "t0": 15}),
])
def test_garbled_value_is_named(key, value):
    with pytest.raises(ParameterError, match=rf"parameter {key}\b"):
        with_value(**{key: value})


@pytest.mark.parametrize("key, refused, accepted", [
    ("width_um", 0.70, 0.69),
    ("width_um", 0.68, 0.35),
    ("width_um", 1.40, 1.41),
    ("length_um", 0.495, 0.5),
    ("spacing_um", 0.205, 0.21),
    ("dummies", 0, 1),
])
def test_value_just_past_a_rule_is_refused(key, refused, accepted):
    with pytest.raises(ParameterError, match=rf"parameter {key}\b"):
        with_value(**{key: refused})
    assert getattr(with_value(**{key: accepted}), key) == accepted


def test_width_error_lists_the_kit_widths():
    with pytest.raises(ParameterError, match=re.escape("(0.35, 0.69, 1.41, 2.85, 5.73 um)")):
        with_value(width_um=0.70)
    assert res_array.model_name(1.41) == "sky130_fd_pr__res_xhigh_po_1p41"


def test_zero_segments_are_refused():
    with pytest.raises(ParameterError, match="segments = 0"):
        with_value(segments=0, taps={})
    assert with_value(segments=1, taps={}).ports() == ["A", "B", "SUB"]


@pytest.mark.parametrize("position", [0, 29, -1])
def test_tap_outside_the_string_is_refused(position):
    with pytest.raises(ParameterError, match=rf"T3 = {position} lies outside the string"):
        with_value(taps={**COMMITTED["taps"], "T3": position})


@pytest.mark.parametrize("position", [1, 28])
def test_tap_at_either_end_segment_is_accepted(position):
    taps = {**COMMITTED["taps"], "T3": position}
    assert with_value(taps=taps).taps["T3"] == position


def test_two_taps_on_one_node_are_refused():
    with pytest.raises(ParameterError, match="T0 and T3 are both 14 segments from A"):
        with_value(taps={**COMMITTED["taps"], "T3": 14})


def test_file_that_is_not_toml_fails():
    with pytest.raises(ParameterError, match="res_array_garbled.toml.*not valid TOML"):
        ResArrayParams.load(CASES / "res_array_garbled.toml")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ResArrayParams.load(tmp_path / "prim_res_array.toml")


# NETLIST
def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_is_one_string_from_a_to_b(params):
    text = build.res_array_netlist(params)
    assert not re.search(r"(?i)(^|\s)m(ult)?\s*=", text)
    assert ".subckt prim_res_array A T0 T1 T2 T3 B SUB" in text
    lines = instances(text)
    assert len(lines) == 29 + 2
    assert all(line[4:] == ["sky130_fd_pr__res_xhigh_po_0p69", "l=17.415"] for line in lines)

    live = [line for line in lines if line[0].startswith("XR")]
    chain = [live[0][1]] + [line[2] for line in live]
    assert all(line[1] == node for line, node in zip(live, chain))
    assert {chain.index(port): port for port in params.ports()[:-1]} == {0: "A", 14: "T0", 15: "T1", 17: "T2",
                                                                          21: "T3", 29: "B"}
    assert len(set(chain)) == len(chain)
    assert {line[3] for line in lines} == {"SUB"}
    assert [line[1:4] for line in lines if line[0].startswith("XD")] == [["SUB"] * 3] * 2


@pytest.mark.parametrize("dummies", [1, 3])
def test_dummies_are_repeated_without_m(dummies):
    lines = instances(build.res_array_netlist(with_value(dummies=dummies)))
    assert sum(line[0].startswith("XD") for line in lines) == 2 * dummies


# LAYOUT
def paints(cell, layer: str) -> list[Rect]:
    return [rect for name, rect in cell.paints if name == layer]


def inside(rect: Rect, box: Rect) -> bool:
    return box.union(rect) == box


def test_every_port_is_labelled_once_on_metal1(layout, params):
    assert Counter(label.text for label in layout.labels) == Counter(params.ports())
    assert all(label.port and label.layer == "metal1" for label in layout.labels)


def test_segments_are_drawn_at_the_extracted_length(layout, params):
    bodies = paints(layout, "xres")
    assert len(bodies) == 29 + 2
    assert {(body.width, body.height) for body in bodies} == {(690, 17415 - r.RES_XHIGH_PO_EXTRACTED_L_EXTRA)}
    xs = sorted(body.x1 for body in bodies)
    assert {second - first for first, second in zip(xs, xs[1:])} == {690 + 480}
    heads = paints(layout, "xpc")
    assert len(heads) == 2 * len(bodies)
    assert {(head.width, head.height) for head in heads} == {(690, r.LICON_1C_LI_5_RES_HEAD)}


def test_taps_sit_on_the_link_after_their_segment(layout, params):
    # column of every segment, the dummy first; a tap's link must join its two neighbours' heads
    columns = sorted(body.x1 for body in paints(layout, "xres"))
    metal = paints(layout, "metal1")
    for label in layout.labels:
        if label.text not in params.taps:
            continue
        position = params.taps[label.text]
        (link,) = [rect for rect in metal if inside(label.rect, rect)]
        assert (link.x1, link.x2) == (columns[position], columns[position + 1] + 690), label.text
        assert (link.y1 == 0) == (position % 2 == 0), label.text


def test_array_lies_in_a_closed_p_ring(layout):
    bars = paints(layout, "mvpsd")
    assert len(bars) == 4
    outer = bars[0]
    for bar in bars[1:]:
        outer = outer.union(bar)
    inner = outer.grow(-guard_ring.TAP)
    for rect in paints(layout, "xres") + paints(layout, "xpc"):
        assert inside(rect.grow(r.POLY_9_RES_TO_DIFF), inner)
    (sub,) = [label for label in layout.labels if label.text == "SUB"]
    assert inside(sub.rect, outer) and not inside(sub.rect, inner)


# BENCH
def test_signoff_deck_has_no_models_or_corner(params):
    deck = build.res_array_bench("prim_res_array", params)
    assert ".lib" not in deck and ".temp" not in deck and ".include" not in deck
    assert "XDUT a t0 t1 t2 t3 b 0 prim_res_array" in deck


def hand_figures(groups: list[float]) -> dict:
    """The bench's figures for a string of five groups, A to T0 first, by hand."""
    total = sum(groups)
    figures = {"r_total": total}
    for k, tap in enumerate(BELOW):
        figures[f"ratio_{tap}"] = sum(groups[k + 1:]) / total
        figures[f"err_{tap}"] = figures[f"ratio_{tap}"] / (BELOW[tap] / 29) - 1
    return figures


@pytest.mark.parametrize("cell, groups, worst", [
    ("res_exact", [140e3, 10e3, 20e3, 40e3, 80e3], None),
    ("res_high_t3", [140e3, 10e3, 20e3, 37e3, 82e3], "t3"),
    ("res_low_t3", [140e3, 10e3, 20e3, 43e3, 78e3], "t3"),
    ("res_high_t0", [138e3, 13e3, 20e3, 40e3, 80e3], "t0"),
    ("res_low_t0", [142e3, 7e3, 20e3, 40e3, 80e3], "t0"),
])
def test_bench_reads_stand_ins_as_by_hand(tmp_path, params, cell, groups, worst):
    values = ngspice.run(build.res_array_bench(cell, params, STAND_INS), tmp_path, expect=FIGURES)
    hand = hand_figures(groups)
    for name, value in hand.items():
        assert values[name] == pytest.approx(value, rel=1e-5, abs=1e-7), name
    if worst is None:
        assert values["err_worst"] == pytest.approx(0, abs=1e-7)
        return

    # the worst keeps its sign, and every other tap errs the other way by less
    errors = [hand[f"err_{tap}"] for tap in BELOW]
    assert values["err_worst"] == pytest.approx(hand[f"err_{worst}"], rel=1e-4)
    assert abs(hand[f"err_{worst}"]) > 0.015
    assert all(error * hand[f"err_{worst}"] < 0 and abs(error) < 0.011 for error in errors
               if error != hand[f"err_{worst}"])


def test_bench_on_the_cell_meets_the_hand_values(tmp_path, params, netlist):
    # a tap ratio of count / 29, and 29 segments of the model card with the body at 25 C, as ngspice-45 has it
    values = ngspice.run(build.res_array_bench("prim_res_array", params, netlist), tmp_path, expect=FIGURES)
    for tap, below in BELOW.items():
        assert values[f"ratio_{tap}"] == pytest.approx(below / 29, abs=5e-4), tap
    assert values["r_total"] == pytest.approx(29 * segments.segment_ohms(27, "nom", body_tc=False), rel=3e-3)
    assert values["r_total"] == pytest.approx(1.593e6, rel=3e-3)
    assert abs(values["err_worst"]) < 1e-3


def test_missing_netlist_fails(tmp_path, params):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.res_array_bench("prim_res_array", params, tmp_path / "absent.spice"), tmp_path / "run",
                    expect=FIGURES)


def test_unknown_cell_fails(tmp_path, params, netlist):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.res_array_bench("prim_res_array_missing", params, netlist), tmp_path / "run",
                    expect=FIGURES)


# BUILD
def test_build_writes_every_view(tmp_path):
    build.build_res_array(tmp_path)
    for path in ("spice/prim_res_array.spice", "gds/prim_res_array.gds", "bench/res_array.sp",
                 "reports/prim_res_array.size"):
        assert (tmp_path / path).is_file(), path
    assert re.fullmatch(r"prim_res_array [\d.]+ x [\d.]+ um, [\d.]+ um2\n",
                        (tmp_path / "reports/prim_res_array.size").read_text())
