"""Second calculation of the tank"""
import argparse
import json
import math
import os
import shutil
import subprocess
import sys

from plutile.primitives import capcell
from plutile.sizing import devices as dev
from plutile.sizing import tank as tk

SIZES_PATH = os.path.join(tk.REPO, "design", "vco.sizes.json")
SPIRAL_LIB = os.path.join(tk.REPO, "models", "inductor3.lib")
WORKDIR = os.path.join(tk.REPO, "build", "check_tank")
from plutile.kit import KIT  # noqa: E402  (the kit, named once in plutile/kit.py)
TOL_PCT = 2.0
POINTS = ((0, "0"), (0, "1.2"), (7, "0"), (7, "1.2"))   # (code, Vtune) at tt
SWEEP_SPAN = 0.12
SWEEP_POINTS = 2001


class CheckError(RuntimeError):
    pass


def agree(f_sim_hz, f_sizing_hz, tol_pct=TOL_PCT):
    """(error in %, within tol_pct) of the simulated frequency against the sizing's."""
    if not (f_sizing_hz > 0 and math.isfinite(f_sim_hz) and f_sim_hz > 0):
        raise ValueError(f"frequencies must be positive: {f_sim_hz}, {f_sizing_hz}")
    err = 100.0 * (f_sim_hz - f_sizing_hz) / f_sizing_hz
    return err, abs(err) <= tol_pct


def peak(freqs_hz, z_ohm):
    """(f, |Z|) at the peak: a parabola through the largest sample and its neighbours.

    A peak on the sweep's edge has no neighbour on one side: that is an error
    (the resonance lies outside the sweep)."""
    i = max(range(len(z_ohm)), key=lambda k: z_ohm[k])
    if i == 0 or i == len(z_ohm) - 1:
        raise CheckError(f"|Z| peaks at the sweep's edge ({freqs_hz[i] / 1e9:.4g} GHz): no resonance inside it")
    f0, f1, f2 = freqs_hz[i - 1:i + 2]
    z0, z1, z2 = z_ohm[i - 1:i + 2]
    den = z0 - 2 * z1 + z2
    x = 0.0 if den == 0 else 0.5 * (z0 - z2) / den
    h = f1 - f0
    return f1 + x * h, z1 - 0.25 * (z0 - z2) * x


def _models_dir():
    """The kit's ngspice models folder, found as the device tables find it."""
    try:
        return dev.models_dir()
    except dev.NgspiceError as exc:
        raise CheckError(str(exc)) from None


