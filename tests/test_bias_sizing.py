"""Bias sizing (plutile/sizing/bias.py)"""
import copy
import json
import math
import pathlib

import pytest

from plutile.sizing import bias
from plutile.sizing import tank as tk

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables():
    return tk.load_tables()


@pytest.fixture(scope="module")
def corners(tables):
    return bias.bias_corners(tables)


@pytest.fixture(scope="module")
def raw_tt():
    return json.load(open(ROOT / "design" / "devices.json"))["corners"]["tt"]


@pytest.fixture(scope="module")
def plan(tables):
    cross = tk.load_tables(tk.CROSSINGS_PATH, locked=False)
    sizes = json.load(open(ROOT / "design" / "vco.sizes.json"))["sizes"]
    return bias.size_bias(tables, cross, vg_v=sizes["varactor"]["vg_v"])


# ---- the sizes file -----------------------------------------------------------------------
def test_sizes_file_holds_the_bias_sizing(plan):
    print("comparing sizes.bias with a fresh bias sizing")
    held = json.load(open(ROOT / "design" / "vco.sizes.json"))
    assert held["sizes"]["bias"] == json.loads(tk.dump_json(plan["sizes"]))
    assert held["bias"]["corners"] == json.loads(tk.dump_json(plan["corners"]))


def test_iref_at_tt_is_the_target(corners, plan):
    r_sq = plan["sizes"]["r_bm"]["r_tt_ohm"] / corners["tt"].rppd_ohm_per_sq
    assert bias.iref_a(corners["tt"], r_sq) == pytest.approx(bias.IREF_TT_A, rel=1e-6)


def test_every_crossing_has_figures(plan):
    figs = plan["crossings"]["figures"]
    assert plan["crossings"]["combinations"] == 80
    assert set(figs) == set(bias.FIGURES)


# ---- second calculation: the square law ------------------------------------------------------
def test_square_law_within_a_factor_of_two(corners, raw_tt, plan):
    """I = 2 (1 - 1/sqrt(K))^2 / (uCox W/L R^2), uCox from the table's strong-inversion slope of
    sqrt(id) (Vgs 0.7 to 0.9 V).  In moderate inversion the square law misses the weak-inversion
    part of the current, so the table's solution must lie between the hand figure and twice it."""
    b = raw_tt["bias_mos"]
    vgs, ids = b["vgs_v"], b["nmos_id_a_per_um"]
    i07, i09 = ids[vgs.index(0.7)], ids[vgs.index(0.9)]
    ucox = 2 * ((math.sqrt(i09) - math.sqrt(i07)) / 0.2) ** 2 * b["l_um"]
    s = plan["sizes"]
    r = s["r_bm"]["r_tt_ohm"] + corners["tt"].ron_ohm_um / s["source_switch"]["w_um"]
    w_over_l = s["m1"]["w_um"] / s["m1"]["l_um"]
    hand = 2 * (1 - 1 / math.sqrt(s["k_ratio"])) ** 2 / (ucox * w_over_l * r * r)
    table = plan["corners"]["tt"]["iref_ua"] * 1e-6
    print(f"uCox {ucox * 1e6:.4g} uA/V2, square law {hand * 1e6:.4g} uA, table {table * 1e6:.4g} uA")
    assert hand <= table <= 2 * hand


# ---- bounds: a case just past each side ---------------------------------------------------------
def _figures(**values):
    base = {"headroom_v": 0.1, "sense_ratio": 5.0, "leak_ua": 0.1, "vref_v": 0.4}
    return {"a_b_c_1.2_27": dict(base, **values)}


def _flat(frac=0.0):
    return {"over_temp_vdd_worst": {"group": "a_b_c", "frac": frac}, "over_all": {"frac": frac}}


@pytest.mark.parametrize("key, inside, outside", [
    ("headroom_v", 1e-6, -1e-6),
    ("sense_ratio", bias.SENSE_MARGIN + 1e-6, bias.SENSE_MARGIN - 1e-6),
    ("leak_ua", bias.PD_BUDGET_A * 1e6 - 1e-6, bias.PD_BUDGET_A * 1e6 + 1e-6),
])
def test_bound_just_inside_and_just_past(key, inside, outside):
    print(f"{key}: {inside} must pass, {outside} must fail")
    assert bias.check(_figures(**{key: inside}), _flat()) == []
    unmet = bias.check(_figures(**{key: outside}), _flat())
    assert [u["figure"] for u in unmet] == [key]


def test_vref_flatness_bound():
    assert bias.check(_figures(), _flat(bias.VREF_FLAT_FRAC - 1e-6)) == []
    unmet = bias.check(_figures(), _flat(bias.VREF_FLAT_FRAC + 1e-6))
    assert [u["figure"] for u in unmet] == ["vref_spread_frac"]


