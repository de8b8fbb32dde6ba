"""Tests of the sizing"""
import copy
import json
import math
import os
import subprocess
import sys

import pytest

from plutile.sizing import __main__ as sizing_main
from plutile.sizing import amplitude as amp
from plutile.sizing import check_tank as ct
from plutile.sizing import tank as tk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STUB_SCRIPT = os.path.join(ROOT, "tests", "cases", "sizing", "make_stub.py")
STUB_PREFIX = "tests/cases/sizing/make_stub.py"
COMMITTED = os.path.join(ROOT, "design", "vco.sizes.json")
EPS = 1e-4


# ---- fixtures -------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def stub_paths(tmp_path_factory):
    d = tmp_path_factory.mktemp("stub")
    five, cross = str(d / "devices_stub.json"), str(d / "crossings_stub.json")
    subprocess.run([sys.executable, STUB_SCRIPT, five, "--crossings", cross], cwd=d, check=True)
    return five, cross


@pytest.fixture(scope="module")
def stub_raw(stub_paths):
    with open(stub_paths[0]) as f:
        return json.load(f)


@pytest.fixture(scope="module")
def stub_tables(stub_paths):
    return tk.load_tables(stub_paths[0], generator_prefix=STUB_PREFIX)


@pytest.fixture(scope="module")
def stub_design(stub_tables):
    return tk.size_tank(stub_tables)


@pytest.fixture(scope="module")
def committed():
    with open(COMMITTED) as f:
        return json.load(f)


def write_json(tmp_path, data, name="t.json"):
    p = tmp_path / name
    p.write_text(json.dumps(data))
    return str(p)


# ---- bounds just inside and just outside -----------------------------------------------------
def ranges_spanning(lo_hz, hi_hz):
    """Two overlapping code ranges that cover lo..hi."""
    mid = 0.5 * (lo_hz + hi_hz)
    return [(mid - 1e6, hi_hz), (lo_hz, mid + 1e6)]


def test_band_bound_low_end():
    lo, hi = tk.BAND_LO_HZ, tk.BAND_HI_HZ
    assert tk.band_ends_ok(ranges_spanning(lo - 1e3, hi + 1e6))
    assert not tk.band_ends_ok(ranges_spanning(lo + 1e3, hi + 1e6))
    assert tk.BOUNDS["band"].ok(tk.cover_margin_hz(ranges_spanning(lo - 1e3, hi + 1e3)) / 1e6)
    assert not tk.BOUNDS["band"].ok(tk.cover_margin_hz(ranges_spanning(lo + 1e3, hi + 1e6)) / 1e6)


def test_band_bound_high_end():
    lo, hi = tk.BAND_LO_HZ, tk.BAND_HI_HZ
    assert tk.band_ends_ok(ranges_spanning(lo - 1e6, hi + 1e3))
    assert not tk.band_ends_ok(ranges_spanning(lo - 1e6, hi - 1e3))
    assert not tk.BOUNDS["band"].ok(tk.cover_margin_hz(ranges_spanning(lo - 1e6, hi - 1e3)) / 1e6)


def test_band_design_margin_each_end():
    m = tk.BAND_MARGIN_FRAC
    lo, hi = tk.BAND_LO_HZ * (1 - m), tk.BAND_HI_HZ * (1 + m)
    assert tk.band_ends_ok(ranges_spanning(lo - 1e3, hi + 1e3), m)
    assert not tk.band_ends_ok(ranges_spanning(lo + 1e3, hi + 1e3), m)
    assert not tk.band_ends_ok(ranges_spanning(lo - 1e3, hi - 1e3), m)


def test_a_gap_between_codes_cuts_the_span():
    # covered 4.4-4.7 and 4.701-5.1 GHz: the span around 4.75 stops at 4.701 GHz
    ranges = [(4.4e9, 4.7e9), (4.701e9, 5.1e9)]
    below, above = tk.cover_reach_hz(ranges)
    assert below == pytest.approx(4.5e9 - 4.701e9)
    assert above == pytest.approx(0.1e9)
    assert tk.cover_margin_hz(ranges) < 0
    assert tk.overlaps_hz(ranges)[0] == pytest.approx(-1e6)
    # the centre itself uncovered: the span is empty
    assert tk.cover_margin_hz([(4.0e9, 4.7e9), (4.8e9, 5.5e9)]) == pytest.approx(-0.25e9)


