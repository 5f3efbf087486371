import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from aucgmc import build, ngspice
from aucgmc.geometry import Rect
from aucgmc.primitives import tg
from aucgmc.primitives.tg import ParameterError, TgParams

CASES = Path(__file__).parent / "cases"
STAND_INS = CASES / "tg_stand_ins.spice"
COMMITTED = tomllib.loads((build.PARAMS / "prim_tg.toml").read_text())
KEYS = list(TgParams.__dataclass_fields__)


@pytest.fixture(scope="module")
def params():
    return TgParams.load(build.PARAMS / "prim_tg.toml")


@pytest.fixture(scope="module")
def layout(params):
    return tg.layout(params)


@pytest.fixture(scope="module")
def netlist(params, tmp_path_factory):
    path = tmp_path_factory.mktemp("tg") / "prim_tg.spice"
    path.write_text(build.tg_netlist(params))
    return path


# PARAMETERS
def test_committed_params_load(params):
    assert params == TgParams(**COMMITTED)
    assert set(COMMITTED) == set(KEYS)


@pytest.mark.parametrize("key", KEYS)
def test_missing_parameter_is_named(key):
    table = {name: value for name, value in COMMITTED.items() if name != key}
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        TgParams.from_dict(table)


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter stack\b"):
        TgParams.from_dict({**COMMITTED, "stack": 2})


