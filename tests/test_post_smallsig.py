"""Start-up gain of the smallsig bench"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from plutile import cells
from plutile.post import smallsig
from plutile.sizing import tank as tk

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "smallsig" / "tt.txt"


def point_lines(code, end, gain, g_tank=1e-3, hold=0.0, f0=5e9):
    return [f"hold_c{code}_v{end}_v = {hold:.6e}", f"f0_c{code}_v{end}_hz = {f0:.6e}",
            f"gvco_c{code}_v{end}_s = {g_tank * (1 - gain):.9e}", f"gtank_c{code}_v{end}_s = {g_tank:.6e}"]


def log_of(gain=None, **point):
    """A log whose every point has gain 2.0 but those given as gain={(code, end): value}."""
    gain = gain or {}
    lines = ["Circuit: smallsig"]
    for end in smallsig.ENDS:
        for code in smallsig.CODES:
            lines += point_lines(code, end, gain.get((code, end), 2.0), **point)
    return "\n".join(lines) + "\n"


def figures(text):
    return smallsig.gains(smallsig.read_log(text))


def test_gain_of_known_conductances():
    # G_tank 1 mS and G_vco -1 mS: the active part adds -2 mS, twice the tank's loss
    values, _ = figures(log_of({(3, 1): 2.0}))
    assert values["startup_gain_c3_v1"] == pytest.approx(2.0)
    text = log_of().replace("gvco_c3_v1_s = -1.000000000e-03", "gvco_c3_v1_s = -2.000000000e-03")
    assert figures(text)[0]["startup_gain_c3_v1"] == pytest.approx(3.0)


@pytest.mark.parametrize("gain, passes", [(1.19, False), (1.21, True)])
def test_just_past_the_bound(gain, passes):
    values, notes = figures(log_of({(5, 0): gain}))
    print(values["startup_gain_min"], notes)
    assert values["startup_gain_min"] == pytest.approx(gain)
    assert (values["startup_gain_min"] >= 1.2) == passes
    assert "code 5, Vtune 0 V" in notes[0]


@pytest.mark.parametrize("first, second", [(1.5, 1.7), (1.7, 1.5)])
def test_the_least_in_both_orders(first, second):
    values, notes = figures(log_of({(2, 0): first, (6, 1): second}))
    assert values["startup_gain_min"] == pytest.approx(min(first, second))
    assert ("code 2, Vtune 0 V" if first < second else "code 6, Vtune 1.2 V") in notes[0]


def test_a_loop_off_its_wake_value_fails():
    with pytest.raises(smallsig.InputError, match="not at its wake value"):
        figures(log_of(hold=0.02))
    assert figures(log_of(hold=-0.009))[0]["startup_gain_min"] == pytest.approx(2.0)


@pytest.mark.parametrize("text, why", [
    (log_of().replace("gtank_c4_v1_s", "gtank_c4_v9_s"), "names no point"),
    ("\n".join(line for line in log_of().splitlines() if not line.startswith("f0_c7_v1")), "no f0_c7_v1_hz"),
    (log_of() + "hold_c0_v0_v = 0\n", "printed twice"),
    (log_of().replace("f0_c1_v0_hz = 5.000000e+09", "f0_c1_v0_hz ="), "holds no number"),
    (log_of().replace("f0_c1_v0_hz = 5.000000e+09", "f0_c1_v0_hz = nan"), "no finite number"),
    (log_of().replace("f0_c1_v0_hz = 5.000000e+09", "f0_c1_v0_ghz = 5"), "does not parse"),
    (log_of(g_tank=-1e-3), "no loss"),
    ("", "no hold_c0_v0_v"),
])
def test_a_garbled_log_fails(text, why):
    with pytest.raises(smallsig.InputError, match=why):
        figures(text)


def test_command_line(tmp_path):
    print("running the smallsig post on the recorded tt log")
    (tmp_path / "run.log").write_text(CASE.read_text())
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "plutile.post.smallsig"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "startup_gain_min = 1.94" in done.stdout
    (tmp_path / "run.log").write_text("")
    done = subprocess.run([sys.executable, "-m", "plutile.post.smallsig"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "cannot judge" in done.stderr and done.stdout == ""


# ---- the recorded tt run against the pair's own figures ------------------------------------

def pair_at_wake(corner="tt", code=0):
    """(k gm / 2, gds / 2, 1 / (2 R_G)) of the sized pair at the code's wake current, from the device tables."""
    with open(cells.SIZES_PATH) as f:
        sizes = json.load(f)
    pair, wake = sizes["sizes"]["pair"], sizes["sizes"]["core"]["wake"]["i_ma"][corner][str(code)] * 1e-3
    table = tk.load_tables()[corner]
    n = table.nmos_at_id(wake / 2 / pair["w_um"])
    _, k = tk.pair_c_diff_f(table, pair["w_um"], id_half_a=wake / 2, cdec_f=pair["cdec_ff"] * 1e-15)
    g_gate = 1 / (2 * pair["r_gate_rppd"]["r_tt_ohm"])
    return k * n["gm_s_per_um"] * pair["w_um"] / 2, n["gds_s_per_um"] * pair["w_um"] / 2, g_gate, sizes


def test_active_conductance_against_the_device_tables():
    # tt, code 0, Vtune 0: -G_active = k gm/2 - gds/2 - 1/(2 R_G) at the sizing's wake current
    found = smallsig.read_log(CASE.read_text())
    measured = found[("gtank", 0, 0)] - found[("gvco", 0, 0)]
    gm_half, gds_half, g_gate, _ = pair_at_wake()
    expected = gm_half - gds_half - g_gate
    print(f"-G_active {measured * 1e3:.4g} mS against {expected * 1e3:.4g} mS from the device tables")
    assert measured == pytest.approx(expected, rel=0.10)


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending plutile:check:startup_gain_vs_sizing): "
                   "the sizing puts tt, code 0, Vtune 0 at 5.36 GHz where the bench finds 5.72 GHz, and there "
                   "the tank's own loss resistance is 935 ohm against the sizing's 832; the sizing also keeps "
                   "gds/2 and 1/(2 R_G) inside R_p where the row takes them off the active conductance")
def test_startup_gain_against_the_sizing():
    # the sizing's k gm R_p / 2, R_p its tank loss with the pair's gds and 2 R_G across it
    gm_half, gds_half, g_gate, sizes = pair_at_wake()
    r_tank = sizes["amplitude"]["tt"]["codes"]["0"]["least_c"]["r_p_nogds_ohm"]
    sizing = gm_half / (1 / r_tank + gds_half + g_gate)
    measured = figures(CASE.read_text())[0]["startup_gain_c0_v0"]
    print(f"start-up gain {measured:.4g} against the sizing's {sizing:.4g}")
    assert measured == pytest.approx(sizing, rel=0.10)