def test_var_to_step_bound():
    lo = tk.BOUNDS["varactor_range"].lo
    assert lo == 1.2
    assert tk.BOUNDS["varactor_range"].ok(tk.var_to_step((lo + EPS) * 50e-15, 50e-15))
    assert not tk.BOUNDS["varactor_range"].ok(tk.var_to_step((lo - EPS) * 50e-15, 50e-15))
    with pytest.raises(ValueError):
        tk.var_to_step(1e-15, 0.0)


def test_amplitude_floor_bound():
    assert amp.floor_ok(0.8 + EPS)
    assert amp.floor_ok(0.8)
    assert not amp.floor_ok(0.8 - EPS)


def test_floor_current_is_the_bound(stub_tables, stub_design):
    """The floor current gives 0.8 V; a hair less current misses the floor, a hair more holds it."""
    tank = stub_design[0]
    slow = stub_tables["slow"]
    i_most = tank.vtune_ends(slow)[1]
    i_floor = amp.tail_for_amplitude_a(0.8, tank, slow, 7, i_most)
    for scale, ok in ((1 + EPS, True), (1 - EPS, False)):
        i = i_floor * scale
        v = amp.amplitude_v(i, amp.losses(tank, slow, 7, i_most, i)["r_p_ohm"])
        assert amp.floor_ok(v) is ok


def test_stress_ceiling_bound():
    # VDD - VB = 0.66 V leaves 0.99 V of differential swing under 1.65 V of |Vgd|
    assert amp.VDD_MINUS_VB_V == pytest.approx(0.66)
    assert amp.pair_vgd_peak_v(0.99) == pytest.approx(1.65)
    assert amp.stress_ok(amp.pair_vgd_peak_v(0.99 - EPS))
    assert not amp.stress_ok(amp.pair_vgd_peak_v(0.99 + EPS))


def test_ceiling_current_is_the_bound(stub_tables, stub_design):
    tank = stub_design[0]
    fast = stub_tables["fast"]
    v_ceil, which, limits = amp.v_ceiling_v(tank, fast)
    assert which == "pair_vgd" and v_ceil == pytest.approx(1.65 - amp.VDD_MINUS_VB_V)
    i_least = tank.vtune_ends(fast)[0]
    i_ceil = amp.tail_for_amplitude_a(v_ceil, tank, fast, 0, i_least, 0.0, False)
    r_p = amp.losses(tank, fast, 0, i_least)["r_p_ohm"]
    assert amp.stress_ok(amp.pair_vgd_peak_v(amp.amplitude_v(i_ceil * (1 - EPS), r_p, 0.0)))
    assert not amp.stress_ok(amp.pair_vgd_peak_v(amp.amplitude_v(i_ceil * (1 + EPS), r_p, 0.0)))


def test_current_budget_bound():
    assert amp.supply_ok(4.0 - EPS)
    assert amp.supply_ok(4.0)
    assert not amp.supply_ok(4.0 + EPS)


def test_startup_margin_bound():
    assert amp.startup_ok(amp.STARTUP_GAIN_MIN + EPS)
    assert not amp.startup_ok(amp.STARTUP_GAIN_MIN - EPS)


def test_the_bounds_are_the_locked_rows():
    b = tk.BOUNDS
    assert (b["band"].lo, b["varactor_range"].lo, b["supply_current"].hi, b["amplitude"].lo,
            b["device_stress"].hi) == (0, 1.2, 4.0, 0.8, 1.65)


@pytest.mark.parametrize("drop", ["4.5 to 5.0 GHz", "4.75 GHz"])
def test_limits_lacking_either_band_phrase_are_refused(tmp_path, drop):
    text = open(tk.LIMITS_PATH).read()
    assert text.count(drop) >= 1
    path = tmp_path / "vco.limits.toml"
    path.write_text(text.replace(drop, "somewhere"))
    with pytest.raises(tk.TableError, match="band row"):
        tk.read_limits(str(path))


