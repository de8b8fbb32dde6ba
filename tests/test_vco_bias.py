"""vco_bias schematic"""
import json

from test_views import ROOT, _netlist

PORTS = ["VDD", "VSS", "EN", "IREF", "IREF2", "VB", "VMID", "VG", "VREF"]


def _subckt(text, name):
    body = text.split(f".subckt {name} ")[1].split(".ends")[0]
    return [line.split() for line in body.splitlines()[1:] if line and line[0] in "MRx"]


def test_vco_bias_netlist(tmp_path):
    print("netlisting vco_bias with xschem")
    text = _netlist("vco_bias", tmp_path)
    assert "IS MISSING" not in text and "=?" not in text
    head = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert head == [" ".join([".subckt", "vco_bias"] + PORTS), ".subckt vco_bias_startup PG NB ENB VDD VSS"]
    core, startup = _subckt(text, "vco_bias"), _subckt(text, "vco_bias_startup")
    s = json.load(open(ROOT / "design" / "vco.sizes.json"))["sizes"]["bias"]
    dev = {w[0]: w for w in core}

    # beta multiplier: M1 diode, M2 = K x M1 over RBM and its EN switch
    assert dev["MM1"][1:5] == ["NB", "NB", "VSS", "VSS"] and f"w={s['m1']['w_um']:g}u" in dev["MM1"]
    assert dev["MM2"][1:5] == ["PG", "NB", "NR", "VSS"] and f"w={s['m2']['w_um']:g}u" in dev["MM2"]
    assert dev["RRBM"][1:3] == ["NR", "NRS"] and f"{s['r_bm']['r_tt_ohm']:.6g}" == dev["RRBM"][3]
    assert dev["MMSR"][1:4] == ["NRS", "EN", "VSS"]

    # pmos mirror and its copies
    mirror = sorted(w[1] for w in core if w[0].startswith("MMP") and w[2:4] == ["PG", "VDD"])
    assert mirror == ["IREF", "IREF2", "NB", "PG", "VB", "VREF"]

    # VB, VREF, the VMID / VG chain and the EN gating
    # VB: the pmos copy into the pair replica over RVBH, switched by EN, lifted to VDD with EN low
    assert dev["MMVBR"][1:5] == ["VB", "VB", "VBH", "VSS"] and f"w={s['vb_replica']['w_um']:g}u" in dev["MMVBR"]
    assert dev["RRVBH"][1:3] == ["VBH", "VBS"] and dev["MMVBS"][1:4] == ["VBS", "EN", "VSS"]
    assert dev["MMVBD"][1:4] == ["VB", "ENB", "VSS"] and f"w={s['vb_pmos']['w_um']:g}u" in dev["MMPVB"]
    assert dev["RRREF"][1:3] == ["VREF", "VRD"] and dev["MMREF"][1:4] == ["VRD", "VRD", "VSS"]
    chain = [w[1:3] for w in core if w[0].startswith("RRC")]
    assert chain == [["CH1", "CH2"], ["CH2", "VMID"], ["VMID", "VG"], ["VG", "VSS"]]
    assert dev["MMPS"][1:4] == ["CH1", "ENB", "VDD"] and dev["MMPD"][1:4] == ["PG", "EN", "VDD"]
    assert dev["MMND"][1:4] == ["NB", "ENB", "VSS"] and dev["MMNR"][1:4] == ["VREF", "ENB", "VSS"]

    # the start-up, placed once
    assert [w for w in core if w[-1] == "vco_bias_startup"] == [["xsu", "PG", "NB", "ENB", "VDD", "VSS",
                                                                  "vco_bias_startup"]]
    su = {w[0]: w[1:5] for w in startup}
    assert su == {"MMS1": ["PG", "SN", "VSS", "VSS"], "MMS2": ["SN", "ENB", "VDD", "VDD"],
                  "MMS3": ["SN", "NB", "VSS", "VSS"], "MMS4": ["SN", "ENB", "VSS", "VSS"]}


def _probe():
    import importlib.util
    spec = importlib.util.spec_from_file_location("probe", ROOT / "studies" / "bias_selfstart" / "probe.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_takes_out_exactly_the_start_up():
    import pytest
    probe = _probe()
    text = ".subckt vco_bias VDD\nXMP1 a b c d sg13_lv_pmos\nxsu PG NB ENB VDD VSS vco_bias_startup\n.ends\n"
    assert "vco_bias_startup" not in probe.without_startup(text).split(".ends")[0]
    for bad in (text.replace("xsu PG NB ENB VDD VSS vco_bias_startup\n", ""),
                text.replace("xsu", "xsu PG NB ENB VDD VSS vco_bias_startup\nxsu2", 1)):
        with pytest.raises(RuntimeError, match="exactly one"):
            probe.without_startup(bad)
