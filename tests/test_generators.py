"""Tests of the generators: parameter bounds, the ring's drawn geometry, and
the builds under KLayout (byte-identical GDS, the two-row pair).

Lengths in nm unless the name says um.  Rule values come from plutile.kit,
which quotes "SG13G2 Layout Rules" (Rev. 0.4).
"""
import json
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import klayout_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile import cells, kit  # noqa: E402
from plutile.checks import rings  # noqa: E402
from plutile.primitives import ring, xpair  # noqa: E402

PAIR_OK = dict(w_um=3.0, l_um=0.13, nf=10, rows=1, ring_width_um=0.5, ring_cont_rows=1)
RING_OK = dict(kind="p", inner_w_um=4.0, inner_h_um=4.0, width_um=0.5, cont_rows=1)


def pair_check(**change):
    return xpair.check(**dict(PAIR_OK, **change))


def ring_check(**change):
    return ring.check(**dict(RING_OK, **change))


def ring_min_nm(kind, cont_rows):
    """Narrowest legal band: the contact rows ("SG13G2 Layout Rules", section 5.14
    Cnt.a/b/c) and, for kind 'p', a pSD band of pSD.a 0.31 um made of the Activ
    and pSD.c1 on each side (section 5.10)."""
    width = ring.min_width_nm(cont_rows)
    if kind == "p":
        width = max(width, kit.PSD_W - 2 * kit.PSD_ENC_ACT)
    return width


# ---- parameter bounds: just inside passes -----------------------------------

@pytest.mark.parametrize("change", [
    dict(w_um=1.5), dict(l_um=0.13), dict(nf=10, rows=1), dict(nf=12, rows=2),
    dict(rows=1), dict(rows=2, nf=12),
], ids=str)
def test_pair_inside(change):
    pair_check(**change)


def test_pair_returns_nm():
    assert pair_check(w_um=1.5, l_um=0.13, nf=12, rows=2) == (1500, 130, 12, 2)


@pytest.mark.parametrize("change", [
    dict(cont_rows=1, width_um=ring.min_width_nm(1) / 1000),
    dict(cont_rows=4, width_um=ring.min_width_nm(4) / 1000),
    dict(inner_w_um=kit.ACT_S / 1000), dict(inner_h_um=kit.ACT_S / 1000),
    dict(kind="p"), dict(kind="n"),
], ids=str)
def test_ring_inside(change):
    ring_check(**change)


# ---- parameter bounds: just outside is refused, naming parameter and bound --

PAIR_OUTSIDE = [
    (dict(w_um=1.495), "w_um=1.495", "minimum 1.5 um"),
    (dict(w_um=3.002), "w_um=3.002", "5 nm grid"),          # "SG13G2 Layout Rules", section 3.1
    (dict(l_um=0.125), "l_um=0.125", "minimum 0.13 um"),    # section 5.8 Gat.a1
    (dict(l_um=0.132), "l_um=0.132", "5 nm grid"),
    (dict(nf=9), "nf=9", "multiple of 2"),
    (dict(nf=11), "nf=11", "multiple of 2"),
    (dict(nf=10, rows=2), "nf=10", "multiple of 4"),
    (dict(nf=0), "nf=0", "minimum 2"),
    (dict(rows=0), "rows=0", "minimum 1"),
    (dict(rows=3), "rows=3", "maximum 2"),
    (dict(w_um="abc"), "w_um='abc'", "not a number"),
    (dict(l_um=None), "l_um=None", "not a number"),
    (dict(nf="abc"), "nf='abc'", "not an integer"),
    (dict(nf=None), "nf=None", "not an integer"),
    (dict(nf=10.0), "nf=10.0", "not an integer"),
    (dict(nf=True), "nf=True", "not an integer"),
    (dict(rows=True), "rows=True", "not an integer"),
]


@pytest.mark.parametrize("change, name, bound", PAIR_OUTSIDE, ids=[c[1] for c in PAIR_OUTSIDE])
def test_pair_outside(change, name, bound):
    with pytest.raises(ValueError) as refused:
        pair_check(**change)
    assert name in str(refused.value) and bound in str(refused.value)


# ---- the cell list's pairs: sized from the sizes file, the 2-D study not -----

def sizes_with_pair(tmp_path, monkeypatch, change=None, drop=None):
    """Point cells.py at a copy of the sizes file whose pair is changed or lacks a key."""
    sizes = json.loads(Path(cells.SIZES_PATH).read_text())
    sizes["sizes"]["pair"].update(change or {})
    if drop == "pair":
        del sizes["sizes"]["pair"]
    elif drop:
        del sizes["sizes"]["pair"][drop]
    copy = tmp_path / "vco.sizes.json"
    copy.write_text(json.dumps(sizes))
    monkeypatch.setattr(cells, "SIZES_PATH", str(copy))


