"""Device stress from a record"""
import numpy as np

from plutile.benches import netlist
from plutile.benches import tune as bench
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


def stretches(inside):
    """(start, end) index pairs of each run of consecutive marked samples."""
    edges = np.flatnonzero(np.diff(np.concatenate([[0], inside.astype(np.int8), [0]])))
    return list(zip(edges[::2], edges[1::2]))


def record_stress(t, plot, terminals, groups):
    """[(largest |V|, label)] for each group of samples marked in groups: every MOS's |Vgs|, |Vgd|
    and |Vds| from the record and the terminals' nets, the tank's and pair's peaks refined.

    The refinement is peak_abs on each stretch of consecutive samples, so that
    no parabola spans the gap between two windows; every other device's peak
    is the largest sample, since a parabola over a settling edge overshoots.
    A pair that some device of the tank or pair holds is refined.
    """
    refined = netlist.stress_pairs(bench.rf_terminals(terminals))
    keys = {tuple(sorted((a, b))) for a, b, _ in refined}
    pairs = [(a, b, words, True) for a, b, words in refined]
    pairs += [(a, b, words, False) for a, b, words in netlist.stress_pairs(terminals)
              if tuple(sorted((a, b))) not in keys]
    runs = [stretches(inside) for inside in groups]
    if not all(runs):
        empty = next(g for g, group in enumerate(runs) if not group)
        raise raw.RawError(f"the record holds no sample in stress window {empty}")
    best = [(0.0, "none")] * len(groups)
    cache = {}

    def volts(net):
        if net == "0":
            return None
        if net not in cache:
            cache[net] = vector(plot, net)
        return cache[net]

    for a, b, words, refine in pairs:
        va, vb = volts(a), volts(b)
        diff = (va if va is not None else 0.0) - (vb if vb is not None else 0.0)
        for g, group in enumerate(runs):
            for start, end in group:
                part = diff[start:end]
                peak = peak_abs(t[start:end], part) if refine else float(np.abs(part).max())
                if peak > best[g][0]:
                    best[g] = (peak, words)
    return best
