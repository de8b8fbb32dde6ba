"""Schematic views"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plutile import cells, kit  # noqa: E402

SYMBOLS = ROOT / "xschem" / "plutile"

# .subckt port order per cell: the order of signoff's LVS and of every bench
PORTS = {
    "xpair": ["D1", "D2", "G1", "G2", "S", "VSS"],
    "xpair_x": ["D1", "D2", "S", "VSS"],
    "xpair_2d": ["D1", "D2", "G1", "G2", "S", "VSS"],
    "ring_p": ["VSS"],
    "ring_n": ["W"],
    "spiral": ["LA", "LB", "LC", "VSS"],
    "mirror": ["IIN", "IOUT", "VSS", "EN1", "EN2", "EN3"],
    "varactor": ["G", "SD", "W"],
    "varactor_pair": ["G1", "G2", "SD", "W"],
    "capcell": ["P", "N", "B", "VMID", "VDD", "VSS"],
}

PAIRS = sorted(name for name, (kind, _) in cells.CELLS.items() if kind == "xpair")


def um(text):
    """'30u' -> 30.0"""
    assert text.endswith("u"), text
    return float(text[:-1])


def test_symbols_regenerate_identical(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "xschem_symbols.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    made = sorted(p.name for p in tmp_path.glob("*.sym"))
    assert made == sorted(p.name for p in SYMBOLS.glob("*.sym"))
    for name in made:
        assert (tmp_path / name).read_bytes() == (SYMBOLS / name).read_bytes(), name


def test_every_cell_has_ports():
    assert set(PORTS) == set(cells.CELLS)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_symbol_pin_order(cell):
    text = (SYMBOLS / (cell + ".sym")).read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", text, re.M) == PORTS[cell]


def test_sizes_tcl():
    run = subprocess.run([sys.executable, "-m", "plutile.cells", "tcl"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("#") and "generated" in lines[0].lower()
    values = {}
    for line in lines[1:]:
        command, key, value = line.split()
        assert command == "set"
        values[key] = value
    for cell in PAIRS:
        p = cells.CELLS[cell][1]
        get = {key: values[f"::plutile({cell},{key})"] for key in
               ("w", "l", "ng", "wd1", "ngd1", "wd2", "ngd2")}
        assert um(get["w"]) == pytest.approx(p["w_um"] * p["nf"]), cell
        assert um(get["l"]) == pytest.approx(p["l_um"]), cell
        assert get["ng"] == str(p["nf"]), cell
        # one dummy finger of w_um at each end of every row, on D1 (ABBA rows) or D2 (BAAB)
        assert um(get["wd1"]) + um(get["wd2"]) == pytest.approx(p["w_um"] * 2 * p["rows"]), cell
        assert int(get["ngd1"]) + int(get["ngd2"]) == 2 * p["rows"], cell
        assert int(get["ngd1"]) == 2 * ((p["rows"] + 1) // 2), cell


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_netlist(cell, tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH: the netlists cannot be written"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit's xschemrc cannot be read"
    text = _netlist(cell, tmp_path)
    assert [l for l in text.splitlines() if l.lower().startswith(".subckt")] == \
        [" ".join([".subckt", cell] + PORTS[cell])]
    assert "=?" not in text, "a size the schematic did not resolve"
    if cell == "spiral":
        v = cells.schematic_values()[cell]
        # the kit deck's terminal order LA LC LB sub; the coil's substrate is VSS (the ring's net)
        coil = [line for line in text.splitlines() if "inductor3" in line]
        assert len(coil) == 1 and coil[0].split()[1:6] == ["LA", "LC", "LB", "VSS", "inductor3"], coil
        assert f"w={v['w']} s={v['s']} d={v['d']} nr_r={v['nr_r']}" in coil[0], coil
        return
    if cell not in PAIRS:
        return
    v = cells.schematic_values()[cell]
    devices = {line.split()[0]: line for line in text.splitlines() if line.startswith("M")}
    for half in ("MM1", "MM2"):
        assert f"w={v['w']} l={v['l']} ng={v['ng']}" in devices[half], devices
    # dummies by drain net: D1 takes the ABBA rows' end fingers, D2 the BAAB rows'
    dummies = {line.split()[1]: line for name, line in devices.items() if name.startswith("MMD")}
    for drain, w, ng in (("D1", v["wd1"], v["ngd1"]), ("D2", v["wd2"], v["ngd2"])):
        if ng == "0":
            assert drain not in dummies, devices
        else:
            assert f"w={w} l={v['l']} ng={ng}" in dummies[drain], devices


BLOCK_PORTS = {"vco_tank": ["OUTP", "OUTN", "VDD", "VSS", "B0", "B1", "B2", "VTUNE", "VMID", "VG"]}


def _netlist(cell, tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(cells.tcl())
    env = dict(os.environ, HOME=str(home), PDK=kit.KIT)
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
         "--tcl", f"set undo_type memory; set lvs_netlist 1; set top_subckt 1; source {sizes}",
         "-o", str(tmp_path), "-N", cell + ".spice", f"xschem/plutile/{cell}.sch"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return (tmp_path / (cell + ".spice")).read_text()


def test_vco_tank_netlist(tmp_path):
    import json
    text = _netlist("vco_tank", tmp_path)
    top = text.split(".ends")[0].splitlines()
    assert [l for l in top if l.lower().startswith(".subckt")] == [" ".join([".subckt", "vco_tank"]
                                                                         + BLOCK_PORTS["vco_tank"])]
    # B0 x1, B1 x2, B2 x4 capcells, each on OUTP/OUTN with its own bit
    bank = [l.split() for l in top if l.split()[-1:] == ["capcell"]]
    assert sorted(w[3] for w in bank) == ["B0", "B1", "B1", "B2", "B2", "B2", "B2"]
    assert all(w[1:3] == ["OUTP", "OUTN"] and w[4:7] == ["VMID", "VDD", "VSS"] for w in bank)
    sizes = json.load(open(ROOT / "design" / "vco.sizes.json"))["sizes"]
    fix = sizes["cfix"]
    fixed = [l.split() for l in top if "cap_cmim" in l and f"w={fix['w_um']:g}u" in l]
    assert len(fixed) == fix["count"] == 2 and {tuple(w[1:3]) for w in fixed} == {("OUTP", "OUTN"), ("OUTN", "OUTP")}
    cc = sizes["varactor"]["cc_cmim"]
    coupling = [l.split()[1:3] for l in top if f"cap_cmim w={cc['w_um']:g}u l={cc['l_um']:g}u" in l]
    assert sorted(coupling) == [["OUTN", "G2"], ["OUTP", "G1"]]
    assert [l.split()[1:5] for l in top if l.split()[-1:] == ["varactor_pair"]] == [["G1", "G2", "VTUNE", "VDD"]]
    assert [l.split()[1:5] for l in top if l.split()[-1:] == ["spiral"]] == [["OUTP", "OUTN", "VDD", "VSS"]]
    assert "IS MISSING" not in text and "=?" not in text
