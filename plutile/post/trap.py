"""Correct a frequency simulated under the trapezoidal rule for the step it used.

The trapezoidal rule maps s to (2/h)*tanh(s*h/2), so an undamped pole pair at +-j*w rings at
w_sim = (2/h)*atan(w*h/2) ~= w*(1 - (w*h)**2/12): the simulated oscillator runs slow.

Why: "Plutile architecture and plan", section 8, lets benches run at 5 and 8 ps,
where the shift at 4.5 GHz is about 7.5 and 19 MHz; issue 6, case 6, shows that a
band margin read from the uncorrected frequency can pass on that error alone.
The correction is exact for a linear LC ring at a fixed step; the caller must
pass the step that was actually taken (the trap_step study checks the
correction, and the step ngspice took, against ngspice).
"""

import math
import numbers

import numpy as np


def _positive_real(value, name):
    # bool is an int to Python, but True is no frequency or step
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be finite and > 0, got {value!r}")
    return value


def correct_frequency(f_sim_hz, h_s):
    """Frequency in Hz of the circuit whose trapezoidal simulation at step h_s rang at f_sim_hz.

    Exact inverse of the rule's map: w = (2/h)*tan(w_sim*h/2).  Raises ValueError for
    a step or frequency that is not a finite positive number, and for w_sim*h/2 >= pi/2,
    which the rule cannot produce (the step is too coarse to correct).
    """
    f_sim_hz = _positive_real(f_sim_hz, "f_sim_hz")
    h_s = _positive_real(h_s, "h_s")
    half_angle = math.pi * f_sim_hz * h_s  # w_sim*h/2
    if half_angle >= math.pi / 2:
        raise ValueError(
            f"w_sim*h/2 = {half_angle:.4g} >= pi/2 at f_sim = {f_sim_hz:.6g} Hz, "
            f"h = {h_s:.6g} s: step too coarse to correct")
    return math.tan(half_angle) / (math.pi * h_s)


def shift_first_order_hz(f_hz, h_s):
    """First-order shift f*(w*h)**2/12 in Hz (positive: how far the rule runs slow)."""
    f_hz = _positive_real(f_hz, "f_hz")
    h_s = _positive_real(h_s, "h_s")
    return f_hz * (2 * math.pi * f_hz * h_s) ** 2 / 12


def correct_frequency_steps(f_sim_hz, steps_s):
    """Frequency in Hz of the lossless ring that the trapezoidal rule, over the
    given steps, made ring at f_sim_hz.

    Each step h advances the simulated phase by 2 atan(w h / 2) where the
    circuit advances it by w h, so the simulated frequency is
    sum(2 atan(w h_i / 2)) / (2 pi sum(h_i)).  This solves that for w; with equal
    steps it is correct_frequency.  ngspice shortens steps at a source's
    breakpoints, which the equal-step form would over-correct.
    """
    f_sim_hz = _positive_real(f_sim_hz, "f_sim_hz")
    steps = [_positive_real(h, "a step") for h in steps_s]
    if not steps:
        raise ValueError("no steps to correct with")
    total = sum(steps)
    target = 2 * math.pi * f_sim_hz * total
    longest = max(steps)
    if target >= math.pi * len(steps) * (1 - 1e-12):
        raise ValueError(f"f_sim = {f_sim_hz:.6g} Hz is beyond what steps up to {longest:.6g} s can produce")

    # group equal steps, so that the sum stays short
    lengths, counts = np.unique(np.round(np.asarray(steps) / longest, 9) * longest, return_counts=True)

    def phase(w):
        return float(np.sum(counts * 2 * np.arctan(w * lengths / 2))) - target

    # bracket and bisect: the phase rises with w
    low, high = 2 * math.pi * f_sim_hz, 2 * math.pi * f_sim_hz
    while phase(high) < 0:
        high *= 1.5
    for _ in range(80):
        mid = (low + high) / 2
        if phase(mid) < 0:
            low = mid
        else:
            high = mid
    return (low + high) / 2 / (2 * math.pi)
