import re
import tomllib
from collections import Counter
from fractions import Fraction
from pathlib import Path

import pytest

from aucgmc import build, ngspice, render
from aucgmc.build import PARAMS
from aucgmc.geometry import nm
from aucgmc.primitives import quad
from aucgmc.primitives.centroid import centroid
from aucgmc.primitives.quad import ParameterError, QuadParams

CASES = Path(__file__).parent / "cases"
COMMITTED = tomllib.loads((PARAMS / "prim_quad_n.toml").read_text())
KEYS = list(QuadParams.__dataclass_fields__)
LAYERS = {"mvndiff", "mvndc", "poly", "pc", "locali", "mcon", "metal1", "via1", "metal2", "mvpsd", "mvpsc"}


@pytest.fixture(scope="module")
def params():
    return QuadParams.load(PARAMS / "prim_quad_n.toml")


@pytest.fixture(scope="module")
def netlist(params, tmp_path_factory):
    path = tmp_path_factory.mktemp("quad") / "prim_quad_n.spice"
    path.write_text(build.quad_netlist(params))
    return path


def test_committed_params_load(params):
    assert params == QuadParams(**COMMITTED)
    assert set(COMMITTED) == set(KEYS)


def test_drawn_devices_keep_the_unit_sizes(params):
    # The quad is drawn in pieces of one finger, so each device keeps the W / L of the unit's own, and
    # the unit's aux path is a whole number of drawn quads in parallel.
    aux = tomllib.loads((PARAMS / "gmc_unit.toml").read_text())["aux"]
    sizes, tails = aux["quad"], aux["tails"]
    for device, pair in (("a", "ab"), ("b", "ab"), ("c", "cd"), ("d", "cd")):
        assert params.aspect(device) == Fraction(nm(sizes[f"w_{pair}"]), nm(sizes[f"l_{pair}"])), device
    copies = sizes["count_ab"]
    assert sizes["count_cd"] == copies
    assert (copies * params.tails_ab, copies * params.tails_cd) == (tails["count_ab"], tails["count_cd"])
    assert (params.tail_width_um, params.tail_length_um) == (tails["w"], tails["l"])


# REFUSED PARAMETERS
@pytest.mark.parametrize("key", KEYS)
def test_missing_parameter_is_named(key):
    table = {name: value for name, value in COMMITTED.items() if name != key}
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        QuadParams.from_dict(table)


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter fingers\b"):
        QuadParams.from_dict({**COMMITTED, "fingers": 2})