def test_equations():
    assert amp.sinc_factor(0.0) == 1.0                                   # eq. 1.18
    assert amp.sinc_factor(math.pi / 2) == pytest.approx(2 / math.pi)    # class B
    # eq. 2.3 is the class-B drive: A = (2/pi) I R_p
    assert amp.amplitude_v(amp.rael_abidi_current_a(0.8, 400.0), 400.0, math.pi / 2) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        amp.sinc_factor(-0.1)


# ---- missing or garbled device tables --------------------------------------------------------
def test_missing_table(tmp_path):
    with pytest.raises(tk.TableError, match="cannot read the device tables"):
        tk.load_tables(str(tmp_path / "nothing.json"))


def test_not_json(tmp_path):
    p = tmp_path / "bad.json"
    p.write_text("{ not json")
    with pytest.raises(tk.TableError, match="not JSON"):
        tk.load_tables(str(p))


def test_the_stub_is_refused_by_default(stub_paths):
    """The product's loader takes only the device tables' generator: the stub never reaches it."""
    with pytest.raises(tk.TableError, match="generator"):
        tk.load_tables(stub_paths[0])
    assert tk.DEVICES_PATH == os.path.join(ROOT, "design", "devices.json")


@pytest.mark.parametrize("mutate,match", [
    (lambda d: d["corners"]["slow"]["switch"].pop("ron_ohm_um"), "ron_ohm_um"),
    (lambda d: d["corners"].pop("fast"), "fast"),
    (lambda d: d["corners"]["tt"]["nmos"]["gm_s_per_um"].pop(), "gm_s_per_um"),
    (lambda d: d["corners"]["tt"]["nmos"]["id_a_per_um"].reverse(), "id_a_per_um"),
    (lambda d: d["corners"]["slow"].__setitem__("vdd_v", 1.2), "corner slow"),
    (lambda d: d["corners"]["tt"]["varactor"]["c_f_per_um2"]["0.2"].pop(), "c_f_per_um2"),
    (lambda d: d["corners"]["tt"].__setitem__("cmim_f_per_um2", -1e-15), "cmim_f_per_um2"),
    (lambda d: d["corners"]["tt"]["varactor"].__setitem__("vtune_v", [0.0, 0.1]), "vtune_v"),
])
def test_garbled_table(tmp_path, stub_raw, mutate, match):
    d = copy.deepcopy(stub_raw)
    mutate(d)
    with pytest.raises(tk.TableError, match=match):
        tk.load_tables(write_json(tmp_path, d), generator_prefix=STUB_PREFIX)


def test_nan_in_table(tmp_path, stub_paths):
    text = open(stub_paths[0]).read().replace('"cmim_f_per_um": 4e-17', '"cmim_f_per_um": NaN', 1)
    assert "NaN" in text
    p = tmp_path / "nan.json"
    p.write_text(text)
    with pytest.raises(tk.TableError, match="not a finite number"):
        tk.load_tables(str(p), generator_prefix=STUB_PREFIX)


def test_outside_the_nmos_table(stub_tables):
    with pytest.raises(tk.TableError, match="outside the table"):
        stub_tables["tt"].nmos_at_id(1.0)


def test_command_fails_cleanly_without_a_table(tmp_path, capsys):
    rc = sizing_main.main(["--devices", str(tmp_path / "none.json"), "--crossings", "none",
                           "--out", str(tmp_path / "out.json")])
    assert rc == 1
    assert "cannot read the device tables" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_spiral_refusals():
    tk.check_spiral(8.0, 2.1, 150.0, 2)
    tk.check_spiral(15.0, 2.1, 150.0, 2)
    for args, name in (((15.0, 2.1, 149.99, 2), "d_um"), ((7.99, 2.1, 200.0, 2), "w_um"),
                       ((15.01, 2.1, 200.0, 2), "w_um"), ((10.0, 2.09, 200.0, 2), "s_um"),
                       ((10.0, 2.1, 200.0, 3), "turns"), ((10.0, 2.1, 200.0, 4), "turns")):
        with pytest.raises(ValueError, match=name):
            tk.check_spiral(*args)


