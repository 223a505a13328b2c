"""Table lookup as static timing does it: linear inside each interval, never past the ends."""

import bisect


class TableError(Exception):
    pass


def _interval(index, x, axis):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{axis} index {index} is not ascending with two points or more")
    if not index[0] <= x <= index[-1]:
        raise TableError(f"{axis} {x:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
    upper = min(bisect.bisect_right(index, x), len(index) - 1)
    lower = upper - 1
    return lower, upper, (x - index[lower]) / (index[upper] - index[lower])


def interpolate(index, values, x):
    if len(values) != len(index):
        raise TableError(f"{len(values)} values for {len(index)} index points")
    lower, upper, share = _interval(list(index), x, "index_1")
    return values[lower] + share * (values[upper] - values[lower])


def interpolate_2d(index_1, index_2, values, x, y):
    """Bilinear lookup; values[i][j] belongs to index_1[i] and index_2[j]."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table shape differs from its indexes")
    i0, i1, s = _interval(list(index_1), x, "index_1")
    j0, j1, t = _interval(list(index_2), y, "index_2")
    return ((1 - s) * (1 - t) * values[i0][j0] + (1 - s) * t * values[i0][j1]
            + s * (1 - t) * values[i1][j0] + s * t * values[i1][j1])
