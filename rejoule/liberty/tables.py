import bisect
from collections.abc import Mapping

import numpy as np

# the project's bounds: the larger of a share of the direct value and a floor
ENERGY_SHARE = 0.05
ENERGY_FLOOR = 0.2e-15      # J
LEAKAGE_SHARE = 0.05
LEAKAGE_FLOOR = 1e-12       # A, times VDD
TIMING_SHARE = 0.05
TIMING_FLOOR = 2e-12        # s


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


def slowest(delay_by_state: Mapping, slew_by_state: Mapping):
    """Per table point, the state with the largest delay and the slew of that same state.

    Returns (delay, slew, chosen), where chosen is an object array holding the state key
    picked at each point. A tie goes to the state that comes first in delay_by_state.
    """
    if not delay_by_state:
        raise ValueError("no states to choose the slowest from")
    if set(delay_by_state) != set(slew_by_state):
        unmatched = set(delay_by_state) ^ set(slew_by_state)
        names = sorted(map(str, unmatched))
        raise ValueError(f"delay and slew tables cover different states: {names}")

    states = list(delay_by_state)
    delays = [np.asarray(delay_by_state[state], dtype=float) for state in states]
    slews = [np.asarray(slew_by_state[state], dtype=float) for state in states]

    # shape and value checks
    shape = delays[0].shape
    for state, delay, slew in zip(states, delays, slews):
        if delay.shape != shape or slew.shape != shape:
            raise ValueError(
                f"state {state}: delay shape {delay.shape} and slew shape {slew.shape}"
                f" do not match {shape}"
            )
        if not np.all(np.isfinite(delay)):
            raise ValueError(f"state {state}: delay table holds NaN or infinite values")
        if not np.all(np.isfinite(slew)):
            raise ValueError(f"state {state}: slew table holds NaN or infinite values")

    # pick per point
    index = np.asarray(np.argmax(np.stack(delays), axis=0))
    picked = np.expand_dims(index, 0)
    delay = np.take_along_axis(np.stack(delays), picked, axis=0)[0]
    slew = np.take_along_axis(np.stack(slews), picked, axis=0)[0]

    chosen = np.empty(shape, dtype=object)
    for point in np.ndindex(shape):
        chosen[point] = states[index[point]]
    return delay, slew, chosen
