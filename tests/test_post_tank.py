"""Bank steps of the tank bench"""
import subprocess
import sys
from pathlib import Path

import pytest

from plutile.post import tank

ROOT = Path(__file__).resolve().parent.parent
# a binary bank of 100 fF steps on 500 fF
EVEN = {code: 500.0 + 100.0 * code for code in range(8)}


def log_of(c_ff, extra=""):
    lines = ["step_max_ff = 1.0e+02", "var_to_step = 1.5"]
    lines += [f"c_code{code}_ff = {value:.6e}" for code, value in c_ff.items()]
    return "\n".join(lines) + "\n" + extra


def figures(c_ff):
    return tank.bank_steps(tank.read_log(log_of(c_ff)))


def test_an_even_bank():
    values, notes = figures(EVEN)
    print(values, notes)
    assert values["bank_unit_step_ff"] == pytest.approx(100.0)
    assert values["bank_step_min_ratio"] == pytest.approx(1.0)


def test_a_bank_without_its_msb_fails():
    # codes 4 to 7 as 0 to 3: the step 3 to 4 takes 300 fF away; unit (800 - 500) / 7
    c_ff = {code: 500.0 + 100.0 * (code % 4) for code in range(8)}
    values, notes = figures(c_ff)
    print(values, notes)
    assert values["bank_step_3_4_ratio"] == pytest.approx(-300.0 / (300.0 / 7))
    assert values["bank_step_min_ratio"] < 0.5
    assert "code 3 to 4" in notes[0]


@pytest.mark.parametrize("step_ff, passes", [(49.0, False), (51.0, True)])
def test_a_step_just_past_half(step_ff, passes):
    # the step 5 to 6 shrunk and 6 to 7 grown to keep C7 - C0 = 700 fF, so the unit stays 100 fF
    c_ff = dict(EVEN)
    c_ff[6] = c_ff[5] + step_ff
    c_ff[7] = c_ff[6] + 200.0 - step_ff
    values, _ = figures(c_ff)
    assert values["bank_step_min_ratio"] == pytest.approx(step_ff / 100.0)
    assert (values["bank_step_min_ratio"] >= 0.5) == passes


@pytest.mark.parametrize("first, second", [(60.0, 80.0), (80.0, 60.0)])
def test_the_least_step_in_both_orders(first, second):
    c_ff = dict(EVEN)
    c_ff[2] = c_ff[1] + first
    c_ff[3] = c_ff[2] + second
    c_ff[4] = c_ff[1] + 300.0
    c_ff[5], c_ff[6], c_ff[7] = c_ff[4] + 100, c_ff[4] + 200, c_ff[4] + 300
    values, notes = figures(c_ff)
    assert values["bank_step_min_ratio"] == pytest.approx(min(first, second) / 100.0)
    assert f"code {1 if first < second else 2} to" in notes[0]


def test_a_bank_that_adds_nothing_prints_a_failing_figure():
    values, notes = figures({code: 500.0 for code in range(8)})
    assert values["bank_step_min_ratio"] == tank.NO_BANK_RATIO
    assert "adds 0 fF" in notes[0]


@pytest.mark.parametrize("text, why", [
    (log_of({c: v for c, v in EVEN.items() if c != 5}), "no c_code5_ff"),
    (log_of(EVEN, "c_code2_ff = 7.0e+02\n"), "printed twice"),
    (log_of(EVEN, "c_code8_ff = 7.0e+02\n"), "names no bank code"),
    (log_of(EVEN).replace("c_code3_ff = 8.000000e+02", "c_code3_ff = nan"), "not finite"),
    (log_of(EVEN).replace("c_code3_ff = 8.000000e+02", "c_code3_ff = 8e2 fF"), "does not parse"),
    (log_of(EVEN).replace("c_code3_ff = 8.000000e+02", "c_code3_ff = x"), "not a number"),
    ("", "no c_code0_ff"),
])
def test_a_garbled_log_fails(text, why):
    with pytest.raises(tank.InputError, match=why):
        tank.read_log(text)


def test_command_line(tmp_path):
    print("running the tank post on a written log")
    (tmp_path / "run.log").write_text(log_of(EVEN))
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "plutile.post.tank"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "bank_step_min_ratio = 1" in done.stdout
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, "-m", "plutile.post.tank"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "cannot judge" in done.stderr and done.stdout == ""