@pytest.mark.parametrize("name", ["xpair", "xpair_x"])
def test_xpair_cells_take_the_sized_pair(name):
    sized = json.loads(Path(cells.SIZES_PATH).read_text())["sizes"]["pair"]
    p = cells.CELLS[name][1]
    print(f"{name}: {p['nf']} fingers of {p['w_um']} um, sizes ask {sized['nf']} of {sized['finger_w_um']} um")
    assert (p["w_um"], p["l_um"], p["nf"], p["rows"]) == (sized["finger_w_um"], sized["l_um"], sized["nf"], 1)
    assert p["w_um"] * p["nf"] == pytest.approx(sized["w_um"])
    xpair.check(**{key: p[key] for key in PAIR_OK})


def test_xpair_2d_stays_the_provisional_study():
    p = cells.CELLS["xpair_2d"][1]
    assert p["rows"] == 2 and p["w_um"] * p["nf"] == pytest.approx(30.0)


def test_xpair_sized_pair_follows_the_file(tmp_path, monkeypatch):
    sizes_with_pair(tmp_path, monkeypatch, change={"nf": 32, "finger_w_um": 2.5})
    assert cells._sized_pair() == {"w_um": 2.5, "l_um": 0.13, "nf": 32, "rows": 1}


@pytest.mark.parametrize("nf, refused", [(30, False), (31, True)])
def test_xpair_sized_nf_past_abba_is_refused(tmp_path, monkeypatch, nf, refused):
    sizes_with_pair(tmp_path, monkeypatch, change={"nf": nf})
    p = dict(cells._sized_pair(), ring_width_um=0.5, ring_cont_rows=1)
    if not refused:
        xpair.check(**p)
        return
    with pytest.raises(ValueError, match="multiple of 2"):
        xpair.check(**p)


@pytest.mark.parametrize("drop", ["pair", "finger_w_um", "nf", "l_um"])
def test_xpair_sizes_without_the_pair_fail(tmp_path, monkeypatch, drop):
    sizes_with_pair(tmp_path, monkeypatch, drop=drop)
    with pytest.raises(KeyError):
        cells._sized_pair()


def test_xpair_garbled_sizes_fail(tmp_path, monkeypatch):
    garbled = tmp_path / "vco.sizes.json"
    garbled.write_text('{"sizes": {"pair": ')
    monkeypatch.setattr(cells, "SIZES_PATH", str(garbled))
    with pytest.raises(ValueError):
        cells._sized_pair()


RING_OUTSIDE = [
    (dict(cont_rows=0), "cont_rows=0", "minimum 1"),
    # more rows would make arrays over 4 x 4, "SG13G2 Layout Rules", section 5.14 Cnt.b1
    (dict(cont_rows=5, width_um=2.0), "cont_rows=5", "maximum 4"),
    # the opening is an Activ notch: section 5.5 Act.b 0.21 um
    (dict(inner_w_um=0.205), "inner_w_um=0.205", "minimum 0.21 um"),
    (dict(inner_h_um=0.205), "inner_h_um=0.205", "minimum 0.21 um"),
    (dict(width_um=0.502), "width_um=0.502", "5 nm grid"),
    (dict(kind="x"), "kind='x'", "'p' or 'n'"),
    (dict(width_um="abc"), "width_um='abc'", "not a number"),
    (dict(inner_w_um=None), "inner_w_um=None", "not a number"),
    (dict(cont_rows="abc"), "cont_rows='abc'", "not an integer"),
    (dict(cont_rows=None), "cont_rows=None", "not an integer"),
    (dict(cont_rows=True), "cont_rows=True", "not an integer"),
]


@pytest.mark.parametrize("change, name, bound", RING_OUTSIDE, ids=[c[1] for c in RING_OUTSIDE])
def test_ring_outside(change, name, bound):
    with pytest.raises(ValueError) as refused:
        ring_check(**change)
    assert name in str(refused.value) and bound in str(refused.value)


# ---- ring width: exactly at the minimum passes, 5 nm under is refused -------

@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("cont_rows", [1, 2, 3, 4])
def test_ring_width_bound(kind, cont_rows):
    wmin = ring_min_nm(kind, cont_rows)
    assert ring_check(kind=kind, cont_rows=cont_rows, width_um=wmin / 1000)[2] == wmin
    under_um = (wmin - kit.GRID) / 1000
    with pytest.raises(ValueError) as refused:
        ring_check(kind=kind, cont_rows=cont_rows, width_um=under_um)
    assert f"width_um={under_um}" in str(refused.value)
    assert f"minimum {wmin / 1000:g} um" in str(refused.value)


@pytest.mark.parametrize("cont_rows", [1, 2, 3, 4])
def test_pair_ring_width_bound(cont_rows):
    wmin = ring_min_nm("p", cont_rows)
    pair_check(ring_cont_rows=cont_rows, ring_width_um=wmin / 1000)
    with pytest.raises(ValueError) as refused:
        pair_check(ring_cont_rows=cont_rows, ring_width_um=(wmin - kit.GRID) / 1000)
    assert f"minimum {wmin / 1000:g} um" in str(refused.value)


