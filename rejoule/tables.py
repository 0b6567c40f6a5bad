import bisect

import numpy as np


class TableError(Exception):
    pass


def _interval(axis, value, name):
    """Index i with axis[i] <= value <= axis[i + 1]; the last point belongs to the last interval."""
    if len(axis) < 2:
        raise TableError(f"{name} needs at least two index values, has {len(axis)}")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} is not strictly increasing: {list(axis)}")
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{value:g} lies outside {name} ({axis[0]:g} to {axis[-1]:g}); tables are not extrapolated")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def interpolate(values, index_1, x, index_2=None, y=None):
    """Table lookup as OpenSTA makes it inside the grid: linear on a 1-D table, bilinear on 2-D."""
    values = np.asarray(values, dtype=float)
    index_1 = [float(v) for v in index_1]
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not a number")
    i = _interval(index_1, x, "index_1")
    fx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    if index_2 is None:
        if values.shape != (len(index_1),):
            raise TableError(f"a table of shape {values.shape} does not fit {len(index_1)} index values")
        return float((1 - fx) * values[i] + fx * values[i + 1])

    index_2 = [float(v) for v in index_2]
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"a table of shape {values.shape} does not fit {len(index_1)} x {len(index_2)} index values")
    j = _interval(index_2, y, "index_2")
    fy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - fx) * (1 - fy) * values[i, j] + fx * (1 - fy) * values[i + 1, j]
                 + (1 - fx) * fy * values[i, j + 1] + fx * fy * values[i + 1, j + 1])
