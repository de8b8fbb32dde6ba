"""Oscillation measurements on synthetic sines"""
import math

import numpy as np
import pytest

from plutile.post import osc, trap
from plutile.post.trap import correct_frequency

H = 5e-12
RNG_SEED = 20261223


def sine(f_hz, amplitude=0.9, length_s=10e-9, h=H, start_s=100e-9, phase=0.3):
    t = start_s + h * np.arange(int(round(length_s / h)) + 1)
    return t, amplitude * np.sin(2 * math.pi * f_hz * (t - start_s) + phase)


def trapezoidal(f_hz, h=H):
    """What the trapezoidal rule makes of f_hz, to first order: f (1 - (w h)^2/12)."""
    return f_hz * (1 - (2 * math.pi * f_hz * h) ** 2 / 12)


# ---- frequency ---------------------------------------------------------------------

@pytest.mark.parametrize("f_hz", [4.37e9, 4.75e9, 5.05e9])
def test_clean_sine_frequency(f_hz):
    t, v = sine(f_hz)
    zero_crossing = osc.zero_crossing_frequency(t, v, t[0], t[-1])
    fft = osc.fft_peak_frequency(t, v, t[0], t[-1])
    print(f"{f_hz / 1e9:g} GHz: zero crossings {zero_crossing / 1e9:.7f}, FFT {fft / 1e9:.7f} GHz")
    assert zero_crossing == pytest.approx(f_hz, rel=1e-5)
    assert fft == pytest.approx(f_hz, rel=1e-5)
    assert abs(zero_crossing - fft) / fft < 0.005e-2


def test_ideal_lc_ring_corrected():
    # 1.8 nH with 620 fF rings at 4.764 GHz; the test shifts it by its own first-order formula
    inductance, capacitance = 1.8e-9, 620e-15
    f_true = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    t, v = sine(trapezoidal(f_true))
    measured = osc.zero_crossing_frequency(t, v, t[0], t[-1])
    corrected = correct_frequency(measured, H)
    print(f"true {f_true / 1e9:.6f} GHz, simulated {measured / 1e9:.6f}, corrected {corrected / 1e9:.6f}")
    assert corrected == pytest.approx(f_true, rel=1e-4)

    # the shift itself is 0.19 %, so a missing or a doubled correction fails the bound above
    assert abs(measured / f_true - 1) > 1.5e-3
    assert abs(correct_frequency(corrected, H) / f_true - 1) > 1.5e-3


def test_mean_is_removed():
    t, v = sine(4.75e9)
    assert osc.zero_crossing_frequency(t, v + 0.3, t[0], t[-1]) == pytest.approx(4.75e9, rel=1e-5)


@pytest.mark.parametrize("make", [
    lambda t: np.zeros_like(t),
    lambda t: 0.6 + 1e-6 * np.random.default_rng(RNG_SEED).standard_normal(len(t)),
    lambda t: 0.9e-3 * np.sin(2 * math.pi * 4.75e9 * t),
], ids=["flat", "noise", "under_floor"])
def test_dead_window(make):
    t, _ = sine(4.75e9)
    v = make(t)
    with pytest.raises(osc.DeadOscillator):
        osc.zero_crossing_frequency(t, v, t[0], t[-1])
    with pytest.raises(osc.DeadOscillator):
        osc.fft_peak_frequency(t, v, t[0], t[-1])
    assert osc.settled_amplitude(t, v, t[0], t[-1], 100e-9) == (0.0, False, math.inf)


def test_just_over_floor_is_alive():
    t, v = sine(4.75e9, amplitude=1.1e-3)
    assert osc.zero_crossing_frequency(t, v, t[0], t[-1]) == pytest.approx(4.75e9, rel=1e-4)


@pytest.mark.parametrize("crossings, dead", [(2, True), (3, False)])
def test_fewest_crossings(crossings, dead):
    # a window from a quarter cycle before the first rising crossing, 1 GHz
    t, v = sine(1e9, length_s=(crossings - 1 + 0.5) * 1e-9, phase=-math.pi / 2)
    if dead:
        with pytest.raises(osc.DeadOscillator, match=f"{crossings} rising crossings"):
            osc.zero_crossing_frequency(t, v, t[0], t[-1])
    else:
        assert osc.zero_crossing_frequency(t, v, t[0], t[-1]) == pytest.approx(1e9, rel=1e-5)


