"""Cells and their sizes"""
import json
import os
import sys

from plutile.benches import seed

# a layout study, not the core's pair: the provisional 30 um a half in two rows
# (2-D common centroid), 12 fingers of 2.5 um
PAIR_2D = {"w_um": 2.5, "l_um": 0.13, "nf": 12, "rows": 2}
RING = {"width_um": 0.5, "cont_rows": 1}
# The tank spiral is the sizing code's (design/vco.sizes.json, `make sizes`):
# its geometry is read here, never typed again.  The ring keeps ring_gap_um
# from the spiral's IND marker.
SIZES_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "design", "vco.sizes.json")


def _sizes():
    with open(SIZES_PATH) as f:
        return json.load(f)


def _sized_pair():
    """A half of the core's cross-coupled pair: nf fingers of finger_w_um in one ABBA row."""
    sized = _sizes()["sizes"]["pair"]
    return {"w_um": sized["finger_w_um"], "l_um": sized["l_um"], "nf": sized["nf"], "rows": 1}


PAIR = _sized_pair()


def _sized_spiral():
    sized = _sizes()["sizes"]["spiral"]
    return {"w_um": sized["w_um"], "s_um": sized["s_um"], "d_um": sized["d_um"],
            "turns": sized["turns"], "ring_gap_um": 10.0}


SPIRAL = _sized_spiral()


def _sized_varactor():
    """A side of the tank's varactor pair; its gate bias vg_v is the benches' and the tank's."""
    sized = _sizes()["sizes"]["varactor"]
    return {"w_um": sized["w_um"], "l_um": sized["l_um"], "nf": sized["nf"]}


VARACTOR = _sized_varactor()


def _sized_capcell():
    """The bank unit: one cap_cmim a side and one rppd a switch node, as capcell draws them."""
    unit = _sizes()["sizes"]["bank"]["unit"]
    cap, switch, res, inv = unit["cap_cmim"], unit["switch"], unit["r_bias_rppd"], unit["inverter"]
    if cap["per_side"] != 1 or res["per_node"] != 1:
        raise ValueError(f"{SIZES_PATH}: capcell draws one cap a side and one rppd a node, the sizes ask "
                         f"{cap['per_side']} and {res['per_node']}")
    return {"cap_w_um": cap["w_um"], "cap_l_um": cap["l_um"],
            "sw_w_um": switch["w_um"], "sw_l_um": switch["l_um"], "sw_nf": switch["nf"],
            "r_w_um": res["w_um"], "r_l_um": res["l_um"],
            "inv_nmos_w_um": inv["nmos"]["w_um"], "inv_nmos_l_um": inv["nmos"]["l_um"],
            "inv_pmos_w_um": inv["pmos"]["w_um"], "inv_pmos_l_um": inv["pmos"]["l_um"]}


CAPCELL = _sized_capcell()


def _sized_mirror():
    """The tail mirror: unit, segments, degeneration and switches as mirror draws them."""
    m = _sizes()["sizes"]["mirror"]
    return {"ratio_n": m["ratio_n"], "w_um": m["unit"]["w_um"], "l_um": m["unit"]["l_um"],
            "nf": m["unit"]["nf"], "segments_units": list(m["segments_units"]),
            "r_w_um": m["r_degen_rppd"]["w_um"], "r_l_um": m["r_degen_rppd"]["l_um"],
            "switch_w_um_per_unit": m["switch"]["w_um_per_unit"], "switch_l_um": m["switch"]["l_um"]}


MIRROR = _sized_mirror()

# every primitive's guard ring
RING_ARGS = {"ring_width_um": RING["width_um"], "ring_cont_rows": RING["cont_rows"]}

