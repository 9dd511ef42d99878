import numpy as np


def bilinear(xs, ys, table, x, y):
    """Liberty-style lookup: bilinear inside, linear extrapolation from the edge interval outside."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    i = int(np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y, side="right") - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    w = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


def centres(xs, ys):
    return [((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2, i, j)
            for i in range(len(xs) - 1) for j in range(len(ys) - 1)]


def miss(measured, predicted, share, floor):
    return abs(predicted - measured) > max(share * abs(measured), floor)


def worst(errors):
    """The key of the largest error, ties to the first; errors maps key to a non-negative figure."""
    if not errors:
        raise ValueError("no errors to rank")
    return max(errors, key=lambda key: errors[key])


def refine(axis, intervals, added, limit):
    """Index with the midpoints of the given intervals added, at most limit points beyond added so far."""
    points = list(axis)
    room = limit - added
    for i in sorted(set(intervals)):
        if room <= 0:
            break
        points.append((axis[i] + axis[i + 1]) / 2)
        room -= 1
    return np.array(sorted(points)), limit - room


def curvature_share(xs, ys, table, i, j):
    """Parts of the bilinear error at the centre of cell (i, j) owed to the slew and to the load axis.

    From second divided differences of the table over the neighbouring intervals; the error of bilinear interpolation
    at a centre is h_x^2/8 f_xx + h_y^2/8 f_yy."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)

    def second(axis, values, k):
        a = min(max(k, 1), len(axis) - 2)
        h1, h2 = axis[a] - axis[a - 1], axis[a + 1] - axis[a]
        return 2 * ((values[a + 1] - values[a]) / h2 - (values[a] - values[a - 1]) / h1) / (h1 + h2)

    hx, hy = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
    fxx = max(abs(second(xs, table[:, column], k)) for column in (j, j + 1) for k in (i, i + 1)) if len(xs) > 2 else 0.0
    fyy = max(abs(second(ys, table[row, :], k)) for row in (i, i + 1) for k in (j, j + 1)) if len(ys) > 2 else 0.0
    return hx * hx / 8 * fxx, hy * hy / 8 * fyy