def test_empty_window_is_dead():
    t, v = sine(4.75e9)
    with pytest.raises(osc.DeadOscillator, match="no samples"):
        osc.zero_crossing_frequency(t, v, t[-1] + 1e-9, t[-1] + 2e-9)


# ---- amplitude ---------------------------------------------------------------------

def test_known_sine_amplitude():
    # 0.9 V peak must read 0.9, not 0.45 (half) or 1.8 (peak to peak)
    t, v = sine(4.75e9, amplitude=0.9, length_s=100e-9)
    amplitude, settled, movement = osc.settled_amplitude(t, v, t[0], t[-1], 100e-9)
    print(f"amplitude {amplitude:.5f} V, envelope moves {100 * movement:.4f} %")
    assert amplitude == pytest.approx(0.9, rel=5e-3)
    assert settled and movement < 1e-4


def test_envelope_peaks_and_times():
    f_hz = 4.75e9
    t, v = sine(f_hz, phase=0.0)
    times, peaks = osc.envelope(t, v)
    expected = t[0] + (0.25 + 0.5 * np.arange(len(times)) + 0.5) / f_hz
    assert len(times) == 2 * 47 - 1
    assert np.allclose(peaks, 0.9, rtol=1e-4)
    assert np.allclose(times, expected, atol=0.1e-12)


def creeping(creep, length_s=150e-9, f_hz=4.75e9):
    """A sine whose amplitude rises linearly by creep (relative) over the last 100 ns."""
    t, v = sine(f_hz, amplitude=1.0, length_s=length_s)
    rise = np.clip((t - (t[-1] - 100e-9)) / 100e-9, 0, 1)
    return t, 0.9 * (1 - creep + creep * rise) * v


# Block means of a linear creep span 0.9 of it (ten blocks, centres 5 to 95 ns): 1 % is crossed at a creep of 1.11 %.
@pytest.mark.parametrize("creep, settled", [(0.02, False), (0.005, True), (0.0114, False), (0.0108, True)])
def test_settling(creep, settled):
    t, v = creeping(creep)
    amplitude, got, movement = osc.settled_amplitude(t, v, t[-1] - 100e-9, t[-1], 100e-9)
    print(f"creep {100 * creep:g} %: envelope moves {100 * movement:.4f} %, settled {got}")
    assert got == settled
    assert movement == pytest.approx(0.9 * creep / (1 - creep / 2), rel=0.02)


def test_decaying_ring_is_not_settled():
    t, v = sine(4.75e9, length_s=100e-9)
    v = v * np.exp(-(t - t[0]) / 2e-6)
    assert osc.settled_amplitude(t, v, t[0], t[-1], 100e-9)[1] is False


# ---- step --------------------------------------------------------------------------

def test_step_held():
    t, _ = sine(4.75e9)
    osc.check_step(t, t[0], t[-1], H)


def test_halved_step_is_returned():
    t, _ = sine(4.75e9)
    t = np.insert(t, 1000, (t[999] + t[1000]) / 2)
    steps = osc.check_step(t, t[990], t[1010], H)
    assert np.isclose(steps, H / 2, rtol=1e-6, atol=0).sum() == 2
    assert np.isclose(steps, H, rtol=1e-6, atol=0).sum() == len(steps) - 2


def test_lengthened_step_fails():
    t, _ = sine(4.75e9)
    t = np.delete(t, 1000)
    with pytest.raises(osc.StepNotHeld, match=r"window 100\.0000 to 110\.0000 ns: 1 steps are longer"):
        osc.check_step(t, 100e-9, 110e-9, H)

    # the same record passes in a window that leaves the long step out
    osc.check_step(t, t[1000], t[-1], H)


@pytest.mark.parametrize("relative, held", [(2e-6, False), (0.5e-6, True), (-2e-6, True)])
def test_step_tolerance(relative, held):
    t = 100e-9 + H * np.arange(2001)
    t[1000:] += relative * H
    if held:
        osc.check_step(t, t[0], t[-1], H)
    else:
        with pytest.raises(osc.StepNotHeld):
            osc.check_step(t, t[0], t[-1], H)


def test_step_of_a_wrong_size_fails():
    t = 100e-9 + 16e-12 * np.arange(2001)
    with pytest.raises(osc.StepNotHeld, match="2000 steps"):
        osc.check_step(t, t[0], t[-1], H)