@pytest.mark.parametrize("key, value", [
    ("name", "prim tg"),
    ("name", 3),
    ("fingers", 2.0),
    ("fingers", True),
    ("fingers", "2"),
    ("nfet_width_um", "5"),
    ("pfet_width_um", False),
    ("length_um", -0.5),
    ("nfet_width_um", 5.0001),
])
def test_garbled_value_is_named(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        TgParams.from_dict({**COMMITTED, key: value})


@pytest.mark.parametrize("key, refused, accepted", [
    ("nfet_width_um", 0.415, 0.42),
    ("pfet_width_um", 0.415, 0.42),
    ("length_um", 0.495, 0.5),
    ("fingers", 0, 1),
])
def test_value_just_past_a_rule_is_refused(key, refused, accepted):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        TgParams.from_dict({**COMMITTED, key: refused})
    assert getattr(TgParams.from_dict({**COMMITTED, key: accepted}), key) == accepted


def test_file_that_is_not_toml_fails():
    with pytest.raises(ParameterError, match="tg_garbled.toml.*not valid TOML"):
        TgParams.load(CASES / "tg_garbled.toml")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        TgParams.load(tmp_path / "prim_tg.toml")


# NETLIST
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_netlist_repeats_each_finger_without_m(fingers):
    params = TgParams.from_dict({**COMMITTED, "fingers": fingers})
    text = build.tg_netlist(params)
    assert not re.search(r"(?i)(^|\s)m\s*=", text)
    lines = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(lines) == 2 * fingers
    for polarity, gate, body, width in (("nfet", "ON", "VSS", params.nfet_width_um),
                                        ("pfet", "ONB", "VDD", params.pfet_width_um)):
        devices = [line for line in lines if polarity in line[5]]
        assert len(devices) == fingers
        for _, drain, device_gate, source, device_body, _, w, length in devices:
            assert {drain, source} == {"A", "B"}
            assert (device_gate, device_body) == (gate, body)
            assert (w, length) == (f"W={width}", f"L={params.length_um}")
    assert f".subckt prim_tg {' '.join(tg.PORTS)}" in text


# LAYOUT
def bars(cell, layer: str) -> Rect:
    """Inner edge of the closed ring that the paints of layer form, which must be four bars."""
    rects = [rect for name, rect in cell.paints if name == layer]
    assert len(rects) == 4, f"{layer}: {len(rects)} pieces, not the four bars of one ring"
    outer = rects[0]
    for rect in rects[1:]:
        outer = outer.union(rect)
    bottom = [rect for rect in rects if (rect.x1, rect.y1, rect.x2) == (outer.x1, outer.y1, outer.x2)]
    top = [rect for rect in rects if (rect.x1, rect.y2, rect.x2) == (outer.x1, outer.y2, outer.x2)]
    assert len(bottom) == 1 and len(top) == 1, f"{layer}: no full bottom and top bar"
    low, high = bottom[0].y2, top[0].y1
    left = [rect for rect in rects if rect.x1 == outer.x1 and rect.y1 <= low and rect.y2 >= high]
    right = [rect for rect in rects if rect.x2 == outer.x2 and rect.y1 <= low and rect.y2 >= high]
    assert len(left) == 1 and len(right) == 1, f"{layer}: the side bars do not close the ring"
    return Rect(left[0].x2, low, right[0].x1, high)


def inside(rect: Rect, box: Rect) -> bool:
    return box.union(rect) == box


def gap(first: Rect, second: Rect) -> int:
    return max(first.x1 - second.x2, second.x1 - first.x2, first.y1 - second.y2, second.y1 - first.y2)


def test_every_port_is_labelled_once_on_metal(layout):
    assert Counter(label.text for label in layout.labels) == Counter(tg.PORTS)
    assert all(label.port and label.layer.startswith("metal") for label in layout.labels)


def test_nfet_lies_in_a_p_ring_and_pfet_in_an_n_ring_in_the_n_well(layout):
    paints = {}
    for layer, rect in layout.paints:
        paints.setdefault(layer, []).append(rect)
    p_ring, n_ring = bars(layout, "mvpsd"), bars(layout, "mvnsd")
    (well,) = paints["nwell"]

    assert paints["mvndiff"] and all(inside(rect, p_ring) for rect in paints["mvndiff"])
    assert paints["mvpdiff"] and all(inside(rect, n_ring) for rect in paints["mvpdiff"])
    assert all(inside(rect, p_ring) or inside(rect, n_ring) for rect in paints["poly"])

    # the n-well holds the n+ ring by 0.33 um, stays 0.34 um off the nfet and 0.13 um off its p+ ring
    for rect in paints["mvnsd"] + paints["mvpdiff"]:
        assert inside(rect.grow(330), well)
    assert all(gap(rect, well) >= 340 for rect in paints["mvndiff"])
    assert all(gap(rect, well) >= 130 for rect in paints["mvpsd"])
    assert all(gap(first, second) >= 760 for first in paints["mvnsd"] for second in paints["mvpsd"])


def test_rings_are_contacted_and_labelled_with_their_rails(layout):
    p_ring, n_ring = bars(layout, "mvpsd"), bars(layout, "mvnsd")
    cuts = {layer: [rect for name, rect in layout.paints if name == layer] for layer in ("mvpsc", "mvnsc")}
    assert cuts["mvpsc"] and not any(inside(rect, p_ring) for rect in cuts["mvpsc"])
    assert cuts["mvnsc"] and not any(inside(rect, n_ring) for rect in cuts["mvnsc"])
    labels = {label.text: label.rect for label in layout.labels}
    assert inside(labels["VSS"], p_ring.grow(410)) and not inside(labels["VSS"], p_ring)
    assert inside(labels["VDD"], n_ring.grow(410)) and not inside(labels["VDD"], n_ring)
    assert inside(labels["ON"], p_ring) and inside(labels["ONB"], n_ring)


@pytest.mark.parametrize("fingers", [1, 3])
def test_other_finger_counts_draw(fingers):
    cell = tg.layout(TgParams.from_dict({**COMMITTED, "fingers": fingers}))
    assert Counter(label.text for label in cell.labels) == Counter(tg.PORTS)
    gates = [rect for layer, rect in cell.paints if layer == "poly" and rect.height > rect.width]
    assert len(gates) == 2 * fingers


def test_unknown_polarity_is_refused(params):
    with pytest.raises(ParameterError, match="polarity"):
        tg.row(params, "x")


# BENCH
def test_signoff_deck_has_no_models_or_corner():
    deck = build.tg_bench("prim_tg")
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck
    assert "{vdd}" in deck and "$&top" in deck


def test_bench_reads_a_known_resistor(tmp_path):
    # every Ron is the stand-in's 4.7 kOhm, and the off path passes VDD / 4.7 kOhm into B
    values = ngspice.run(build.tg_bench("tg_resistor", STAND_INS), tmp_path,
                         expect=["ron_max", "ron_window", "ron_0v8", "ron_1v35", "ron_1v9", "ioff"])
    for name in ("ron_max", "ron_window", "ron_0v8", "ron_1v35", "ron_1v9"):
        assert values[name] == pytest.approx(4.7e3, rel=1e-3), name
    assert values["ioff"] == pytest.approx(3.3 / 4.7e3, rel=1e-3)


@pytest.mark.parametrize("cell, largest, at, window", [
    # 1k (1 + V(A)), V(A) = level + 5 mV: largest at 3.3 V, and in the window at 1.9 V
    ("tg_rising", 1e3 * (1 + 3.305), 3.3, 1e3 * (1 + 1.905)),
    # 1k (4 - V(A)): largest at 0 V, and in the window at 0.8 V
    ("tg_falling", 1e3 * (4 - 0.005), 0.0, 1e3 * (4 - 0.805)),
])
def test_bench_picks_the_largest_ron_and_its_level(tmp_path, cell, largest, at, window):
    values = ngspice.run(build.tg_bench(cell, STAND_INS), tmp_path, expect=["ron_max", "ron_max_at", "ron_window"])
    assert values["ron_max"] == pytest.approx(largest, rel=1e-3)
    assert values["ron_max_at"] == pytest.approx(at, abs=1e-6)
    assert values["ron_window"] == pytest.approx(window, rel=1e-3)


OP_DECK = """* prim_tg with 1 uA forced from A to B at B = {level} V
.lib {models} tt
.include {netlist}
VDD vdd 0 3.3
VB b 0 {level}
IA 0 a 1u
XDUT a b vdd 0 vdd 0 prim_tg
.control
op
let ron_op = (v(a) - v(b)) / 1u
print ron_op
.endc
.end
"""


def test_bench_ron_agrees_with_a_forced_current(netlist, tmp_path):
    # V / I at 1 uA through the closed gate, against the bench's 10 mV reading at the same level;
    # a swapped gate drive or a lost device would differ by far more than 2 %
    values = ngspice.run(build.tg_bench("prim_tg", netlist), tmp_path / "bench", expect=["ron_1v35", "ron_max"])
    forced = ngspice.run(OP_DECK.format(level=1.35, models=build.kit_models(), netlist=netlist), tmp_path / "op",
                         expect=["ron_op"])
    assert values["ron_1v35"] == pytest.approx(forced["ron_op"], rel=0.02)
    assert 0 < values["ron_1v35"] <= values["ron_max"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.tg_bench("prim_tg", tmp_path / "absent.spice"), tmp_path / "run", expect=["ron_max"])


def test_unknown_cell_fails(netlist, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.tg_bench("prim_tg_missing", netlist), tmp_path / "run", expect=["ron_max"])


# BUILD
def test_build_writes_every_view(tmp_path):
    build.build_tg(tmp_path)
    for path in ("spice/prim_tg.spice", "gds/prim_tg.gds", "bench/tg.sp", "reports/prim_tg.size"):
        assert (tmp_path / path).is_file(), path
    assert re.fullmatch(r"prim_tg [\d.]+ x [\d.]+ um, [\d.]+ um2\n", (tmp_path / "reports/prim_tg.size").read_text())
