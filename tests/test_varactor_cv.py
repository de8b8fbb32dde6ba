"""Tests of the varactor's C-V check (plutile.checks.varactor_cv) and its bench."""
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile.checks import varactor_cv as cv  # noqa: E402

TOL = cv.TOLERANCE_PCT
VT = [round(0.1 * k, 1) for k in range(13)]
RISING = [50 + 150 / (1 + math.exp(-(v - 0.75) / 0.05)) for v in VT]
SIZES = dict(w_um=2.0, l_um=0.5, nf=16)


def run_log(vtune=VT, single=RISING, g1=None, g2=None, header=cv.HEADER):
    """A run log as ngspice prints the bench's table, with the lines around it."""
    g1 = g1 if g1 is not None else [c + 4 for c in RISING]
    g2 = g2 if g2 is not None else [c + 3.5 for c in RISING]
    lines = ["No. of Data Rows : 1", "   varactor: C-V   ", "-" * 80,
             "\t".join(header), "-" * 80]
    for i, row in enumerate(zip(vtune, single, g1, g2)):
        lines.append("\t".join([str(i)] + [w if isinstance(w, str) else f"{w:.12e}" for w in row]) + "\t")
    lines += ["c0_ff = 5.2e+01", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def dipped(curve, at, depth_pct):
    """The curve with point `at` moved against the curve's direction by depth_pct of its range."""
    span = max(curve) - min(curve)
    sign = 1 if curve[-1] > curve[0] else -1
    out = list(curve)
    out[at] = out[at - 1] - sign * depth_pct / 100 * span
    return out


def figures(text, process="tt"):
    return dict(cv.figures(text, process, SIZES))


# ---- monotonic curves pass, turn-backs fail ---------------------------------

def test_rising_passes():
    assert cv.turnback_pct(RISING) == 0


def test_falling_passes():
    assert cv.turnback_pct(RISING[::-1]) == 0


def test_flat_steps_pass():
    assert cv.turnback_pct([1, 2, 2, 2, 3]) == 0


@pytest.mark.parametrize("factor, passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
def test_turn_back_at_the_tolerance(factor, passes, falling):
    curve = RISING[::-1] if falling else RISING
    bent = dipped(curve, 9, TOL * factor)
    got = cv.turnback_pct(bent)
    print(f"turn-back {got:.6g} % against {TOL:g} %")
    assert got == pytest.approx(TOL * factor, rel=1e-3)
    assert (got <= TOL) is passes


def test_u_fails():
    u = [abs(v - 0.6) * 100 for v in VT]
    assert cv.turnback_pct(u) == pytest.approx(100.0)
    assert cv.turnback_pct([10, 4, 0, 3, 11]) > TOL


@pytest.mark.parametrize("curve, expected", [
    ([0, 10, 8, 20], 10.0),        # rising: a fall of 2 in a range of 20
    ([20, 8, 10, 0], 10.0),        # falling: a rise of 2
    ([0, 20, 19, 18, 30], 2 / 30 * 100),
], ids=["rise-with-dip", "fall-with-bump", "dip-in-two-steps"])
def test_least_of_the_two_directions(curve, expected):
    assert cv.turnback_pct(curve) == pytest.approx(expected)


def test_cumulative_turn_back_counts_whole():
    # five falls, each under the tolerance, add up to about three times it
    step = 0.6 * TOL / 100 * 101
    curve = [0.0, 50.0, 100.0] + [100.0 - k * step for k in range(1, 6)] + [101.0]
    assert 100 * step / 101 < TOL
    assert cv.turnback_pct(curve) == pytest.approx(3 * TOL, rel=1e-6)


# ---- the run log ---------------------------------------------------------------

def test_figures_of_a_monotonic_run():
    got = figures(run_log())
    print(got)
    assert got["cv_turnback_pct"] == 0 and got["pair_cv_turnback_pct"] == 0
    assert got["c_hand_ratio"] == pytest.approx(RISING[-1] / cv.hand_c_ff(2.0, 0.5, 16, "tt"))


@pytest.mark.parametrize("bent", ["g1", "g2"])
def test_pair_takes_the_worse_half(bent):
    small, large = dipped(RISING, 8, 0.5), dipped(RISING, 8, 2.0)
    g1, g2 = (large, small) if bent == "g1" else (small, large)
    got = figures(run_log(g1=g1, g2=g2))
    assert got["pair_cv_turnback_pct"] == pytest.approx(2.0, rel=1e-3)
    assert got["cv_turnback_pct"] == 0


def test_single_turning_back_is_seen():
    got = figures(run_log(single=dipped(RISING, 10, 3.0)))
    assert got["cv_turnback_pct"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("g1, g2", [([100.0] * 13, [102.0] * 13), ([102.0] * 13, [100.0] * 13)])
def test_imbalance_either_order(g1, g2):
    g1 = [a + 50 * v for a, v in zip(g1, VT)]
    g2 = [a + 50 * v for a, v in zip(g2, VT)]
    got = figures(run_log(g1=g1, g2=g2))
    assert got["pair_imbalance_pct"] == pytest.approx(200 * 2 / 202)


GARBLED = {
    "no table": ("Note: nothing here\n", "found 0 C-V tables"),
    "two tables": (run_log() + run_log(), "found 2 C-V tables"),
    "other header": (run_log(header=("Index", "vtune_v", "c_ff", "c1_ff", "c2_ff")), "found 0 C-V tables"),
    "non-number": (run_log(single=RISING[:5] + ["abc"] + RISING[6:]), "garbled C-V row"),
    "nan": (run_log(single=RISING[:5] + ["nan"] + RISING[6:]), "not a finite number"),
    "inf": (run_log(single=RISING[:5] + ["inf"] + RISING[6:]), "not a finite number"),
    "four points": (run_log(vtune=[0.0, 0.4, 0.8, 1.2], single=RISING[:4]), "fewer than 5"),
    "from 0.1 V": (run_log(vtune=VT[1:], single=RISING[1:]), "not 0 to 1.2 V"),
    "to 1.1 V": (run_log(vtune=VT[:-1], single=RISING[:-1]), "not 0 to 1.2 V"),
    "vtune falls": (run_log(vtune=VT[:6] + [VT[5]] + VT[7:]), "does not rise"),
    "flat": (run_log(single=[100.0] * 13), "flat"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_input_fails(case):
    text, says = GARBLED[case]
    with pytest.raises(cv.CurveError) as failed:
        figures(text)
    print(case, "->", failed.value)
    assert says in str(failed.value)


def test_cut_table_fails():
    text = run_log()
    cut = text[:text.index("\n6\t")] + "\n6\t6.0e-01\t5.3e+01\n"
    with pytest.raises(cv.CurveError, match="garbled C-V row"):
        figures(cut)


def test_unknown_process_fails():
    with pytest.raises(cv.CurveError, match="no oxide factor"):
        figures(run_log(), process="nokit")


# ---- the hand calculation ------------------------------------------------------

def test_hand_calculation_numbers():
    # Cox = 3.9 x 8.854e-12 / 1.9704e-9 = 17.52 fF/um2; charge area (2 + 0.015) x (0.5 - 0.1259) um;
    # overlaps 2 x 17.52 x 0.016404 um x 2 um a finger
    cox = 3.9 * 8.8541878128e-3 / 1.9704e-3     # fF/um2
    finger = cox * 2.015 * 0.374078 + 2 * cox * 0.016404 * 2.0
    assert cv.hand_c_ff(2.0, 0.5, 16, "tt") == pytest.approx(16 * finger, rel=1e-9)
    assert 16 * finger == pytest.approx(229.76, abs=0.01)
    assert cv.hand_c_ff(2.0, 0.5, 16, "ss") == pytest.approx(229.76 / 1.04, abs=0.01)


@pytest.mark.parametrize("scale, inside", [(1.0, True), (2.0, False), (0.5, False)])
def test_hand_window_catches_a_factor_of_two(scale, inside):
    # the extracted tt run: 188.53 fF at Vtune 1.2 V (docs/varactor.md)
    ratio = scale * 188.53 / cv.hand_c_ff(2.0, 0.5, 16, "tt")
    lo, hi = cv.HAND_RATIO
    assert (lo <= ratio <= hi) is inside


# ---- the bench and the sign-off rows --------------------------------------------

def test_bench_prints_what_the_check_reads():
    text = (ROOT / "benches" / "varactor.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "Xv g sd w varactor" in lines
    assert ".include $ROOT/build/bench/sizes.sp" in lines and "Vg g 0 dc {vg_tank} ac 1" in lines
    assert "Vw w 0 dc {vdd}" in lines and "  ac lin 1 4.75e9 4.75e9" in lines
    assert "print " + " ".join(cv.HEADER[1:]) in lines
    n = int(text.split("let n = ")[1].split()[0])
    step = float(text.split("let vtune_v = vector(n) * ")[1].split()[0])
    print(f"{n} points, {step:g} V apart")
    assert n >= 13 and step <= 0.1 and step * (n - 1) == pytest.approx(cv.VTUNE_SPAN_V[1])


def test_rows_hold_the_tolerance():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    for name in ("varactor_cv_monotonic", "varactor_pair_cv_monotonic"):
        assert rows[name]["max"] == TOL and "min" not in rows[name]
    assert (rows["varactor_c_hand"]["min"], rows["varactor_c_hand"]["max"]) == cv.HAND_RATIO
    bench = {b["name"]: b for b in config["bench"]}["varactor"]
    assert bench["deck"] == "benches/varactor.sp" and "plutile.checks.varactor_cv" in bench["post"]


# ---- the command ---------------------------------------------------------------

def command(tmp_path, text=None, env_dir=True, process="tt"):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    if text is not None:
        (run_dir / "run.log").write_text(text)
    # Run in the test's folder, with the repository on PYTHONPATH in place of the working folder.
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "SIGNOFF_PROCESS": process}
    if env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, "-m", "plutile.checks.varactor_cv"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    run = command(tmp_path, run_log())
    print(run.stdout)
    assert run.returncode == 0
    assert "cv_turnback_pct = 0\n" in run.stdout and "c_hand_ratio = " in run.stdout


@pytest.mark.parametrize("case", ["no log", "no SIGNOFF_DIR", "garbled", "no process"])
def test_command_fails_without_input(tmp_path, case):
    if case == "no log":
        run = command(tmp_path)
    elif case == "no SIGNOFF_DIR":
        run = command(tmp_path, run_log(), env_dir=False)
    elif case == "garbled":
        run = command(tmp_path, run_log(single=RISING[:5] + ["abc"] + RISING[6:]))
    else:
        run = command(tmp_path, run_log(), process="")
    print(run.stdout)
    assert run.returncode != 0 and "FAIL" in run.stdout
    assert "turnback_pct =" not in run.stdout