CELLS = {
    "ring_p": ("ring", {"kind": "p", "inner_w_um": 4.0, "inner_h_um": 4.0,
                        "width_um": RING["width_um"], "cont_rows": RING["cont_rows"]}),
    "ring_n": ("ring", {"kind": "n", "inner_w_um": 4.0, "inner_h_um": 4.0,
                        "width_um": RING["width_um"], "cont_rows": RING["cont_rows"]}),
    "xpair": ("xpair", dict(PAIR, cross=False, **RING_ARGS)),
    "xpair_x": ("xpair", dict(PAIR, cross=True, **RING_ARGS)),
    "xpair_2d": ("xpair", dict(PAIR_2D, cross=False, **RING_ARGS)),
    "spiral": ("spiral", dict(SPIRAL, **RING_ARGS)),
    "mirror": ("mirror", dict(MIRROR, rows=3, **RING_ARGS)),
    "varactor": ("varactor", dict(VARACTOR, pair=False, **RING_ARGS)),
    "varactor_pair": ("varactor", dict(VARACTOR, pair=True, **RING_ARGS)),
}
# the bank's three cells, B0 x1, B1 x2 and B2 x4 (bank.bits_units)
BANK_CELLS = {"b0": "capcell", "b1": "capcell_x2", "b2": "capcell_x4"}


def _bank_cells():
    bits = _sizes()["sizes"]["bank"]["bits_units"]
    if sorted(bits) != sorted(BANK_CELLS):
        raise ValueError(f"{SIZES_PATH}: vco_tank.sch draws bits {', '.join(sorted(BANK_CELLS))}, "
                         f"the sizes ask {', '.join(sorted(bits))}")
    out = {}
    for bit, name in BANK_CELLS.items():
        out[name] = ("capcell", dict(CAPCELL, units=bits[bit], **RING_ARGS))
    return out


CELLS.update(_bank_cells())


