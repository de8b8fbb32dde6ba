"""Bank cell decks"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile.benches import capcell as benches  # noqa: E402

UNIT = (ROOT / "benches" / "capcell.sp").read_text()


@pytest.mark.parametrize("cell", ["capcell_x2", "capcell_x4"])
def test_committed_decks_are_the_generators(cell):
    assert (ROOT / "benches" / f"{cell}.sp").read_text() == benches.deck(UNIT, cell), \
        f"benches/{cell}.sp is stale: make decks"


@pytest.mark.parametrize("cell, units", [("capcell_x2", 2), ("capcell_x4", 4)])
def test_a_deck_holds_its_cell_alone(cell, units):
    text = benches.deck(UNIT, cell)
    assert text.count(f"Xdut p n b vmid vdd 0 {cell}\n") == 1 and "0 capcell\n" not in text
    assert text.splitlines()[0] == f"* {cell}: the bank cell of {units} units alone, driven differentially between P and N"
    # everything after the title is the unit's deck but the device
    assert text.split("\n", 2)[2] == UNIT.split("\n", 1)[1].replace("0 capcell\n", f"0 {cell}\n")


@pytest.mark.parametrize("unit, why", [
    (UNIT.replace("Xdut p n b vmid vdd 0 capcell\n", ""), "must hold the line"),
    (UNIT + "Xdut p n b vmid vdd 0 capcell\n", "must hold the line"),
    ("* something else\n" + UNIT.split("\n", 1)[1], "title line"),
], ids=["no device", "two devices", "no title"])
def test_garbled_unit_deck_fails(unit, why):
    with pytest.raises(ValueError, match=why):
        benches.deck(unit, "capcell_x2")


def test_write_all_writes_the_two_weighted_decks(tmp_path):
    benches.write_all(str(tmp_path))
    assert sorted(p.name for p in tmp_path.iterdir()) == ["capcell_x2.sp", "capcell_x4.sp"]