def test_time_that_does_not_rise_fails():
    t = 100e-9 + H * np.arange(2001)
    t[1000] = t[999]
    with pytest.raises(osc.StepNotHeld, match="does not rise"):
        osc.check_step(t, t[0], t[-1], H)


def test_step_in_a_window_without_samples_fails():
    t, _ = sine(4.75e9)
    with pytest.raises(osc.StepNotHeld, match="too few"):
        osc.check_step(t, t[-1] + 1e-9, t[-1] + 2e-9, H)


# ---- averages and worst-of -----------------------------------------------------------

def test_mean_over_whole_cycles():
    t, v = sine(4.75e9, phase=0.0)
    current = 3e-3 * (1 + 0.5 * np.cos(2 * 2 * math.pi * 4.75e9 * (t - t[0])))
    crossings = osc.rising_crossings(t, v)
    assert osc.mean_between(t, current, crossings[0], crossings[-1]) == pytest.approx(3e-3, rel=1e-5)
    with pytest.raises(ValueError):
        osc.mean_between(t, current, t[5], t[5])


@pytest.mark.parametrize("values, largest, smallest", [
    ({"c2": 0.85, "c5": 0.83}, ("c2", 0.85), ("c5", 0.83)),
    ({"c2": 0.83, "c5": 0.85}, ("c5", 0.85), ("c2", 0.83)),
    ({"c2": -1.0, "c5": 2.0, "c7": 0.0}, ("c5", 2.0), ("c2", -1.0)),
])
def test_worst_of_in_both_orders(values, largest, smallest):
    assert osc.greatest(values) == largest
    assert osc.least(values) == smallest
    assert osc.greatest(dict(reversed(values.items()))) == largest
    assert osc.least(dict(reversed(values.items()))) == smallest


def test_worst_of_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        osc.greatest({})
    with pytest.raises(ValueError, match="c3"):
        osc.least({"c2": 1.0, "c3": math.nan})
    with pytest.raises(ValueError, match="c3"):
        osc.greatest({"c3": None})


# ---- frequency correction with the steps taken ----------------------------------------------

def ring_frequency(f_hz, steps):
    """What the trapezoidal rule makes of a lossless ring over these steps (the rule's own phase)."""
    w = 2 * math.pi * f_hz
    return sum(2 * math.atan(w * h / 2) for h in steps) / (2 * math.pi * sum(steps))


def test_equal_steps_agree_with_the_closed_form():
    steps = [H] * 1000
    f_sim = ring_frequency(4.5e9, steps)
    assert trap.correct_frequency_steps(f_sim, steps) == pytest.approx(trap.correct_frequency(f_sim, H), rel=1e-12)
    assert trap.correct_frequency_steps(f_sim, steps) == pytest.approx(4.5e9, rel=1e-10)


def test_cut_steps_are_corrected_exactly():
    # ngspice's cut after a breakpoint: 0.1 h, doubling back to h, every 12 steps
    steps = ([0.1 * H, 0.2 * H, 0.4 * H, 0.8 * H] + [H] * 12) * 60
    f_sim = ring_frequency(5.0e9, steps)
    equal = trap.correct_frequency(f_sim, H)
    print(f"cut steps: {f_sim / 1e9:.6f} GHz simulated, {equal / 1e9:.6f} GHz by the equal-step form")
    assert trap.correct_frequency_steps(f_sim, steps) == pytest.approx(5.0e9, rel=1e-10)
    # the equal-step form over-corrects by about 0.7 MHz here, which this test must be able to see
    assert equal - 5.0e9 > 0.3e6


@pytest.mark.parametrize("bad", [[], [H, -H], [H, float("nan")]])
def test_bad_steps_fail(bad):
    with pytest.raises(ValueError):
        trap.correct_frequency_steps(4.5e9, bad)


def test_envelope_with_unequal_steps():
    # ngspice's steps after each breakpoint: 2, 4, 8, 16 ps, then 20 ps up to the next one 100 ps on
    ladder = [2e-12, 4e-12, 8e-12, 16e-12] + [20e-12] * 3 + [10e-12]
    t = np.concatenate([[0.0], np.cumsum(np.tile(ladder, 200))])
    v = np.sin(2 * math.pi * 4.7e9 * t + 0.4)
    _, peaks = osc.envelope(t, v)
    print(peaks.min(), peaks.max())
    assert np.all(np.abs(peaks - 1.0) < 0.003)
