"""Tests of plutile.checks.spiral_neumann.

The Neumann sum first on cases with a known answer (a straight bar, the same
bar cut in pieces, a square loop, two filaments meeting at a corner), then the
5 % comparison, then faults in the GDS, then the spiral built by the kit's
PCell under KLayout.  Lengths in um, inductances in H unless the name says.
"""
import math
import os
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile import cells, kit  # noqa: E402
from plutile.checks import spiral_neumann as sn  # noqa: E402

import klayout_script  # noqa: E402

MU0_H_PER_M = 4e-7 * math.pi
# The walk and its faults are tested on a pinned geometry, the spiral signed off
# before the sizing code chose one (w 10, s 2.1, d 180 um, 2 turns): its figures
# and shape coordinates below are that spiral's, and its 5 % miss stays listed.
SIZES = dict(w_um=10.0, s_um=2.1, d_um=180.0, turns=2)
SPIRAL = cells.CELLS["spiral"][1]
SIZED = dict(w_um=SPIRAL["w_um"], s_um=SPIRAL["s_um"], d_um=SPIRAL["d_um"], turns=SPIRAL["turns"])
KIT_DEFAULT = dict(w_um=2.0, s_um=2.1, d_um=25.84, turns=2)
KIT_L_ESTIM_H = 221.5e-12          # the inductor3 PCell's lEstim at its defaults


# ---- references ------------------------------------------------------------------

def grover_bar_l_h(l_um, w_um, t_um):
    """Grover, "Inductance Calculations", straight bar of rectangular section:
    L = mu0 l/(2 pi) [ln(2 l/(w + t)) + 1/2 + 0.2235 (w + t)/l], for l >> w + t."""
    return MU0_H_PER_M / (2 * math.pi) * l_um * 1e-6 * (
        math.log(2 * l_um / (w_um + t_um)) + 0.5 + 0.2235 * (w_um + t_um) / l_um)


def grover_square_l_h(a_um, w_um, t_um):
    """Grover, "Inductance Calculations", square of side a (between the bar
    axes) of a bar of rectangular section:
    L = 2 mu0 a/pi [ln(a/(w + t)) + 0.726 + 0.2235 (w + t)/a].
    (The round-wire form 2 mu0 a/pi [ln(a/r) - 0.774] is the same sum with the
    wire's geometric mean distance r, a thin tube; with uniform current over
    the section it is r e^(-1/4), so the uniform-current bar version is used.)"""
    return 2 * MU0_H_PER_M * a_um * 1e-6 / math.pi * (
        math.log(a_um / (w_um + t_um)) + 0.726 + 0.2235 * (w_um + t_um) / a_um)


def current_sheet_l_h(w_um, s_um, d_um, turns):
    """S. S. Mohan et al., "Simple accurate expressions for planar spiral
    inductances", IEEE JSSC 1999, current-sheet expression, octagon
    coefficients c1 1.07, c2 2.29, c3 0, c4 0.19."""
    d_out = d_um + 2 * turns * w_um + 2 * (turns - 1) * s_um
    d_avg = (d_um + d_out) / 2
    rho = (d_out - d_um) / (d_out + d_um)
    return (MU0_H_PER_M * turns ** 2 * d_avg * 1e-6 * 1.07 / 2
            * (math.log(2.29 / rho) + 0.0 * rho + 0.19 * rho ** 2))


# ---- the Neumann sum on known cases --------------------------------------------------

@pytest.mark.parametrize("l_um, w_um, t_um", [(200, 10, 3), (1000, 2, 1), (100, 2, 2)])
def test_bar_self_against_grover(l_um, w_um, t_um):
    got = sn.bar_self_l_h(l_um, w_um, t_um)
    assert got == pytest.approx(grover_bar_l_h(l_um, w_um, t_um), rel=0.01)


def test_bar_cut_in_pieces_sums_to_the_whole_bar():
    # five touching collinear pieces: self terms plus the end-to-end mutuals
    pieces = sn.polyline_segments([(40.0 * k, 0, 0) for k in range(6)], 10, 3)
    assert sn.neumann_l_h(pieces) == pytest.approx(sn.bar_self_l_h(200, 10, 3), rel=0.01)


