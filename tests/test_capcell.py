"""Tests of capcell: its parameter bounds, a build at the smallest sizes, and its post-processor."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile import cells  # noqa: E402
from plutile.checks import rings  # noqa: E402
from plutile.post import capcell as post  # noqa: E402
from plutile.primitives import capcell  # noqa: E402

OK = dict(cap_w_um=8.02, cap_l_um=8.02, sw_w_um=51.0, sw_l_um=0.13, sw_nf=17, r_w_um=0.5, r_l_um=38.925,
          inv_nmos_w_um=0.5, inv_nmos_l_um=0.13, inv_pmos_w_um=1.0, inv_pmos_l_um=0.13,
          ring_width_um=0.5, ring_cont_rows=1)


def check(**change):
    return capcell.check(**dict(OK, **change))


# ---- parameter bounds ----------------------------------------------------------

@pytest.mark.parametrize("change", [
    dict(cap_w_um=2.4, cap_l_um=2.4), dict(cap_w_um=75.0, cap_l_um=75.0),
    dict(sw_w_um=0.7, sw_nf=1), dict(sw_w_um=10.0, sw_nf=1), dict(sw_w_um=70.0, sw_nf=100),
    dict(sw_l_um=0.13), dict(sw_l_um=10.0),
    dict(r_w_um=0.5), dict(r_w_um=10.0), dict(r_l_um=0.5), dict(r_l_um=1000.0),
    dict(inv_nmos_w_um=0.5), dict(inv_nmos_w_um=10.0), dict(inv_pmos_w_um=0.5), dict(inv_pmos_w_um=10.0),
    dict(inv_nmos_l_um=0.13), dict(inv_nmos_l_um=10.0), dict(inv_pmos_l_um=0.13), dict(inv_pmos_l_um=10.0),
    dict(ring_width_um=0.3), dict(ring_cont_rows=4, ring_width_um=1.32),
], ids=str)
def test_inside(change):
    check(**change)


def test_sizes_in_nm():
    p = check()
    assert (p["cap_w"], p["sw_finger"], p["sw_nf"], p["r_l"], p["inv_pmos"]) == (8020, 3000, 17, 38925, (1000, 130))


# ---- the weight: units 1, 2 or 4 ----------------------------------------------------

@pytest.mark.parametrize("units", [1, 2, 4])
def test_units_inside(units):
    p = check(units=units)
    fx, fy = capcell.cap_factors(units)
    assert (p["units"], p["sw_nf"], p["r_w"], p["inv_pmos"][0]) == (units, 17 * units, 500 * units, 1000 * units)
    assert (p["cap_w"], p["cap_l"]) == (8020 * fx, 8020 * fy)
    assert p["cap_w"] * p["cap_l"] == units * 8020 * 8020


@pytest.mark.parametrize("units, why", [
    (0, "units=0 is under the minimum 1"), (3, "units=3 is not a power of two"),
    (5, "units=5 is over the maximum 4"), (8, "units=8 is over the maximum 4"),
    (2.0, "units=2.0: not an integer"), (True, "units=True: not an integer"), (None, "units=None: not an integer"),
])
def test_units_outside(units, why):
    with pytest.raises(ValueError, match=re.escape(why)):
        check(units=units)


@pytest.mark.parametrize("change, units, ok, why", [
    # the largest of each that four units allow, and just past it
    (dict(r_w_um=2.5), 4, True, ""), (dict(r_w_um=2.505), 4, False, "r_w_um=2.505 at units=4 is 10.02 um"),
    (dict(inv_pmos_w_um=2.5), 4, True, ""),
    (dict(inv_pmos_w_um=2.505), 4, False, "inv_pmos_w_um=2.505 at units=4 is 10.02 um"),
    (dict(inv_nmos_w_um=5.0), 2, True, ""), (dict(inv_nmos_w_um=5.005), 2, False, "inv_nmos_w_um=5.005 at units=2"),
    (dict(sw_nf=25, sw_w_um=75.0), 4, True, ""),
    (dict(sw_nf=26, sw_w_um=78.0), 4, False, "sw_nf=26 at units=4 is 104 fingers, over the maximum 100"),
    (dict(cap_w_um=37.5, cap_l_um=37.5), 4, True, ""),
    (dict(cap_w_um=37.5, cap_l_um=37.505), 4, False, "at units=4 = 5625.75 um2 is over the maximum 5625 um2"),
], ids=["r_w 4 in", "r_w 4 past", "pmos 4 in", "pmos 4 past", "nmos 2 in", "nmos 2 past", "nf 4 in",
        "nf 4 past", "mim 4 in", "mim 4 past"])
def test_weighted_bounds(change, units, ok, why):
    if ok:
        check(units=units, **change)
        return
    with pytest.raises(ValueError, match=re.escape(why)):
        check(units=units, **change)


def test_weighted_keeps_lengths_and_unknown_keys_out():
    got = capcell.weighted(2, cap_w_um=7.795, cap_l_um=7.795, sw_w_um=27.0, sw_nf=9, r_w_um=0.5, r_l_um=38.925)
    assert got == {"cap_w_um": 7.795, "cap_l_um": 15.59, "sw_w_um": 54.0, "sw_nf": 18, "r_w_um": 1.0}


def test_bank_cells_are_the_unit_at_three_weights():
    unit = cells.CELLS["capcell"][1]
    for name, units in (("capcell", 1), ("capcell_x2", 2), ("capcell_x4", 4)):
        kind, p = cells.CELLS[name]
        assert kind == "capcell" and p == dict(unit, units=units)
    values = cells.schematic_values()
    assert values["capcell_x4"]["swng"] == str(4 * unit["sw_nf"])
    assert float(values["capcell_x2"]["rr"]) == pytest.approx(float(values["capcell"]["rr"]) / 2)


OUTSIDE = [
    (dict(cap_w_um=2.395), "cap_w_um=2.395", "minimum 2.4 um"),            # the PCell's plate, TM1.a
    (dict(cap_l_um=2.395), "cap_l_um=2.395", "minimum 2.4 um"),
    (dict(cap_w_um=75.0, cap_l_um=75.005), "5625.38 um2", "maximum 5625 um2"),  # MIM.g
    (dict(cap_w_um=8.021), "cap_w_um=8.021", "5 nm grid"),
    (dict(sw_nf=0), "sw_nf=0", "minimum 1"),
    (dict(sw_nf=101, sw_w_um=101.0), "sw_nf=101", "maximum 100"),
    (dict(sw_nf=17.0), "sw_nf=17.0", "not an integer"),
    (dict(sw_nf=True), "sw_nf=True", "not an integer"),
    (dict(sw_w_um=51.005), "sw_w_um=51.005", "5 nm grid"),
    (dict(sw_w_um=0.695, sw_nf=1), "0.695 um a finger", "minimum 0.7 um"),
    (dict(sw_w_um=10.005, sw_nf=1), "10.005 um a finger", "maximum 10.0 um"),
    (dict(sw_l_um=0.125), "sw_l_um=0.125", "minimum 0.13 um"),
    (dict(sw_l_um=10.005), "sw_l_um=10.005", "maximum 10.0 um"),
    (dict(r_w_um=0.495), "r_w_um=0.495", "minimum 0.5 um"),
    (dict(r_w_um=10.005), "r_w_um=10.005", "maximum 10.0 um"),
    (dict(r_l_um=0.495), "r_l_um=0.495", "minimum 0.5 um"),
    (dict(r_l_um=1000.005), "r_l_um=1000.005", "maximum 1000.0 um"),
    (dict(inv_nmos_w_um=0.495), "inv_nmos_w_um=0.495", "minimum 0.5 um"),
    (dict(inv_pmos_w_um=0.495), "inv_pmos_w_um=0.495", "minimum 0.5 um"),
    (dict(inv_pmos_w_um=10.005), "inv_pmos_w_um=10.005", "maximum 10.0 um"),
    (dict(inv_nmos_l_um=0.125), "inv_nmos_l_um=0.125", "minimum 0.13 um"),
    (dict(inv_pmos_l_um=10.005), "inv_pmos_l_um=10.005", "maximum 10.0 um"),
    (dict(r_l_um="abc"), "r_l_um='abc'", "not a number"),
    (dict(cap_w_um=None), "cap_w_um=None", "not a number"),
    (dict(ring_width_um=0.295), "ring_width_um=0.295", "minimum 0.3 um"),
    (dict(ring_cont_rows=0), "ring_cont_rows=0", "minimum 1"),
]


@pytest.mark.parametrize("change, name, bound", OUTSIDE, ids=[c[1] for c in OUTSIDE])
def test_outside(change, name, bound):
    with pytest.raises(ValueError) as refused:
        check(**change)
    assert name in str(refused.value) and bound in str(refused.value)


def test_cells_entry_reads_the_sizes():
    with open(cells.SIZES_PATH) as f:
        unit = json.load(f)["sizes"]["bank"]["unit"]
    p = cells.CELLS["capcell"][1]
    assert (p["cap_w_um"], p["sw_w_um"], p["sw_nf"], p["r_l_um"]) == \
        (unit["cap_cmim"]["w_um"], unit["switch"]["w_um"], unit["switch"]["nf"], unit["r_bias_rppd"]["l_um"])
    check(**{k: v for k, v in p.items()})


# ---- a build at the smallest sizes, under KLayout --------------------------------

SMALLEST = """
import klayout.db as kdb
from plutile import pcells
from plutile.primitives import capcell
layout = pcells.new_layout()
top = capcell.draw(layout, cap_w_um=2.4, cap_l_um=2.4, sw_w_um=0.7, sw_l_um=0.13, sw_nf=1, r_w_um=0.5,
                   r_l_um=0.5, inv_nmos_w_um=0.5, inv_nmos_l_um=0.13, inv_pmos_w_um=0.5, inv_pmos_l_um=0.13,
                   name="capcell_small")
