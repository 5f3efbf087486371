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


def test_split_cascodes_are_mirror_images_about_their_source(params):
    # OUT, bit 0's drain strip and DUMP in a row, with the two gates of one size either side
    row = bank._cascode_row(params)
    (segment,) = [segment for segment in row.segments if bank.SPLIT[2] in segment.strips]
    node = bank.GROUPS[bank.SPLIT[0]][3]
    at = segment.strips.index(node)
    assert segment.strips[at - 1:at + 2] == ["OUT", node, bank.SPLIT[2]]
    assert segment.gates[at - 1:at + 1] == [bank.GROUPS[bank.SPLIT[0]][4], bank.SPLIT[1]]
    assert segment.widths[at - 1] == segment.widths[at] == round(params.split_width_um * 1000)
    assert segment.lengths[at - 1] == segment.lengths[at] == round(params.split_length_um * 1000)
