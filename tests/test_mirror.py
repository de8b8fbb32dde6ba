"""Tests of the mirror generator: parameter bounds, the common-centroid placement,
the schematic's sizes, and builds under KLayout (ring, substrate ties, ports,
byte-identical GDS)."""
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
from plutile.primitives import mirror  # noqa: E402

OK = dict(ratio_n=20, w_um=5.0, l_um=0.5, nf=2, segments_units=[13, 1, 2, 4], r_w_um=1.0,
          r_l_um=1.0, switch_w_um_per_unit=4.0, switch_l_um=0.13, rows=3, ring_width_um=0.5,
          ring_cont_rows=1)


def mirror_check(**change):
    return mirror.check(**dict(OK, **change))


# ---- parameter bounds: just inside passes ------------------------------------

# five drain tracks (IIN, IOUT, D1..D3): 5 x 0.3 + 4 x 0.24 + 0.06 = 2.52 um
# four switch-row tracks (IOUT, D1..D3): 4 x 0.3 + 3 x 0.24 = 1.92 um
INSIDE = [
    dict(w_um=2.52), dict(l_um=0.13), dict(nf=2), dict(nf=4), dict(r_w_um=0.5), dict(r_l_um=0.5),
    dict(switch_w_um_per_unit=1.92), dict(switch_l_um=0.13), dict(rows=1), dict(rows=21),
    dict(ratio_n=2, segments_units=[1, 1], rows=3),
    dict(segments_units=[20], w_um=0.9, switch_w_um_per_unit=0.3),
    dict(segments_units=[1, 13, 2, 4]),
]


@pytest.mark.parametrize("change", INSIDE, ids=str)
def test_inside(change):
    mirror_check(**change)


def test_returns_nm():
    p = mirror_check(w_um=2.52, l_um=0.13, r_w_um=0.5)
    assert (p["w"], p["l"], p["r_w"], p["segments"]) == (2520, 130, 500, [13, 1, 2, 4])


# ---- just outside is refused, naming the parameter, its value and the bound ----

OUTSIDE = [
    (dict(w_um=2.515), "w_um=2.515", "minimum 2.52 um"),
    (dict(segments_units=[20], w_um=0.895), "w_um=0.895", "minimum 0.9 um"),
    (dict(w_um=5.002), "w_um=5.002", "5 nm grid"),
    (dict(l_um=0.125), "l_um=0.125", "minimum 0.13 um"),
    (dict(l_um=0.502), "l_um=0.502", "5 nm grid"),
    (dict(nf=3), "nf=3", "multiple of 2"),
    (dict(nf=0), "nf=0", "minimum 2"),
    (dict(nf=2.0), "nf=2.0", "not an integer"),
    (dict(nf=True), "nf=True", "not an integer"),
    (dict(ratio_n=21, segments_units=[14, 1, 2, 4]), "ratio_n=21", "multiple of 2"),
    (dict(ratio_n=0), "ratio_n=0", "minimum 2"),
    (dict(ratio_n="20"), "ratio_n='20'", "not an integer"),
    (dict(segments_units=[13, 1, 2, 3]), "add up to 19", "not ratio_n=20"),
    (dict(segments_units=[13, 1, 2, 5]), "add up to 21", "not ratio_n=20"),
    (dict(segments_units=[14, 0, 2, 4]), "segments_units[1]=0", "minimum 1"),
    (dict(segments_units=[13, 1.0, 2, 4]), "segments_units[1]=1.0", "not an integer"),
    (dict(segments_units=[]), "segments_units=[]", "not a list"),
    (dict(segments_units=20), "segments_units=20", "not a list"),
    (dict(segments_units=None), "segments_units=None", "not a list"),
    (dict(r_w_um=0.495), "r_w_um=0.495", "minimum 0.5 um"),
    (dict(r_l_um=0.495), "r_l_um=0.495", "minimum 0.5 um"),
    (dict(r_l_um="abc"), "r_l_um='abc'", "not a number"),
    (dict(switch_w_um_per_unit=1.915), "switch_w_um_per_unit=1.915", "minimum 1.92 um"),
    (dict(switch_l_um=0.125), "switch_l_um=0.125", "minimum 0.13 um"),
    (dict(rows=2), "rows=2", "multiple of 2"),
    (dict(rows=0), "rows=0", "minimum 1"),
    (dict(rows=22), "rows=22", "maximum 21"),
    (dict(ring_width_um=0.295), "ring_width_um=0.295", "minimum 0.3 um"),
    (dict(ring_cont_rows=0), "ring_cont_rows=0", "minimum 1"),
]