def deck(sizes, code, vtune_v, f_centre_hz):
    """The AC deck of the tank at tt for a code and Vtune."""
    s = sizes["sizes"]
    corner = sizes["tank"]["tt"]
    vdd = 1.2                                            # the tt corner of the specification
    vmid = s["vmid"]["v"]["tt"]
    sp, unit, var = s["spiral"], s["bank"]["unit"], s["varactor"]
    models = _models_dir()
    cf = corner["c_fixed_ff"]
    lines = [
        f"* tank of design/vco.sizes.json at tt: code {code}, Vtune {vtune_v} V (plutile.sizing.check_tank)",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".include {SPIRAL_LIB}",
        ".temp 27",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15",
        f"Vdd vdd 0 dc {vdd}",
        f"X1 outp vdd outn 0 inductor3 w={sp['w_um']:g}u s={sp['s_um']:g}u d={sp['d_um']:g}u nr_r={sp['turns']}",
        "* the pair's and the wiring's differential C, and the load (the sizing's C_fixed less the spiral's own C)",
        f"Cpar outp outn {(cf['pair'] + cf['wiring']) * 1e-15:.9g}",
        "* the fixed capacitor: cap_cmim in antiparallel",
    ]
    fix = s["cfix"]
    lines += [f"Xfix{i} {'outp outn' if i % 2 == 0 else 'outn outp'} cap_cmim w={fix['w_um']:g}u l={fix['l_um']:g}u"
              for i in range(fix["count"])]
    lines += [
        f"Cloadp outp 0 {tk.C_LOAD_SIDE_F:.9g}",
        f"Cloadn outn 0 {tk.C_LOAD_SIDE_F:.9g}",
        "* the bank: B0, B1 and B2 as capcells of 1, 2 and 4 units (capcell.weighted)",
    ]
    unit_sizes = {"cap_w_um": unit["cap_cmim"]["w_um"], "cap_l_um": unit["cap_cmim"]["l_um"],
                  "sw_w_um": unit["switch"]["w_um"], "sw_nf": unit["switch"]["nf"],
                  "r_w_um": unit["r_bias_rppd"]["w_um"]}
    for bit, units in enumerate(tk.BITS):
        on = bool(code >> bit & 1)
        d = capcell.weighted(units, **unit_sizes)
        cap = f"cap_cmim w={d['cap_w_um']:g}u l={d['cap_l_um']:g}u"
        sw = f"sg13_lv_nmos w={d['sw_w_um']:g}u l={unit['switch']['l_um']:g}u ng={d['sw_nf']}"
        rb = f"rppd w={d['r_w_um']:g}u l={unit['r_bias_rppd']['l_um']:g}u"
        # the sizing's layout allowance of its units in parallel, as ideal elements: series R, node C, plate C
        # (the plate's with the MIM's perimeter)
        r_half = tk.BANK_R_SERIES_OHM / 2 / units
        c_node = tk.BANK_NODE_C_F_PER_UM * d["sw_w_um"]
        c_plate = tk.BANK_PLATE_C_SIDE_F * units * tk.cell_plate_share(unit_sizes["cap_w_um"], unit_sizes["cap_l_um"],
                                                                        units)
        lines += [f"Vg{bit} g{bit} 0 dc {vdd if on else 0}", f"Vb{bit} b{bit} 0 dc {0 if on else vmid}",
                  f"Rsp{bit} outp tp{bit} {r_half:.6g}", f"Rsn{bit} outn tn{bit} {r_half:.6g}",
                  f"Xcp{bit} tp{bit} p{bit} {cap}", f"Xcn{bit} tn{bit} n{bit} {cap}",
                  f"Xsw{bit} p{bit} g{bit} n{bit} 0 {sw}",
                  f"Xrp{bit} p{bit} b{bit} 0 {rb}", f"Xrn{bit} n{bit} b{bit} 0 {rb}",
                  f"Cnp{bit} p{bit} 0 {c_node:.6g}", f"Cnn{bit} n{bit} 0 {c_node:.6g}",
                  f"Cpp{bit} outp 0 {c_plate:.6g}", f"Cpn{bit} outn 0 {c_plate:.6g}"]
    cc = f"cap_cmim w={var['cc_cmim']['w_um']:g}u l={var['cc_cmim']['l_um']:g}u"
    pm = f"sg13_lv_pmos w={var['w_um'] * var['nf']:g}u l={var['l_um']:g}u ng={var['nf']}"
    rg = f"rppd w={var['r_gate_rppd']['w_um']:g}u l={var['r_gate_rppd']['l_um']:g}u"
    lines += [
        "* the varactor pair, inversion mode: n-well on VDD, S = D on VTUNE, gate through Cc and its rppd to vg",
        f"Vtune vt 0 dc {vtune_v}",
        f"Vvg vg 0 dc {var['vg_v']:g}",
        f"Xccp outp gp {cc}", f"Xvp vt gp vt vdd {pm}", f"Xrgp gp vg 0 {rg}",
        f"Xccn outn gn {cc}", f"Xvn vt gn vt vdd {pm}", f"Xrgn gn vg 0 {rg}",
        "* a differential AC current: 1 A into OUTP, out of OUTN",
        "Iin outn outp dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        f"ac lin {SWEEP_POINTS} {f_centre_hz * (1 - SWEEP_SPAN):.9g} {f_centre_hz * (1 + SWEEP_SPAN):.9g}",
        "let zmag = mag(v(outp) - v(outn))",
        "wrdata zmag.txt zmag",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(text, folder):
    """Run a deck in folder (the kit's .spiceinit beside it); (freqs, |Z|)."""
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    try:
        env = dev.prepare_run(text, folder)
    except dev.NgspiceError as exc:
        raise CheckError(str(exc)) from None
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    out = os.path.join(folder, "zmag.txt")
    if proc.returncode != 0 or not os.path.isfile(out):
        raise CheckError(f"ngspice failed in {folder} (exit {proc.returncode}):\n"
                         f"{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    freqs, zs = [], []
    with open(out) as f:
        for line in f:
            parts = line.split()
            if len(parts) >= 2:
                freqs.append(float(parts[0]))
                zs.append(float(parts[1]))
    if len(freqs) != SWEEP_POINTS:
        raise CheckError(f"{out}: {len(freqs)} points, the sweep has {SWEEP_POINTS}")
    return freqs, zs


def sizing_point(sizes, code, vtune):
    """The sizing's f (Hz) and R_p without gds (ohm) at tt for a code and Vtune."""
    c = sizes["tank"]["tt"]["band"]["codes"][str(code)]
    f = c["f_ghz_at_vtune"][vtune] * 1e9
    rp = None
    for end in ("least_c", "most_c"):
        row = sizes["amplitude"]["tt"]["codes"][str(code)][end]
        if f"{row['vtune_v']:g}" == vtune:
            rp = row["r_p_nogds_ohm"]
    return f, rp


def check(sizes_path=SIZES_PATH, workdir=WORKDIR):
    with open(sizes_path) as f:
        sizes = json.load(f)
    rows = []
    for code, vtune in POINTS:
        f_sz, rp_sz = sizing_point(sizes, code, vtune)
        name = f"code{code}_vtune{vtune.replace('.', 'p')}"
        freqs, zs = run(deck(sizes, code, vtune, f_sz), os.path.join(workdir, name))
        f_sim, z_pk = peak(freqs, zs)
        err, ok = agree(f_sim, f_sz)
        rows.append({"name": name, "f_sim_ghz": f_sim / 1e9, "f_sizing_ghz": f_sz / 1e9, "err_pct": err, "ok": ok,
                     "rp_sim_ohm": z_pk, "rp_sizing_ohm": rp_sz})
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m plutile.sizing.check_tank", description=__doc__.splitlines()[0])
    ap.add_argument("sizes", nargs="?", default=SIZES_PATH)
    ap.add_argument("--workdir", default=WORKDIR)
    args = ap.parse_args(argv)
    try:
        rows = check(args.sizes, args.workdir)
    except (CheckError, OSError, KeyError, ValueError) as exc:
        print(f"check_tank: {exc}", file=sys.stderr)
        return 1
    for r in rows:
        print(f"{r['name']}_f_sim_ghz = {r['f_sim_ghz']:.6g}")
        print(f"{r['name']}_f_sizing_ghz = {r['f_sizing_ghz']:.6g}")
        print(f"{r['name']}_err_pct = {r['err_pct']:.4g}")
        print(f"{r['name']}_rp_sim_ohm = {r['rp_sim_ohm']:.5g}")
        print(f"{r['name']}_rp_sizing_nogds_ohm = {r['rp_sizing_ohm']:.5g}")
    bad = [r["name"] for r in rows if not r["ok"]]
    print(f"check_tank: {'FAIL ' + ', '.join(bad) if bad else 'pass'} (tolerance {TOL_PCT:g} %)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
