"""Tune bench figures from synthetic records"""
import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from plutile.benches import netlist
from plutile.benches import seed as seed_bench
from plutile.benches import tune as bench
from plutile.model import spiral
from plutile.post import osc, raw, seed, tune

ROOT = Path(__file__).resolve().parent.parent
# synthetic records at 10 ps, inside the deck's largest step; test_nominal_at_the_deck_step runs at that step
H = 10e-12
POINTS = bench.schedule()
BY_NAME = {point.name: point for point in POINTS}
TEMP_C = 27.0
LC_F_HZ = 4.75e9
GEOM = spiral.cell_geometry("spiral")
RNG_SEED = 20261223
SEED_SIGMA_A = 4e-7


def planned(point):
    """The synthetic plan: code 0 spans 5.05 to 4.93 GHz, each code 80 MHz lower, 30 MHz a Vtune step."""
    return 5.05e9 - 0.08e9 * point.code - 0.03e9 * bench.VTUNE_V.index(point.vtune)


def trapezoidal(f_hz, h=H):
    """What the trapezoidal rule makes of a lossless ring of f_hz at a step h: each step
    advances its phase by 2 atan(w h / 2), not w h (about f (1 - (w h)^2/12))."""
    return 2 * math.atan(math.pi * f_hz * h) / (2 * math.pi * h)


@functools.lru_cache(maxsize=None)
def inductance(f_hz):
    return spiral.l_q(f_hz, TEMP_C, GEOM)[0]


def yim_for(capacitance):
    """Im(Y) of the whole netlist at 4.75 GHz: the rest's capacitance plus the spiral."""
    return 2 * math.pi * LC_F_HZ * capacitance + (1 / spiral.impedance(LC_F_HZ, TEMP_C, GEOM)).imag


def capacitance_for(f_hz):
    return 1 / ((2 * math.pi * f_hz) ** 2 * inductance(f_hz))


def build(frequency=None, amplitude=None, current=None, creep=None, early=None, step=None):
    """(t, v(outp), v(outn), i(vdd), phase) of a record on the bench's schedule, at step (default H).

    Each argument maps point names to a change from the plan.  A frequency is
    the true one in Hz, shifted here by the trapezoidal rule.  An amplitude is
    the peak in V, a current the supply's mean in A.  A creep is the relative
    rise of a hold's envelope over its last 100 ns.  An early entry (seconds, Hz)
    sets another true frequency over the first part of the point's window.
    """
    frequency = {point.name: planned(point) for point in POINTS} | (frequency or {})
    amplitude = {point.name: 0.9 for point in POINTS} | (amplitude or {})
    current = {point.name: 3e-3 for point in POINTS} | (current or {})
    h = step or H
    t = h * np.arange(int(round(POINTS[-1].end / h)) + 1)
    f_sim, peak, supply = (np.empty(len(t)) for _ in range(3))
    for point in POINTS:
        span = slice(int(round(point.start / h)), int(round(point.end / h)) + 1)
        f_sim[span] = trapezoidal(frequency[point.name], h)
        peak[span] = amplitude[point.name]
        supply[span] = current[point.name]
    for name, rise in (creep or {}).items():
        end = BY_NAME[name].end
        last = (t > end - 100e-9) & (t <= end)
        peak[last] *= 1 - rise * (end - t[last]) / 100e-9
    for name, (length, f_hz) in (early or {}).items():
        t0 = BY_NAME[name].measure[0]
        f_sim[(t >= t0) & (t < t0 + length)] = trapezoidal(f_hz, h)

    # integrate the phase so that each segment is a clean sine at its own frequency
    phase = 2 * math.pi * h * np.concatenate([[0.0], np.cumsum(f_sim[:-1])])
    v = peak * np.sin(phase)
    ripple = 1 + 0.5 * np.cos(2 * phase)
    return t, 0.6 + v / 2, 0.6 - v / 2, -supply * ripple, phase


def log_text(capacitance=None, drop=(), extra=""):
    capacitance = {point.name: capacitance_for(planned(point)) for point in POINTS} | (capacitance or {})
    lines = ["Circuit: tune bench", f"lc_f_hz = {LC_F_HZ:.6e}", f"{seed_bench.SIGMA_NAME} = {SEED_SIGMA_A:.5E}"]
    lines += [f"yim_{point.name} = {yim_for(capacitance[point.name]):.9e}" for point in POINTS
              if point.name not in drop]
    return "\n".join(lines) + "\n" + extra


def judge(record=None, capacitance=None, **change):
    """Figures and notes of a record built with change, as the post makes them."""
    t, outp, outn, supply, _ = record or build(**change)
    lc_f_hz, yim = tune.read_log(log_text(capacitance), POINTS)
    return tune.figures(t, outp - outn, -supply, POINTS, yim, lc_f_hz, TEMP_C, H)


