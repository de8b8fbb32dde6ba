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
                         cwd=tmp_path, capture_output=True, text=True)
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


def test_sizes_tcl(tmp_path):
    # Run in the test's folder, with the repository on PYTHONPATH in place of the working folder.
    run = subprocess.run([sys.executable, "-m", "plutile.cells", "tcl"], cwd=tmp_path,
                         env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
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


def assert_dummies_on_s(text):
    """Every dummy of a pair netlist has gate and source on S, drain on D1 or D2, body on VSS."""
    dummies = {w[0]: w[1:5] for w in (line.split() for line in text.splitlines())
               if w and w[0].startswith("MMD")}
    assert dummies, "the netlist holds no dummy"
    for name, terminals in dummies.items():
        assert len(terminals) == 4, f"{name}: garbled device line"
        drain, gate, source, body = terminals
        print(f"{name}: drain {drain}, gate {gate}, source {source}, body {body}")
        assert drain in ("D1", "D2") and gate == source == "S" and body == "VSS", name


@pytest.mark.parametrize("cell", PAIRS)
def test_xpair_dummies_on_s(cell, tmp_path):
    # a dummy with its gate on VSS and its drain on a tank node sees the whole swing
    assert_dummies_on_s(_netlist(cell, tmp_path))


@pytest.mark.parametrize("text", [
    "MMD D1 VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1",
    "MMD D1 S S VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1\nMMD2 D2 VSS S VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1",
    "MMD D1 S VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1",
    "MMD D1 S S GND sg13_lv_nmos w=6u l=0.13u ng=2 m=1",
    "MMD S S S VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1",
    "MM1 D1 G1 S VSS sg13_lv_nmos w=90u l=0.13u ng=30 m=1",
    "MMD D1 S",
    "",
], ids=["gate_on_vss", "second_row_on_vss", "source_on_vss", "body_off_vss", "drain_on_s", "no_dummy",
        "garbled", "empty"])
def test_xpair_dummy_check_refuses(text):
    with pytest.raises(AssertionError):
        assert_dummies_on_s(text)


BLOCK_PORTS = {"vco_tank": ["OUTP", "OUTN", "VDD", "VSS", "B0", "B1", "B2", "VTUNE", "VMID", "VG"]}


def _netlist(cell, tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    sizes = tmp_path / "sizes.tcl"
    sizes.write_text(cells.tcl())
    # Set PWD as well as the working folder: the kit's xschemrc puts netlist_dir under $PWD.
    env = dict(os.environ, HOME=str(home), PDK=kit.KIT, PWD=str(tmp_path))
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; set lvs_netlist 1; set top_subckt 1; source {sizes}",
         "-o", str(tmp_path), "-N", cell + ".spice", str(ROOT / "xschem" / "plutile" / f"{cell}.sch")],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)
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


BLOCK_PORTS["vco_core"] = ["VDD", "VSS", "EN", "B0", "B1", "B2", "IREF", "IREF2", "VB", "OUTP", "OUTN"]
BLOCK_PORTS["vco"] = ["VDD", "VSS", "EN", "B0", "B1", "B2", "VTUNE", "OUTP", "OUTN"]


def test_vco_core_netlist(tmp_path):
    import json
    text = _netlist("vco_core", tmp_path)
    top = text.split(".ends")[0].splitlines()
    assert [l for l in top if l.lower().startswith(".subckt")] == [" ".join([".subckt", "vco_core"]
                                                                         + BLOCK_PORTS["vco_core"])]
    sizes = json.load(open(ROOT / "design" / "vco.sizes.json"))["sizes"]
    # the pair cross-coupled through Cdec, its gates biased from VB
    assert [l.split()[1:7] for l in top if l.split()[-1:] == ["xpair"]] == [["OUTP", "OUTN", "G1", "G2", "CS", "VSS"]]
    cdec = sizes["pair"]["cdec_cmim"]
    assert sorted(l.split()[1:3] for l in top if f"cap_cmim w={cdec['w_um']:g}u" in l) == [["OUTN", "G1"], ["OUTP", "G2"]]
    assert [l.split()[1:7] for l in top if l.split()[-1:] == ["mirror"]] == [["IREF", "CS", "VSS", "B0", "B1", "B2"]]
    # every loop device at its sized width
    devices = {l.split()[0]: l for l in top if "sg13_lv_" in l}
    adder = sizes["loop"]["mos"]["adder"]
    assert f"w={adder['w_um']:g}u" in devices["MMA"] and devices["MMA"].split()[1:3] == ["CS", "VC"]
    # six sizes serve two devices each (the followers, the loads of comparator and OTA, the inverters,
    # the OTA pair) and one serves four (the resets of IREF, IREF2, NB1 and CS)
    assert len(devices) == len(sizes["loop"]["mos"]) + 6 + 3
    assert "IS MISSING" not in text and "=?" not in text


def test_vco_netlist(tmp_path):
    text = _netlist("vco", tmp_path)
    top = text.split(".ends")[0].splitlines()
    assert [l for l in top if l.lower().startswith(".subckt")] == [" ".join([".subckt", "vco"] + BLOCK_PORTS["vco"])]
    blocks = {l.split()[-1]: l.split()[1:-1] for l in top if l.startswith("x")}
    assert blocks == {"vco_tank": ["OUTP", "OUTN", "VDD", "VSS", "B0", "B1", "B2", "VTUNE", "VMID", "VG"],
                      "vco_core": ["VDD", "VSS", "EN", "B0", "B1", "B2", "IREF", "IREF2", "VB", "OUTP", "OUTN"],
                      "vco_bias": ["VDD", "VSS", "EN", "IREF", "IREF2", "VB", "VMID", "VG", "VREF"]}
    assert " m=" not in " ".join(l for l in top if l.startswith("x"))
