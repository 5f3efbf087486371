from collections import Counter

import pytest

from aucgmc.build import PARAMS
from aucgmc.geometry import Rect
from aucgmc.magic import Layout
from aucgmc.primitives import bank, guard_ring, quad, ring_shared


@pytest.fixture(scope="module")
def params():
    return bank.BankParams.load(PARAMS / "prim_bank_n.toml"), quad.QuadParams.load(PARAMS / "prim_quad_n.toml")


@pytest.fixture(scope="module")
def cell(params):
    return ring_shared.layout(*params)


def walls(layout: Layout) -> list[Rect]:
    """Tap bars one tap wide that are taller than they are wide."""
    return sorted((rect for layer, rect in layout.paints
                   if layer == "mvpsd" and rect.width == guard_ring.TAP and rect.height > rect.width),
                  key=lambda rect: rect.x1)


def test_bank_and_quad_share_one_wall(params, cell):
    # three walls for two parts, against two for each part in its own ring
    assert len(walls(cell)) == 3
    assert len(walls(bank.layout(params[0]))) == 2
    assert len(walls(quad.layout(params[1]))) == 2
    left, middle, right = walls(cell)
    assert middle.height == left.height == right.height
    bank_inside = bank.draw(params[0])[1].inner
    assert middle.x1 == bank_inside.x2


def test_every_port_is_labelled_once(cell):
    assert Counter(label.text for label in cell.labels) == Counter(ring_shared.PORTS)


def test_inner_nodes_of_the_two_parts_stay_apart(params):
    devices = ring_shared.devices(*params)
    assert len({device["name"] for device in devices}) == len(devices)
    nets = {part: {device[key] for device in devices if device["name"].startswith(part)
                   for key in ("drain", "gate", "source")} - set(ring_shared.PORTS) for part in ("bank_", "quad_")}
    assert nets["bank_"] and nets["quad_"]
    assert not nets["bank_"] & nets["quad_"]


def test_parts_not_one_tap_apart_are_refused(params):
    inside = bank.draw(params[0])[1]
    for gap in (guard_ring.TAP - 5, guard_ring.TAP + 5):
        moved = inside.moved(inside.inner.width + gap, 0)
        with pytest.raises(ValueError, match="one tap width apart"):
            guard_ring.enclose(Layout("x"), [inside, moved])
    guard_ring.enclose(Layout("x"), [inside, inside.moved(inside.inner.width + guard_ring.TAP, 0)])


def test_a_ring_around_nothing_is_refused():
    with pytest.raises(ValueError, match="at least one part"):
        guard_ring.enclose(Layout("x"), [])
