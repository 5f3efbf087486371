import tomllib

import pytest

from aucgmc import rules as r
from aucgmc.build import PARAMS
from aucgmc.geometry import GeometryError, Rect, nm
from aucgmc.magic import Layout
from aucgmc.primitives import guard_ring, mos_array
from aucgmc.primitives.bank import BankParams, ParameterError
from aucgmc.primitives.mos_array import Row, Segment

COMMITTED = tomllib.loads((PARAMS / "prim_bank_n.toml").read_text())


def with_value(**changes):
    return BankParams.from_dict({**COMMITTED, **changes})


# FINGER WIDTH
def test_finger_below_device_minimum_is_refused():
    with pytest.raises(GeometryError, match="0.410 um"):
        Segment(["VSS", "n0"], [410], ["G"])
    Segment(["VSS", "n0"], [420], ["G"])


def test_narrow_cell_finger_is_refused_through_params():
    # every live finger is a unit finger, so the first group of the table is named
    with pytest.raises(ParameterError, match=r"finger width of ref\b.*0\.410 um"):
        with_value(finger_width_um=0.41)
    assert with_value(finger_width_um=0.42).widths()["b0"] == 420


@pytest.mark.parametrize("key", ["cascode_width_um", "split_width_um"])
def test_cascode_below_device_minimum_is_refused(key):
    with pytest.raises(ParameterError, match=key):
        with_value(**{key: 0.415})
    with_value(**{key: 0.42})


# GATE LENGTH
def row(length):
    return Row([Segment(["VSS", "n0"], [420], ["G"])], length, tracks=["VSS", "n0"])


def test_short_gate_is_refused():
    with pytest.raises(GeometryError, match="0.495 um"):
        row(495)
    assert row(500).length == 500


@pytest.mark.parametrize("key", ["length_um", "cascode_length_um", "split_length_um"])
def test_short_gate_is_refused_through_params(key):
    with pytest.raises(ParameterError, match=key):
        with_value(**{key: 0.495})
    with_value(**{key: 0.5})


# GRID
def test_off_grid_values_are_refused():
    with pytest.raises(GeometryError, match="0.4321 um"):
        nm(0.4321)
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        nm(0.432)
    assert nm(0.435) == 435

    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        Rect(0, 0, 502, 500)
    Rect(0, 0, 505, 500)

    with pytest.raises(ParameterError, match="finger_width_um.*off the 5 nm grid"):
        with_value(finger_width_um=1.003)
    with pytest.raises(GeometryError, match="off the grid"):
        Segment(["VSS", "n0"], [422], ["G"])
    with pytest.raises(GeometryError, match="off the grid"):
        row(502)


# DERIVED SIZES
def test_derived_sizes_follow_the_rules():
    assert guard_ring.TAP == mos_array.TAP_STRIPE == r.LICON_1_SIZE + 2 * r.LICON_7_TAP_ENCLOSURE_ONE_WAY
    assert guard_ring.TAP >= r.DIFFTAP_1_TAP_WIDTH
    assert guard_ring.METAL == mos_array.TRACK == r.MCON_1_SIZE + 2 * r.MET1_4_ENCLOSURE
    assert mos_array.CONTACT_PITCH == r.LICON_1_SIZE + r.LICON_2_SPACE
    assert mos_array.STRAP == r.LICON_1_SIZE + 2 * r.LICON_8A_POLY_ENCLOSURE_ONE_WAY
    assert mos_array.VIA == r.VIA_1A_SIZE + 2 * r.VIA_4A_MET1_ENCLOSURE

    # a via landing on one track still keeps met1 spacing to the next
    assert mos_array.TRACK_PITCH - mos_array.VIA >= r.MET1_2_SPACE
    assert mos_array.TRACK_PITCH - mos_array.TRACK >= r.MET1_2_SPACE

    assert mos_array.STRIP >= r.LICON_1_SIZE + 2 * r.LICON_11_TO_GATE
    assert guard_ring.PITCH >= r.LICON_1_SIZE + r.LICON_2_SPACE
    assert guard_ring.PITCH >= r.MCON_1_SIZE + r.MCON_2_SPACE


def test_drawn_ring_has_the_rule_tap_width():
    layout = Layout("ring")
    inner = Rect(0, 0, 4000, 3000)
    outer = guard_ring.draw(layout, inner)
    assert outer == inner.grow(guard_ring.TAP)

    bars = [rect for layer, rect in layout.paints if layer == "mvpsd"]
    assert len(bars) == 4
    assert sorted(min(bar.width, bar.height) for bar in bars) == [guard_ring.TAP] * 4


def test_row_tracks_keep_their_pitch():
    drawn = mos_array.draw_row(Layout("row"), row(500), 0, 0, {})
    low, high = drawn.tracks["VSS"], drawn.tracks["n0"]
    assert low.height == high.height == mos_array.TRACK
    assert high.y1 - low.y1 == mos_array.TRACK_PITCH


def test_flipped_row_mirrors_about_its_strap():
    plain, flipped = Layout("plain"), Layout("flipped")
    normal = mos_array.draw_row(plain, row(500), 0, 0, {})
    mirrored = mos_array.draw_row_flipped(flipped, row(500), 0, 0, {})
    assert mirrored.strap == normal.strap
    assert mirrored.diffusion.y2 == mos_array.STRAP - normal.diffusion.y1
    assert sorted((layer, rect.x1, rect.x2, mos_array.STRAP - rect.y2) for layer, rect in plain.paints) == \
        sorted((layer, rect.x1, rect.x2, rect.y1) for layer, rect in flipped.paints)


def test_flipped_row_needs_a_strap_and_no_tap():
    with pytest.raises(mos_array.LayoutError):
        mos_array.draw_row_flipped(Layout("row"), mos_array.Row(row(500).segments, 500, True, ["VSS", "n0"], tap=True),
                                   0, 0, {})