@pytest.fixture(scope="module")
def nominal():
    print("measuring the nominal synthetic record")
    return judge()


@functools.lru_cache(maxsize=1)
def terminals():
    with open(ROOT / bench.NETLIST) as f:
        return tuple(netlist.mos_terminals(f.read(), "vco", bench.PORTS, "xv"))


def terminal_nets():
    """The MOS terminal nets of the vco netlist that the post reads from the record, OUTP and OUTN aside."""
    return [n for n in bench.terminal_nets(terminals()) if n not in ("outp", "outn")]


def live_seed(t, sigma=SEED_SIGMA_A):
    """Gaussian samples of sigma held for the seed's sample time, as the deck's seed draws them."""
    draws = np.random.default_rng(RNG_SEED).standard_normal(int(t[-1] / seed_bench.SAMPLE_S) + 1)
    return sigma * draws[(t / seed_bench.SAMPLE_S).astype(int)]


def write_run(folder, record=None, log=None, names=("v(outp)", "v(outn)", "i(vdd)"), rf_v=0.6):
    """A tune.raw and run.log in folder; every MOS terminal net but OUTP and OUTN sits at rf_v
    (VDD at 1.2 V)."""
    t, outp, outn, supply, _ = record or build()
    columns = dict(zip(("time",) + tuple(names), (t, outp, outn, supply)))
    for net in terminal_nets():
        columns[f"v({net})"] = np.full_like(t, 1.2 if net == "vdd" else rf_v)
    columns[seed_bench.VECTOR] = live_seed(t)
    raw.write_raw(str(folder / "tune.raw"), columns)
    (folder / "run.log").write_text(log_text() if log is None else log)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": str(TEMP_C), "SIGNOFF_VDD": "1.2"}


# ---- the nominal record, against hand figures -----------------------------------------

def test_nominal_figures(nominal):
    values, notes = nominal
    print({name: round(values[name], 5) for name in list(values)[:7]})
    assert values["cover_margin_mhz"] == pytest.approx(50.0, abs=0.1)
    assert values["idd_max_ma"] == pytest.approx(3.0, rel=1e-4)
    assert values["amp_min_v"] == pytest.approx(0.9, rel=5e-3)
    assert values["fft_err_pct"] < 0.005
    assert values["lc_err_pct"] < 0.005
    assert (values["settled_all"], values["dead_points"]) == (1, 0)
    assert all(values[f"settled_c{code}"] == 1 for code in bench.CODES)
    assert values["amp_c3_v"] == pytest.approx(0.9, rel=5e-3)
    assert "worst cover_margin_mhz: top end, code 0 at 5.0500 GHz" in notes


def test_nominal_frequencies_are_corrected(nominal):
    # each printed frequency is the true one within 0.01 %, where the uncorrected one is 0.2 % low
    values, _ = nominal
    for point in POINTS:
        name = f"f_c{point.code}_v{point.vtune:.1f}_ghz".replace(".", "p")
        assert values[name] * 1e9 == pytest.approx(planned(point), rel=1e-4), name
    assert len([name for name in values if name.startswith("f_c")]) == 40


def test_lc_against_a_hand_calculation():
    # 560 fF with the spiral's own L at 27 C: iterate f = 1/(2 pi sqrt(L(f) C)) in the test itself
    capacitance, f_hz = 560e-15, 4.75e9
    for _ in range(20):
        f_hz = 1 / (2 * math.pi * math.sqrt(spiral.l_q(f_hz, TEMP_C, GEOM)[0] * capacitance))
    print(f"560 fF rings at {f_hz / 1e9:.5f} GHz with L = {spiral.l_q(f_hz, TEMP_C, GEOM)[0] * 1e9:.4f} nH")
    values, notes = judge(frequency={"c4_v0.6": f_hz}, capacitance={"c4_v0.6": capacitance})
    assert values["lc_err_pct"] < 0.005
    assert values["f_c4_v0p6_ghz"] * 1e9 == pytest.approx(f_hz, rel=1e-4)

    # the same point with C a quarter lower reads 13.4 % apart and is the worst
    values, notes = judge(frequency={"c4_v0.6": f_hz}, capacitance={"c4_v0.6": 0.75 * capacitance})
    assert values["lc_err_pct"] == pytest.approx(100 * (1 - math.sqrt(0.75)), rel=1e-3)
    assert "worst lc_err_pct: c4_v0.6" in notes


# ---- just past each limit -------------------------------------------------------------

