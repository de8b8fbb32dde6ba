"""Amplitude loop sizing"""
import json
import math
import os

import pytest

from plutile.sizing import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sizes():
    with open(os.path.join(ROOT, "design", "vco.sizes.json")) as f:
        return json.load(f)


# ---- bounds, a case just past each ------------------------------------------------------

@pytest.mark.parametrize("added, margin, ok", [(0.40e-3, 0.41e-3, True), (0.42e-3, 0.41e-3, False)])
def test_rate_against_the_ceiling_margin(added, margin, ok):
    if ok:
        assert loop.check_rate(added, margin) == pytest.approx(margin - added)
    else:
        with pytest.raises(loop.LoopError, match="over the ceiling margin"):
            loop.check_rate(added, margin)


@pytest.mark.parametrize("hold, ok", [(30.1e-9, True), (29.9e-9, False)])
def test_hold_against_three_time_constants(hold, ok):
    if ok:
        assert loop.check_hold(10e-9, hold) == pytest.approx(hold / 10e-9)
    else:
        with pytest.raises(loop.LoopError, match="under 3 loop time constants"):
            loop.check_hold(10e-9, hold)


def test_no_gain_fails():
    with pytest.raises(loop.LoopError, match="no gain"):
        loop.time_constant_s(25e-6, 0.0, 500.0)


# ---- hand calculations ------------------------------------------------------------------

def test_ota_current_is_the_stack_ratio():
    # 8 um / 1 um over 10 um / 1 um: 0.8 of IREF2
    assert loop.ota_current_a(25e-6) == pytest.approx(20e-6)


def test_time_constant_by_hand():
    # gm_ota = 10 uA / (1.4 x 25.85 mV) = 276 uS; loop gain/s = 276u x 10m x 500 x 0.31 / C_L
    c = loop.loop_cap_f()
    gm_ota = loop.ota_current_a(25e-6) / 2 / (1.4 * 0.02585)
    expected = c / (gm_ota * 10e-3 * 500 * 0.31)
    assert loop.time_constant_s(25e-6, 10e-3, 500) == pytest.approx(expected, rel=1e-9)
    assert 0.5e-9 < expected < 5e-9


def test_exposed_growth_by_hand():
    # release at 25 mV / 0.31 = 81 mV; ln(0.9/0.081)/ln(0.9/1e-4) of the growth
    v_release = loop.RELEASE_V / loop.DETECTOR_GAIN
    share = math.log(0.9 / v_release) / math.log(0.9 / 1e-4)
    assert loop.exposed_growth_s(10e-9, 0.9) == pytest.approx(10e-9 * share)
    assert 0.2 < share < 0.3


def test_sizes_file_holds_the_figures_that_pass():
    figures = sizes()["sizes"]["loop"]["figures"]
    print(f"loop: adds {figures['rate']['added_ma']:.3g} mA of {figures['rate']['ceiling_margin_ma']:.3g} mA, "
          f"slowest tau {figures['tau_slowest_ns']:.3g} ns")
    assert figures["rate"]["added_ma"] < figures["rate"]["ceiling_margin_ma"]
    assert figures["settle_per_tau"] >= loop.HOLDS_PER_TAU


def test_every_device_has_a_size():
    devices = sizes()["sizes"]["loop"]
    assert set(devices["mos"]) == set(loop.MOS)
    assert set(devices["cap"]) == set(loop.CAP_SIDE_UM)
    for d in devices["rppd"].values():
        assert d["l_um"] > 0 and d["w_um"] > 0
