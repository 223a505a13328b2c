import pytest

from degrade_correlator.tables import TableError, interpolate, interpolate_2d

INDEX_1 = [10.0, 20.0, 40.0, 80.0]
INDEX_2 = [1.0, 3.0, 7.0]
# every corner differs, so a swapped axis or a wrong corner shows
VALUES = [
    [100.0, 130.0, 190.0],
    [150.0, 170.0, 260.0],
    [210.0, 290.0, 320.0],
    [400.0, 460.0, 610.0],
]


def bilinear(x, y):
    """Worked out from the four corners around (x, y), independently of the code."""
    i = max(k for k in range(3) if INDEX_1[k] <= x)
    j = max(k for k in range(2) if INDEX_2[k] <= y)
    x0, x1, y0, y1 = INDEX_1[i], INDEX_1[i + 1], INDEX_2[j], INDEX_2[j + 1]
    return (VALUES[i][j] * (x1 - x) * (y1 - y) + VALUES[i][j + 1] * (x1 - x) * (y - y0)
            + VALUES[i + 1][j] * (x - x0) * (y1 - y) + VALUES[i + 1][j + 1] * (x - x0) * (y - y0)) \
        / ((x1 - x0) * (y1 - y0))


def test_one_axis_off_the_grid_and_in_the_last_interval():
    widths = [50.0, 70.0, 65.0, 300.0]
    assert interpolate(INDEX_1, widths, 15.0) == pytest.approx(60.0)
    assert interpolate(INDEX_1, widths, 30.0) == pytest.approx(67.5)
    assert interpolate(INDEX_1, widths, 70.0) == pytest.approx(65.0 + 235.0 * 30 / 40)


def test_grid_points_return_their_values():
    widths = [50.0, 70.0, 65.0, 300.0]
    assert [interpolate(INDEX_1, widths, x) for x in INDEX_1] == widths


@pytest.mark.parametrize("x, y", [(15.0, 2.0), (30.0, 5.5), (70.0, 2.5), (70.0, 6.0), (12.0, 6.9)])
def test_two_axes_off_the_grid(x, y):
    assert interpolate_2d(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(bilinear(x, y))


def test_two_axes_are_not_swapped():
    assert interpolate_2d(INDEX_1, INDEX_2, VALUES, 80.0, 1.0) == 400.0
    assert interpolate_2d(INDEX_1, INDEX_2, VALUES, 10.0, 7.0) == 190.0


@pytest.mark.parametrize("x", [9.99, 80.01])
def test_outside_the_table_is_an_error(x):
    with pytest.raises(TableError, match="outside"):
        interpolate(INDEX_1, [1.0, 2.0, 3.0, 4.0], x)


@pytest.mark.parametrize("index, values", [([10.0, 5.0], [1.0, 2.0]), ([10.0], [1.0]), ([1.0, 2.0], [1.0])])
def test_garbled_table_is_an_error(index, values):
    with pytest.raises(TableError):
        interpolate(index, values, 1.5)


def test_garbled_two_axis_table_is_an_error():
    with pytest.raises(TableError, match="shape"):
        interpolate_2d(INDEX_1, INDEX_2, VALUES[:3], 15.0, 2.0)


def test_knee_point_keeps_the_floor_interval_exact():
    """A cell width of 80 ps meets the full-swing width slew / 0.6 at a 48 ps slew.

    Without a point at the knee the table reads 165 ps at 73 ps where the cell needs 121.7;
    with it, every slew past the knee reads the full-swing width.
    """
    def true_width(slew):
        return max(80.0, slew / 0.6)

    coarse = [18.6, 516.0]
    assert interpolate(coarse, [true_width(s) for s in coarse], 73.0) == pytest.approx(
        80.0 + (860.0 - 80.0) * (73.0 - 18.6) / (516.0 - 18.6))
    kneed = [18.6, 48.0, 516.0]
    for slew in (60.0, 73.0, 300.0, 500.0):
        assert interpolate(kneed, [true_width(s) for s in kneed], slew) == pytest.approx(true_width(slew))
