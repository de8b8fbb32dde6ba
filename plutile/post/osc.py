"""Oscillation measurements on a sampled waveform"""
import math

import numpy as np

# A swing smaller than this is no oscillation.  Crossings are counted with this
# hysteresis so that a dead output's numerical noise around 0 V reads as dead.
FLOOR_V = 1e-3

# two whole cycles at least
MIN_CROSSINGS = 3

STEP_TOLERANCE = 1e-6
SETTLED_MOVE = 0.01
FFT_PAD = 16


class DeadOscillator(ValueError):
    """A window with too few crossings to make a frequency."""


class StepNotHeld(ValueError):
    """A window whose time steps are not all the step that was asked for."""


def window(t, x, t0, t1):
    """The samples of x with t0 <= t <= t1, as (t, x)."""
    inside = (t >= t0) & (t <= t1)
    return t[inside], x[inside]


def check_step(t, t0, t1, h):
    """The steps between samples in [t0, t1]; StepNotHeld if any is longer than h (beyond STEP_TOLERANCE).

    Shorter steps are allowed: ngspice cuts the step at every source breakpoint,
    and the frequency is corrected with the steps actually taken.
    """
    times = t[(t >= t0) & (t <= t1)]
    where = f"the window {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns"
    if len(times) < 2:
        raise StepNotHeld(f"{where} holds {len(times)} samples, too few to check the step")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise StepNotHeld(f"{where}: the record's time does not rise")
    off = steps / h - 1.0 > STEP_TOLERANCE
    if np.any(off):
        first = int(np.argmax(off))
        raise StepNotHeld(f"{where}: {int(off.sum())} steps are longer than {h:.6g} s, the first "
                          f"{steps[first]:.6g} s at {times[first] * 1e9:.6f} ns")
    return steps


def _events(t, v, floor_v):
    """Times of the rising and of the falling zero crossings of v, with a hysteresis of +-floor_v.

    A crossing counts once v has gone from below -floor_v to above +floor_v (or
    back); its time is the linear interpolation of the last sign change between
    the two.  Returns (rising times, falling times, rising indices, falling indices),
    the index being the first sample after the crossing.
    """
    state = np.where(v > floor_v, 1, np.where(v < -floor_v, -1, 0))
    marked = np.flatnonzero(state)
    flips = np.flatnonzero(np.diff(state[marked]) != 0)
    after = marked[flips + 1]

    # interpolate the last sign change
    negative = v <= 0
    changes = np.flatnonzero(negative[:-1] != negative[1:])
    a = changes[np.searchsorted(changes, after) - 1] if len(after) else after
    crossing = t[a] - v[a] * (t[a + 1] - t[a]) / (v[a + 1] - v[a])
    up = state[after] > 0
    return crossing[up], crossing[~up], a[up] + 1, a[~up] + 1


def rising_crossings(t, v, floor_v=FLOOR_V):
    """Times of the rising zero crossings of v after removing its mean."""
    return _events(t, v - np.mean(v), floor_v)[0]


