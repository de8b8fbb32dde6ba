"""Wake post-processor on synthetic records"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from plutile.benches import netlist
from plutile.benches import seed as seed_bench
from plutile.benches import wake as bench
from plutile.post import raw, wake

VDD = 1.2
STEP = 20e-12
F_HZ = 5e9
REF = 1.0
# one pair device: its drain is OUTP, its gate follows OUTN, its source sits at 0.3 V;
# one bias device outside the tank and the pair, from VDD to a node at 1 V, its gate on VB
TERMINALS = [("xv.xc.xp.mm1", "outp", "xv.xc.g1", "xv.xc.cs"), ("xv.xb.mm5", "xv.xb.n5", "xv.vb", "vdd")]


def schedule(*kinds):
    """A short schedule: one wake a kind, named w0, w1, ... in order."""
    return bench._timed([(f"w{i}", i % 8, bench.SLOW_END_V, kind, bench.SLEEP_S if kind != "short" else 5e-9)
                         for i, kind in enumerate(kinds)])


def ramp_to(seconds):
    """An envelope that rises linearly to 90 % at `seconds` after EN and to the full amplitude 1 ns later."""
    def shape(s):
        return np.where(s < seconds, 0.9 * REF * s / seconds,
                        np.minimum(REF, 0.9 * REF + 0.1 * REF * (s - seconds) / 1e-9))
    return shape


def exponential(delay, tau):
    """REF (1 - exp(-(s - delay) / tau)) after a delay, 0 before it."""
    def shape(s):
        return np.where(s > delay, REF * (1 - np.exp(-np.maximum(s - delay, 0) / tau)), 0.0)
    return shape


def creeping(s):
    """Reaches 90 % by 50 ns, then creeps up 2 % over the last 100 ns of the record."""
    return np.minimum(0.9 * REF * s / 50e-9, 0.9 * REF) + 0.08 * REF * np.clip((s - 50e-9) / 350e-9, 0, 1)


def dead(s):
    return np.zeros_like(s)


def build(wakes, shapes, spike_in=None, spike_v=0.2, bias_low=None):
    """{vector: samples} of a synthetic record.

    Each wake's envelope is shapes[i](time since EN crosses VDD/2) while EN is
    high and 0 while it is low.  spike_in names a wake in which the pair's gate
    swings spike_v further for one cycle, 150 ns after its EN rise.  Bias nets
    sit at 0 V from cold, at 1 V while EN is high, and decay with 10 ns in sleep.
    The bias device's drain N5 sits at 1 V, but at bias_low (wake, V) for 10 ns
    from 150 ns after that wake's EN rise.
    """
    t = np.arange(0, bench.stop_s(wakes) + STEP / 2, STEP)
    en_t, en_v = zip(*bench._en_pairs(wakes))
    en = VDD * np.interp(t, en_t, en_v)
    envelope, bias, spike = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    n5 = np.ones_like(t)
    for i, w in enumerate(wakes):
        t_en = w.rise + bench.EN_EDGE_S / 2
        on = (t >= t_en) & (t < w.fall)
        envelope[on] = shapes[i](np.maximum(t[on] - t_en, 0))
        # bias nets: 1 V while running, decaying with 10 ns to 0 V once EN falls
        nxt = wakes[i + 1].rise + bench.EN_EDGE_S / 2 if i + 1 < len(wakes) else t[-1] + STEP
        bias[on] = 1.0
        asleep = (t >= w.fall) & (t < nxt)
        bias[asleep] = np.exp(-(t[asleep] - w.fall) / 10e-9)
        if w.name == spike_in:
            start = math.ceil((t_en + 150e-9) * F_HZ) / F_HZ
            spike[(t >= start) & (t < start + 1 / F_HZ)] = spike_v
        if bias_low and w.name == bias_low[0]:
            n5[(t >= t_en + 150e-9) & (t < t_en + 160e-9)] = bias_low[1]
    wave = np.sin(2 * math.pi * F_HZ * t)
    vd = envelope * wave
    plot = {"time": t, "v(outp)": VDD + vd / 2, "v(outn)": VDD - vd / 2, "v(en)": en,
            "v(xv.xc.g1)": 0.7 - 0.975 * vd / 2 - spike * wave, "v(xv.xc.cs)": np.full_like(t, 0.3),
            "v(vdd)": np.full_like(t, VDD), "v(xv.xb.n5)": n5}
    for net in bench.BIAS_NETS:
        plot[f"v({net})"] = bias
    return plot


def judge(wakes, shapes, **extra):
    return wake.figures(build(wakes, shapes, **extra), wakes, TERMINALS, VDD)


# ---- start-up against the bound ---------------------------------------------------

def test_startup_at_299_ns_passes():
    values, notes = judge(schedule("regular"), [ramp_to(299e-9)])
    print(values["startup_max_ns"], notes[0])
    assert values["startup_max_ns"] == pytest.approx(299.0, abs=0.3)
    assert values["startup_max_ns"] < 300


def test_startup_at_301_ns_fails():
    # the last 1 % of the rise falls inside the reference window, which then has not settled:
    # the record length is printed
    values, notes = judge(schedule("regular"), [ramp_to(301e-9)])
    print(values["startup_max_ns"], notes[0])
    assert values["startup_max_ns"] > 300
    assert "unsettled" in notes[0]


def test_startup_past_300_ns_is_measured_when_settled():
    # a record whose envelope settles by the reference window reads its own start-up time
    wakes = schedule("regular")
    values, _ = judge(wakes, [ramp_to(290e-9)])
    assert values["startup_max_ns"] == pytest.approx(290.0, abs=0.3)


def test_startup_of_an_exponential_envelope():
    # 90 % of 1 - exp(-s / tau) is reached at s = tau ln 10: 10 + 20 ln 10 = 56.05 ns after EN
    delay, tau = 10e-9, 20e-9
    values, _ = judge(schedule("regular"), [exponential(delay, tau)])
    hand = (delay + tau * math.log(10)) * 1e9
    print(values["startup_max_ns"], hand)
    assert values["startup_max_ns"] == pytest.approx(hand, abs=0.2)


def test_slow_settling_prints_the_record_length():
    values, notes = judge(schedule("regular"), [creeping])
    print(notes[0])
    assert values["startup_max_ns"] == pytest.approx(bench.ON_S * 1e9 - 0.05, abs=0.01)
    assert "unsettled" in notes[0]


def test_dead_oscillator_prints_the_record_length():
    values, notes = judge(schedule("regular"), [dead])
    assert values["startup_max_ns"] == pytest.approx(bench.ON_S * 1e9 - 0.05, abs=0.01)
    assert values["startup_max_ns"] > 300
    assert "dead" in notes[0]


@pytest.mark.parametrize("order", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_longest_start_up_in_both_orders(order):
    values, notes = judge(schedule("regular", "regular"), [ramp_to(s) for s in order])
    assert values["startup_max_ns"] == pytest.approx(200.0, abs=0.3)
    assert f"worst startup_max_ns: w{order.index(200e-9)}" in notes


def test_extra_wakes_are_judged_apart():
    values, _ = judge(schedule("regular", "fast", "short"), [ramp_to(50e-9), ramp_to(250e-9), ramp_to(120e-9)])
    assert values["startup_max_ns"] == pytest.approx(50.0, abs=0.3)
    assert values["startup_extra_max_ns"] == pytest.approx(250.0, abs=0.3)


def test_enable_prints_its_one_start_up():
    values, _ = judge(schedule("regular"), [ramp_to(80e-9)])
    assert values["startup_ns"] == values["startup_max_ns"]


# ---- stress -------------------------------------------------------------------------

def test_stress_of_the_pair_against_its_waveform():
    # |Vgd| = |0.7 - 0.4875 vd - (1.2 + 0.5 vd)|, so its peak is 0.5 + 0.9875 A
    values, _ = judge(schedule("regular"), [ramp_to(50e-9)])
    assert values["stress_w0_v"] == pytest.approx(0.5 + 0.9875 * REF, abs=0.005)


def test_one_cycle_past_the_stress_limit():
    values, notes = judge(schedule("regular"), [ramp_to(50e-9)], spike_in="w0", spike_v=0.2)
    print(values["vstress_max_v"])
    assert values["vstress_max_v"] > 1.65
    assert values["vstress_max_v"] == pytest.approx(0.5 + 0.9875 * REF + 0.2, abs=0.01)


@pytest.mark.parametrize("spiked", ["w0", "w1"])
def test_greatest_stress_in_both_orders(spiked):
    values, notes = judge(schedule("regular", "regular"), [ramp_to(50e-9)] * 2, spike_in=spiked)
    assert values["vstress_max_v"] == values[f"stress_{spiked}_v"] > 1.65
    assert f"worst vstress_max_v: {spiked}" in notes


@pytest.mark.parametrize("high", ["w0", "w1"])
def test_stress_of_a_device_outside_the_tank_and_the_pair(high):
    # N5 at -0.5 V for 10 ns: the bias device's |Vds| is 1.7 V, its |Vgd| 1.5 V
    values, notes = judge(schedule("regular", "regular"), [ramp_to(50e-9)] * 2, bias_low=(high, -0.5))
    other = "w1" if high == "w0" else "w0"
    assert values["vstress_max_v"] == values[f"stress_{high}_v"] == pytest.approx(1.7)
    assert values[f"stress_{other}_v"] == pytest.approx(0.5 + 0.9875 * REF, abs=0.005)
    assert any(note.startswith(f"wake {high}:") and note.endswith("at xv.xb.mm5 vds") for note in notes)
    assert f"worst vstress_max_v: {high}" in notes


def test_bias_device_peak_is_its_largest_sample():
    # a settling edge, sampled: the parabola through its corner would read 12.5 % of the step high
    wakes = schedule("regular")
    plot = build(wakes, [ramp_to(50e-9)])
    t = plot["time"]
    plot["v(xv.xb.n5)"] = np.where(t < wakes[0].rise + 200e-9, 1.0, -0.6)
    values, notes = wake.figures(plot, wakes, TERMINALS, VDD)
    assert values["stress_w0_v"] == pytest.approx(1.8, abs=1e-9)


def test_peak_refinement_against_the_true_peak():
    # a 5 GHz sine sampled at 20 ps: its crest falls halfway between two samples
    t = np.arange(0, 2e-9, STEP)
    x = np.sin(2 * math.pi * F_HZ * t)
    assert x.max() < 0.96
    assert wake.peak_abs(t, x) == pytest.approx(1.0, abs=0.005)


# ---- discharge before each regular wake -------------------------------------------

def test_discharge_after_a_long_sleep():
    values, _ = judge(schedule("regular", "regular"), [ramp_to(50e-9)] * 2)
    # 1 - exp(-sleep / 10 ns) of the way from the running value to the power-down value
    assert values["discharge_w1_pct"] == pytest.approx(100 * (1 - math.exp(-bench.SLEEP_S / 10e-9)), abs=1e-3)
    assert values["discharge_min_pct"] == values["discharge_w1_pct"]


@pytest.mark.parametrize("slow", ["xv.xb.pg", "xv.xc.det"])
def test_least_discharged_net_is_named(slow):
    wakes = schedule("regular", "regular")
    plot = build(wakes, [ramp_to(50e-9)] * 2)
    t = plot["time"]
    stuck = plot[f"v({slow})"].copy()
    asleep = (t >= wakes[0].fall) & (t < wakes[1].rise + bench.EN_EDGE_S / 2)
    stuck[asleep] = 0.5 + 0.5 * stuck[asleep]
    plot[f"v({slow})"] = stuck
    values, notes = wake.figures(plot, wakes, TERMINALS, VDD)
    # halfway, less the decay that the net still makes towards 0.5 V in the sleep
    assert values["discharge_min_pct"] == pytest.approx(50 * (1 - math.exp(-bench.SLEEP_S / 10e-9)), abs=0.01)
    assert any(slow in note for note in notes)


# ---- inputs that must fail ---------------------------------------------------------

@pytest.mark.parametrize("net", ["v(xv.xb.n5)", "v(vdd)"])
def test_missing_net_of_a_bias_device_fails(net):
    wakes = schedule("regular")
    plot = build(wakes, [ramp_to(50e-9)])
    del plot[net]
    with pytest.raises(raw.RawError, match=net.replace("(", r"\(").replace(")", r"\)")):
        wake.figures(plot, wakes, TERMINALS, VDD)


def test_short_record_fails():
    wakes = schedule("regular")
    plot = build(wakes, [ramp_to(50e-9)])
    keep = plot["time"] < wakes[0].fall - 50e-9
    with pytest.raises(wake.InputError, match="before the last wake"):
        wake.figures({k: v[keep] for k, v in plot.items()}, wakes, TERMINALS, VDD)


def test_en_that_never_rises_fails():
    wakes = schedule("regular")
    plot = build(wakes, [ramp_to(50e-9)])
    plot["v(en)"] = np.zeros_like(plot["time"])
    with pytest.raises(wake.InputError, match="EN does not rise"):
        wake.figures(plot, wakes, TERMINALS, VDD)


def test_missing_rf_net_fails():
    wakes = schedule("regular")
    plot = build(wakes, [ramp_to(50e-9)])
    del plot["v(xv.xc.g1)"]
    with pytest.raises(raw.RawError):
        wake.figures(plot, wakes, TERMINALS, VDD)


def test_command_line_fails_without_a_record(tmp_path):
    (tmp_path / "run.log").write_text("")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "plutile.post.wake", "wake"], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot judge" in done.stderr


def test_command_line_fails_on_a_truncated_record(tmp_path):
    wakes = bench.enable_schedule()
    plot = build(wakes, [ramp_to(50e-9)])
    raw.write_raw(str(tmp_path / "enable.raw"), plot)
    blob = (tmp_path / "enable.raw").read_bytes()
    (tmp_path / "enable.raw").write_bytes(blob[: len(blob) // 2])
    (tmp_path / "run.log").write_text(f"{seed_bench.SIGMA_NAME} = {SEED_SIGMA_A:.5E}\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "plutile.post.wake", "enable"], env=env, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout


# ---- the seed, end to end -------------------------------------------------------------------

SEED_SIGMA_A = 4e-7
ROOT = Path(__file__).resolve().parent.parent


def write_enable_run(folder, damage=None):
    """An enable.raw and run.log in folder: a 50 ns start-up, every MOS terminal net of the vco
    netlist at 0.6 V unless build() drives it, and a live seed of SEED_SIGMA_A unless damaged."""
    wakes = bench.enable_schedule()
    plot = build(wakes, [ramp_to(50e-9)])
    with open(ROOT / bench.NETLIST) as f:
        terminals = netlist.mos_terminals(f.read(), "vco", bench.PORTS, "xv")
    for net in bench.terminal_nets(terminals):
        plot.setdefault(f"v({net})", np.full_like(plot["time"], 0.6))
    t = plot["time"]
    draws = np.random.default_rng(7).standard_normal(int(t[-1] / seed_bench.SAMPLE_S) + 1)
    plot[seed_bench.VECTOR] = SEED_SIGMA_A * draws[(t / seed_bench.SAMPLE_S).astype(int)]
    if damage == "held":
        plot[seed_bench.VECTOR] = np.full_like(t, SEED_SIGMA_A)
    elif damage == "missing":
        del plot[seed_bench.VECTOR]
    raw.write_raw(str(folder / "enable.raw"), plot)
    (folder / "run.log").write_text(f"{seed_bench.SIGMA_NAME} = {SEED_SIGMA_A:.5E}\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}


def test_command_line_proves_the_seed_alive(tmp_path):
    print("writing a synthetic enable record with a live seed")
    done = subprocess.run([sys.executable, "-m", "plutile.post.wake", "enable"], env=write_enable_run(tmp_path),
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    print({k: figures[k] for k in ("startup_ns", "seed_rms_ratio", "seed_drawn_pct")})
    assert float(figures["startup_ns"]) == pytest.approx(50.0, abs=0.3)
    assert float(figures["seed_rms_ratio"]) == pytest.approx(1.0, abs=0.05)
    assert float(figures["seed_drawn_pct"]) == 100


@pytest.mark.parametrize("damage, why", [("held", "drew a new value in 0 %"), ("missing", "no seed current")])
def test_command_line_fails_on_a_dead_seed(tmp_path, damage, why):
    done = subprocess.run([sys.executable, "-m", "plutile.post.wake", "enable"],
                          env=write_enable_run(tmp_path, damage), cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1 and done.stdout == ""
    assert why in done.stderr