@pytest.mark.parametrize("key, value", [
    ("finger_width_um", "0.5"),
    ("finger_length_um", True),
    ("tail_width_um", -0.42),
    ("tail_length_um", 0),
    ("finger_width_um", 0.5004),
    ("stack", 0),
    ("pieces_ab", 2.0),
    ("tails_cd", False),
    ("rows", "6"),
    ("name", "prim quad"),
    ("name", 4),
])
def test_garbled_value_is_named(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        QuadParams.from_dict({**COMMITTED, key: value})


def test_file_that_is_not_toml_fails():
    with pytest.raises(ParameterError, match="garbled.toml.*not valid TOML"):
        QuadParams.load(CASES / "garbled.toml")


@pytest.mark.parametrize("key, below, least", [
    ("finger_width_um", 0.415, 0.42),
    ("tail_width_um", 0.415, 0.42),
    ("finger_length_um", 0.495, 0.5),
    ("tail_length_um", 0.495, 0.5),
])
def test_size_just_past_a_rule_is_refused(key, below, least):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*below"):
        QuadParams.from_dict({**COMMITTED, key: below})
    assert getattr(QuadParams.from_dict({**COMMITTED, key: least}), key) == least


@pytest.mark.parametrize("changes, message", [
    ({"rows": 7}, r"\brows = 7 is odd"),
    ({"rows": 5, "pieces_ab": 1}, r"\bpieces_ab = 1 is odd"),
    ({"pieces_cd": 3, "rows": 5}, r"\bpieces_cd = 3 is odd"),
    ({"tails_ab": 3}, r"\btails_ab = 3 is odd"),
    ({"rows": 8}, r"8 x 2 grid has 16 slots for 12 pieces"),
    ({"rows": 4, "columns": 4, "pieces_cd": 2}, r"\bcolumns = 4\b"),
    ({"tails_ab": 2, "tails_cd": 2}, r"tail of AB \(2 units\) must be the larger"),
    ({"tails_ab": 2, "tails_cd": 3}, r"tail of AB \(2 units\) must be the larger"),
])
def test_grid_and_tails_are_checked(changes, message):
    with pytest.raises(ParameterError, match=message):
        QuadParams.from_dict({**COMMITTED, **changes})


def test_odd_grid_is_reported_by_build(tmp_path, monkeypatch, capsys):
    for other in PARAMS.glob("*.toml"):
        (tmp_path / other.name).write_text(other.read_text())
    text = (PARAMS / "prim_quad_n.toml").read_text()
    (tmp_path / "prim_quad_n.toml").write_text(re.sub(r"(?m)^rows = \d+$", "rows = 7", text))
    monkeypatch.setattr(build, "PARAMS", tmp_path)

    assert build.main(["netlists", "--out", str(tmp_path / "build")]) == 1
    assert re.search(r"^build: .*\brows = 7 is odd", capsys.readouterr().err, re.M)


# NETLIST
@pytest.mark.parametrize("stack", [1, 2, 3])
def test_devices_follow_the_piece_counts(stack):
    params = QuadParams.from_dict({**COMMITTED, "stack": stack})
    devices = quad.devices(params)

    # every chain from a tail node to a drain is stack long, with the gate of its device
    by_source = {}
    for device in devices:
        by_source.setdefault(device["source"], []).append(device)
    ends = Counter()
    for tail in ("tab", "tcd"):
        for device in by_source[tail]:
            length, gate = 1, device["gate"]
            while device["drain"] not in quad.PORTS:
                (device,) = by_source[device["drain"]]
                assert device["gate"] == gate
                length += 1
            assert length == params.stack
            ends[(gate, tail, device["drain"])] += 1
    assert ends == {("APLUS", "tab", "NL"): 2, ("AMINUS", "tab", "NR"): 2,
                    ("AMINUS", "tcd", "NL"): 4, ("APLUS", "tcd", "NR"): 4}

    tails = Counter(device["drain"] for device in by_source["VSS"])
    assert tails == {"tab": 2, "tcd": 1}
    assert all(device["gate"] == "NA" for device in by_source["VSS"])


def test_netlist_has_no_multiplier(params):
    text = build.quad_netlist(params)
    lines = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(lines) == len(quad.devices(params)) == 2 * 2 * 6 + 3
    assert not re.search(r"(?i)(^|\s)m\s*=", text)
    assert re.search(rf"^\.subckt {params.name} APLUS AMINUS NL NR NA VSS$", text, re.M)


# LAYOUT
def test_every_device_is_centred(params):
    # the placement grid first, then the gates as drawn, weighted by area
    grid = params.grid()
    for device in quad.QUAD:
        assert centroid(grid, device) == (0, 0), device

    areas = quad.gate_areas(params)
    everything = [rect for device in quad.QUAD for rect in areas[device]]

    def weighted(rects):
        total = sum(rect.width * rect.height for rect in rects)
        return (sum(rect.cx * rect.width * rect.height for rect in rects) / total,
                sum(rect.cy * rect.width * rect.height for rect in rects) / total)

    centre = weighted(everything)
    for device in quad.QUAD:
        x, y = weighted(areas[device])
        assert abs(x - centre[0]) <= 5 and abs(y - centre[1]) <= 5, device
    assert abs(weighted(areas["ab"])[0] - weighted(areas["cd"])[0]) <= 5

    # AB against CD by area: one to two in the quad, two to one in the tails
    area = {device: sum(rect.width * rect.height for rect in rects) for device, rects in areas.items()}
    assert area["a"] == area["b"] and area["c"] == area["d"] == 2 * area["a"]
    assert area["ab"] == 2 * area["cd"]


def test_every_port_is_labelled_once(params):
    cell = quad.layout(params)
    counts = Counter(label.text for label in cell.labels)
    assert counts == Counter(quad.PORTS)
    assert all(label.port for label in cell.labels)

    box = cell.bbox()
    for label in cell.labels:
        assert box.union(label.rect) == box, label.text


def test_tcl_uses_only_quad_layers(params, tmp_path):
    script = quad.layout(params).tcl(tmp_path / "mag", tmp_path / "quad.gds")
    painted = set(re.findall(r"^paint (\S+)$", script, re.M))
    assert painted and painted <= LAYERS
    assert script.count("\nport make ") == len(quad.PORTS)


# BENCH
def half_circuits(params, bench, folder):
    """gm of one Na and one Nc with their sources held where the quad bench put its tail nodes."""
    def alone(device, node):
        found = []
        for finger in quad.devices(params):
            if finger["name"].startswith(f"{device}_"):
                renamed = {quad.QUAD[device][1]: node, "NL": "d", "NR": "d"}
                found.append({**finger, "drain": renamed.get(finger["drain"], finger["drain"]),
                              "source": renamed.get(finger["source"], finger["source"])})
        return found

    step = build.QUAD_BENCH["vstep"]
    deck = render.render("quad_half.sp.j2", folder=CASES, models=build.kit_models(), corner="tt", temp=27,
                         vcm=build.QUAD_BENCH["vcm"], vdrain=build.QUAD_BENCH["vdrain"], vtab=bench["vtab"],
                         vtcd=bench["vtcd"], step=step, model=quad.DEVICE, na=alone("a", "sa"), nc=alone("c", "sc"))
    values = ngspice.run(deck, folder, expect=["ia_low", "ia_high", "ic_low", "ic_high"])
    return ((values["ia_high"] - values["ia_low"]) / (2 * step), (values["ic_high"] - values["ic_low"]) / (2 * step),
            (values["ia_high"] + values["ia_low"]) / 2, (values["ic_high"] + values["ic_low"]) / 2)


def test_gm_at_zero_matches_the_half_circuits(params, netlist, tmp_path):
    # Each pair's gm is that of one of its devices, and the pairs take opposite inputs, so
    # gm(0) = gm(Na) - gm(Nc), about 423 - 347 = 75 nS at tt. A swapped NL and NR reads -75, inputs
    # counted twice read 38, and tails of one unit each, or AB and CD exchanged, move it far off.
    bench = ngspice.run(build.quad_bench(params.name, params, netlist), tmp_path / "bench",
                        expect=["gm0", "vtab", "vtcd", "itail", "ifull_pos", "ifull_neg", "ioff"])
    gm_a, gm_c, current_a, current_c = half_circuits(params, bench, tmp_path / "half")
    assert current_a == pytest.approx(2 * current_c, rel=0.1)  # two tail units under AB, one under CD
    assert gm_a > gm_c > 0
    assert bench["gm0"] == pytest.approx((gm_a - gm_c) * 1e9, rel=0.03)

    # At full steer one side of each pair carries its whole tail, so I(NL) - I(NR) is one tail unit.
    assert bench["ifull_pos"] == pytest.approx(bench["itail"], rel=0.05)
    assert bench["ifull_neg"] == pytest.approx(-bench["ifull_pos"], rel=1e-3)
    assert abs(bench["ioff"]) < 1e-3 * bench["ifull_pos"]


def test_drawn_pieces_read_like_the_unit_sizes(params, netlist, tmp_path):
    # The same W / L in pieces of twice the length and four times the area. At tt the drawn form
    # reads 75.7 nS against 77.5 nS for the unit's single devices.
    drawn = ngspice.run(build.quad_bench(params.name, params, netlist), tmp_path / "drawn", expect=["gm0"])
    unit = ngspice.run(build.quad_bench(params.name, params, CASES / "quad_unit_sizes.spice"), tmp_path / "unit",
                       expect=["gm0"])
    assert drawn["gm0"] == pytest.approx(unit["gm0"], rel=0.05)
    assert drawn["ifull_pos"] == pytest.approx(unit["ifull_pos"], rel=0.01)


def test_missing_netlist_fails(params, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.quad_bench(params.name, params, tmp_path / "absent.spice"), tmp_path / "run", expect=["gm0"])


def test_unknown_cell_fails(params, netlist, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.quad_bench("prim_quad_missing", params, netlist), tmp_path / "run", expect=["gm0"])


def test_signoff_deck_has_no_models_or_corner(params):
    deck = build.quad_bench(params.name, params)
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck
    assert "{vdd}" in deck and "(vdd - 1.2)" in deck
