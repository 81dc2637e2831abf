# ==============================================================================
# test_interpolate.py      Table lookups against hand calculations
# ==============================================================================

import math

import pytest

from strobewave.qa.interpolate import InterpolateError, bilinear, linear

# every corner differs, and the rows and columns are spaced unevenly
INDEX_1 = [5, 10, 40]
INDEX_2 = [2, 4, 8]
VALUES = [[1, 2, 4],
          [3, 7, 11],
          [6, 13, 30]]


@pytest.mark.parametrize("x, y, want", [
    # first intervals, halfway in both: (1 + 2 + 3 + 7) / 4
    (7.5, 3, 3.25),
    # last interval of both axes, halfway: (7 + 11 + 13 + 30) / 4
    (25, 6, 15.25),
    # last intervals, shares 0.2 and 0.75: rows give 10 and 25.75, then 10 + 0.2 * 15.75
    (16, 7, 13.15),
    # shares 0.6 along index_1 and 0.25 along index_2, first intervals:
    # rows 1.25 and 4, then 1.25 + 0.6 * 2.75
    (8, 2.5, 2.9),
    # grid points and the far corner
    (10, 4, 7),
    (40, 8, 30),
    (5, 2, 1),
])
def test_hand_values(x, y, want):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(want, abs=1e-12)


def test_axes_not_swapped():
    # the transposed table gives another value at the same point
    transposed = [list(column) for column in zip(*VALUES)]
    assert bilinear(INDEX_2, INDEX_1, transposed, 7, 16) == pytest.approx(13.15, abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 16, 7) != pytest.approx(
        bilinear(INDEX_1, INDEX_2, transposed, 16, 7))


@pytest.mark.parametrize("x, y", [(4.9, 3), (40.1, 3), (7, 1.9), (7, 8.5)])
def test_outside_refused(x, y):
    with pytest.raises(InterpolateError, match="lies outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_bad_tables_refused():
    with pytest.raises(InterpolateError, match="not 3 by 3"):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 7, 3)
    with pytest.raises(InterpolateError, match="not finite"):
        bilinear(INDEX_1, INDEX_2, [[1, 2, 4], [3, math.nan, 11], [6, 13, 30]], 7, 3)
    with pytest.raises(InterpolateError, match="rise strictly"):
        bilinear([5, 5, 40], INDEX_2, VALUES, 7, 3)


# ------------------------------------------------------------------------------
# One axis
# ------------------------------------------------------------------------------

# every value differs, and the points are spaced unevenly
SLEWS = [5, 10, 20, 40, 80, 160, 320]
WIDTHS = [31.2, 32.0, 33.9, 37.5, 44.1, 58.6, 89.3]


@pytest.mark.parametrize("x, want", [
    # last interval, share 0.25: 58.6 + 0.25 * 30.7
    (200, 66.275),
    # last interval, share 0.875: 58.6 + 0.875 * 30.7
    (300, 85.4625),
    # first interval, share 0.6: 31.2 + 0.6 * 0.8
    (8, 31.68),
    # share 0.3 of 20 to 40: 33.9 + 0.3 * 3.6
    (26, 34.98),
    # grid points and both ends
    (40, 37.5),
    (5, 31.2),
    (320, 89.3),
])
def test_linear_hand_values(x, want):
    assert linear(SLEWS, WIDTHS, x) == pytest.approx(want, abs=1e-12)


@pytest.mark.parametrize("x", [4.9, 320.5])
def test_linear_outside_refused(x):
    with pytest.raises(InterpolateError, match="lies outside"):
        linear(SLEWS, WIDTHS, x)


def test_linear_bad_tables_refused():
    with pytest.raises(InterpolateError, match="do not hold 7 points"):
        linear(SLEWS, WIDTHS[:6], 30)
    with pytest.raises(InterpolateError, match="not finite"):
        linear(SLEWS, WIDTHS[:3] + [math.inf] + WIDTHS[4:], 30)
    with pytest.raises(InterpolateError, match="not finite"):
        linear(SLEWS, WIDTHS[:3] + [None] + WIDTHS[4:], 30)
    with pytest.raises(InterpolateError, match="rise strictly"):
        linear([5, 10, 10, 40, 80, 160, 320], WIDTHS, 30)
