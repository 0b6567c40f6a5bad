import pytest

from rejoule.liberty.tables import TableError, interpolate

# every corner differs, and the rows and columns are not linear in their index
SLEWS = [0.1, 0.2, 0.5]
LOADS = [1.0, 3.0, 4.0]
VALUES = [[10.0, 14.0, 17.0],
          [12.0, 19.0, 23.0],
          [20.0, 31.0, 40.0]]


def by_hand(i, j, fx, fy):
    return ((1 - fx) * (1 - fy) * VALUES[i][j] + fx * (1 - fy) * VALUES[i + 1][j]
            + (1 - fx) * fy * VALUES[i][j + 1] + fx * fy * VALUES[i + 1][j + 1])


def test_on_the_grid():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(VALUES, SLEWS, slew, LOADS, load) == VALUES[i][j]


def test_off_the_grid_in_both_axes():
    assert interpolate(VALUES, SLEWS, 0.125, LOADS, 2.5) == pytest.approx(by_hand(0, 0, 0.25, 0.75))


def test_last_interval_of_each_axis():
    assert interpolate(VALUES, SLEWS, 0.35, LOADS, 3.2) == pytest.approx(by_hand(1, 1, 0.5, 0.2))
    assert interpolate(VALUES, SLEWS, 0.15, LOADS, 3.9) == pytest.approx(by_hand(0, 1, 0.5, 0.9))
    assert interpolate(VALUES, SLEWS, 0.44, LOADS, 1.5) == pytest.approx(by_hand(1, 0, 0.8, 0.25))


def test_off_the_grid_in_one_axis():
    assert interpolate(VALUES, SLEWS, 0.2, LOADS, 2.0) == pytest.approx(15.5)
    assert interpolate(VALUES, SLEWS, 0.3, LOADS, 4.0) == pytest.approx(23 + 17 / 3)


def test_one_dimension():
    assert interpolate([1.0, 4.0, 6.0], SLEWS, 0.15) == pytest.approx(2.5)
    assert interpolate([1.0, 4.0, 6.0], SLEWS, 0.4) == pytest.approx(4 + 2 / 3 * 2)
    assert interpolate([1.0, 4.0, 6.0], SLEWS, 0.5) == 6.0


@pytest.mark.parametrize("slew, load", [(0.09, 2.0), (0.51, 2.0), (0.2, 0.99), (0.2, 4.01)])
def test_outside_the_grid_is_refused(slew, load):
    with pytest.raises(TableError, match="outside"):
        interpolate(VALUES, SLEWS, slew, LOADS, load)


def test_outside_one_dimension_is_refused():
    with pytest.raises(TableError, match="outside"):
        interpolate([1.0, 4.0, 6.0], SLEWS, 0.6)


@pytest.mark.parametrize("values, slews, loads, words", [
    ([[1.0, 2.0], [3.0, 4.0]], SLEWS, LOADS, "does not fit"),
    (VALUES, [0.1, 0.5, 0.2], LOADS, "not strictly increasing"),
    (VALUES, SLEWS, [1.0, 1.0, 4.0], "not strictly increasing"),
    ([[10.0, float("nan"), 17.0]] + VALUES[1:], SLEWS, LOADS, "not a number"),
    ([[5.0]], [0.1], [1.0], "at least two"),
])
def test_garbled_tables_fail(values, slews, loads, words):
    with pytest.raises(TableError, match=words):
        interpolate(values, slews, slews[0], loads, loads[0])