@pytest.mark.parametrize("a_um, w_um, t_um", [(1000, 2, 1), (500, 10, 3)])
def test_square_loop_against_grover(a_um, w_um, t_um):
    loop = sn.polyline_segments([(0, 0, 0), (a_um, 0, 0), (a_um, a_um, 0), (0, a_um, 0)], w_um, t_um,
                                closed=True)
    assert sn.neumann_l_h(loop) == pytest.approx(grover_square_l_h(a_um, w_um, t_um), rel=0.01)


@pytest.mark.parametrize("p0, p1, q0, q1", [
    ((0, 0, 0), (10, 0, 0), (10, 0, 0), (17.07, 7.07, 0)),      # touching, a 45 degree corner
    ((0, 0, 0), (10, 0, 0), (10.5, 0.2, 0), (20, 9, 0)),        # nearly touching
    ((0, 0, 0), (10, 0, 0), (5, -3, 5.3), (5, 8, 5.3)),         # crossing on two levels
])
def test_filament_integral_against_direct_quadrature(p0, p1, q0, q1):
    a, b, c, d = (np.array(v, float) for v in (p0, p1, q0, q1))
    la, lc = np.linalg.norm(b - a), np.linalg.norm(d - c)

    def f(t, s):
        return 1 / np.linalg.norm(a + (b - a) * s / la - c - (d - c) * t / lc)
    want = integrate.dblquad(f, 0, la, 0, lc, epsabs=1e-11, epsrel=1e-11)[0]
    got = sn._general_um(a[None], b[None], c[None], d[None])[0]
    assert got == pytest.approx(want, rel=1e-6)


# ---- the comparison -------------------------------------------------------------------

@pytest.mark.parametrize("ratio, ok, err_pct", [
    (1.049, True, 4.9), (1.051, False, 5.1), (0.951, True, -4.9), (0.949, False, -5.1)])
def test_compare_limits(ratio, ok, err_pct):
    got_ok, got_err = sn.compare(ratio * 1.6e-9, 1.6e-9)
    assert got_ok is ok
    assert got_err == pytest.approx(err_pct, abs=1e-9)


@pytest.mark.parametrize("l_neumann, l_closed", [
    (float("nan"), 1e-9), (1e-9, float("nan")), (1e-9, 0.0), (0.0, 1e-9), (-1e-9, 1e-9), (None, 1e-9),
    (1e-9, float("inf"))])
def test_compare_refuses_what_is_no_inductance(l_neumann, l_closed):
    ok, err = sn.compare(l_neumann, l_closed)
    assert ok is False and math.isnan(err)


# ---- building under KLayout -------------------------------------------------------------

PINNED_SPIRAL = """
from plutile import pcells
from plutile.primitives import spiral
layout = pcells.new_layout()
spiral.draw(layout, w_um={w_um}, s_um={s_um}, d_um={d_um}, turns={turns}, name="spiral")
layout.write({gds!r})
print("built")
"""


@pytest.fixture(scope="module")
def spiral_gds(tmp_path_factory):
    """The pinned spiral (SIZES), drawn by the primitive."""
    out = tmp_path_factory.mktemp("spiral")
    gds = out / "spiral.gds"
    run = klayout_script.run_snippet(PINNED_SPIRAL.format(gds=str(gds), **SIZES), out, "pinned.py",
                                     timeout_s=300)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    return gds


@pytest.fixture(scope="module")
def sized_spiral_gds(tmp_path_factory):
    """The signed-off spiral, as `make gds` builds it from the sizing's geometry."""
    out = tmp_path_factory.mktemp("sized_spiral")
    run = klayout_script.run_file(ROOT / "scripts" / "build_layout.py", out, timeout_s=300,
                                  env={"PLUTILE_GDS_DIR": str(out), "PLUTILE_CELLS": "spiral"})
    gds = out / "spiral.gds"
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    return gds