# ---- picks follow the value, not the position ------------------------------------------------
@pytest.mark.parametrize("worst,want", [("min", "b"), ("max", "a")])
def test_pick_both_orders(worst, want):
    assert tk.pick({"a": 2.0, "b": 1.0}, worst) == (want, {"a": 2.0, "b": 1.0}[want])
    assert tk.pick({"b": 1.0, "a": 2.0}, worst) == (want, {"a": 2.0, "b": 1.0}[want])
    flipped = {"a": 1.0, "b": 2.0}
    other = "a" if want == "b" else "b"
    assert tk.pick(flipped, worst)[0] == other
    assert tk.pick(dict(reversed(list(flipped.items()))), worst)[0] == other


def test_covered_span_ignores_order():
    ranges = [(4.9e9, 5.3e9), (4.3e9, 4.6e9), (4.55e9, 4.95e9)]
    assert tk.covered_span_hz(ranges) == tk.covered_span_hz(list(reversed(ranges))) == (4.3e9, 5.3e9)


def test_choose_vg_follows_the_curve(stub_tables):
    """Swap the curves of two gate biases: the choice follows the better curve."""
    vg0, _ = tk.choose_vg(stub_tables)
    tables = copy.deepcopy(stub_tables)
    others = [v for v in (0.4, 0.6) if v != vg0]
    assert others
    other = others[0]
    for c in tables.values():
        c.var_c[round(vg0, 6)], c.var_c[round(other, 6)] = c.var_c[round(other, 6)], c.var_c[round(vg0, 6)]
    assert tk.choose_vg(tables)[0] == other


def test_worse_than_in_both_orders():
    locked = {"a": dict.fromkeys(sizing_main.FIGURES, 1.0), "b": dict.fromkeys(sizing_main.FIGURES, 2.0)}
    others = {"x": dict.fromkeys(sizing_main.FIGURES, 0.5), "y": dict.fromkeys(sizing_main.FIGURES, 2.5)}
    for order in (others, dict(reversed(list(others.items())))):
        out = sizing_main.worse_than(locked, order)
        assert out["cover_margin_mhz"]["locked_worst"] == {"corner": "a", "value": 1.0}
        assert out["cover_margin_mhz"]["worse"] == {"x": 0.5}
        assert out["i_floor_max_ma"]["locked_worst"] == {"corner": "b", "value": 2.0}
        assert out["i_floor_max_ma"]["worse"] == {"y": 2.5}
    swapped = sizing_main.worse_than({"a": locked["b"], "b": locked["a"]}, others)
    assert swapped["cover_margin_mhz"]["locked_worst"]["corner"] == "b"


def test_amplitude_plan_picks_by_value(stub_tables, stub_design):
    """The worst corner of each figure is the same whichever order the corners come in."""
    tank = stub_design[0]
    _, per1, ctl1 = amp.amplitude_plan(tank, stub_tables)
    rev = dict(reversed(list(stub_tables.items())))
    _, per2, ctl2 = amp.amplitude_plan(tank, rev)
    assert ctl1 == ctl2
    assert ctl1["bias_budget_corner"] == tk.pick({n: p["bias_budget_ma"] for n, p in per1.items()}, "min")[0]
    assert ctl1["fixed_tail_floor_corner"] == tk.pick({n: p["i_floor_max_ma"] for n, p in per1.items()}, "max")[0]


# ---- the design procedure on the stub: it meets its own targets --------------------------------
def test_stub_design_meets_its_targets(stub_tables, stub_design):
    tank, notes, band = stub_design
    assert tank.spiral.geom.turns == 2 and tank.spiral.geom.d_um >= tk.SPIRAL_D_MIN_UM
    assert tk.SPIRAL_L_NH[0] <= tank.spiral.l_h * 1e9 <= tk.SPIRAL_L_NH[1]
    for name, b in band.items():
        assert b["reach_below_hz"] >= tk.BAND_MARGIN_FRAC * tk.BAND_LO_HZ - 1e3, name
        assert b["reach_above_hz"] >= tk.BAND_MARGIN_FRAC * tk.BAND_HI_HZ, name
        assert b["var_to_step"] >= tk.VAR_TO_STEP_TARGET - 1e-9, name
        assert min(b["overlaps_hz"].values()) > 0, name
    # the bank's switch holds its loss at the floor to the target of eq. 1.27
    slow = stub_tables["slow"]
    f = notes["f_floor_hz"]
    g_switch = tank.y_bank(slow, f, 7).real
    assert g_switch <= tank.spiral.g_par_s(f, slow.temp_c) / tk.BANK_Q_OVER_QL * 1.2


