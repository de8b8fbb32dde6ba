"""Makefile rules"""
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAKEFILE = (ROOT / "Makefile").read_text()


def rules():
    return set(re.findall(r"^([A-Za-z0-9_.-]+)\s*:(?!=)", MAKEFILE, re.M))


def test_steps_of_make_test_have_rules():
    steps = re.search(r"^\s*for t in ([^;]+); do", MAKEFILE, re.M)
    assert steps, "the test target's step list was not found"
    missing = [t for t in steps.group(1).split() if t not in rules()]
    assert not missing, f"steps without a rule: {missing}"


def test_phony_targets_have_rules():
    phony = re.search(r"^\.PHONY:(.*)$", MAKEFILE, re.M).group(1).split()
    assert not [t for t in phony if t not in rules()]


def test_fault_commands_name_real_targets():
    faults = [fault for name in ("primitives.toml", "vco.toml")
              for fault in tomllib.loads((ROOT / "signoff" / name).read_text()).get("fault", [])]
    for fault in faults:
        for field in ("build", "command"):
            words = fault.get(field, "").split()
            if words[:1] == ["make"]:
                assert all(t in rules() for t in words[1:] if "=" not in t), (fault["name"], field, words)


def test_a_lost_rule_is_found():
    text = MAKEFILE.replace("\nrings: gds | venv\n", "\n")
    assert text != MAKEFILE
    assert "rings" not in set(re.findall(r"^([A-Za-z0-9_.-]+)\s*:(?!=)", text, re.M))


def test_make_and_make_test_make_the_venv():
    # the README's two commands must each set up a fresh machine
    for target in ("all", "test"):
        line = re.search(rf"^{target}:(.*)$", MAKEFILE, re.M)
        assert line and "venv" in line.group(1).split(), target
    assert re.search(r"^\$\(VENV\)/\.made: pyproject\.toml$", MAKEFILE, re.M)
