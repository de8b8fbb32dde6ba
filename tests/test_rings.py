"""Tests of plutile.checks.rings on layouts written by tests/cases/rings/make_cases.py."""

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

import klayout_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile.checks import rings  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "make_cases", ROOT / "tests" / "cases" / "rings" / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)

# case -> (passes, text that must appear in the check's lines)
EXPECT = {
    "p_ring_nmos": (True, "1 NMOS gates, 0 PMOS gates, all inside a closed p+ ring"),
    "p_ring_gap": (False, "NMOS gate at (0.500, 0.300) um is not inside"),
    "no_ring": (False, "NMOS gate at (0.500, 0.300) um is not inside"),
    "n_ring_nmos": (False, "only inside an n ring, the wrong kind"),
    "n_ring_pmos": (True, "0 NMOS gates, 1 PMOS gates, all inside a closed n ring"),
    "p_ring_pmos": (False, "only inside a p+ ring, the wrong kind"),
    "p_ring_no_cont": (False, "has no Cont"),
    "p_ring_no_metal": (False, "has no Metal1 over its Cont"),
    "n_ring_short_well": (False, "is not fully covered by NWell"),
    "two_nmos": (False, "NMOS gate at (4.500, 0.300) um is not inside"),
    "straddle": (False, "straddles the NWell edge"),
    "hier": (True, "2 NMOS gates, 0 PMOS gates, all inside"),
    "nmos_pmos": (True, "all inside a closed ring of their kind"),
    "ring_p": (True, "1 closed p+ rings, 0 closed n rings"),
    "ring_n": (True, "0 closed p+ rings, 1 closed n rings"),
    "nothing": (False, "no MOS gate and no closed, tied ring"),
    "two_tops": (False, "found 2 (other, two_tops)"),
}


def test_every_case_has_an_expectation():
    assert set(EXPECT) == set(make_cases.CASES)


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_case(case, tmp_path):
    ok, text = EXPECT[case]
    got, lines = rings.check(str(make_cases.write(case, tmp_path / (case + ".gds"))))
    assert got is ok, lines
    assert any(text in line for line in lines), lines
    if not ok:
        assert any("FAIL" in line for line in lines), lines


def test_missing_file(tmp_path):
    ok, lines = rings.check(str(tmp_path / "absent.gds"))
    assert not ok and "no such file" in lines[0]


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    ok, lines = rings.check(str(path))
    assert not ok and "FAIL" in lines[0]


def test_truncated_gds(tmp_path):
    whole = make_cases.write("p_ring_nmos", tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    ok, lines = rings.check(str(path))
    assert not ok and "unreadable" in lines[0]


def _run(folder, *paths):
    # Run in the test's folder, with the repository on PYTHONPATH in place of the working folder.
    return subprocess.run([sys.executable, "-m", "plutile.checks.rings", *map(str, paths)],
                          cwd=folder, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)


def test_command_line(tmp_path):
    good = make_cases.write("p_ring_nmos", tmp_path / "good.gds")
    bad = make_cases.write("no_ring", tmp_path / "bad.gds")
    run = _run(tmp_path, good)
    assert run.returncode == 0 and run.stdout.splitlines()[-1] == "rings = pass"
    run = _run(tmp_path, good, bad)
    assert run.returncode == 1 and run.stdout.splitlines()[-1] == "rings = fail"
    run = _run(tmp_path, tmp_path / "absent.gds")
    assert run.returncode == 1 and run.stdout.splitlines()[-1] == "rings = fail"
    run = _run(tmp_path)
    assert run.returncode == 1 and run.stdout.splitlines()[-1] == "rings = fail"


def test_under_klayout(tmp_path):
    # The check must also run in KLayout's own Python; no klayout binary is a failure.
    good = make_cases.write("ring_p", tmp_path / "good.gds")
    bad = make_cases.write("p_ring_gap", tmp_path / "bad.gds")
    script = ROOT / "plutile" / "checks" / "rings.py"
    for path, rc, verdict in ((good, 0, "rings = pass"), (bad, 1, "rings = fail")):
        run = subprocess.run(["klayout", "-zz", "-rd", "gds=%s" % path, "-r", str(script)], cwd=tmp_path,
                             env=klayout_script.run_folder_environment(os.environ, tmp_path),
                             capture_output=True, text=True)
        assert run.returncode == rc and run.stdout.splitlines()[-1] == verdict, run.stdout
