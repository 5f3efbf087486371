import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from aucgmc import build, ngspice
from aucgmc import rules as r
from aucgmc import segments
from aucgmc.geometry import Rect
from aucgmc.primitives import mim_array
from aucgmc.primitives.mim_array import MimArrayParams, ParameterError

CASES = Path(__file__).parent / "cases"
STAND_INS = CASES / "mim_array_stand_ins.spice"
COMMITTED = tomllib.loads((build.PARAMS / "prim_mim_array.toml").read_text())
KEYS = list(MimArrayParams.__dataclass_fields__)
LAYERS = {"metal3", "mimcap", "mimcc", "metal4", "via3"}


@pytest.fixture(scope="module")
def params():
    return MimArrayParams.load(build.PARAMS / "prim_mim_array.toml")


@pytest.fixture(scope="module")
def netlist(params, tmp_path_factory):
    path = tmp_path_factory.mktemp("mim_array") / "prim_mim_array.spice"
    path.write_text(build.mim_array_netlist(params))
    return path


def with_values(**changes) -> MimArrayParams:
    return MimArrayParams.from_dict({**COMMITTED, **changes})


# PARAMETERS
def test_committed_params_load(params):
    assert params == MimArrayParams(**COMMITTED)
    assert set(COMMITTED) == set(KEYS)
    assert params.side_um == segments.CAP_UNIT_UM


@pytest.mark.parametrize("key", KEYS)
def test_missing_parameter_is_named(key):
    table = {name: value for name, value in COMMITTED.items() if name != key}
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        MimArrayParams.from_dict(table)


def test_unknown_parameter_is_named():
    with pytest.raises(ParameterError, match=r"unknown parameter dummies\b"):
        with_values(dummies=1)


@pytest.mark.parametrize("key, value", [
    ("name", "prim mim"),
    ("name", 4),
    ("side_um", "22.21"),
    ("side_um", True),
    ("side_um", -22.21),
    ("side_um", 22.212),
    ("units", 4.0),
    ("units", "4"),
    ("units", False),
    ("rows", 0),
    ("columns", -2),
])
def test_garbled_value_is_named(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        with_values(**{key: value})


@pytest.mark.parametrize("refused, accepted, word", [
    (30.005, 30.0, "above the 30 um maximum"),
    (1.995, 2.0, "below the 2 um minimum"),
])
def test_side_just_past_the_kit_limits_is_refused(refused, accepted, word):
    with pytest.raises(ParameterError, match=rf"\bside_um = {refused} is {word}"):
        with_values(side_um=refused)
    assert with_values(side_um=accepted).side_um == accepted


def test_zero_units_are_refused():
    with pytest.raises(ParameterError, match=r"\bunits = 0 is not a whole number of at least 1"):
        with_values(units=0)
    assert with_values(units=1, rows=1, columns=1).units == 1


@pytest.mark.parametrize("changes, message", [
    ({"units": 5}, r"2 x 2 grid has 4 slots, fewer than the 5 units"),
    ({"units": 7, "rows": 3, "columns": 2}, r"3 x 2 grid has 6 slots, fewer than the 7 units"),
    ({"units": 2, "rows": 2, "columns": 2}, r"2 x 2 grid leaves a whole row or column empty for 2 units"),
    ({"units": 4, "rows": 1, "columns": 5}, r"1 x 5 grid leaves a whole row or column empty"),
])
def test_grid_that_does_not_fit_the_units_is_refused(changes, message):
    with pytest.raises(ParameterError, match=message):
        with_values(**changes)


def test_file_that_is_not_toml_fails():
    with pytest.raises(ParameterError, match="mim_array_garbled.toml.*not valid TOML"):
        MimArrayParams.load(CASES / "mim_array_garbled.toml")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        MimArrayParams.load(tmp_path / "prim_mim_array.toml")


def test_bad_grid_is_reported_by_build(tmp_path, monkeypatch, capsys):
    for other in build.PARAMS.glob("*.toml"):
        (tmp_path / other.name).write_text(other.read_text())
    text = (build.PARAMS / "prim_mim_array.toml").read_text()
    (tmp_path / "prim_mim_array.toml").write_text(re.sub(r"(?m)^units = \d+$", "units = 5", text))
    monkeypatch.setattr(build, "PARAMS", tmp_path)

    assert build.main(["netlists", "--out", str(tmp_path / "build")]) == 1
    assert re.search(r"^build: .*fewer than the 5 units", capsys.readouterr().err, re.M)


# NETLIST
@pytest.mark.parametrize("units, rows, columns", [(4, 2, 2), (3, 2, 2), (6, 2, 3)])
def test_netlist_repeats_each_unit_top_plate_first(units, rows, columns):
    params = with_values(units=units, rows=rows, columns=columns)
    text = build.mim_array_netlist(params)
    assert not re.search(r"(?i)(^|\s)m\s*=", text)
    assert f".subckt prim_mim_array {' '.join(mim_array.PORTS)}\n" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("XC")]
    assert len(lines) == units
    for _, top, bottom, model, w, length in lines:
        assert (top, bottom, model) == ("TOP", "BOT", segments.CAP_MODEL)
        assert (w, length) == (f"W={params.side_um}", f"L={params.side_um}")