def zero_crossing_frequency(t, v, t0, t1, floor_v=FLOOR_V):
    """(n - 1)/(t_last - t_first) over the n rising crossings in [t0, t1], mean removed (Hz).

    Raises DeadOscillator for fewer than MIN_CROSSINGS crossings.
    """
    times, values = window(t, v, t0, t1)
    if len(times) < 2:
        raise DeadOscillator(f"the window {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns holds no samples")
    crossings = rising_crossings(times, values, floor_v)
    if len(crossings) < MIN_CROSSINGS:
        raise DeadOscillator(f"{len(crossings)} rising crossings in {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def fft_peak_frequency(t, v, t0, t1, floor_v=FLOOR_V, pad=FFT_PAD):
    """The frequency of the largest FFT bin of v in [t0, t1] (Hz).

    The window is resampled on a uniform grid at its median step, its mean
    removed, Hann-windowed and zero-padded to at least pad times its length;
    the peak is refined by a parabola through the log magnitudes of the three
    bins around it.  Raises DeadOscillator for a swing under floor_v.
    """
    times, values = window(t, v, t0, t1)
    if len(times) < 8 or np.ptp(values) < 2 * floor_v:
        raise DeadOscillator(f"no swing in {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns")

    # resample on a uniform grid
    h = float(np.median(np.diff(times)))
    grid = times[0] + h * np.arange(int(math.floor((times[-1] - times[0]) / h * (1 + 1e-9))) + 1)
    samples = np.interp(grid, times, values)
    samples = (samples - samples.mean()) * np.hanning(len(samples))

    # pad and take the spectrum
    size = 1 << int(math.ceil(math.log2(pad * len(samples))))
    magnitude = np.abs(np.fft.rfft(samples, size))
    peak = int(np.argmax(magnitude[1:-1])) + 1

    # refine on log magnitudes
    left, centre, right = np.log(magnitude[peak - 1:peak + 2] + 1e-300)
    bend = left - 2 * centre + right
    offset = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return (peak + offset) / (size * h)


def envelope(t, v, floor_v=FLOOR_V):
    """(times, peaks): the peak of |v| in each whole half cycle, and when it falls.

    Half cycles run between successive zero crossings of v (hysteresis floor_v);
    the parts before the first and after the last crossing are dropped.  Each
    peak is refined by the parabola through the largest sample and its
    neighbours at their own times, so that the steps may differ.
    """
    _, _, rising_at, falling_at = _events(t, v, floor_v)
    edges = np.sort(np.concatenate([rising_at, falling_at]))
    if len(edges) < 2:
        return np.array([]), np.array([])

    # pick each largest sample
    magnitude = np.abs(v)
    index = np.arange(edges[0], edges[-1])
    segment = np.searchsorted(edges, index, side="right") - 1
    order = np.lexsort((magnitude[index], segment))
    k = index[order[np.cumsum(np.diff(edges)) - 1]]

    # refine inner peaks on the parabola through each and its neighbours, at their own times
    inner = (k > edges[:-1]) & (k < edges[1:] - 1)
    after = np.minimum(k + 1, len(v) - 1)
    t0, t1, t2 = t[k - 1], t[k], t[after]
    y0, y1, y2 = magnitude[k - 1], magnitude[k], magnitude[after]
    d0, d2 = t0 - t1, t2 - t1
    ok = inner & (d0 < 0) & (d2 > 0)
    d0, d2 = np.where(ok, d0, -1.0), np.where(ok, d2, 1.0)
    a = ((y0 - y1) / d0 - (y2 - y1) / d2) / (d0 - d2)
    b = (y0 - y1) / d0 - a * d0
    bend = ok & (a < 0)
    shift = np.where(bend, -b / (2 * np.where(bend, a, -1.0)), 0.0)
    peaks = np.where(bend, y1 + b * shift + a * shift * shift, y1)
    return t1 + shift, peaks


# the settled test's averaging block: many cycles, a tenth of the 100 ns window
BLOCK_S = 10e-9


def settled_amplitude(t, v, t0, t1, last_s, move=SETTLED_MOVE, floor_v=FLOOR_V):
    """(amplitude, settled, movement) of v in [t0, t1].

    amplitude is the mean envelope over the window (0 for no half cycle);
    movement is (largest - least)/mean of the envelope's BLOCK_S averages over
    the window's last last_s, and settled is movement < move.  A dead window is
    0, False, inf.
    """
    times, values = window(t, v, t0, t1)
    when, peaks = envelope(times, values, floor_v)
    if len(peaks) == 0:
        return 0.0, False, math.inf
    amplitude = float(np.mean(peaks))
    late = when >= t1 - last_s
    tail, tail_when = peaks[late], when[late]
    if len(tail) < 2:
        return amplitude, False, math.inf

    # average the envelope in blocks, so that a sampled peak's jitter is not read as drift
    block = np.floor((tail_when - (t1 - last_s)) / BLOCK_S)
    means = np.array([tail[block == b].mean() for b in np.unique(block)])
    movement = float((means.max() - means.min()) / tail.mean())
    return amplitude, movement < move, movement


def mean_between(t, x, ta, tb):
    """Time average of x from ta to tb, trapezoidal, with x interpolated at both ends."""
    if not tb > ta:
        raise ValueError(f"an average from {ta} to {tb} s spans no time")
    inside = (t > ta) & (t < tb)
    times = np.concatenate([[ta], t[inside], [tb]])
    values = np.concatenate([[np.interp(ta, t, x)], x[inside], [np.interp(tb, t, x)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (tb - ta))


def greatest(values):
    """(name, value) of the largest of {name: value}; the first named wins a tie."""
    return _pick(values, max)


def least(values):
    """(name, value) of the least of {name: value}; the first named wins a tie."""
    return _pick(values, min)


def _pick(values, choose):
    if not values:
        raise ValueError("nothing to choose from")
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or math.isnan(value):
            raise ValueError(f"{name} = {value!r} is not a number")
    name = choose(values, key=lambda key: values[key])
    return name, values[name]
