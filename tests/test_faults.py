"""Fault patches"""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_cleanly(patch, tmp_path):
    assert shutil.which("patch"), "the patch command is missing"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0 and "FAILED" not in run.stdout, run.stdout + run.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_is_listed_as_a_fault(patch):
    configs = "".join((ROOT / "signoff" / name).read_text() for name in ("primitives.toml", "vco.toml"))
    assert f'patch = "tests/faults/{patch.name}"' in configs