def test_sized_spiral_within_five_percent_of_the_closed_form(sized_spiral_gds):
    ok, lines = sn.check(str(sized_spiral_gds), **SIZED)
    assert ok, lines


KIT_PCELL = """
import klayout.db as kdb
from plutile import pcells
layout = pcells.new_layout()
top = layout.create_cell("kit_inductor3")
coil = pcells.cell(layout, "inductor3")          # the PCell with its own defaults
top.insert(kdb.CellInstArray(coil.cell_index(), kdb.Trans()))
p = coil.pcell_parameters_by_name()
print("params", p["w"], p["s"], p["d"], p["nr_r"], p["lEstim"])
layout.write({gds!r})
"""


@pytest.fixture(scope="module")
def kit_default_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit_inductor3")
    gds = out / "kit_inductor3.gds"
    run = klayout_script.run_snippet(KIT_PCELL.format(gds=str(gds)), out, "kit_inductor3.py", timeout_s=300)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    # the defaults this test names are the PCell's own
    assert "params 2u 2.1u 25.84u 2 221.5pH" in run.stdout, run.stdout
    return gds


@pytest.fixture(scope="module")
def spiral_walk(spiral_gds):
    segs, facts = sn.spiral_path(str(spiral_gds), SIZES["w_um"])
    return segs, facts, sn.neumann_l_h(segs)


def edit_gds(src, dst, change):
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.top_cells()[0]
    top.flatten(True)
    change(layout, top)
    layout.write(str(dst))
    return dst