@pytest.mark.parametrize("top_hz, margin", [(5.001e9, 1.0), (4.999e9, -1.0)])
def test_cover_margin_at_the_top(top_hz, margin):
    shift = top_hz - 5.05e9
    frequency = {point.name: planned(point) + shift for point in POINTS if point.code == 0}
    values, notes = judge(frequency=frequency)
    print(f"code 0 tops out at {top_hz / 1e9:g} GHz: margin {values['cover_margin_mhz']:.3f} MHz")
    assert values["cover_margin_mhz"] == pytest.approx(margin, abs=0.1)
    assert any("top end, code 0" in note for note in notes)


@pytest.mark.parametrize("bottom_hz, margin", [(4.499e9, 1.0), (4.501e9, -1.0)])
def test_cover_margin_at_the_bottom(bottom_hz, margin):
    # the whole plan moves up, so code 7 ends the span 1 MHz either side of 4.5 GHz and the top is far
    shift = bottom_hz - 4.37e9
    frequency = {point.name: planned(point) + shift for point in POINTS}
    values, notes = judge(frequency=frequency)
    print(f"code 7 bottoms out at {bottom_hz / 1e9:g} GHz: margin {values['cover_margin_mhz']:.3f} MHz")
    assert values["cover_margin_mhz"] == pytest.approx(margin, abs=0.1)
    assert any("bottom end, code 7" in note for note in notes)


@pytest.mark.parametrize("name", ["c5_v0.0", "c5_v1.2"])
@pytest.mark.parametrize("milliamps", [3.99, 4.01])
def test_idd_just_past_the_limit(name, milliamps):
    values, notes = judge(current={name: milliamps * 1e-3})
    assert values["idd_max_ma"] == pytest.approx(milliamps, abs=0.002)
    assert f"worst idd_max_ma: {name}" in notes


