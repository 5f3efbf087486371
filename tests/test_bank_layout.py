import re
from collections import Counter

import pytest

from aucgmc.build import PARAMS
from aucgmc.primitives import bank

LAYERS = {"mvndiff", "mvndc", "poly", "pc", "locali", "mcon", "metal1", "via1", "metal2", "mvpsd", "mvpsc"}


@pytest.fixture(scope="module")
def params():
    return bank.BankParams.load(PARAMS / "prim_bank_n.toml")


@pytest.fixture(scope="module")
def layout(params):
    return bank.layout(params)


def test_every_port_is_labelled_once(layout):
    counts = Counter(label.text for label in layout.labels)
    assert counts == Counter(bank.PORTS)
    assert all(label.port for label in layout.labels)


def test_paints_are_on_grid(layout):
    assert layout.paints
    for layer, rect in layout.paints:
        for value in (rect.x1, rect.y1, rect.x2, rect.y2):
            assert isinstance(value, int) and value % 5 == 0, (layer, rect)


def test_bbox_holds_every_gate(params, layout):
    box = layout.bbox()
    gate_area = sum(device["w"] * device["l"] for device in bank.devices(params)) * 1e6
    assert box.width * box.height >= gate_area

    for label in layout.labels:
        assert box.union(label.rect) == box, label.text


def test_tcl_uses_only_bank_layers(tmp_path, layout):
    script = layout.tcl(tmp_path / "mag", tmp_path / "bank.gds")
    assert not re.search(r"(?i)(^|\s)m\s*=", script)

    painted = set(re.findall(r"^paint (\S+)$", script, re.M))
    labelled = set(re.findall(r"^label \S+ c (\S+)$", script, re.M))
    assert painted and painted <= LAYERS
    assert labelled <= LAYERS
    assert script.count("\nport make ") == len(bank.PORTS)


def test_pmos_bank_is_drawn_in_pfets_with_an_n_well_ring():
    # every diffusion p+, the ring and stripes n+ tap inside one n-well, and VDD as the rail port
    params = bank.BankParams.load(PARAMS / "prim_bank_p.toml")
    cell = bank.layout(params, "p")
    painted = {layer for layer, _ in cell.paints}
    assert {"mvpdiff", "mvpdc", "mvnsd", "mvnsc", "nwell"} <= painted
    assert not painted & {"mvndiff", "mvndc", "mvpsd", "mvpsc"}
    (well,) = [rect for layer, rect in cell.paints if layer == "nwell"]
    for layer, rect in cell.paints:
        if layer in ("mvpdiff", "mvnsd"):
            assert well.union(rect.grow(330)) == well, (layer, rect)
    assert Counter(label.text for label in cell.labels) == Counter(bank.ports("p"))


def test_unknown_layout_polarity_is_refused(params):
    with pytest.raises(bank.ParameterError, match="polarity"):
        bank.layout(params, "x")


@pytest.mark.parametrize("name, polarity", [("prim_bank_n", "n"), ("prim_bank_p", "p")])
def test_split_cascodes_are_mirror_images_about_their_source(name, polarity):
    # OUT, bit 0's drain strip and DUMP in a row, with the gates of one size either side
    params = bank.BankParams.load(PARAMS / f"{name}.toml")
    row = bank._cascode_row(params, polarity)
    (segment,) = [segment for segment in row.segments if bank.SPLIT[2] in segment.strips]
    node = bank.GROUPS[bank.SPLIT[0]][3]
    stack = params.split_stack
    at = segment.strips.index(node)
    inner = [None] * (stack - 1)
    assert segment.strips[at - stack:at + stack + 1] == ["OUT"] + inner + [node] + inner + [bank.SPLIT[2]]
    assert segment.gates[at - stack:at + stack] == [bank.GROUPS[bank.SPLIT[0]][4]] * stack + [bank.SPLIT[1]] * stack
    assert set(segment.widths[at - stack:at + stack]) == {round(params.split_width_um * 1000)}
    assert set(segment.lengths[at - stack:at + stack]) == {round(params.split_length_um * 1000)}
