from pathlib import Path

import pytest

from aucgmc import measure, state

CASES = Path(__file__).resolve().parent / "cases" / "state"


def test_read_nodes_keeps_every_node():
    nodes = state.read_nodes(CASES / "good.ic")
    assert nodes == {"vdd": 3.3, "xu.n2": 1.00012, "xu.xr1.a_5": -0.12}


@pytest.mark.parametrize("name, message", [("garbled.ic", "not a node voltage"), ("not_finite.ic", "not finite"),
                                           ("empty.ic", "no node voltages"), ("absent.ic", "no node state")])
def test_read_nodes_garbled_empty_or_missing_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        state.read_nodes(CASES / name)


def test_rails_just_inside_and_past_the_margin():
    # 0.4 V above VDD and below VSS pass, 0.6 V above VDD or below VSS fail and name the node
    state.check_rails({"a": 3.7, "b": -0.4, "c": 1.0}, 3.3, "case")
    with pytest.raises(state.RailError, match=r"the farthest a at 3\.9 V"):
        state.check_rails({"a": 3.9, "c": 1.0}, 3.3, "case")
    with pytest.raises(state.RailError, match=r"the farthest b at -0\.6 V"):
        state.check_rails({"b": -0.6, "c": 1.0}, 3.3, "case")


@pytest.mark.parametrize("nodes", [{"high": 5.0, "low": -72.0}, {"low": -72.0, "high": 5.0}])
def test_rails_name_the_farthest_node_in_either_order(nodes):
    with pytest.raises(state.RailError, match=r"2 nodes .* the farthest low at -72 V"):
        state.check_rails(nodes, 4.2, "case")


def test_rails_with_no_nodes_fail():
    with pytest.raises(measure.MeasureError, match="no node voltages"):
        state.check_rails({}, 3.3, "case")


def test_read_raw_takes_voltages_without_internal_nodes():
    vectors = state.read_raw(CASES / "sweep.raw")
    assert sorted(vectors) == ["v(v-sweep)", "v(xu.n2)"]
    assert list(vectors["v(xu.n2)"]) == [1.0, 1.001, 4.1]


def test_sweep_point_outside_the_rails_fails():
    # node 2 reaches 4.1 V at the last point of a 3.3 V sweep
    with pytest.raises(state.RailError, match=r"v\(xu.n2\) at 4.1 V"):
        state.check_rails(state.read_raw(CASES / "sweep.raw"), 3.3, "sweep")
    state.check_rails(state.read_raw(CASES / "sweep.raw"), 4.2, "sweep")


@pytest.mark.parametrize("name", ["short.raw", "absent.raw", "good.ic"])
def test_read_raw_short_missing_or_foreign_fails(name):
    with pytest.raises(measure.MeasureError):
        state.read_raw(CASES / name)