def test_idd_skips_the_middle_of_vtune():
    values, _ = judge(current={"c5_v0.6": 6e-3})
    assert values["idd_max_ma"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("name", ["c6_v0.0", "c6_v1.2"])
@pytest.mark.parametrize("volts", [0.799, 0.801])
def test_amplitude_just_past_the_limit(name, volts):
    values, notes = judge(amplitude={name: volts})
    assert values["amp_min_v"] == pytest.approx(volts, abs=0.0005)
    assert f"worst amp_min_v: {name}" in notes


def early_record(length_s):
    """c3_v0.3 at 10 % above its plan over the first length_s of its window, and the error that makes.

    The error comes from the test's own phase: rising crossings are where the
    phase passes a whole number of turns, against the plan's simulated frequency.
    """
    point = BY_NAME["c3_v0.3"]
    f_plan = planned(point)
    *_, phase = record = build(early={point.name: (length_s, 1.1 * f_plan)})
    t = H * np.arange(len(phase))
    inside = (t >= point.measure[0]) & (t <= point.measure[1])
    turns = np.arange(math.ceil(phase[inside][0] / 2 / math.pi), math.floor(phase[inside][-1] / 2 / math.pi) + 1)
    times = np.interp(2 * math.pi * turns, phase[inside], t[inside])
    zero_crossing = (len(turns) - 1) / (times[-1] - times[0])
    return record, 100 * abs(zero_crossing - trapezoidal(f_plan)) / trapezoidal(f_plan)


@functools.lru_cache(maxsize=1)
def early_lengths():
    """(just under, just over): early stretches whose hand error lies just under 0.49 % and just over 0.51 %,
    found on a 5 ps grid for the deck's own window and step."""
    under = over = None
    for k in range(20, 200):
        length = k * 5e-12
        hand = early_record(length)[1]
        if hand < 0.49:
            under = length
        elif hand > 0.51:
            over = length
            break
    return under, over


@pytest.mark.parametrize("fails", [False, True])
def test_fft_error_just_past_the_limit(fails):
    record, hand_pct = early_record(early_lengths()[fails])
    values, notes = judge(record=record)
    print(f"zero crossings against the FFT: {values['fft_err_pct']:.4f} %, from the test's own phase {hand_pct:.4f} %")
    assert 0.44 < hand_pct < 0.56 and (hand_pct > 0.5) == fails
    assert values["fft_err_pct"] == pytest.approx(hand_pct, abs=0.015)
    assert (values["fft_err_pct"] > 0.5) == fails
    assert "worst fft_err_pct: c3_v0.3" in notes


@pytest.mark.parametrize("error_pct", [4.95, 5.05])
def test_lc_error_just_past_the_limit(error_pct):
    point = BY_NAME["c2_v0.9"]
    f_lc = planned(point) / (1 + error_pct / 100)
    capacitance = 1 / ((2 * math.pi * f_lc) ** 2 * inductance(planned(point)))
    values, notes = judge(capacitance={point.name: capacitance})
    assert values["lc_err_pct"] == pytest.approx(error_pct, abs=0.005)
    assert "worst lc_err_pct: c2_v0.9" in notes


# ---- worst of two, in both orders --------------------------------------------------------

@pytest.mark.parametrize("low, high", [("c2_v1.2", "c5_v1.2"), ("c5_v1.2", "c2_v1.2")])
def test_amplitude_least_in_both_orders(low, high):
    values, notes = judge(amplitude={low: 0.83, high: 0.85})
    assert values["amp_min_v"] == pytest.approx(0.83, abs=0.0005)
    assert f"worst amp_min_v: {low}" in notes


@pytest.mark.parametrize("low, high", [("c1_v0.0", "c6_v1.2"), ("c6_v1.2", "c1_v0.0")])
def test_idd_greatest_in_both_orders(low, high):
    values, notes = judge(current={low: 3.5e-3, high: 3.7e-3})
    assert values["idd_max_ma"] == pytest.approx(3.7, abs=0.002)
    assert f"worst idd_max_ma: {high}" in notes


@pytest.mark.parametrize("small, large", [("c1_v0.3", "c6_v0.9"), ("c6_v0.9", "c1_v0.3")])
def test_lc_error_greatest_in_both_orders(small, large):
    capacitance = {name: 1 / ((2 * math.pi * planned(BY_NAME[name]) / (1 + error)) ** 2
                              * inductance(planned(BY_NAME[name])))
                   for name, error in ((small, 0.02), (large, 0.03))}
    values, notes = judge(capacitance=capacitance)
    assert values["lc_err_pct"] == pytest.approx(3.0, abs=0.005)
    assert f"worst lc_err_pct: {large}" in notes


@pytest.mark.parametrize("small, large", [("c1_v0.3", "c6_v0.9"), ("c6_v0.9", "c1_v0.3")])
def test_fft_error_greatest_in_both_orders(small, large):
    under = early_lengths()[0]
    early = {small: (0.3 * under, 1.1 * planned(BY_NAME[small])), large: (under, 1.1 * planned(BY_NAME[large]))}
    values, notes = judge(early=early)
    assert values["fft_err_pct"] > 0.1
    assert f"worst fft_err_pct: {large}" in notes


# ---- covered span ------------------------------------------------------------------------

@pytest.mark.parametrize("ranges, margin, words", [
    ({0: (4.9e9, 5.02e9), 1: (4.7e9, 4.95e9), 2: (4.45e9, 4.72e9)}, 20.0, "top end, code 0"),
    ({2: (4.9e9, 5.02e9), 1: (4.7e9, 4.95e9), 0: (4.45e9, 4.72e9)}, 20.0, "top end, code 2"),
    ({0: (4.9e9, 5.1e9), 1: (4.7e9, 4.95e9), 2: (4.48e9, 4.72e9)}, 20.0, "bottom end, code 2"),
    ({0: (4.48e9, 4.72e9), 1: (4.7e9, 4.95e9), 2: (4.9e9, 5.1e9)}, 20.0, "bottom end, code 0"),
    ({0: (4.9e9, 5.1e9), 1: (4.52e9, 4.95e9)}, -20.0, "bottom end, code 1"),
    ({1: (4.9e9, 4.98e9), 0: (4.4e9, 4.95e9)}, -20.0, "top end, code 1"),
    ({0: (4.9e9, 5.1e9), 1: (4.7e9, 4.95e9), 2: (4.4e9, 4.68e9)}, -200.0, "bottom end, code 1"),
    ({0: (4.4e9, 5.2e9), 1: (4.6e9, 4.7e9)}, 100.0, "bottom end, code 0"),
    ({0: (4.8e9, 5.1e9), 1: (4.4e9, 4.69e9)}, -50.0, "nearest covered frequency is 4.8000"),
    ({0: (4.8e9, 5.1e9), 1: (4.4e9, 4.72e9)}, -30.0, "nearest covered frequency is 4.7200"),
    ({0: (4.4e9, 4.75e9), 1: (4.75e9, 5.1e9)}, 100.0, "top end, code 1"),
    ({}, -250.0, "no code oscillates"),
])
def test_cover_margin_logic(ranges, margin, words):
    got, why = tune.cover_margin_mhz(ranges)
    assert got == pytest.approx(margin) and words in why, why


def test_gap_between_two_codes():
    # code 4 is moved down 100 MHz, leaving 4.65 to 4.69 GHz open: the span holding 4.75 GHz starts at 4.69
    frequency = {point.name: planned(point) - 0.1e9 for point in POINTS if point.code == 4}
    values, notes = judge(frequency=frequency)
    assert values["cover_margin_mhz"] == pytest.approx(4500 - 4690, abs=0.1)
    assert any("bottom end, code 3 at 4.6900 GHz" in note for note in notes)


# ---- dead, unsettled, step not held ----------------------------------------------------------

def test_dead_point():
    values, notes = judge(amplitude={"c3_v0.6": 0.0})
    assert values["dead_points"] == 1
    assert values["fft_err_pct"] == values["lc_err_pct"] == tune.FAILED_PCT
    assert values["f_c3_v0p6_ghz"] == 0.0
    assert any(note.startswith("dead c3_v0.6") for note in notes)

    # code 3 covers nothing now, which leaves 4.73 to 4.77 GHz open between codes 4 and 2
    assert values["cover_margin_mhz"] == pytest.approx(-20.0, abs=0.1)


def test_dead_hold():
    values, notes = judge(amplitude={"c7_v1.2": 0.0})
    assert values["amp_min_v"] == 0.0 and values["amp_c7_v"] == 0.0
    assert values["settled_c7"] == 0 and values["settled_all"] == 0
    assert "worst amp_min_v: c7_v1.2" in notes
    assert values["cover_margin_mhz"] == pytest.approx(4500 - 4450, abs=0.1)


def test_dead_record_never_passes():
    values, _ = judge(amplitude={point.name: 0.0 for point in POINTS})
    assert values["cover_margin_mhz"] == tune.NOTHING_COVERED_MHZ
    assert values["amp_min_v"] == 0.0 and values["settled_all"] == 0 and values["dead_points"] == 40
    assert values["fft_err_pct"] == values["lc_err_pct"] == tune.FAILED_PCT


@pytest.mark.parametrize("creep, settled", [(0.02, 0), (0.005, 1)])
def test_slow_hold(creep, settled):
    values, notes = judge(creep={"c4_v1.2": creep})
    assert values["settled_c4"] == settled and values["settled_all"] == settled
    assert values["amp_c4_v"] == pytest.approx(0.9 * (1 - creep / 2), rel=2e-3)
    assert values["amp_min_v"] == pytest.approx(0.9 * (1 - creep / 2), rel=2e-3)
    assert any(note.startswith("unsettled c4_v1.2") for note in notes) == (not settled)


def test_step_not_held():
    t, outp, outn, supply, phase = build()
    window = BY_NAME["c6_v0.3"].measure
    k = int(np.searchsorted(t, (window[0] + window[1]) / 2))
    t, outp, outn, supply = (np.delete(x, k) for x in (t, outp, outn, supply))
    with pytest.raises(osc.StepNotHeld, match=f"point c6_v0.3, the window {window[0] * 1e9:.4f} to "
                                              f"{window[1] * 1e9:.4f} ns"):
        judge(record=(t, outp, outn, supply, None))


# ---- inputs that cannot be judged --------------------------------------------------------------

def test_read_log():
    lc_f_hz, yim = tune.read_log(log_text(), POINTS)
    assert lc_f_hz == LC_F_HZ and len(yim) == 40
    assert yim["c0_v0.0"] == pytest.approx(yim_for(capacitance_for(5.05e9)), rel=1e-8)


@pytest.mark.parametrize("text, why", [
    (log_text(drop=("c7_v0.9",)), "no yim_c7_v0.9"),
    (log_text(drop=tuple(point.name for point in POINTS)), "and 36 more"),
    (log_text().replace("lc_f_hz", "f_hz"), "no lc_f_hz"),
    (log_text(extra="yim_c0_v0.0 = 1e-3\n"), "printed twice"),
    (log_text(extra="yim_c9_v0.0 = 1e-3\n"), "no point for"),
    (log_text(extra="yim_c8_v0.3 = 1e-3\n"), "no point for"),
    (log_text(drop=("c1_v0.3",), extra="yim_c1_v0.3 = 1.2e-3S\n"), "not a number"),
    (log_text(drop=("c1_v0.3",), extra="yim_c1_v0.3 = nan\n"), "not finite"),
    (log_text(drop=("c1_v0.3",), extra="yim_c1_v0.3 1.2e-3\n"), "does not parse"),
    (log_text().replace(f"lc_f_hz = {LC_F_HZ:.6e}", "lc_f_hz = -4.75e9"), "no frequency"),
])
def test_log_refused(text, why):
    with pytest.raises(tune.InputError, match=why):
        tune.read_log(text, POINTS)


def test_run_from_files(tmp_path):
    print("writing a synthetic tune.raw and run.log, then running the post on them")
    values, notes = tune.run(write_run(tmp_path))
    assert values["cover_margin_mhz"] == pytest.approx(50.0, abs=0.1)
    assert values["idd_max_ma"] == pytest.approx(3.0, rel=1e-4)
    assert values["settled_all"] == 1


def test_run_proves_the_seed_alive(tmp_path):
    values, notes = tune.run(write_run(tmp_path))
    print(notes[0])
    assert notes[0].startswith("seed: ")
    assert values["seed_rms_ratio"] == pytest.approx(1.0, abs=0.03)
    assert values["seed_drawn_pct"] == 100


@pytest.mark.parametrize("damage, why", [
    ("held", "drew a new value in 0 %"),
    ("low", "outside 10 %"),
    ("missing", "no seed current"),
    ("no_sigma", "has no seed_sigma_a"),
])
def test_run_fails_on_a_dead_seed(tmp_path, damage, why):
    environ = write_run(tmp_path)
    plot = raw.read_raw(str(tmp_path / "tune.raw"))
    if damage == "held":
        plot[seed_bench.VECTOR] = np.full_like(plot["time"], SEED_SIGMA_A)
    elif damage == "low":
        plot[seed_bench.VECTOR] *= 0.89
    elif damage == "missing":
        del plot[seed_bench.VECTOR]
    if damage == "no_sigma":
        text = (tmp_path / "run.log").read_text()
        (tmp_path / "run.log").write_text(text.replace(seed_bench.SIGMA_NAME, "sigma"))
    else:
        raw.write_raw(str(tmp_path / "tune.raw"), plot)
    with pytest.raises(seed.DeadSeed, match=why):
        tune.run(environ)


def test_run_reads_other_vector_names(tmp_path):
    values, _ = tune.run(write_run(tmp_path, names=("outp", "OUTN", "vdd#branch")))
    assert values["idd_max_ma"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("damage, error, why", [
    ("missing", raw.RawError, "no raw file"),
    ("truncated", raw.RawError, "bytes of binary data"),
    ("garbled", raw.RawError, "no 'Key: value'"),
    ("random", raw.RawError, "tune.raw"),
    ("nan", raw.RawError, "not finite"),
    ("vector", raw.RawError, r"none of i\(vdd\), vdd#branch"),
    ("short", tune.InputError, "before the schedule's last point c7_v1.2 ends"),
    ("log", tune.InputError, "no yim_c2_v0.3"),
    ("no_log", tune.InputError, "no deck log"),
    ("time", tune.InputError, "does not rise"),
    ("temperature", tune.InputError, "not a temperature"),
    ("nan_temperature", tune.InputError, "not a temperature"),
    ("no_folder", tune.InputError, "must be set"),
    ("no_temperature", tune.InputError, "must be set"),
])
def test_run_refuses(tmp_path, damage, error, why):
    record = build()
    environ = write_run(tmp_path)
    path = tmp_path / "tune.raw"
    blob = path.read_bytes()
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(blob[:-1000])
    elif damage == "garbled":
        path.write_bytes(b"not a raw file\n" + blob[30:])
    elif damage == "random":
        path.write_bytes(np.random.default_rng(RNG_SEED).bytes(len(blob)))
    elif damage == "nan":
        path.write_bytes(blob[:start + 8 * 4000] + np.array([np.nan]).tobytes() + blob[start + 8 * 4001:])
    elif damage == "vector":
        t, outp, outn, _, _ = record
        raw.write_raw(str(path), {"time": t, "v(outp)": outp, "v(outn)": outn})
    elif damage == "short":
        t, outp, outn, supply, _ = record
        keep = t < POINTS[-1].end - 1e-9
        raw.write_raw(str(path), {"time": t[keep], "v(outp)": outp[keep], "v(outn)": outn[keep],
                                  "i(vdd)": supply[keep]})
    elif damage == "log":
        (tmp_path / "run.log").write_text(log_text(drop=("c2_v0.3",)))
    elif damage == "no_log":
        (tmp_path / "run.log").unlink()
    elif damage == "time":
        t, outp, outn, supply, _ = record
        t = t.copy()
        t[5000] = t[4999]
        raw.write_raw(str(path), {"time": t, "v(outp)": outp, "v(outn)": outn, "i(vdd)": supply})
    elif damage == "temperature":
        environ["SIGNOFF_TEMP"] = "hot"
    elif damage == "nan_temperature":
        environ["SIGNOFF_TEMP"] = "nan"
    elif damage == "no_folder":
        del environ["SIGNOFF_DIR"]
    elif damage == "no_temperature":
        del environ["SIGNOFF_TEMP"]
    with pytest.raises(error, match=why):
        tune.run(environ)


def test_command_line(tmp_path):
    env = dict(os.environ, **write_run(tmp_path))
    done = subprocess.run([sys.executable, "-m", "plutile.post.tune"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
    assert names[:5] == ["cover_margin_mhz", "idd_max_ma", "amp_min_v", "fft_err_pct", "lc_err_pct"]
    assert {"amp_c0_v", "settled_c7", "settled_all", "f_c7_v1p2_ghz"} <= set(names)
    assert all(" = " in line or line.startswith("# ") for line in lines)
    assert "measured code 7" in done.stderr

    # a step not held fails the whole post, naming the window
    t, outp, outn, supply, rest = build()
    gap = int(round(sum(BY_NAME["c0_v0.3"].measure) / 2 / H))
    cut = [gap, gap + 1]  # two samples out: a 30 ps step, past the deck's 20 ps
    write_run(tmp_path, record=tuple(np.delete(x, cut) for x in (t, outp, outn, supply)) + (rest,))
    done = subprocess.run([sys.executable, "-m", "plutile.post.tune"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    start, end = BY_NAME["c0_v0.3"].measure
    assert "cannot judge" in done.stderr and f"window {start * 1e9:.4f} to {end * 1e9:.4f} ns" in done.stderr


# ---- raw files ----------------------------------------------------------------------------------

def test_raw_ascii_and_binary_agree(tmp_path):
    t = H * np.arange(50)
    columns = {"time": t, "v(outp)": np.sin(1e10 * t), "i(vdd)": -1e-3 * np.cos(1e10 * t)}
    raw.write_raw(str(tmp_path / "b.raw"), columns)
    raw.write_raw(str(tmp_path / "a.raw"), columns, binary=False)
    binary, ascii_ = raw.read_raw(str(tmp_path / "b.raw")), raw.read_raw(str(tmp_path / "a.raw"))
    assert list(binary) == ["time", "v(outp)", "i(vdd)"]
    for name in columns:
        assert np.array_equal(binary[name], columns[name])
        assert np.allclose(ascii_[name], columns[name], rtol=1e-14, atol=0)


@pytest.mark.parametrize("edit, why", [
    (lambda text: text.replace("Flags: real", "Flags: complex"), "only a real plot"),
    (lambda text: text.replace("No. Points: 50", "No. Points: 51"), "need"),
    (lambda text: text.replace("No. Variables: 3", "No. Variables: 4"), "3 variables listed"),
    (lambda text: text.replace("No. Points: 50", "No. Points: fifty"), "not a count"),
    (lambda text: text.replace("\t2\ti(vdd)", "\t2\tv(outp)"), "listed twice"),
    (lambda text: text.replace(" 7\t", " 8\t", 1), "indices"),
    (lambda text: text.replace("Values:\n", ""), "is not '3 NAME TYPE'"),
    (lambda text: text[:text.index("Values:")], "ends before a Binary: or Values: line"),
    (lambda text: text + " 50\t1.0\n", "need"),
    (lambda text: text.replace("e-11", "e-1x", 1), "not a number"),
])
def test_raw_ascii_refused(tmp_path, edit, why):
    t = H * np.arange(50)
    path = str(tmp_path / "a.raw")
    raw.write_raw(path, {"time": t, "v(outp)": np.sin(1e10 * t), "i(vdd)": np.cos(1e10 * t)}, binary=False)
    with open(path) as f:
        text = f.read()
    with open(path, "w") as f:
        f.write(edit(text))
    with pytest.raises(raw.RawError, match=why):
        raw.read_raw(path)


NGSPICE_DECK = """lc ring for the raw reader
vdd vdd 0 1.2
rfeed vdd outn 1k
l1 outp outn 1.8n
c1 outp 0 1.2p
c2 outn 0 1.2p
.ic v(outp)=0.5 v(outn)=0
.control
set num_threads=1
tran 5p 5n 0 5p uic
set filetype=binary
write ring.raw v(outp) v(outn) i(vdd)
set filetype=ascii
write ring_ascii.raw v(outp) v(outn) i(vdd)
quit
.endc
.end
"""


def test_raw_from_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    print("running a 5 ns LC ring in ngspice and reading both its raw files")
    (tmp_path / "ring.sp").write_text(NGSPICE_DECK)
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    binary, ascii_ = raw.read_raw(str(tmp_path / "ring.raw")), raw.read_raw(str(tmp_path / "ring_ascii.raw"))
    assert list(binary) == list(ascii_) == ["time", "v(outp)", "v(outn)", "i(vdd)"]
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18)
    assert binary["time"][-1] == pytest.approx(5e-9)
    assert binary["v(outp)"][0] == pytest.approx(0.5, abs=1e-3)


# ---- stress -------------------------------------------------------------------------------

def spiked_run(tmp_path, at_s, volts, net="xv.xc.g1"):
    """A run whose net (the pair gate G1 unless named) holds 0.6 V but for one 200 ps bump of
    `volts` more at at_s."""
    environ = write_run(tmp_path)
    plot = raw.read_raw(str(tmp_path / "tune.raw"))
    t = plot["time"]
    bump = np.clip(1 - np.abs(t - at_s) / 100e-12, 0, None) * volts
    plot[f"v({net})"] = 0.6 + bump
    raw.write_raw(str(tmp_path / "tune.raw"), plot)
    return environ


def level(net):
    """What write_run holds a net at; OUTP and OUTN at their middle, 0.6 V."""
    return {"0": 0.0, "vdd": 1.2}.get(net, 0.6)


def bias_gate():
    """(net, [devices on it], lowest voltage beside it) of the first gate net outside the tank
    and the pair that no RF cell's device and neither output touches."""
    rf = set(bench.terminal_nets(bench.rf_terminals(terminals()))) | {"vdd", "0"}
    for path, drain, gate, source in terminals():
        if path.startswith(bench.RF_CELLS) or gate in rf:
            continue
        on = [m for m in terminals() if gate in m[1:]]
        beside = {n for m in on for n in m[1:] if n != gate}
        if beside & {"outp", "outn"}:
            continue
        return gate, [m[0] for m in on], min(level(n) for n in beside)
    raise AssertionError("the vco netlist has no gate net outside the tank and the pair")


def test_nominal_stress_against_the_held_levels(tmp_path):
    # every net is held but the outputs, swinging 0.45 V either side of 0.6 V
    values, notes = tune.run(write_run(tmp_path))
    pairs = {tuple(sorted(p[:2])) for p in netlist.stress_pairs(list(terminals()))}
    outputs = {"outp", "outn"}

    def peak(a, b):
        if {a, b} == outputs:
            return 0.9
        return abs(level(a) - level(b)) + (0.45 if outputs & {a, b} else 0.0)

    hand = max(peak(a, b) for a, b in pairs)
    print(values["vstress_max_v"], hand, notes[-1])
    assert values["vstress_max_v"] == pytest.approx(hand, abs=0.01)


@pytest.mark.parametrize("volts", [1.3, 1.6])
def test_stress_of_a_pair_gate_inside_a_measure_window(tmp_path, volts):
    # the pair's |Vgd| is |V(G1) - V(OUTP)|, the bump put where OUTP is lowest, so that it
    # passes the |Vgs| of the bump alone
    t, outp, _, _, _ = build()
    start, end = BY_NAME["c3_v0.6"].measure
    inside = np.flatnonzero((t > start + 1e-9) & (t < end - 1e-9))
    at = t[inside[np.argmin(outp[inside])]]
    environ = spiked_run(tmp_path, at, volts)
    plot = raw.read_raw(str(tmp_path / "tune.raw"))
    near = np.abs(plot["time"] - at) < 100e-12
    sampled = np.max(np.abs(plot["v(xv.xc.g1)"] - plot["v(outp)"])[near])
    values, notes = tune.run(environ)
    assert sampled <= values["vstress_max_v"] < sampled + 0.02
    assert notes[-1].startswith("worst vstress_max_v: xv.xc.xp.")


def test_stress_of_a_device_outside_the_tank_and_the_pair(tmp_path):
    net, devices, low = bias_gate()
    at = sum(BY_NAME["c5_v0.3"].measure) / 2
    values, notes = tune.run(spiked_run(tmp_path, at, 1.5, net))
    print(net, devices, notes[-1])
    assert values["vstress_max_v"] == pytest.approx(0.6 + 1.5 - low, abs=1e-6)
    worst = notes[-1].split(": ", 1)[1].rsplit(" ", 1)[0]
    assert worst in devices and not worst.startswith(bench.RF_CELLS)


@pytest.mark.parametrize("net", ["xv.xc.g1", "bias"])
def test_stress_outside_the_measure_windows_is_left_out(tmp_path, net):
    # the bump falls in the settling time between two measure windows
    nominal_v = tune.run(write_run(tmp_path))[0]["vstress_max_v"]
    at = BY_NAME["c3_v0.6"].start + 2e-9
    values, _ = tune.run(spiked_run(tmp_path, at, 1.9, bias_gate()[0] if net == "bias" else net))
    assert values["vstress_max_v"] == pytest.approx(nominal_v)


@pytest.mark.parametrize("which", ["bias", "vdd"])
def test_missing_net_of_a_device_fails(tmp_path, which):
    environ = write_run(tmp_path)
    plot = raw.read_raw(str(tmp_path / "tune.raw"))
    net = bias_gate()[0] if which == "bias" else "vdd"
    del plot[f"v({net})"]
    raw.write_raw(str(tmp_path / "tune.raw"), plot)
    with pytest.raises(raw.RawError, match=re.escape(f"v({net})")):
        tune.run(environ)


def test_nominal_at_the_deck_step():
    # the same synthetic plan at 20 ps: frequency within 0.2 MHz, amplitude within 0.2 %
    t, outp, outn, supply, _ = build(step=bench.STEP_S)
    lc_f_hz, yim = tune.read_log(log_text(), POINTS)
    values, _ = tune.figures(t, outp - outn, -supply, POINTS, yim, lc_f_hz, TEMP_C, bench.STEP_S)
    assert values["cover_margin_mhz"] == pytest.approx(50.0, abs=0.2)
    assert values["amp_min_v"] == pytest.approx(0.9, rel=2e-3)