@pytest.mark.parametrize("change, name", [
    (dict(ring_width_um=0.295), "ring_width_um=0.295"),
    (dict(ring_cont_rows=0), "ring_cont_rows=0"),
])
def test_pair_ring_errors_name_the_pair_parameter(change, name):
    with pytest.raises(ValueError) as refused:
        pair_check(**change)
    assert name in str(refused.value)


@pytest.mark.parametrize("check, change", [
    (pair_check, dict(l_um=True)),
    (ring_check, dict(inner_w_um=True)),
], ids=["l_um", "inner_w_um"])
def test_bool_is_not_a_length(check, change):
    with pytest.raises(ValueError, match="not a number"):
        check(**change)


# ---- ring.draw in plain Python -----------------------------------------------

def merged(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("cont_rows, width_um", [(1, 0.3), (1, 0.5), (2, 0.64), (4, 1.32)])
def test_ring_draw(kind, cont_rows, width_um):
    inner_w, inner_h = 4000, 2500          # not square, so a swapped side shows
    width = kit.um_to_nm(width_um)
    layout = kdb.Layout()
    layout.dbu = kit.DBU_UM
    cell = ring.draw(layout, kind, inner_w / 1000, inner_h / 1000, width_um, cont_rows)
    activ, cont = merged(layout, cell, kit.ACTIV), merged(layout, cell, kit.CONT)
    psd, nwell = merged(layout, cell, kit.PSD), merged(layout, cell, kit.NWELL)

    # one closed band, its opening exactly (0,0;inner_w,inner_h)
    assert activ.count() == 1
    band = list(activ.each())[0]
    assert band.holes() == 1
    hole = kdb.Polygon(list(band.each_point_hole(0)))
    assert hole.is_box() and hole.bbox() == kdb.Box(0, 0, inner_w, inner_h)
    assert band.bbox() == kdb.Box(-width, -width, inner_w + width, inner_h + width)

    # "SG13G2 Layout Rules", section 5.14: Cnt.a square 0.16, Cnt.b space 0.18, Cnt.c 0.07 in Activ
    assert not cont.is_empty()
    assert all(p.is_box() and p.bbox().width() == p.bbox().height() == kit.CNT_W
               for p in cont.each())
    assert cont.width_check(kit.CNT_W).is_empty()
    assert cont.space_check(kit.CNT_S).is_empty()
    assert (cont - activ.sized(-kit.CNT_ACT_ENC)).is_empty()
    bottom_band = cont.inside(kdb.Region(kdb.Box(-width, -width, inner_w + width, 0)))
    assert len({p.bbox().bottom for p in bottom_band.each()}) == cont_rows

    if kind == "p":
        # section 5.10 pSD.c1: pSD encloses P+Activ by 0.03 um
        assert (activ.sized(kit.PSD_ENC_ACT) - psd).is_empty()
        assert nwell.is_empty()
    else:
        # section 5.1 NW.e: NWell encloses the NWell tie by 0.24 um; the well fills the opening
        assert (activ.sized(kit.NW_ENC_NTAP) - nwell).is_empty()
        assert nwell.count() == 1 and list(nwell.each())[0].holes() == 0
        assert psd.is_empty()


# ---- builds under KLayout (the kit's PCells exist only there) ---------------

def klayout_run(script, out_dir):
    """Run `script` under KLayout, writing its GDS into out_dir."""
    run = klayout_script.run_file(script, out_dir, env={"PLUTILE_GDS_DIR": str(out_dir)})
    assert run.returncode == 0, run.stdout + run.stderr


def test_builds_are_byte_identical(tmp_path):
    for build in ("a", "b"):
        klayout_run(ROOT / "scripts" / "build_layout.py", tmp_path / build)
    for name in cells.CELLS:
        first = (tmp_path / "a" / (name + ".gds")).read_bytes()
        assert first, name
        assert first == (tmp_path / "b" / (name + ".gds")).read_bytes(), name


TWO_ROWS = """
import klayout.db as kdb
from plutile import pcells
from plutile.primitives import xpair
for rows in (1, 2):
    layout = pcells.new_layout()
    top = xpair.draw(layout, nf={nf}, rows=rows, name="xpair_rows%d" % rows)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(os.environ["PLUTILE_GDS_DIR"], "xpair_rows%d.gds" % rows), options)
"""


def test_two_row_pair(tmp_path):
    nf = 12
    run = klayout_script.run_snippet(TWO_ROWS.format(nf=nf), tmp_path, "two_rows.py",
                                     env={"PLUTILE_GDS_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    ok, lines = rings.check(str(tmp_path / "xpair_rows2.gds"))
    assert ok, lines
    # per row nf/rows fingers of each half and one dummy at each end: 2 nf + 2 rows gates
    assert f"{2 * nf + 4} NMOS gates" in lines[0], lines
    height_nm = {}
    for rows in (1, 2):
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"xpair_rows{rows}.gds"))
        height_nm[rows] = layout.top_cell().bbox().height()
    assert height_nm[2] > height_nm[1]
