"""Grid geometry: bilinear interpolation as OpenSTA does between points, centres and midpoints, growing an axis."""

from bisect import bisect_right

import numpy as np


def _interval(axis, x):
    """Index of the interval of axis that holds x; the ends extrapolate from the outer intervals."""
    if len(axis) < 2:
        raise ValueError("an axis needs two or more values")
    return min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Value of a table at (x, y); values[i][j] belongs to (index_1[i], index_2[j])."""
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table of shape {values.shape} does not match indices of {len(index_1)} and {len(index_2)}")
    i, j = _interval(index_1, x), _interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def centres(index_1, index_2):
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2, i, j)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def midpoint(axis, i):
    return (axis[i] + axis[i + 1]) / 2


def grow(axis, added, limit):
    """The axis with the added values, worst first, up to limit values in all. Existing values always stay."""
    values = sorted(set(axis))
    for value in added:
        if len(values) >= limit:
            break
        if all(abs(value - old) > 1e-6 * max(abs(value), 1e-18) for old in values):
            values.append(value)
            values.sort()
    return values


def worst_first(errors, count):
    """The values of {value: error} with the greatest errors, at most count of them."""
    return [value for value, _ in sorted(errors.items(), key=lambda item: -item[1])][:count]
