"""Tests of the varactor generator: parameter bounds, finger order, builds under KLayout."""
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import klayout_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile import cells, kit  # noqa: E402
from plutile.checks import rings  # noqa: E402
from plutile.primitives import ring, varactor  # noqa: E402

OK = dict(w_um=2.0, l_um=0.5, nf=16, pair=False, ring_width_um=0.5, ring_cont_rows=1)


def check(**change):
    return varactor.check(**dict(OK, **change))


# ---- parameter bounds: just inside passes -----------------------------------

@pytest.mark.parametrize("change", [
    dict(w_um=0.43), dict(w_um=10.0), dict(l_um=0.13), dict(l_um=10.0),
    dict(nf=1), dict(nf=98), dict(pair=True, nf=2), dict(pair=True, nf=49), dict(pair=True, nf=17),
    dict(ring_width_um=ring.min_width_nm(1) / 1000), dict(ring_cont_rows=4, ring_width_um=1.32),
], ids=str)
def test_inside(change):
    print("inside:", change)
    check(**change)


def test_returns_nm():
    assert check(w_um=0.43, l_um=0.13, nf=3) == (430, 130, 3)


# ---- just outside is refused, naming the parameter, its value and the bound --

OUTSIDE = [
    (dict(w_um=0.425), "w_um=0.425", "minimum 0.43 um"),
    (dict(w_um=10.005), "w_um=10.005", "maximum 10 um"),
    (dict(w_um=2.002), "w_um=2.002", "5 nm grid"),
    (dict(l_um=0.125), "l_um=0.125", "minimum 0.13 um"),
    (dict(l_um=10.005), "l_um=10.005", "maximum 10 um"),
    (dict(l_um=0.502), "l_um=0.502", "5 nm grid"),
    (dict(nf=0), "nf=0", "minimum 1"),
    (dict(nf=99), "nf=99", "maximum 98"),
    (dict(pair=True, nf=1), "nf=1", "minimum 2"),
    (dict(pair=True, nf=50), "nf=50", "maximum 49"),
    (dict(nf=16.0), "nf=16.0", "not an integer"),
    (dict(nf=True), "nf=True", "not an integer"),
    (dict(nf=None), "nf=None", "not an integer"),
    (dict(w_um="abc"), "w_um='abc'", "not a number"),
    (dict(l_um=None), "l_um=None", "not a number"),
    (dict(l_um=True), "l_um=True", "not a number"),
    (dict(pair=1), "pair=1", "True or False"),
    (dict(pair="yes"), "pair='yes'", "True or False"),
    (dict(ring_width_um=0.295), "ring_width_um=0.295", "minimum 0.3 um"),
    (dict(ring_cont_rows=0), "ring_cont_rows=0", "minimum 1"),
    (dict(ring_cont_rows=5, ring_width_um=2.0), "ring_cont_rows=5", "maximum 4"),
]


@pytest.mark.parametrize("change, name, bound", OUTSIDE, ids=[c[1] for c in OUTSIDE])
def test_outside(change, name, bound):
    print("outside:", change)
    with pytest.raises(ValueError) as refused:
        check(**change)
    assert name in str(refused.value) and bound in str(refused.value)


# ---- finger order ------------------------------------------------------------

def centroids(order):
    return {h: sum(i for i, x in enumerate(order) if x == h) / order.count(h) for h in "AB"}


@pytest.mark.parametrize("nf", [2, 4, 16, 24])
def test_even_pair_is_common_centroid(nf):
    order = varactor.finger_order(nf, pair=True)
    assert order[:4] == list("ABBA")
    assert order.count("A") == order.count("B") == nf
    c = centroids(order)
    assert c["A"] == c["B"]


@pytest.mark.parametrize("nf", [3, 5, 17])
def test_odd_pair_centroids_one_nth_of_a_pitch_apart(nf):
    order = varactor.finger_order(nf, pair=True)
    assert order.count("A") == order.count("B") == nf
    c = centroids(order)
    assert abs(c["A"] - c["B"]) == pytest.approx(1 / nf)
    # each half takes one end of the row
    assert {order[0], order[-1]} == {"A", "B"}


def test_single_is_one_half():
    assert varactor.finger_order(5, pair=False) == ["A"] * 5


# ---- builds under KLayout ----------------------------------------------------

BUILD = """
import klayout.db as kdb
from plutile import pcells
from plutile.primitives import varactor
for name, params in {cases!r}:
    layout = pcells.new_layout()
    top = varactor.draw(layout, name=name, **params)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(top.cell_index())
    layout.write(os.path.join(os.environ["PLUTILE_GDS_DIR"], name + ".gds"), options)
    print("wrote", name)
"""

SIZED = cells.CELLS["varactor"][1]
CASES = [
    ("varactor", dict(SIZED)),
    ("varactor_pair", dict(SIZED, pair=True)),
    ("pair_odd", dict(SIZED, pair=True, nf=5)),
    ("single_one", dict(SIZED, nf=1)),
    ("short_narrow", dict(w_um=0.43, l_um=0.13, nf=4, pair=True)),
]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("varactor")
    for folder in ("a", "b"):
        run = klayout_script.run_snippet(BUILD.format(cases=CASES), out / folder, "build.py",
                                         env={"PLUTILE_GDS_DIR": str(out / folder)})
        assert run.returncode == 0, run.stdout + run.stderr
        print(run.stdout)
    return out


@pytest.mark.parametrize("name", [c[0] for c in CASES])
def test_same_parameters_same_bytes(built, name):
    first = (built / "a" / (name + ".gds")).read_bytes()
    assert first and first == (built / "b" / (name + ".gds")).read_bytes()


@pytest.mark.parametrize("name, params", CASES, ids=[c[0] for c in CASES])
def test_build(built, name, params):
    path = built / "a" / (name + ".gds")
    ok, lines = rings.check(str(path))
    print("\n".join(lines))
    assert ok, lines
    halves = 2 if params.get("pair") else 1
    # every finger of every half and one dummy at each end, all PMOS in the n ring
    assert f"0 NMOS gates, {halves * params['nf'] + 2} PMOS gates, all inside a closed n ring" in lines[0]

    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for metal in (1, 2):
        index = layout.find_layer(*kit.METALS[metal][2])
        for it in top.begin_shapes_rec(index):
            if it.shape().is_text():
                labels[it.shape().text.string] = metal
    ports = {"G1": 1, "G2": 1} if params.get("pair") else {"G": 1}
    ports.update(SD=2, W=1)
    assert labels == ports
