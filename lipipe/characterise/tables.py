"""Index grids, the bend search that adds points to them, and the slowest of several side states."""

import math

# A midpoint whose figure lies this far from the straight line between its neighbours is a bend.
BEND_SHARE = 0.02
BEND_NS = 0.001
EXTRA_POINTS = 2


class TableError(RuntimeError):
    pass


def midpoints(index):
    """Geometric middles of neighbouring index values, which suit a geometric grid."""
    if len(index) < 2 or any(value <= 0 for value in index) or list(index) != sorted(set(index)):
        raise TableError(f"index {index} must rise strictly and be positive")
    return [math.sqrt(low * high) for low, high in zip(index, index[1:])]


def bend_score(x0, x1, y0, y1, x, y):
    """Distance of y from the line through (x0, y0) and (x1, y1), in units of what is allowed."""
    if not x0 < x < x1:
        raise TableError(f"{x} is not between {x0} and {x1}")
    expected = y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return abs(y - expected) / max(BEND_SHARE * abs(y), BEND_NS)


def interval_scores(index, grid_lines, middle_lines):
    """Worst score of each interval of one axis over all lines across it.

    grid_lines holds, for every line, the figures at the index values, and middle_lines
    the figures at the midpoints, in the same order.
    """
    middles = midpoints(index)
    if len(grid_lines) != len(middle_lines) or not grid_lines:
        raise TableError("every grid line needs its line of midpoints")
    scores = [0.0] * len(middles)
    for grid, middle in zip(grid_lines, middle_lines):
        if len(grid) != len(index) or len(middle) != len(middles):
            raise TableError("a line does not match the index")
        for k, x in enumerate(middles):
            score = bend_score(index[k], index[k + 1], grid[k], grid[k + 1], x, middle[k])
            scores[k] = max(scores[k], score)
    return scores


def chosen_intervals(scores, limit=EXTRA_POINTS):
    """Intervals whose midpoint joins the index: those over 1, the worst first, at most limit."""
    over = [k for k, score in enumerate(scores) if score > 1.0]
    over.sort(key=lambda k: scores[k], reverse=True)
    return sorted(over[:limit])


def refined(index, intervals):
    middles = midpoints(index)
    return sorted(list(index) + [middles[k] for k in intervals])


def slowest(tables):
    """Entry by entry, the greatest of several equal-shaped tables (one per side state)."""
    if not tables:
        raise TableError("no side state was simulated")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise TableError("side states gave tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(width)] for i, width in enumerate(shape)]