def test_no_running_solution_fails(corners):
    with pytest.raises(bias.BiasError, match="no running solution"):
        bias.iref_a(corners["tt"], 1e-6)


def test_chain_units():
    assert bias.chain_units(0.25) == (2, 1, 1)
    with pytest.raises(bias.BiasError):
        bias.chain_units(0.5)


# ---- worst picks in both orders -------------------------------------------------------------------
def _fig(iref, vref=0.4):
    return {"iref_ua": iref, "vdd_minus_vb_v": 0.45, "vref_v": vref, "headroom_v": 0.1, "sense_ratio": 5.0,
            "leak_ua": 0.1}


@pytest.mark.parametrize("order", [("p", "q"), ("q", "p")])
def test_worse_than_both_orders(order):
    locked = {"p": _fig(20.0), "q": _fig(30.0)}
    locked = {k: locked[k] for k in order}
    others = {"x": _fig(19.0), "y": _fig(31.0), "z": _fig(25.0)}
    out = bias.worse_than(locked, others)
    assert out["iref_low_ua"]["locked_worst"] == {"corner": "p", "value": 20.0}
    assert out["iref_low_ua"]["worse"] == {"x": 19.0}
    assert out["iref_high_ua"]["locked_worst"] == {"corner": "q", "value": 30.0}
    assert out["iref_high_ua"]["worse"] == {"y": 31.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flatness_and_check_pick_the_worst_in_both_orders(order):
    pairs = [("ss_bcs_bcs_1.08_85", 0.40), ("ss_bcs_bcs_1.32_-40", 0.44),
             ("ff_wcs_bcs_1.08_85", 0.40), ("ff_wcs_bcs_1.32_-40", 0.41)]
    figs = dict(pairs[i] for i in order) | dict(pairs[i + 2] for i in order)
    flat = bias.flatness({n: _fig(25.0, v) for n, v in figs.items()})
    assert flat["over_temp_vdd_worst"]["group"] == "ss_bcs_bcs"
    assert flat["over_temp_vdd_worst"]["frac"] == pytest.approx(0.04 / 0.84)
    low = {"a": dict(_fig(25.0), headroom_v=-0.2), "b": dict(_fig(25.0), headroom_v=-0.1)}
    low = {k: low[k] for k in (("a", "b") if order == (0, 1) else ("b", "a"))}
    assert bias.check(low, _flat())[0]["corner"] == "a"


# ---- garbled tables ---------------------------------------------------------------------------------------
def test_good_table_reads(raw_tt):
    c = bias.BiasCorner("tt", raw_tt)
    assert 0.2 < c.vgs_n(2.5e-6) < 0.5


@pytest.mark.parametrize("garble", ["missing", "nan", "falls", "short", "length", "zero_sheet"])
def test_garbled_table_fails(raw_tt, garble):
    d = copy.deepcopy(raw_tt)
    b = d["bias_mos"]
    if garble == "missing":
        del d["bias_mos"]
    elif garble == "nan":
        b["nmos_id_a_per_um"][50] = float("nan")
    elif garble == "falls":
        b["pmos_id_a_per_um"] = list(reversed(b["pmos_id_a_per_um"]))
    elif garble == "short":
        for k in ("vgs_v", "nmos_id_a_per_um", "pmos_id_a_per_um"):
            b[k] = b[k][:5]
    elif garble == "length":
        b["nmos_id_a_per_um"] = b["nmos_id_a_per_um"][:-1]
    elif garble == "zero_sheet":
        d["rppd_ohm_per_sq"] = 0.0
    with pytest.raises(bias.BiasError):
        bias.BiasCorner("tt", d)


def test_table_at_another_length_fails(raw_tt):
    d = copy.deepcopy(raw_tt)
    d["bias_mos"]["l_um"] = 0.5
    with pytest.raises(bias.BiasError, match="L 0.5"):
        bias.BiasCorner("tt", d)


def test_current_outside_the_table_fails(raw_tt):
    c = bias.BiasCorner("tt", raw_tt)
    with pytest.raises(bias.BiasError, match="outside"):
        c.vgs_n(1.0)


def test_file_without_bias_tables_fails(tmp_path, tables):
    data = json.load(open(ROOT / "design" / "devices.json"))
    for c in data["corners"].values():
        c.pop("bias_mos")
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    bias._raw.cache_clear()
    stub = {n: type("C", (), {"path": str(path), "name": n})() for n in tables}
    with pytest.raises(bias.BiasError, match="bias_mos"):
        bias.bias_corners(stub)
    bias._raw.cache_clear()