options = kdb.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(os.path.join(os.environ["PLUTILE_GDS_DIR"], "capcell_small.gds"), options)
print("built")
"""


def test_smallest_build_has_its_rings(tmp_path):
    print("building capcell at its smallest sizes under KLayout")
    run = klayout_script.run_snippet(SMALLEST, tmp_path, "small.py", env={"PLUTILE_GDS_DIR": str(tmp_path)})
    assert run.returncode == 0 and "built" in run.stdout, run.stdout + run.stderr
    ok, lines = rings.check(str(tmp_path / "capcell_small.gds"))
    assert ok, lines
    assert "2 NMOS gates, 1 PMOS gates, all inside a closed ring of their kind" in lines[0], lines


# ---- the post-processor ------------------------------------------------------------

LOG = """Circuit: capcell
f_ghz = 4.750000e+00
sp_on_mv = 1.963900e-02
c_on_ff = 5.196000e+01
q_on = 4.215700e+01
c_off_ff = 1.961000e+01,0.000000e+00
q_off = 4.533500e+01
"""


def test_read_bench():
    got = post.read_bench(LOG)
    assert got == {"f_ghz": 4.75, "c_on_ff": 51.96, "q_on": 42.157, "c_off_ff": 19.61}


@pytest.mark.parametrize("log, why", [
    (LOG.replace("c_off_ff", "c_offx_ff"), "no c_off_ff"),
    (LOG.replace("q_on = 4.215700e+01", "q_on = nan"), "not finite"),
    (LOG.replace("q_on = 4.215700e+01", "q_on = 4.2x"), "not a number"),
    (LOG + "c_on_ff = 5.0e+01\n", "printed twice"),
    ("", "no f_ghz"),
], ids=["missing", "nan", "garbled", "twice", "empty"])
def test_read_bench_refuses(log, why):
    with pytest.raises(post.InputError, match=why):
        post.read_bench(log)


def _cells(**figures):
    return {"tank": {"tt": {"bank_cells": figures}}}


SIZES = _cells(capcell={"c_on_ff": 50.0, "c_off_ff": 10.0, "q_on": 40.0},
               capcell_x4={"c_on_ff": 200.0, "c_off_ff": 38.0, "q_on": 30.0})


def test_sizing_figures_at_the_band_centre():
    assert post.sizing_figures(SIZES, "tt", 4.75e9) == {"c_on": 50.0, "c_off": 10.0, "q_on": 40.0}
    assert post.sizing_figures(SIZES, "tt", 4.75e9, "capcell_x4") == {"c_on": 200.0, "c_off": 38.0, "q_on": 30.0}


@pytest.mark.parametrize("sizes, corner, f_hz, cell", [
    (SIZES, "slow", 4.75e9, "capcell"),
    (SIZES, "tt", 4.0e9, "capcell"),
    (SIZES, "tt", 4.75e9, "capcell_x2"),
    (_cells(capcell={"c_on_ff": 50.0, "c_off_ff": -1.0, "q_on": 40.0}), "tt", 4.75e9, "capcell"),
    (_cells(capcell={"c_on_ff": "x", "c_off_ff": 1.0, "q_on": 40.0}), "tt", 4.75e9, "capcell"),
    (_cells(capcell={"c_on_ff": 50.0, "c_off_ff": 10.0}), "tt", 4.75e9, "capcell"),
], ids=["no corner", "other frequency", "no such cell", "negative", "garbled", "no q_on"])
def test_sizing_refuses(sizes, corner, f_hz, cell):
    with pytest.raises(post.InputError):
        post.sizing_figures(sizes, corner, f_hz, cell)


def test_hand_c_on():
    # 8.02 um square: 1.5 fF/um2 x 64.32 um2 + 0.04 fF/um x 32.08 um = 97.76 fF, halved
    assert post.hand_c_on_ff(8.02, 8.02, "typ") == pytest.approx(48.882, abs=1e-3)
    assert post.hand_c_on_ff(8.02, 8.02, "wcs") == pytest.approx((1.65 * 64.3204 + 1.2832) / 2, rel=1e-9)
    assert post.hand_c_on_ff(8.02, 8.02, "bcs") < post.hand_c_on_ff(8.02, 8.02, "typ")
    with pytest.raises(post.InputError, match="cap corner"):
        post.hand_c_on_ff(8.02, 8.02, "nokit")


SIZING = {"c_on": 50.0, "c_off": 10.0, "q_on": 40.0}
BENCH = {"c_on_ff": 50.0, "c_off_ff": 10.0, "q_on": 40.0}


def judged(hand=50.0, **bench):
    return post.judge(dict(BENCH, **bench), SIZING, hand)


@pytest.mark.parametrize("key, figure, inside, past", [
    ("c_on", "c_on_ff", 47.51, 47.49), ("c_on", "c_on_ff", 54.99, 55.01),
    ("c_off", "c_off_ff", 8.51, 8.49), ("c_off", "c_off_ff", 11.49, 11.51),
    ("q_on", "q_on", 32.01, 31.99),
], ids=["c_on low", "c_on high", "c_off low", "c_off high", "q_on low"])
def test_tolerance_edges(key, figure, inside, past):
    assert judged(**{figure: inside})[f"{key}_ok"] == 1
    assert judged(**{figure: past})[f"{key}_ok"] == 0


def test_high_q_passes_and_errors_keep_their_sign():
    got = judged(q_on=400.0, c_off_ff=12.0)
    assert got["q_on_ok"] == 1 and got["q_on_err_pct"] == pytest.approx(900.0)
    assert got["c_off_err_pct"] == pytest.approx(20.0) and got["c_off_ok"] == 0
    assert judged(c_off_ff=8.0)["c_off_err_pct"] == pytest.approx(-20.0)


@pytest.mark.parametrize("hand, ok", [(45.46, 1), (45.44, 0), (55.55, 1), (55.57, 0), (25.0, 0), (100.0, 0)])
def test_hand_tolerance(hand, ok):
    # the bench's 50 fF against a hand figure: within 10 % of it passes; a factor 2 either way fails
    assert judged(hand=hand)["c_on_hand_ok"] == ok


def _environ(tmp_path, log=LOG):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_CAP": "typ"}


@pytest.mark.parametrize("cell", sorted(cells.BANK_CELLS.values()))
def test_run_on_the_sizes_file(tmp_path, cell):
    got = post.run(_environ(tmp_path), cell)
    assert set(got) >= {"c_on_ok", "c_off_ok", "q_on_ok", "c_on_hand_ok", "c_off_err_pct"}
    assert all(math.isfinite(v) for v in got.values())


def test_each_cell_is_judged_against_its_own_figures(tmp_path):
    # the same log against the unit's and the four units' figures: C_on's hand figure grows with the MIMs
    unit, quad = post.run(_environ(tmp_path), "capcell"), post.run(_environ(tmp_path), "capcell_x4")
    assert quad["c_on_hand_ff"] == pytest.approx(4 * unit["c_on_hand_ff"], rel=0.02)
    assert quad["c_on_sizing"] == pytest.approx(4 * unit["c_on_sizing"], rel=0.05)
    assert quad["c_on_hand_ok"] == 0


def test_run_refuses_a_cell_that_is_not_in_the_bank(tmp_path):
    with pytest.raises(post.InputError, match="not a bank cell"):
        post.run(_environ(tmp_path), "mirror")


@pytest.mark.parametrize("drop", ["SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_CAP"])
def test_run_without_environment(tmp_path, drop):
    env = _environ(tmp_path)
    del env[drop]
    with pytest.raises(post.InputError, match="must be set"):
        post.run(env)


def test_run_without_log(tmp_path):
    with pytest.raises(post.InputError, match="no bench log"):
        post.run(_environ(tmp_path, log=None))


def test_run_unknown_corner(tmp_path):
    env = dict(_environ(tmp_path), SIGNOFF_CORNER="nokit")
    with pytest.raises(post.InputError, match="no figures of bank cell"):
        post.run(env)


def test_command_line(tmp_path):
    # Run in the test's folder, with the repository on PYTHONPATH in place of the working folder.
    env = dict(os.environ, PYTHONPATH=str(ROOT), **_environ(tmp_path))
    done = subprocess.run([sys.executable, "-m", "plutile.post.capcell", "capcell"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert "c_off_ok" in names and all(" = " in line for line in done.stdout.splitlines())
    done = subprocess.run([sys.executable, "-m", "plutile.post.capcell"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == "" and "usage" in done.stderr
    (tmp_path / "run.log").write_text("garbage\n")
    done = subprocess.run([sys.executable, "-m", "plutile.post.capcell", "capcell"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "cannot judge" in done.stderr
