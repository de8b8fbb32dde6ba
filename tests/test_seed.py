"""Noise seed: its density, its sigma and the live-seed check"""
import copy
import json
import math
import shutil
import subprocess

import numpy as np
import pytest
from scipy import signal

from plutile import cells
from plutile.benches import seed as bench
from plutile.post import raw, seed

SIGMA = 1e-6
STEP_S = 20e-12


def held_record(sigma=SIGMA, length_s=400e-9, hold_s=bench.SAMPLE_S, seed_value=3):
    """(t, current) of Gaussian samples of sigma held for hold_s, on a 20 ps grid with the
    sample edges as extra points, the way ngspice records a trrandom source."""
    rng = np.random.default_rng(seed_value)
    draws = rng.standard_normal(int(round(length_s / hold_s)))
    draws *= sigma / np.sqrt(np.mean(draws ** 2))
    grid = np.arange(0, length_s + STEP_S / 2, STEP_S)
    edges = np.arange(0, length_s, hold_s) + 1e-13
    t = np.unique(np.concatenate([grid, edges]))
    index = np.minimum((np.maximum(t - 1e-13, 0) // hold_s).astype(int), len(draws) - 1)
    return t, draws[index]


def log(sigma=SIGMA):
    return f"Circuit: a bench\n{bench.SIGMA_NAME} = {sigma:.5E}\n"


# ---- the held-sample density against ngspice and its closed form ----------------------------

def test_held_density_against_its_closed_form():
    # sigma 1 A, 100 ps: 2 x 1e-10 x (sin(pi/2) / (pi/2))^2 = 8.1057e-11 A^2/Hz at 5 GHz
    closed_form = 2 * 1e-10 * (1 / (math.pi / 2)) ** 2
    print(bench.held_density(1.0, 5e9), closed_form)
    assert bench.held_density(1.0, 5e9, 100e-12) == pytest.approx(8.1057e-11, rel=1e-4)
    assert bench.held_density(1.0, 5e9, 100e-12) == pytest.approx(closed_form, rel=1e-12)


def run_trrandom(folder, sample="100p", stop="4u"):
    """A trrandom current of sigma 1 A into 1 ohm, recorded at the benches' 20 ps step."""
    deck = folder / "seed.sp"
    deck.write_text(f"""* trrandom record
R1 a 0 1
Vseed a b dc 0
Inoise 0 b dc 0 trrandom(2 {sample} 0 1 0)
.save i(vseed)
.control
set num_threads=1
set rndseed=7
tran 20p {stop} 0 20p
set filetype=binary
write seed.raw i(vseed)
.endc
.end
""")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", "seed.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    plot = raw.read_raw(str(folder / "seed.raw"))
    return raw.vector(plot, "time"), raw.vector(plot, "i(vseed)")


@pytest.fixture(scope="module")
def ngspice_record(tmp_path_factory):
    print("running a 4 us trrandom record in ngspice")
    return run_trrandom(tmp_path_factory.mktemp("seed"))


def test_spectrum_of_a_simulated_record(ngspice_record):
    t, current = ngspice_record

    # hold each recorded value until the next point, on a 5 ps grid
    dt = 5e-12
    grid = np.arange(0, t[-1], dt)
    held = current[np.searchsorted(t, grid, side="right") - 1]
    f, density = signal.welch(held, fs=1 / dt, nperseg=400, detrend=False)
    band = (f >= 4.3e9) & (f <= 5.9e9)
    assert band.sum() >= 3
    for f_hz, measured in zip(f[band], density[band]):
        formula = bench.held_density(1.0, f_hz, 100e-12)
        print(f"{f_hz / 1e9:.2f} GHz: {measured:.4g} against {formula:.4g} A^2/Hz")
        assert measured == pytest.approx(formula, rel=0.15)


def test_a_simulated_record_is_live(ngspice_record):
    t, current = ngspice_record
    live = seed.check(t, current, 1.0)
    print(live)
    assert live["drawn_share"] == 1.0
    assert live["rms_ratio"] == pytest.approx(1.0, abs=0.03)


def test_a_simulated_record_at_50_ps_samples_is_dead(tmp_path):
    # samples of 50 ps under a 20 ps step: ngspice draws only now and then
    t, current = run_trrandom(tmp_path, sample="50p", stop="100n")
    with pytest.raises(seed.DeadSeed, match="drew a new value"):
        seed.check(t, current, 1.0, 50e-12)


# ---- the live-seed check on synthetic records -----------------------------------------------

def plot_of(t, current, name=bench.VECTOR):
    return {"time": t, name: current}


def test_a_live_record_passes():
    values, notes = seed.figures(plot_of(*held_record()), log())
    print(values, notes)
    assert values["seed_rms_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert values["seed_rms_ua"] == pytest.approx(1.0, rel=1e-9)
    assert values["seed_drawn_pct"] == 100


def test_the_branch_name_is_read_too():
    values, _ = seed.figures(plot_of(*held_record(), name=f"{bench.SENSE}#branch"), log())
    assert values["seed_drawn_pct"] == 100


def test_a_seed_that_holds_one_value_fails():
    t, _ = held_record()
    with pytest.raises(seed.DeadSeed, match="drew a new value in 0 %"):
        seed.figures(plot_of(t, np.full_like(t, SIGMA)), log())


def test_a_seed_drawing_every_other_period_fails():
    t, current = held_record(hold_s=2 * bench.SAMPLE_S)
    with pytest.raises(seed.DeadSeed, match="drew a new value"):
        seed.figures(plot_of(t, current), log())


@pytest.mark.parametrize("scale, live", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_rms_just_past_each_bound(scale, live):
    t, current = held_record()
    if live:
        values, _ = seed.figures(plot_of(t, scale * current), log())
        assert values["seed_rms_ratio"] == pytest.approx(scale, rel=1e-9)
    else:
        with pytest.raises(seed.DeadSeed, match="outside 10 %"):
            seed.figures(plot_of(t, scale * current), log())


def test_a_missing_seed_vector_fails():
    t, current = held_record()
    with pytest.raises(seed.DeadSeed, match="no seed current"):
        seed.figures({"time": t, "v(outp)": current}, log())


@pytest.mark.parametrize("text, why", [
    ("Circuit: a bench\n", "has no seed_sigma_a"),
    (log() + log(), "printed 2 times"),
    (f"{bench.SIGMA_NAME} = nan\n", "holds no sigma"),
    (f"{bench.SIGMA_NAME} = -1e-6\n", "holds no sigma"),
    (f"{bench.SIGMA_NAME} = 1e-6 A\n", "holds no sigma"),
    (f"{bench.SIGMA_NAME} =\n", "holds no sigma"),
])
def test_a_garbled_sigma_line_fails(text, why):
    with pytest.raises(seed.DeadSeed, match=why):
        seed.figures(plot_of(*held_record()), text)


def test_a_record_shorter_than_two_periods_fails():
    t = np.array([0.0, 20e-12, 40e-12])
    with pytest.raises(seed.DeadSeed, match="shorter than two sample periods"):
        seed.check(t, np.array([0.0, 1e-6, 1e-6]), SIGMA)


# ---- the sigma that the benches apply ---------------------------------------------------------

def sized():
    with open(cells.SIZES_PATH) as f:
        return json.load(f)


TEMPS = bench.corner_temperatures()


def test_sigma_is_at_most_thermal_everywhere_and_near_it_at_the_startup_point():
    sizes = sized()
    sigma = bench.sigma_a(sizes, TEMPS)
    shares = bench.ratios(sizes, TEMPS, sigma)
    worst = max(shares, key=shares.get)
    print(f"sigma {sigma:.4g} A; most {shares[worst]:.4f} at {worst}; "
          f"{shares[bench.STARTUP_POINT]:.4f} at {bench.STARTUP_POINT}")
    assert max(shares.values()) <= 1.0
    assert max(shares.values()) > 0.999
    assert shares[bench.STARTUP_POINT] >= 0.5
    assert f"{sigma:.4g}" in cells.bench_params()


def test_one_point_from_the_formula():
    # tt, code 0, Vtune 0: 4kT/R_p at 27 C against 2 sigma^2 ts sinc^2(pi f ts)
    sizes = sized()
    point = sizes["amplitude"]["tt"]["codes"]["0"]["least_c"]
    f, r_p = point["f_ghz"] * 1e9, point["r_p_nogds_ohm"]
    x = math.pi * f * 100e-12
    formula = 2 * SIGMA ** 2 * 100e-12 * (math.sin(x) / x) ** 2 / (4 * 1.380649e-23 * 300.15 / r_p)
    assert bench.ratios(sizes, TEMPS, SIGMA)[("tt", 0, "least_c")] == pytest.approx(formula, rel=1e-9)


def with_share(sizes, key, factor):
    """A copy whose point `key` has R_p set for `factor` times the greatest unit density share of
    the other points."""
    other = copy.deepcopy(sizes)
    unit = bench.ratios(sizes, TEMPS, 1.0)
    own = unit.pop(key)
    corner, code, end = key
    point = other["amplitude"][corner]["codes"][str(code)][end]
    point["r_p_nogds_ohm"] *= factor * max(unit.values()) / own
    return other


@pytest.mark.parametrize("share, fails", [(0.49, True), (0.51, False)])
def test_startup_share_just_past_its_bound(share, fails):
    sizes = with_share(sized(), bench.STARTUP_POINT, share)
    if fails:
        with pytest.raises(ValueError, match="under 0.5"):
            bench.sigma_a(sizes, TEMPS)
    else:
        sigma = bench.sigma_a(sizes, TEMPS)
        assert bench.ratios(sizes, TEMPS, sigma)[bench.STARTUP_POINT] == pytest.approx(share, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1.05, 1.1), (1.1, 1.05)])
def test_the_bound_is_the_greatest_density_in_both_orders(first, second):
    # two points raised over every other: sigma follows the greater
    one, two = ("tt", 0, "least_c"), ("slow", 5, "most_c")
    sizes = sized()
    unit = bench.ratios(sizes, TEMPS, 1.0)
    base = max(share for key, share in unit.items() if key not in (one, two))
    for (corner, code, end), factor in ((one, first), (two, second)):
        sizes["amplitude"][corner]["codes"][str(code)][end]["r_p_nogds_ohm"] *= factor * base / unit[(corner, code, end)]
    sigma = bench.sigma_a(sizes, TEMPS)
    shares = bench.ratios(sizes, TEMPS, sigma)
    worst = max(shares, key=shares.get)
    print(worst, shares[one], shares[two])
    assert worst == (one if first > second else two)
    assert 0.999 < shares[worst] <= 1.0
    assert shares[one if worst == two else two] == pytest.approx(min(first, second) / max(first, second), rel=1e-3)


def test_sizes_without_the_startup_point_fail():
    sizes = sized()
    del sizes["amplitude"]["cold_highr"]
    with pytest.raises(ValueError, match="no point"):
        bench.sigma_a(sizes, TEMPS)


def test_a_corner_without_a_temperature_fails():
    temps = dict(TEMPS)
    del temps["fast"]
    with pytest.raises(ValueError, match="no temperature"):
        bench.sigma_a(sized(), temps)


def test_a_garbled_r_p_fails():
    sizes = sized()
    sizes["amplitude"]["tt"]["codes"]["3"]["most_c"]["r_p_nogds_ohm"] = 0.0
    with pytest.raises(ValueError, match="not a resistance"):
        bench.sigma_a(sizes, TEMPS)