@pytest.mark.parametrize("change, name, bound", OUTSIDE, ids=[c[1] for c in OUTSIDE])
def test_outside(change, name, bound):
    with pytest.raises(ValueError) as refused:
        mirror_check(**change)
    assert name in str(refused.value) and bound in str(refused.value), str(refused.value)


# ---- placement -----------------------------------------------------------------

CASES = [(20, [13, 1, 2, 4], 3), (20, [4, 2, 1, 13], 3), (20, [13, 1, 2, 4], 1),
         (16, [9, 1, 2, 4], 3), (16, [5, 3, 3, 5], 3), (2, [1, 1], 1), (20, [20], 5)]


def positions(grid, what):
    return [(r, c) for r, row in enumerate(grid) for c, v in enumerate(row) if v == what]


@pytest.mark.parametrize("n, segments, rows", CASES, ids=str)
def test_placement(n, segments, rows):
    print(f"placement of {segments} in {rows} rows")
    grid = mirror.placement(n, segments, rows, col_pitch=3060, row_pitch=10480)
    cols = len(grid[0])
    assert len(grid) == rows and cols % 2 == 1
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    assert positions(grid, "I") == [(int(centre[0]), int(centre[1]))]
    outputs = []
    for j, count in enumerate(segments):
        at = positions(grid, j)
        assert len(at) == count, (j, grid)
        outputs += at
        if count % 2 == 0:
            # an even segment is mirrored through the centre: its centroid is the input's
            assert sum(r for r, _ in at) / count == centre[0], (j, grid)
            assert sum(c for _, c in at) / count == centre[1], (j, grid)
    assert sum(r for r, _ in outputs) / n == centre[0]
    assert sum(c for _, c in outputs) / n == centre[1]
    dummies = positions(grid, "X")
    assert len(dummies) == rows * cols - n - 1
    assert mirror.dummy_count(n, rows) == len(dummies) + 2 * rows


def test_odd_segments_share_the_pair_next_to_the_input():
    grid = mirror.placement(20, [13, 1, 2, 4], 3, col_pitch=3060, row_pitch=10480)
    assert grid[1][2:5] == [0, "I", 1], grid


def test_placement_is_the_same_twice():
    assert mirror.placement(20, [13, 1, 2, 4], 3, 3060, 10480) == \
        mirror.placement(20, [13, 1, 2, 4], 3, 3060, 10480)


def test_columns_are_odd():
    assert [mirror.columns(n, 3) for n in (2, 4, 14, 20, 22)] == [1, 3, 5, 7, 9]


# ---- reach to the substrate ties (LU.b) ------------------------------------------

def test_reach_of_a_span_between_ties():
    assert mirror.tie_reach(0, 10000, -4000, 11000) == 7500
    # nearer the upper tie, then nearer the lower: the middle of the ties is off the span
    assert mirror.tie_reach(0, 1000, -30000, 1500) == 1500
    assert mirror.tie_reach(0, 1000, -500, 32000) == 1500


def test_tallest_span():
    most = mirror.tallest(4090, 1190)
    assert most == 2 * kit.LU_TIE_DIST - 4090 - 1190
    assert mirror.tie_reach(0, most, -4090, most + 1190) == kit.LU_TIE_DIST
    assert mirror.tie_reach(0, most + 5, -4090, most + 5 + 1190) > kit.LU_TIE_DIST
    # a gap past the reach on one side: only the other tie serves, in both orders
    assert mirror.tallest(25000, 1000) == mirror.tallest(1000, 25000) == kit.LU_TIE_DIST - 1000
    assert mirror.tie_reach(0, 19000, -25000, 20000) == kit.LU_TIE_DIST
    assert mirror.tallest(30000, 30000) < 0


# ---- the schematic's sizes -----------------------------------------------------