def test_stub_startup_holds_at_the_wake_current(stub_tables, stub_design):
    _, per, ctl = amp.amplitude_plan(stub_design[0], stub_tables)
    assert ctl["startup_gain_min"] >= amp.STARTUP_GAIN_MIN - 1e-6 or \
        ctl["i_full_scale_ma"] >= 0.99 * min(c.nmos["id_a_per_um"][-1] for c in stub_tables.values()) * stub_design[0].pair_w_um * 2e3
    assert ctl["i_full_scale_ma"] >= ctl["i_reg_top_ma"] - 1e-9


def test_frequency_agrees_with_the_exact_resonance(committed):
    """f = 1/(2 pi sqrt(L C)) with the winding's L and the SRF's C against the zero of Im(Y)
    of the full spiral model with the same C outside it (the committed sizes, the real tables):
    the spiral's C counted once."""
    from scipy.optimize import brentq
    from plutile.model import spiral as sm
    tables = tk.load_tables()
    tt = tables["tt"]
    tank = tk.Tank.from_sizes(committed, tt)
    for code in (0, 7):
        for i in (0, len(tt.vtune_v) - 1):
            f = tank.f_hz(tt, code, i)
            assert f / 1e9 == pytest.approx(
                committed["tank"]["tt"]["band"]["codes"][str(code)]["f_ghz_at_vtune"][f"{tt.vtune_v[i]:g}"], rel=1e-5)
            c_out = tank.c_tank_f(tt, f, code, i) - tank.spiral.c_self_f

            def im_y(x):
                return (1.0 / sm.impedance(x, 27.0, tank.spiral.geom)).imag + 2 * math.pi * x * c_out
            f_exact = brentq(im_y, 0.8 * f, 1.2 * f)
            assert abs(f / f_exact - 1) < 0.005, (code, i, f, f_exact)


def test_dump_is_six_figures_and_sorted():
    text = tk.dump_json({"b": 1.23456789, "a": {"y": 2, "x": 1e-20 / 3}})
    assert text.index('"a"') < text.index('"b"')
    assert '"b": 1.23457' in text and "3.33333e-21" in text


# ---- make sizes reproduces the committed file -------------------------------------------------
def test_make_sizes_reproduces_the_committed_file(tmp_path):
    out = tmp_path / "vco.sizes.json"
    assert sizing_main.main(["--out", str(out)]) == 0
    assert out.read_bytes() == open(COMMITTED, "rb").read(), \
        "design/vco.sizes.json differs from the code's output: run `make sizes`"


def test_committed_file_meets_the_targets(committed):
    assert committed["generator"].startswith("python -m plutile.sizing (make sizes)")
    m = committed["margins"]
    assert m["band_reach_below_mhz"]["value"] >= tk.BAND_MARGIN_FRAC * tk.BAND_LO_HZ / 1e6 - 1e-3
    assert m["band_reach_above_mhz"]["value"] >= tk.BAND_MARGIN_FRAC * tk.BAND_HI_HZ / 1e6
    assert m["var_to_step"]["value"] >= tk.VAR_TO_STEP_TARGET - 1e-4
    assert m["bias_budget_ma"]["value"] >= 0
    assert committed["crossings"]["combinations"] == 80
    sp = committed["sizes"]["spiral"]
    assert sp["turns"] % 2 == 0 and sp["d_um"] >= 150
    assert committed["sizes"]["vmid"]["over_vdd"] == 0.5