def cut_flank(layout, top):
    """Delete the straight (trapezoid) piece of the inner turn's right flank,
    x from d/2 to d/2 + w, from TopMetal2."""
    tm2_index = layout.layer(*kit.TOPMETAL2)
    tm2 = kdb.Region(top.shapes(tm2_index)).merged()
    centre_y = kdb.Region(top.shapes(layout.layer(*kit.IND))).bbox().center().y
    x_in = round(SIZES["d_um"] / 2 / layout.dbu)
    x_out = round((SIZES["d_um"] / 2 + SIZES["w_um"]) / layout.dbu)
    turn = next(p for p in tm2.each() if p.inside(kdb.Point((x_in + x_out) // 2, centre_y)))
    corners = [p for p in turn.each_point_hull() if p.x in (x_in, x_out)]
    assert len(corners) == 4, corners
    top.shapes(tm2_index).clear()
    top.shapes(tm2_index).insert(tm2 - kdb.Region(kdb.Polygon(corners)))


def add_tm2(box_um):
    def change(layout, top):
        top.shapes(layout.layer(*kit.TOPMETAL2)).insert(
            kdb.Box(*(round(v / layout.dbu) for v in box_um)))
    return change


def stub_model(monkeypatch, closed_form):
    """Stand-in for plutile.model.spiral: only for the CLI's own behaviour."""
    stub = types.ModuleType("plutile.model.spiral")
    stub.closed_form_l_h = closed_form
    monkeypatch.setitem(sys.modules, "plutile.model.spiral", stub)


# ---- faults: each must fail, saying why ---------------------------------------------------

def assert_fails(gds, why, capsys, sizes=SIZES):
    ok, lines = sn.check(str(gds), **sizes)
    assert ok is False, lines
    assert "cannot be walked" in lines[0] and why in lines[0], lines
    args = [str(gds), "--w-um", str(sizes["w_um"]), "--s-um", str(sizes["s_um"]),
            "--d-um", str(sizes["d_um"]), "--turns", str(sizes["turns"])]
    assert sn.main(args) == 1
    out = capsys.readouterr().out
    assert why in out and out.rstrip().endswith("spiral_neumann = fail"), out


def test_missing_gds(tmp_path, capsys):
    assert_fails(tmp_path / "absent.gds", "no such file", capsys)


def test_garbled_gds(spiral_gds, tmp_path, capsys):
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(spiral_gds.read_bytes()[:5000])
    assert_fails(cut, "unreadable", capsys)
    text = tmp_path / "text.gds"
    text.write_text("spiral\n")
    assert_fails(text, "not a GDS stream", capsys)


def test_gap_in_the_turn(spiral_gds, tmp_path, capsys):
    gds = edit_gds(spiral_gds, tmp_path / "gap.gds", cut_flank)
    assert_fails(gds, "without reaching LB (a gap)", capsys)


def test_branch_off_the_turn(spiral_gds, tmp_path, capsys):
    # a 30 um stub of track inward from the inner turn's right flank (x 90 .. 100)
    gds = edit_gds(spiral_gds, tmp_path / "branch.gds", add_tm2((60, 137, 90, 147)))
    assert_fails(gds, "a branch of", capsys)


def test_short_between_turns(spiral_gds, tmp_path, capsys):
    # a bar across the 2.1 um space between the inner and the outer turn
    gds = edit_gds(spiral_gds, tmp_path / "short.gds", add_tm2((99, 137, 103, 147)))
    assert_fails(gds, "closes a loop", capsys)


def test_width_that_is_not_drawn(spiral_gds, capsys):
    assert_fails(spiral_gds, "is no track of width 8 um", capsys, dict(SIZES, w_um=8.0))


def test_sizes_that_are_not_drawn(spiral_gds):
    ok, lines = sn.check(str(spiral_gds), **dict(SIZES, d_um=170.0))
    assert ok is False and "is not d + 2 n w + 2 (n - 1) s" in lines[-1], lines


def test_closed_form_missing_fails(spiral_gds, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "plutile.model.spiral", None)
    ok, lines = sn.check(str(spiral_gds), **SIZES)
    assert ok is False and "closed_form_l_h cannot be used" in lines[-1], lines
    assert sn.main([str(spiral_gds), "--cell", "spiral"]) == 1
    assert capsys.readouterr().out.rstrip().endswith("spiral_neumann = fail")


# ---- the built spiral -----------------------------------------------------------------------

def test_spiral_path_is_walked_from_la_to_lb(spiral_walk):
    segs, facts, _ = spiral_walk
    # LA and LB leads on TopMetal1 from the pins at y = 0 (x -/+ (w + s) for two turns, as the
    # inductor3 PCell draws them), four TopVia2 arrays, two turns of eight sides on TopMetal2,
    # the crossunder on TopMetal1, one tap branch
    x_lead = SIZES["w_um"] + SIZES["s_um"]
    assert np.allclose(segs[0].p0[:2], (-x_lead, 0.0)) and np.allclose(segs[-1].p1[:2], (x_lead, 0.0))
    assert all(np.allclose(a.p1, b.p0) for a, b in zip(segs[:-1], segs[1:]))
    assert (facts["tm1"], facts["tm2"], facts["via"], facts["tap"]) == (5, 21, 4, 1)
    # every turn circulates the same way: clockwise seen from above (negative signed area)
    pts = np.array([s.p0[:2] for s in segs] + [segs[-1].p1[:2]])
    assert 0.5 * np.sum(pts[:-1, 0] * pts[1:, 1] - pts[1:, 0] * pts[:-1, 1]) < 0


def octagon_um(flat_um):
    """Corners of a regular octagon with flats flat_um apart, centred on 0."""
    r = flat_um / 2 / math.cos(math.pi / 8)
    return [(r * math.cos(math.pi / 8 * (2 * k + 1)), r * math.sin(math.pi / 8 * (2 * k + 1)), 0.0)
            for k in range(8)]


def test_ideal_octagons_match_the_built_path(spiral_walk):
    # two closed concentric octagons on the built turns' midlines (flats d + w and d + 3 w + 2 s),
    # no leads, crossovers or tap: the drawn details move L by under 1 %
    w, s, d = SIZES["w_um"], SIZES["s_um"], SIZES["d_um"]
    loops = (sn.polyline_segments(octagon_um(d + w), w, sn.TM2_THICK_UM, closed=True)
             + sn.polyline_segments(octagon_um(d + 3 * w + 2 * s), w, sn.TM2_THICK_UM, closed=True))
    assert sn.neumann_l_h(loops) == pytest.approx(spiral_walk[2], rel=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: L_neumann 1.555 nH is -6.0 % from the current-sheet closed form 1.654 nH "
    "(limit 5 %) at w 10, s 2.1, d 180 um, 2 turns; two ideal concentric octagons on the "
    "same midlines give 1.556 nH (test_ideal_octagons_match_the_built_path)"))
def test_spiral_within_five_percent_of_the_closed_form(spiral_gds, spiral_walk):
    try:
        from plutile.model.spiral import closed_form_l_h  # noqa: F401
    except ImportError:
        # plutile.model.spiral not written yet: the local current-sheet reference stands in
        _, _, l_neumann_h = spiral_walk
        ok, err_pct = sn.compare(l_neumann_h, current_sheet_l_h(**SIZES))
        assert ok, f"L_neumann {l_neumann_h * 1e9:.4f} nH, {err_pct:+.2f} % from the current sheet"
    else:
        ok, lines = sn.check(str(spiral_gds), **SIZES)
        assert ok, lines


def test_cli_exit_follows_the_five_percent(spiral_gds, spiral_walk, monkeypatch, capsys):
    _, _, l_neumann_h = spiral_walk
    args = [str(spiral_gds), "--w-um", "10", "--s-um", "2.1", "--d-um", "180", "--turns", "2"]
    # L_neumann 4.9 % above the stand-in closed form: pass
    stub_model(monkeypatch, lambda w, s, d, n: l_neumann_h / 1.049)
    assert sn.main(args) == 0
    out = capsys.readouterr().out
    assert "l_err_pct = 4.90" in out and out.rstrip().endswith("spiral_neumann = pass"), out
    assert f"l_neumann_nh = {l_neumann_h * 1e9:.4f}" in out
    # 5.1 % above: fail
    stub_model(monkeypatch, lambda w, s, d, n: l_neumann_h / 1.051)
    assert sn.main(args) == 1
    out = capsys.readouterr().out
    assert "l_err_pct = 5.10" in out and out.rstrip().endswith("spiral_neumann = fail"), out


def test_cli_as_a_module(sized_spiral_gds, tmp_path):
    # python -m ... --cell spiral (sizes from plutile.cells): the result lines and the verdict last
    run = subprocess.run([sys.executable, "-m", "plutile.checks.spiral_neumann", str(sized_spiral_gds),
                          "--cell", "spiral"], cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                         capture_output=True, text=True, timeout=120)
    lines = run.stdout.strip().splitlines()
    assert lines and lines[-1] in ("spiral_neumann = pass", "spiral_neumann = fail"), run.stdout + run.stderr
    assert (run.returncode == 0) == (lines[-1] == "spiral_neumann = pass")
    assert any(line.startswith("l_neumann_nh = ") for line in lines), run.stdout


def test_kit_default_geometry_information(kit_default_gds):
    """Information only: L_neumann at the kit PCell's defaults against its stated 221.5 pH."""
    segs, facts = sn.spiral_path(str(kit_default_gds), KIT_DEFAULT["w_um"])
    assert (facts["tm1"], facts["tm2"], facts["via"], facts["tap"]) == (5, 21, 4, 1)
    l_neumann_h = sn.neumann_l_h(segs)
    l_sheet_h = current_sheet_l_h(**KIT_DEFAULT)
    assert math.isfinite(l_neumann_h) and l_neumann_h > 0
    print(f"\nkit inductor3 defaults: L_neumann {l_neumann_h * 1e12:.1f} pH; PCell lEstim "
          f"{KIT_L_ESTIM_H * 1e12:.1f} pH ({100 * (l_neumann_h / KIT_L_ESTIM_H - 1):+.1f} %); "
          f"current sheet {l_sheet_h * 1e12:.1f} pH ({100 * (l_neumann_h / l_sheet_h - 1):+.1f} %)")
