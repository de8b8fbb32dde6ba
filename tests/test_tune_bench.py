"""Tune bench: schedule, deck and the MOS flattener"""
import os
import re

import pytest

from plutile.benches import netlist, tune

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netlist")


def read(path):
    with open(path) as f:
        return f.read()


# ---- schedule ----------------------------------------------------------------------------

def test_every_code_has_five_vtune_points_and_one_hold():
    points = tune.schedule()
    print(f"schedule: {len(points)} points, {tune.stop_s() * 1e9:.0f} ns")
    for code in range(8):
        mine = [p for p in points if p.code == code]
        assert [p.vtune for p in mine] == list(tune.VTUNE_V) and len(mine) >= 5
        assert [p.hold for p in mine] == [False] * 4 + [True]


def test_windows_sit_inside_their_points_clear_of_the_next_edge():
    for p in tune.schedule():
        t0, t1 = p.measure
        assert p.start < t0 < t1 == pytest.approx(p.end - tune.GUARD_S)
        if p.hold:
            assert t1 - t0 == pytest.approx(tune.SETTLED_WINDOW_S)


def test_points_follow_each_other():
    points = tune.schedule()
    for a, b in zip(points, points[1:]):
        assert b.start == pytest.approx(a.end)


# ---- deck -------------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    text = read(os.path.join(ROOT, tune.NETLIST))
    assert read(os.path.join(ROOT, "benches", "tune.sp")) == tune.deck(text), \
        "benches/tune.sp is stale: python -m plutile.benches.tune > benches/tune.sp"


def test_record_holds_every_terminal_net_and_the_deck_no_stress_probe():
    text = read(os.path.join(ROOT, tune.NETLIST))
    deck = tune.deck(text)
    terminals = netlist.mos_terminals(text, "vco", tune.PORTS, "xv")
    print(f"{len(terminals)} MOS in the vco")
    written = re.search(r"^write tune\.raw (.*)$", deck, re.M)[1].split()
    for path, drain, gate, source in terminals:
        for net in (drain, gate, source):
            assert net == "0" or f"v({net})" in written, (path, net)
    assert "let s = vecmax(" not in deck and "echo vstress" not in deck


def test_hold_settles_then_holds_its_settled_window():
    hold = next(p for p in tune.schedule() if p.hold)
    assert hold.end - hold.start == pytest.approx(tune.HOLD_SETTLE_S + tune.SETTLED_WINDOW_S + tune.GUARD_S)
    assert hold.measure[0] - hold.start == pytest.approx(tune.HOLD_SETTLE_S)


# ---- flattener --------------------------------------------------------------------------

def test_nested_names_and_ports():
    found = netlist.mos_terminals(read(os.path.join(CASES, "nested.spice")), "top",
                                  {"A": "a", "B": "b", "VSS": "0"}, "Xd")
    assert found == [("xd.xi.mm1", "a", "xd.n1", "0"), ("xd.xi.mm2", "xd.xi.inner", "xd.n1", "a"),
                     ("xd.mmt", "b", "a", "xd.n1")]


def test_stress_pairs_drop_repeats_and_shorts():
    pairs = netlist.stress_pairs([("m1", "d", "g", "s"), ("m2", "d", "g", "s"), ("m3", "x", "x", "x")])
    assert [(a, b) for a, b, _ in pairs] == [("g", "s"), ("g", "d"), ("d", "s")]


@pytest.mark.parametrize("bad, words", [
    (".subckt top A\nxi A missing\n.ends\n", "unknown cell"),
    (".subckt top A\nMM1 A A sg13_lv_nmos w=1u\n.ends\n", "cannot read"),
    (".subckt top A\nxi A B leaf\n.ends\n.subckt leaf P\n.ends\n", "has 2 pins"),
    (".subckt top A\n.subckt inner B\n.ends\n", "inside"),
])
def test_garbled_netlists_fail(bad, words):
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.mos_terminals(bad, "top", {"A": "a"}, "x")


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt vco"):
        netlist.mos_terminals(".subckt other A\n.ends\n", "vco", {}, "x")