def test_schematic_values():
    p = cells.CELLS["mirror"][1]
    v = cells.schematic_values()["mirror"]
    unit_w = p["w_um"] * p["nf"]
    widths = [float(v[f"w{j}"][:-1]) for j in range(4)]
    assert sum(widths) == pytest.approx(unit_w * p["ratio_n"])
    assert [int(v[f"m{j}"]) for j in range(4)] == p["segments_units"]
    assert [int(v[f"ng{j}"]) for j in range(4)] == [n * p["nf"] for n in p["segments_units"]]
    for j in (1, 2, 3):
        assert float(v[f"sww{j}"][:-1]) == pytest.approx(p["switch_w_um_per_unit"] * p["segments_units"][j])
    assert int(v["md"]) == mirror.dummy_count(p["ratio_n"], p["rows"])
    assert float(v["wd"][:-1]) == pytest.approx(unit_w * int(v["md"]))


def test_schematic_values_refuse_another_segment_count():
    p = dict(cells.CELLS["mirror"][1], segments_units=[13, 3, 4])
    with pytest.raises(ValueError, match="draws 4 segments"):
        cells._mirror_values(p)


def test_bench_params_carry_the_loop_currents():
    text = cells.bench_params()
    control = cells._sizes()["control"]
    assert f"mirror_iin_max = {control['i_mirror_in_max_ua']:g}u" in text
    assert f"mirror_iin_min = {control['i_mirror_in_min_ua']:g}u" in text
    assert f"mirror_n = {cells.CELLS['mirror'][1]['ratio_n']} " in text


# ---- builds under KLayout ------------------------------------------------------

BUILD = """
import klayout.db as kdb
from plutile import pcells
from plutile.primitives import mirror
for tag, change in {variants!r}:
    layout = pcells.new_layout()
    top = mirror.draw(layout, **change)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(os.environ["PLUTILE_GDS_DIR"], tag + ".gds"), options)
    print("wrote", tag)
"""

SIZED = {k: v for k, v in cells.CELLS["mirror"][1].items() if k in OK}

VARIANTS = [("default", {}), ("again", {}), ("one_row", {"rows": 1}),
            ("no_switch", {"segments_units": [20]}),
            ("sixteen", {"ratio_n": 16, "segments_units": [9, 1, 2, 4], "nf": 4, "l_um": 0.13}),
            ("sized", SIZED),
            ("wide", dict(SIZED, ratio_n=40, segments_units=[26, 2, 4, 8], rows=5))]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror")
    run = klayout_script.run_snippet(BUILD.format(variants=VARIANTS), out, "build.py",
                                     env={"PLUTILE_GDS_DIR": str(out)})
    assert run.returncode == 0, run.stdout + run.stderr
    print(run.stdout)
    return out


def test_same_parameters_same_bytes(built):
    first = (built / "default.gds").read_bytes()
    assert first and first == (built / "again.gds").read_bytes()
    assert first != (built / "one_row.gds").read_bytes()


@pytest.mark.parametrize("tag, change", VARIANTS, ids=[v[0] for v in VARIANTS])
def test_ring_and_gates(built, tag, change):
    p = dict(OK, **change)
    ok, lines = rings.check(str(built / (tag + ".gds")))
    assert ok, lines
    units = 1 + p["ratio_n"] + mirror.dummy_count(p["ratio_n"], p["rows"])
    switch_fingers = sum(p["segments_units"][1:])
    assert f"{units * p['nf'] + switch_fingers} NMOS gates" in lines[0], lines


@pytest.mark.parametrize("tag, change", VARIANTS, ids=[v[0] for v in VARIANTS])
def test_ports_are_labelled(built, tag, change):
    layout = kdb.Layout()
    layout.read(str(built / (tag + ".gds")))
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for s in top.shapes(index).each():
            if s.is_text():
                texts.setdefault(s.text_string, set()).add((info.layer, info.datatype))
    switched = len(dict(OK, **change)["segments_units"]) - 1
    expected = {"IIN", "IOUT", "VSS"} | {f"EN{j}" for j in range(1, switched + 1)}
    assert set(texts) == expected
    # every port on Metal3, where the level above joins them
    assert all(on == {kit.METAL3_PIN, kit.METAL3_TEXT} for on in texts.values()), texts


