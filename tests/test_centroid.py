from collections import Counter

import pytest

from aucgmc.build import PARAMS
from aucgmc.primitives import bank
from aucgmc.primitives.centroid import CentroidError, centroid, place

WEIGHTS = {group: spec[0] for group, spec in bank.GROUPS.items()}


def check_centred(weights, rows, columns):
    grid = place(weights, rows, columns)
    assert len(grid) == rows and all(len(line) == columns for line in grid)

    counts = Counter(name for line in grid for name in line if name is not None)
    assert counts == weights

    for group in weights:
        row_offset, column_offset = centroid(grid, group)
        assert abs(row_offset) <= 0.5, group
        assert abs(column_offset) <= 0.5, group
    return grid


@pytest.mark.parametrize("rows, columns", [(30, 2), (10, 6), (6, 10)])
def test_bank_table_is_centred(rows, columns):
    grid = check_centred(WEIGHTS, rows, columns)

    for row in range(rows):
        for column in range(columns):
            group = grid[row][column]
            if group is not None and WEIGHTS[group] % 2 == 0:
                assert grid[rows - 1 - row][columns - 1 - column] == group, (group, row, column)


def test_committed_grid_is_the_one_checked():
    params = bank.BankParams.load(PARAMS / "prim_bank_n.toml")
    assert (params.rows, params.columns) == (30, 2)
    assert params.grid() == place(WEIGHTS, 30, 2)


@pytest.mark.parametrize("weights, rows, columns", [
    ({"a": 2, "b": 1, "c": 1}, 2, 2),
    ({"a": 4, "b": 2, "c": 1, "d": 1}, 2, 4),
])
def test_tiny_tables_are_centred(weights, rows, columns):
    check_centred(weights, rows, columns)


# REFUSED TABLES
def test_fifth_odd_group_is_named():
    weights = {"a": 1, "b": 3, "c": 2, "d": 5, "e": 1, "f": 7}
    with pytest.raises(CentroidError, match=r"group f\b.*only four groups"):
        place(weights, 6, 6)


@pytest.mark.parametrize("rows, columns", [(3, 2), (2, 3), (5, 5), (0, 2), (2, 0)])
def test_odd_or_empty_grid_is_refused(rows, columns):
    with pytest.raises(CentroidError, match=rf"{rows} x {columns}"):
        place({"a": 2}, rows, columns)


def test_counts_past_the_grid_are_refused():
    place({"a": 4, "b": 2, "c": 1, "d": 1}, 2, 4)
    with pytest.raises(CentroidError, match="9 cells"):
        place({"a": 4, "b": 2, "c": 2, "d": 1}, 2, 4)


@pytest.mark.parametrize("count", [0, -2, 2.0, "2", True, None])
def test_bad_count_names_the_group(count):
    with pytest.raises(CentroidError, match=r"group bad\b"):
        place({"a": 2, "bad": count}, 2, 4)


def test_absent_group_has_no_centroid():
    grid = place({"a": 2}, 2, 2)
    with pytest.raises(CentroidError, match=r"group b\b"):
        centroid(grid, "b")