# LAYOUT
def touch(first: Rect, second: Rect) -> bool:
    across = min(first.x2, second.x2) - max(first.x1, second.x1)
    along = min(first.y2, second.y2) - max(first.y1, second.y1)
    return across >= 0 and along >= 0 and (across, along) != (0, 0)


def nets(rects: list[Rect]) -> list[int]:
    """A net number for every rectangle, joining those that touch."""
    parent = list(range(len(rects)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(rects)):
        for b in range(a + 1, len(rects)):
            if touch(rects[a], rects[b]):
                parent[root(a)] = root(b)
    return [root(k) for k in range(len(rects))]


def inside(rect: Rect, box: Rect) -> bool:
    return box.union(rect) == box


def gap(first: Rect, second: Rect) -> int:
    return max(first.x1 - second.x2, second.x1 - first.x2, first.y1 - second.y2, second.y1 - first.y2)


def connection(cell) -> dict:
    """The metal4 net of every top plate, of each label and of the via3 ties."""
    metal4 = [rect for layer, rect in cell.paints if layer == "metal4"]
    number = nets(metal4)
    contacts = [rect for layer, rect in cell.paints if layer == "mimcc"]
    found = {"plates": {}, "labels": {}, "ties": set()}
    for plate in (rect for layer, rect in cell.paints if layer == "mimcap"):
        under = {number[k] for k, rect in enumerate(metal4)
                 for contact in contacts if inside(contact, plate) and touch(contact, rect)}
        assert len(under) == 1, f"plate at {plate} is on {len(under)} metal4 nets"
        found["plates"][plate] = under.pop()
    for label in cell.labels:
        found["labels"][label.text] = {number[k] for k, rect in enumerate(metal4) if inside(label.rect, rect)}
    for via in (rect for layer, rect in cell.paints if layer == "via3"):
        found["ties"] |= {number[k] for k, rect in enumerate(metal4) if inside(via, rect)}
    return found


@pytest.mark.parametrize("units, rows, columns", [(4, 2, 2), (3, 2, 2), (6, 2, 3), (1, 1, 1)])
def test_live_plates_join_top_and_dummies_join_bot(units, rows, columns):
    params = with_values(units=units, rows=rows, columns=columns)
    cell = mim_array.layout(params)
    found = connection(cell)
    (top,), (bottom,) = found["labels"]["TOP"], found["labels"]["BOT"]
    assert top != bottom and found["ties"] == {bottom}

    live = {mim_array.plate(params, *slot) for slot, is_live in params.slots().items() if is_live}
    assert len(live) == units
    assert len(found["plates"]) == (rows + 2) * (columns + 2)
    for plate, net in found["plates"].items():
        assert net == (top if plate in live else bottom), plate

    # TOP and BOT metal4 keep the wide-metal spacing
    metal4 = [rect for layer, rect in cell.paints if layer == "metal4"]
    number = nets(metal4)
    on_top = [rect for rect, net in zip(metal4, number) if net == top]
    on_bottom = [rect for rect, net in zip(metal4, number) if net == bottom]
    assert min(gap(a, b) for a in on_top for b in on_bottom) >= r.MET4_5B_WIDE_SPACE


def test_plates_keep_the_capm_rules(params):
    cell = mim_array.layout(params)
    plates = [rect for layer, rect in cell.paints if layer == "mimcap"]
    (sheet,) = [rect for layer, rect in cell.paints if layer == "metal3"]
    contacts = [rect for layer, rect in cell.paints if layer == "mimcc"]
    ties = [rect for layer, rect in cell.paints if layer == "via3"]
    side = round(params.side_um * 1000)
    inset = r.CAPM_4_VIA3_ENCLOSURE - r.VIA3_4_MET3_ENCLOSURE

    assert all(plate.width == plate.height == side for plate in plates)
    assert round(segments.CAP_SIDE_MIN_UM * 1000) >= r.CAPM_1_WIDTH
    assert min(gap(a, b) for k, a in enumerate(plates) for b in plates[k + 1:]) >= r.CAPM_2A_SPACE
    assert all(inside(plate.grow(r.CAPM_3_MET3_ENCLOSURE), sheet) for plate in plates)
    for contact in contacts:
        assert any(inside(contact, plate.grow(-inset)) for plate in plates), contact
        assert min(contact.width, contact.height) >= mim_array.VIA3
    assert min(gap(tie, plate) for tie in ties for plate in plates) >= r.CAPM_5_VIA3_SPACE - r.VIA3_4_MET3_ENCLOSURE
    assert all(inside(tie, sheet) for tie in ties)


def test_every_port_is_labelled_once_on_metal4(params):
    cell = mim_array.layout(params)
    assert Counter(label.text for label in cell.labels) == Counter(mim_array.PORTS)
    assert all(label.port and label.layer == "metal4" for label in cell.labels)
    box = cell.bbox()
    assert all(inside(label.rect, box) for label in cell.labels)


def test_tcl_uses_only_mim_layers(params, tmp_path):
    script = mim_array.layout(params).tcl(tmp_path / "mag", tmp_path / "mim.gds")
    assert set(re.findall(r"^paint (\S+)$", script, re.M)) == LAYERS
    assert script.count("\nport make ") == len(mim_array.PORTS)


# BENCH
def test_bench_capacitance_matches_the_model_card(params, netlist, tmp_path):
    # C = 4 x 2.0 fF/um2 x (22.21 + 0.15 um)^2 = 4.000 pF at tt. A lost unit reads 25 % low, a factor of
    # 2 is plain, and a bench that read the driven source or the substrate would leave C far off.
    values = ngspice.run(build.mim_array_bench(params.name, netlist), tmp_path / "tt",
                         expect=["c_pf", "c_reverse_pf", "ctop_sub_ff", "cbot_sub_ff"])
    hand = segments.mim_capacitance(4, 22.21, 22.21, "nom") * 1e12
    assert hand == pytest.approx(4.0, rel=1e-3)
    assert values["c_pf"] == pytest.approx(hand, rel=1e-4)
    assert values["c_reverse_pf"] == pytest.approx(hand, rel=1e-4)
    # the model card has no substrate term
    assert values["ctop_sub_ff"] == pytest.approx(0, abs=1e-3)
    assert values["cbot_sub_ff"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("cell, top, bottom", [("mim_top_heavy", 200, 30), ("mim_bottom_heavy", 30, 200)])
def test_bench_reads_each_plate_in_its_own_figure(cell, top, bottom, tmp_path):
    values = ngspice.run(build.mim_array_bench(cell, STAND_INS), tmp_path / cell,
                         expect=["c_pf", "ctop_sub_ff", "cbot_sub_ff"])
    assert values["c_pf"] == pytest.approx(4.0, rel=1e-6)
    assert values["ctop_sub_ff"] == pytest.approx(top, rel=1e-6)
    assert values["cbot_sub_ff"] == pytest.approx(bottom, rel=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.mim_array_bench("prim_mim_array", tmp_path / "absent.spice"), tmp_path / "run",
                    expect=["c_pf"])


def test_unknown_cell_fails(netlist, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(build.mim_array_bench("prim_mim_missing", netlist), tmp_path / "run", expect=["c_pf"])


def test_signoff_deck_has_no_models_or_corner():
    deck = build.mim_array_bench("prim_mim_array")
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck and ".include" not in deck
    assert re.search(r"^XTOP top_t bot_t prim_mim_array$", deck, re.M)


# BUILD
def test_build_writes_every_view(tmp_path):
    build.build_mim_array(tmp_path)
    for path in ("spice/prim_mim_array.spice", "gds/prim_mim_array.gds", "bench/mim_array.sp",
                 "reports/prim_mim_array.size"):
        assert (tmp_path / path).is_file(), path
    assert re.fullmatch(r"prim_mim_array [\d.]+ x [\d.]+ um, [\d.]+ um2\n",
                        (tmp_path / "reports/prim_mim_array.size").read_text())