def far_from_ties(path, reach_nm):
    """N+Activ further than reach_nm from every p+ tie (Activ under pSD), as a Region."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV))).merged()
    psd = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.PSD))).merged()
    return (activ - psd) - (activ & psd).sized(reach_nm)


@pytest.mark.parametrize("tag, change", VARIANTS, ids=[v[0] for v in VARIANTS])
def test_every_nactiv_near_a_tie(built, tag, change):
    far = far_from_ties(built / (tag + ".gds"), kit.LU_TIE_DIST)
    assert far.is_empty(), f"{tag}: N+Activ beyond LU.b at {far.bbox()}"


def test_the_measure_finds_a_far_nactiv(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("far")
    activ, psd = layout.layer(*kit.ACTIV), layout.layer(*kit.PSD)
    top.shapes(activ).insert(kdb.Box(0, 0, 300, 300))
    top.shapes(psd).insert(kdb.Box(-30, -30, 330, 330))
    top.shapes(activ).insert(kdb.Box(0, 20305, 1000, 21000))
    layout.write(str(tmp_path / "far.gds"))
    assert far_from_ties(tmp_path / "far.gds", kit.LU_TIE_DIST).bbox() == kdb.Box(0, 20305, 1000, 21000)
    assert far_from_ties(tmp_path / "far.gds", 20705).is_empty()


BOUNDS = """
import re
from plutile import pcells
from plutile.primitives import mirror
sized = {sized!r}
for param in ("w_um", "switch_w_um_per_unit"):
    layout = pcells.new_layout()
    try:
        mirror.draw(layout, **dict(sized, **{{param: 40.0}}))
        print(param, "drawn at 40 um")
        continue
    except ValueError as refused:
        print(param, "refused at 40 um:", refused)
        assert not layout.has_cell("mirror"), "the refused cell stays in the layout"
        most = float(re.search(r"maximum here is ([0-9.]+) um", str(refused)).group(1))
    layout = pcells.new_layout()
    top = mirror.draw(layout, **dict(sized, **{{param: most}}))
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(os.environ["PLUTILE_GDS_DIR"], param + ".gds"), options)
    print(param, "drawn at", most)
    try:
        mirror.draw(pcells.new_layout(), **dict(sized, **{{param: round(most + 0.005, 3)}}))
        print(param, "drawn past", most)
    except ValueError as refused:
        print(param, "refused past", most, ":", refused)
"""


@pytest.fixture(scope="module")
def bounds(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror_bounds")
    run = klayout_script.run_snippet("import klayout.db as kdb\n" + BOUNDS.format(sized=SIZED), out,
                                     "bounds.py", env={"PLUTILE_GDS_DIR": str(out)})
    assert run.returncode == 0, run.stdout + run.stderr
    print(run.stdout)
    return out, run.stdout


@pytest.mark.parametrize("param", ["w_um", "switch_w_um_per_unit"])
def test_finger_height_bound_from_lu_b(bounds, param):
    out, text = bounds
    assert f"{param} refused at 40 um: {param}=40.0 um" in text and "past LU.b's 20 um" in text, text
    assert f"{param} drawn at " in text, text
    assert f"{param} refused past " in text and "maximum here is" in text, text
    # just inside: the tallest finger reaches exactly 20 um, so 10 nm less finds it
    assert far_from_ties(out / (param + ".gds"), kit.LU_TIE_DIST).is_empty()
    assert not far_from_ties(out / (param + ".gds"), kit.LU_TIE_DIST - 10).is_empty()


@pytest.mark.parametrize("drop", ["mirror", "unit", "segments_units"])
def test_sizes_without_the_mirror_fail(tmp_path, monkeypatch, drop):
    sizes = json.loads(Path(cells.SIZES_PATH).read_text())
    if drop == "mirror":
        del sizes["sizes"]["mirror"]
    else:
        del sizes["sizes"]["mirror"][drop]
    garbled = tmp_path / "vco.sizes.json"
    garbled.write_text(json.dumps(sizes))
    monkeypatch.setattr(cells, "SIZES_PATH", str(garbled))
    with pytest.raises(KeyError):
        cells._sized_mirror()


def test_garbled_sizes_fail(tmp_path, monkeypatch):
    garbled = tmp_path / "vco.sizes.json"
    garbled.write_text('{"sizes": {"mirror": ')
    monkeypatch.setattr(cells, "SIZES_PATH", str(garbled))
    with pytest.raises(ValueError):
        cells._sized_mirror()
