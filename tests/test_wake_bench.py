"""Wake and enable bench generator"""
import os
import re

import pytest

from plutile.benches import netlist, tune
from plutile.benches import wake as bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(path):
    with open(path) as f:
        return f.read()


# ---- schedule ---------------------------------------------------------------------

def test_eight_regular_wakes_one_a_code_at_the_slow_end():
    regular = [w for w in bench.wake_schedule() if w.kind == "regular"]
    assert [w.code for w in regular] == list(range(8))
    assert all(w.vtune == max(tune.VTUNE_V) for w in regular)
    assert regular[0].sleep is None and all(w.sleep == bench.SLEEP_S for w in regular[1:])


def test_fast_end_and_short_sleeps_at_code_0():
    wakes = bench.wake_schedule()
    fast = [w for w in wakes if w.kind == "fast"]
    short = [w for w in wakes if w.kind == "short"]
    assert len(fast) == 1 and fast[0].code == 0 and fast[0].vtune == min(tune.VTUNE_V)
    assert fast[0].sleep == bench.SLEEP_S
    assert sorted(w.sleep for w in short) == [5e-9, 20e-9, 40e-9]
    assert all(w.code == 0 and w.vtune == min(tune.VTUNE_V) for w in short)
    # the short sleeps follow the fast-end wake, each interrupting a wake held ON_S
    assert wakes.index(fast[0]) < min(wakes.index(w) for w in short)


def test_on_time_covers_the_bound_and_the_reference():
    assert bench.ON_S >= bench.BOUND_S + bench.REFERENCE_S
    assert bench.REFERENCE_S >= 100e-9
    for w in bench.wake_schedule() + bench.enable_schedule():
        assert w.fall - w.rise == pytest.approx(bench.ON_S)


def test_sleeps_are_the_gaps_between_wakes():
    wakes = bench.wake_schedule()
    for a, b in zip(wakes, wakes[1:]):
        assert b.rise - a.fall == pytest.approx(b.sleep)


def test_enable_is_one_cold_wake_at_the_enable_code():
    (w,) = bench.enable_schedule()
    assert w.code == bench.ENABLE_CODE and w.vtune == max(tune.VTUNE_V)
    assert w.rise == bench.EN_RISE_S and w.sleep is None


def test_stress_windows_cover_the_record_from_the_first_edge():
    wakes = bench.wake_schedule()
    spans = bench.windows(wakes)
    assert spans[0][0] == wakes[0].rise and spans[-1][1] == bench.stop_s(wakes)
    for a, b in zip(spans, spans[1:]):
        assert a[1] == b[0]


def test_levels_change_only_in_sleep():
    wakes = bench.wake_schedule()
    pairs = bench._level_pairs(wakes, lambda w: w.vtune)
    for t, _ in pairs[1:]:
        assert not any(w.rise <= t <= w.fall for w in wakes)


# ---- decks ------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["wake", "enable"])
def test_committed_deck_is_the_generated_one(which):
    text = read(os.path.join(ROOT, tune.NETLIST))
    made = bench.wake_deck(text) if which == "wake" else bench.enable_deck(text)
    assert read(os.path.join(ROOT, "benches", f"{which}.sp")) == made, \
        f"benches/{which}.sp is stale: make decks"


@pytest.mark.parametrize("which", ["wake", "enable"])
def test_record_holds_every_terminal_net_and_the_deck_no_stress_probe(which):
    text = read(os.path.join(ROOT, tune.NETLIST))
    deck = bench.wake_deck(text) if which == "wake" else bench.enable_deck(text)
    written = re.search(rf"^write {which}\.raw (.*)$", deck, re.M)[1].split()
    saved = re.search(r"^\.save (.*)$", deck, re.M)[1].split()
    terminals = netlist.mos_terminals(text, "vco", tune.PORTS, "xv")
    wanted = {f"v({net})" for net in bench.BIAS_NETS + tuple(tune.terminal_nets(terminals))}
    assert wanted <= set(written) and set(written) <= set(saved)
    assert {"v(outp)", "v(outn)", "v(en)"} <= set(written)
    assert "let s = vecmax(" not in deck and "echo stress" not in deck
    assert len(deck.splitlines()) < 200


def test_deck_step_and_length():
    text = read(os.path.join(ROOT, tune.NETLIST))
    deck = bench.enable_deck(text)
    stop = bench.stop_s(bench.enable_schedule())
    assert f"tran {bench.STEP_S:.3g} {stop:.6g} 0 {bench.STEP_S:.3g}" in deck
