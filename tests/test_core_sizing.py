"""Core sizing"""
import math

import pytest

from plutile.sizing import core
from plutile.sizing import tank as tk


# ---- wake segments from below ------------------------------------------------------------
def test_wake_units_stay_under_the_need():
    need = {0: 19.2, 1: 20.5, 2: 21.8, 3: 23.0, 4: 24.2, 5: 25.2, 6: 26.3, 7: 27.3}
    base, step = core.wake_units(need, even=False)
    assert (base, step) == (19, 1)
    assert all(base + step * c <= need[c] for c in need)


def test_wake_units_just_past_an_integer():
    # 10.0 fits 10 units; 9.999 leaves 9
    assert core.wake_units({0: 10.0, 1: 10.0}, even=False)[0] == 10
    assert core.wake_units({0: 9.999, 1: 10.0}, even=False)[0] == 9


def test_wake_units_even_at_the_top_code():
    # 9 units would fit, but the mirror takes an even count at code 7
    base, step = core.wake_units({code: 9.5 for code in range(8)})
    assert (base, step) == (8, 0)
    base, step = core.wake_units({code: 9.5 + code for code in range(8)})
    assert (base + 7 * step) % 2 == 0 and all(base + step * c <= 9.5 + c for c in range(8))


def test_wake_units_prefer_the_most_units_in_all():
    # a steep need takes a step; a flat one takes none
    assert core.wake_units({0: 5.0, 1: 7.0, 2: 9.0}, even=False) == (5, 2)
    assert core.wake_units({0: 5.0, 1: 5.5, 2: 5.9}, even=False) == (5, 0)


def test_wake_units_fail_when_one_unit_is_too_much():
    with pytest.raises(tk.Infeasible):
        core.wake_units({0: 0.9, 1: 2.0})


# ---- the class-C peak current ---------------------------------------------------------------
def test_peak_over_tail_by_hand():
    # a cosine cap of half-angle 45 deg: mean/peak = (sin - phi cos)/(pi (1 - cos)) = 0.165
    mean_over_peak = (math.sqrt(0.5) - math.pi / 4 * math.sqrt(0.5)) / (math.pi * (1 - math.sqrt(0.5)))
    assert mean_over_peak == pytest.approx(0.165, abs=1e-3)
    assert core.PEAK_OVER_TAIL == pytest.approx(1 / (2 * mean_over_peak))
    assert 3.0 < core.PEAK_OVER_TAIL < 3.1


# ---- the VB window (R5) --------------------------------------------------------------------
class _Corner:
    """A corner whose nmos gives Vgs 0.8 V and gm/Id 5 /V at any current."""

    def nmos_at_id(self, id_a_per_um):
        return {"vgs_v": 0.8, "id_a_per_um": id_a_per_um, "gm_s_per_um": 5.0 * id_a_per_um}


class _Tank:
    pair_w_um = 60.0


def test_vb_window_by_hand():
    # Vdsat = 2/5 = 0.4 V; swing (1 + 0.9) 0.9/2 = 0.855 V
    lo, hi = core.vb_window_v(_Tank(), _Corner(), 0.9, 2e-3, 0.9)
    assert lo == pytest.approx(0.855 - (0.8 - 0.4))
    assert hi == pytest.approx(1.65 - 0.855)


@pytest.mark.parametrize("v_amp, empty", [(1.0, False), (1.3, True)])
def test_vb_window_closes_as_the_amplitude_grows(v_amp, empty):
    lo, hi = core.vb_window_v(_Tank(), _Corner(), v_amp, 2e-3, 0.95)
    assert (lo > hi) == empty
