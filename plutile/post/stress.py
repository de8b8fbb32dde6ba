"""Device stress from a record"""
import numpy as np

from plutile.post import raw


def peak_abs(t, x):
    """The largest |x|, each local peak refined by the parabola through it and its two neighbours.

    The neighbours' times are used as they are, so unequal steps refine exactly.
    """
    m = np.abs(x)
    if len(m) < 3:
        return float(m.max()) if len(m) else 0.0
    k = np.flatnonzero((m[1:-1] >= m[:-2]) & (m[1:-1] >= m[2:])) + 1
    best = float(m.max())
    if len(k) == 0:
        return best
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    y0, y1, y2 = m[k - 1], m[k], m[k + 1]
    # the parabola through three points, as y1 + b (s) + a s^2 with s = time - t1
    d0, d2 = t0 - t1, t2 - t1
    a = ((y0 - y1) / d0 - (y2 - y1) / d2) / (d0 - d2)
    b = (y0 - y1) / d0 - a * d0
    vertex = np.where(a < 0, y1 - b * b / (4 * np.where(a < 0, a, -1.0)), y1)
    return max(best, float(vertex.max()))


def vector(plot, net):
    name = "i(vdd)" if net == "i(vdd)" else f"v({net})"
    return raw.vector(plot, name, net)


def rf_stress(t, plot, pairs, t0, t1, inside=None):
    """(largest refined |V|, label) over the pairs from t0 to t1, or over the samples that inside marks.

    Each stretch of consecutive samples is refined on its own, so that no
    parabola spans the gap between two windows.
    """
    if inside is None:
        inside = (t >= t0) & (t < t1)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], inside.astype(np.int8), [0]])))
    runs = list(zip(edges[::2], edges[1::2]))
    best, label = 0.0, "none"
    cache = {}

    def volts(net):
        if net == "0":
            return None
        if net not in cache:
            cache[net] = vector(plot, net)
        return cache[net]

    for a, b, words in pairs:
        va, vb = volts(a), volts(b)
        if va is None and vb is None:
            continue
        diff = (va if va is not None else 0.0) - (vb if vb is not None else 0.0)
        for start, end in runs:
            peak = peak_abs(t[start:end], diff[start:end])
            if peak > best:
                best, label = peak, words
    return best, label
