# ==============================================================================
# interpolate.py      Linear and bilinear table lookup
# ==============================================================================

import bisect
import math


class InterpolateError(Exception):
    pass


def _interval(index, value, axis):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise InterpolateError(f"{axis} index must rise strictly and hold two values or more")
    if not index[0] <= value <= index[-1]:
        raise InterpolateError(f"{axis} value {value:g} lies outside {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def bilinear(index_1, index_2, values, x, y):
    """Value of a table at (x, y), index_1 along rows and index_2 along columns."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolateError(f"values are not {len(index_1)} by {len(index_2)}")
    if not all(math.isfinite(value) for row in values for value in row):
        raise InterpolateError("values hold a number that is not finite")
    i0, i1, s = _interval(list(index_1), x, "index_1")
    j0, j1, t = _interval(list(index_2), y, "index_2")
    return ((1 - s) * (1 - t) * values[i0][j0] + (1 - s) * t * values[i0][j1]
            + s * (1 - t) * values[i1][j0] + s * t * values[i1][j1])


def linear(index, values, x):
    """Value of a one-axis table at x."""
    if len(values) != len(index):
        raise InterpolateError(f"values do not hold {len(index)} points")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise InterpolateError("values hold a number that is not finite")
    i0, i1, s = _interval(list(index), x, "index_1")
    return (1 - s) * values[i0] + s * values[i1]