# ---- the second calculation -------------------------------------------------------------------
def test_agree_just_inside_and_past_two_percent():
    assert ct.agree(1.0199e9, 1e9)[1]
    assert not ct.agree(1.0201e9, 1e9)[1]
    assert ct.agree(0.9801e9, 1e9)[1]
    assert not ct.agree(0.9799e9, 1e9)[1]
    with pytest.raises(ValueError):
        ct.agree(float("nan"), 1e9)


def test_peak_of_a_parabola_and_an_edge():
    freqs = [4.0e9 + 1e6 * k for k in range(101)]
    z = [500.0 - ((f - 4.0503e9) / 1e6) ** 2 for f in freqs]
    f_pk, z_pk = ct.peak(freqs, z)
    assert f_pk == pytest.approx(4.0503e9, abs=1.0) and z_pk == pytest.approx(500.0, abs=1e-6)
    with pytest.raises(ct.CheckError, match="edge"):
        ct.peak(freqs, list(range(101)))


def test_check_tank_runs_ngspice_once(tmp_path):
    rows = ct.check(COMMITTED, str(tmp_path))
    assert [r["name"] for r in rows] == ["code0_vtune0", "code0_vtune1p2", "code7_vtune0", "code7_vtune1p2"]
    for r in rows:
        assert r["ok"], r


# ---- the fixed capacitor's window (R14) ------------------------------------------------------
def _tank_with_cfix(committed, tables, side_um):
    tank = tk.Tank.from_sizes(committed, tables["tt"])
    tank.cfix_side_um = side_um
    return tank


@pytest.mark.parametrize("kvco_code", [0, 7])
def test_kvco_is_the_slope_of_f(committed, kvco_code):
    tables = tk.load_tables()
    tt = tables["tt"]
    tank = tk.Tank.from_sizes(committed, tt)
    k = tk.kvco_mhz_per_v(tank, tt)[kvco_code]
    f = committed["tank"]["tt"]["band"]["codes"][str(kvco_code)]["f_ghz_at_vtune"]
    assert k["mean"] == pytest.approx((f["1.2"] - f["0"]) * 1e3 / 1.2, rel=1e-4)
    assert k["mean"] < 0 and abs(k["steepest"]) >= abs(k["mean"])


def test_codes_in_band_counts_overlap_only():
    ranges = {0: (5.01e9, 5.3e9), 1: (4.9e9, 5.1e9), 2: (4.4e9, 4.6e9), 3: (4.2e9, 4.49e9)}
    assert tk.codes_in_band(ranges) == 2


def test_committed_cfix_lies_in_its_window(committed):
    lo, hi = tk.cfix_window_hz()
    m = committed["margins"]["cfix_reach_above_mhz"]
    assert lo / 1e6 <= m["value"] <= hi / 1e6
    assert committed["sizes"]["cfix"]["count"] == tk.CFIX_COUNT and committed["sizes"]["cfix"]["w_um"] > 0


@pytest.mark.parametrize("end", ["low", "high"])
def test_a_fixed_c_just_past_each_end_is_refused(committed, end):
    """The committed bank with its fixed MIMs resized so that the least reach above
    5.0 GHz sits 2 MHz inside, then 2 MHz outside, one end of the window."""
    from scipy.optimize import brentq
    tables = tk.load_tables()
    lo, hi = tk.cfix_window_hz()
    side0 = committed["sizes"]["cfix"]["w_um"]

    def reach(side):
        return tk.least_reach_above_hz(_tank_with_cfix(committed, tables, side), tables)[1]

    inside, outside = (hi - 2e6, hi + 2e6) if end == "high" else (lo + 2e6, lo - 2e6)
    for target, ok in ((inside, True), (outside, False)):
        side = brentq(lambda x: reach(x) - target, 0.85 * side0, 1.1 * side0, xtol=1e-7)
        print(f"{end} end: side {side:.4f} um gives {reach(side) / 1e6:.2f} MHz, window {lo / 1e6:g}..{hi / 1e6:g}")
        tank = _tank_with_cfix(committed, tables, side)
        if ok:
            tk.check_cfix(tank, tables)
        else:
            with pytest.raises(ValueError, match="cfix="):
                tk.check_cfix(tank, tables)