def schematic_values():
    """What the schematics read: per cell, the device sizes as SPICE strings.

    The pair's halves are nf parallel fingers of w_um each (the layout's
    multi-finger PCells); each dummy is one finger.  A row's two dummies share
    the drain stripe at its ends: D1 in the first row (ABBA), D2 in the second
    (BAAB), so wd1/ngd1 are the dummies on D1 and wd2/ngd2 those on D2.
    """
    out = {}
    for name, (kind, p) in CELLS.items():
        if kind == "spiral":
            out[name] = _spiral_values(p)
        if kind == "varactor":
            out[name] = _varactor_values(p)
        if kind == "capcell":
            out[name] = _capcell_values(p)
        if kind == "mirror":
            out[name] = _mirror_values(p)
        if kind != "xpair":
            continue
        on_d1, on_d2 = 2 * ((p["rows"] + 1) // 2), 2 * (p["rows"] // 2)
        out[name] = {"w": f"{p['w_um'] * p['nf']:g}u", "l": f"{p['l_um']:g}u", "ng": str(p["nf"]),
                     "wd1": f"{p['w_um'] * on_d1:g}u", "ngd1": str(on_d1),
                     "wd2": f"{p['w_um'] * on_d2:g}u", "ngd2": str(on_d2)}
    return out


# mirror.sch draws the always-on segment and three switched ones (EN1..EN3, the bank bits)
MIRROR_SEGMENTS = 4


def _mirror_values(p):
    """Per segment one device of all its units' fingers and one rppd of m = its units (their
    sources are joined); the switches; the dummies (gate, drain, source on VSS) and their rppd."""
    from plutile.primitives import mirror
    units = p["segments_units"]
    if len(units) != MIRROR_SEGMENTS:
        raise ValueError(f"{SIZES_PATH}: mirror.sch draws {MIRROR_SEGMENTS} segments, "
                         f"the sizes ask {len(units)} ({units})")
    unit_w, nf = p["w_um"] * p["nf"], p["nf"]
    dummies = mirror.dummy_count(p["ratio_n"], p["rows"])
    out = {"l": f"{p['l_um']:g}u", "rw": f"{p['r_w_um']:g}u", "rl": f"{p['r_l_um']:g}u",
           "swl": f"{p['switch_l_um']:g}u", "w_in": f"{unit_w:g}u", "ng_in": str(nf),
           "wd": f"{unit_w * dummies:g}u", "ngd": str(nf * dummies), "md": str(dummies)}
    for j, n in enumerate(units):
        out[f"w{j}"], out[f"ng{j}"], out[f"m{j}"] = f"{unit_w * n:g}u", str(nf * n), str(n)
        if j:
            out[f"sww{j}"], out[f"swng{j}"] = f"{p['switch_w_um_per_unit'] * n:g}u", str(n)
    return out


def _spiral_values(p):
    return {"w": f"{p['w_um']:g}u", "s": f"{p['s_um']:g}u", "d": f"{p['d_um']:g}u", "nr_r": str(p["turns"])}


def _capcell_values(unit):
    """Each cap, the switch (sw_nf fingers in one device), each rppd, the inverter's two devices,
    at the cell's weight (capcell.weighted, the layout's own scaling).

    The rppd's value is the sizing's over the weight, for the symbol's label; LVS compares w and l."""
    from plutile.primitives import capcell
    p = dict(unit, **capcell.weighted(**unit))
    um = lambda key: f"{p[key]:g}u"  # noqa: E731
    r_ohm = _sizes()["sizes"]["bank"]["unit"]["r_bias_rppd"]["r_tt_ohm"] / unit["units"]
    return {"cw": um("cap_w_um"), "cl": um("cap_l_um"), "sww": um("sw_w_um"), "swl": um("sw_l_um"),
            "swng": str(p["sw_nf"]), "rw": _metres(p["r_w_um"]), "rl": _metres(p["r_l_um"]), "rr": f"{r_ohm:.6g}",
            "nw": um("inv_nmos_w_um"), "nl": um("inv_nmos_l_um"), "pw": um("inv_pmos_w_um"),
            "pl": um("inv_pmos_l_um")}


def _varactor_values(p):
    """A side is nf fingers of w_um; the two dummies, one finger each, are one device of 2 fingers."""
    return {"w": f"{p['w_um'] * p['nf']:g}u", "l": f"{p['l_um']:g}u", "ng": str(p["nf"]),
            "wd": f"{p['w_um'] * 2:g}u", "ngd": "2"}


def block_values():
    """Sizes of the devices that the blocks' schematics place themselves (vco_tank, vco_bias, vco_core)."""
    sized = _sizes()["sizes"]
    fix, var = sized["cfix"], sized["varactor"]
    cc, rg = var["cc_cmim"], var["r_gate_rppd"]
    out = {"vco_tank": {"cfix_w": f"{fix['w_um']:g}u", "cfix_l": f"{fix['l_um']:g}u",
                        "cc_w": f"{cc['w_um']:g}u", "cc_l": f"{cc['l_um']:g}u",
                        "rg_w": _metres(rg["w_um"]), "rg_l": _metres(rg["l_um"]), "rg_r": f"{rg['r_tt_ohm']:.6g}"}}
    out.update(_bias_values(sized["bias"]))
    out["vco_core"] = _core_values(sized)
    return out


def _core_values(sized):
    """vco_core: Cdec, the gate rppd, Ctail and the amplitude loop's devices."""
    pair, ctail, loop = sized["pair"], sized["core"]["ctail"]["cmim"], sized["loop"]
    cdec, rg = pair["cdec_cmim"], pair["r_gate_rppd"]
    out = {"cdec_w": f"{cdec['w_um']:g}u", "cdec_l": f"{cdec['l_um']:g}u",
           "ct_w": f"{ctail['w_um']:g}u", "ct_l": f"{ctail['l_um']:g}u",
           "rg_w": _metres(rg["w_um"]), "rg_l": _metres(rg["l_um"]), "rg_r": f"{rg['r_tt_ohm']:.6g}"}
    for name, d in loop["mos"].items():
        out.update({f"{name}_w": f"{d['w_um']:g}u", f"{name}_l": f"{d['l_um']:g}u", f"{name}_ng": str(d["nf"])})
    for name, d in loop["cap"].items():
        out.update({f"c{name}_w": f"{d['w_um']:g}u", f"c{name}_l": f"{d['l_um']:g}u"})
    for name, d in loop["rppd"].items():
        out.update({f"r{name}_w": _metres(d["w_um"]), f"r{name}_l": _metres(d["l_um"]),
                    f"r{name}_r": f"{d['r_tt_ohm']:.6g}"})
    return out


# vco_bias.sch draws the VMID / VG chain as 2 + 1 + 1 equal rppd
BIAS_CHAIN_UNITS = (2, 1, 1)


def _bias_values(bias):
    """vco_bias and its start-up: each MOS as one device of nf fingers, each rppd with its value."""
    chain = bias["chain"]
    units = (chain["units_above_vmid"], chain["units_vmid_to_vg"], chain["units_below_vg"])
    if units != BIAS_CHAIN_UNITS:
        raise ValueError(f"{SIZES_PATH}: vco_bias.sch draws the VMID / VG chain as {BIAS_CHAIN_UNITS} units, "
                         f"the sizes ask {units}")

    def mos(prefix, d):
        return {f"{prefix}_w": f"{d['w_um']:g}u", f"{prefix}_l": f"{d['l_um']:g}u", f"{prefix}_ng": str(d["nf"])}

    def res(prefix, d):
        return {f"{prefix}_w": _metres(d["w_um"]), f"{prefix}_l": _metres(d["l_um"]), f"{prefix}_r": f"{d['r_tt_ohm']:.6g}"}

    core = {}
    for prefix, key in (("gp", "gate_pmos"), ("gn", "gate_nmos"), ("p", "pmos"), ("sw", "switch_pmos"),
                        ("m1", "m1"), ("m2", "m2"), ("vrd", "vref_diode"), ("ss", "source_switch"),
                        ("vbp", "vb_pmos"), ("vbr", "vb_replica"), ("vbsw", "vb_switch"), ("vbpd", "vb_pulldown"), ("tbr", "tank_bias_reset")):
        core.update(mos(prefix, bias[key]))
    for prefix, key in (("rbm", "r_bm"), ("rvbh", "r_vbh"), ("rref", "r_vref"), ("rc", "chain")):
        core.update(res(prefix, bias[key]))
    startup = {}
    for prefix, key in (("inj", "inject"), ("pu", "pullup"), ("sen", "sense"), ("rst", "gate_nmos")):
        startup.update(mos(prefix, bias[key]))
    return {"vco_bias": core, "vco_bias_startup": startup}


def _metres(value_um):
    """A length for the kit's rppd symbol, whose value expression needs plain numbers (0.5e-06, not 0.5u)."""
    return f"{value_um * 1e-6:.6g}"


def bench_params():
    """The sizing's bias points that the benches apply, as SPICE parameters."""
    sizes = _sizes()
    lines = ["* Generated by `python -m plutile.cells spice` from design/vco.sizes.json; do not edit.",
             f".param vmid_over_vdd = {sizes['sizes']['vmid']['over_vdd']:g}",
             f".param vg_tank = {sizes['sizes']['varactor']['vg_v']:g}"]
    control, mirror = sizes["control"], CELLS["mirror"][1]
    lines += [f".param mirror_iin_max = {control['i_mirror_in_max_ua']:g}u"
              f" mirror_iin_min = {control['i_mirror_in_min_ua']:g}u",
              f".param mirror_n = {mirror['ratio_n']} mirror_n_on = {mirror['segments_units'][0]}",
              f".param mirror_w = {mirror['w_um'] * mirror['nf']:g}u mirror_l = {mirror['l_um']:g}u"
              f" mirror_nf = {mirror['nf']} mirror_rw = {mirror['r_w_um']:g}u mirror_rl = {mirror['r_l_um']:g}u"]
    temps = seed.corner_temperatures()
    sigma = seed.sigma_a(sizes, temps)
    lines += [f".param noise_sigma = {sigma:.4g}",
              f"* the seed's density over the tank's thermal density (samples held {seed.SAMPLE_S * 1e12:g} ps)"]
    lines += ["* " + row for row in seed.table(sizes, temps, sigma)]
    return "\n".join(lines) + "\n"


def tcl():
    lines = ["# Generated by `python -m plutile.cells tcl` from plutile/cells.py; do not edit."]
    for cell, values in {**schematic_values(), **block_values()}.items():
        for key, value in values.items():
            lines.append(f"set ::plutile({cell},{key}) {value}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else "json"
    if what == "tcl":
        sys.stdout.write(tcl())
    elif what == "spice":
        sys.stdout.write(bench_params())
    elif what == "json":
        json.dump(CELLS, sys.stdout, indent=1, sort_keys=True)
    else:
        sys.exit(f"usage: python -m plutile.cells [tcl|spice|json]; got {what!r}")
