import math


class CentroidError(ValueError):
    pass


def place(weights: dict[str, int], rows: int, columns: int) -> list[list[str | None]]:
    """Common-centroid grid of cell slots; None marks a spare slot, drawn as a dummy cell.

    Slots are filled in point-symmetric pairs about the grid centre. A group with an odd count
    puts its odd cell in one of the four slots next to the centre, so at most four groups may be odd.
    """
    if rows < 2 or columns < 2 or rows % 2 or columns % 2:
        raise CentroidError(f"the grid must have an even number of rows and columns, not {rows} x {columns}")
    for group, count in weights.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise CentroidError(f"group {group} has a count of {count!r}, which is not a whole number of cells")
    if sum(weights.values()) > rows * columns:
        raise CentroidError(f"{sum(weights.values())} cells don't fit a {rows} x {columns} grid")

    grid: list[list[str | None]] = [[None] * columns for _ in range(rows)]
    r0, c0 = rows // 2 - 1, columns // 2 - 1
    near = [(r0, c0), (r0 + 1, c0 + 1), (r0, c0 + 1), (r0 + 1, c0)]

    # ODD CELLS NEXT TO THE CENTRE
    odd = [group for group, count in weights.items() if count % 2]
    if len(odd) > len(near):
        raise CentroidError(f"group {odd[len(near)]} can't be centred: only four groups may have an odd count")
    for group, (row, column) in zip(odd, near):
        grid[row][column] = group
    taken = set(near[:len(odd)])
    if len(odd) % 2:
        taken.add(near[len(odd)])  # its mirror holds an odd cell, so it stays a spare

    # PAIRS BY DISTANCE FROM THE CENTRE
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for row in range(rows):
        for column in range(columns):
            mirror = (rows - 1 - row, columns - 1 - column)
            if (row, column) in taken or (row, column) > mirror:
                continue
            distance = math.hypot(row - centre_row, column - centre_column)
            angle = math.atan2(row - centre_row, column - centre_column)
            pairs.append((round(distance, 9), round(angle, 9), (row, column), mirror))
    pairs.sort()

    wanted = {group: count // 2 for group, count in weights.items()}
    total = sum(wanted.values())
    if total > len(pairs):
        raise CentroidError(f"{total} cell pairs don't fit the {len(pairs)} symmetric pairs of the grid")

    # Spread every group over all distances: each pair goes to the group furthest behind its share.
    given = {group: 0 for group in wanted}
    for step, (_, _, slot, mirror) in enumerate(pairs[:total]):
        behind = {group: (step + 1) * wanted[group] / total - given[group] for group in wanted if given[group] < wanted[group]}
        group = max(behind, key=lambda name: (behind[name], wanted[name]))
        given[group] += 1
        grid[slot[0]][slot[1]] = group
        grid[mirror[0]][mirror[1]] = group
    return grid


def centroid(grid: list[list[str | None]], group: str) -> tuple[float, float]:
    """Offset of a group's centroid from the grid centre, in rows and columns."""
    cells = [(row, column) for row, line in enumerate(grid) for column, name in enumerate(line) if name == group]
    if not cells:
        raise CentroidError(f"group {group} has no cell in the grid")
    rows, columns = len(grid), len(grid[0])
    return (sum(row for row, _ in cells) / len(cells) - (rows - 1) / 2,
            sum(column for _, column in cells) / len(cells) - (columns - 1) / 2)
