"""Device tables from small ngspice runs of the kit's models (design/devices.json).

The layout of the file is the contract in plutile/sizing/__init__.py.  For one
corner description (process, vdd_v, temp_c, res, cap) six decks run, each in
its own folder under build/devices/, `ngspice -b`, one thread, fixed options:

nmos      sg13_lv_nmos, L 0.13 um, W 30 um as 10 fingers of 3 um (the finger of
          the provisional pair, plutile.cells.PAIR), source and bulk at 0 V,
          drain at VDD/2.  A DC sweep of Vgs in 1 mV steps from -20 mV to
          VDD + 20 mV gives id and gm = d(id)/d(Vgs) (ngspice's deriv, on the
          1 mV grid); gds is the PSP instance's operating-point gds saved along
          the sweep (@n.<inst>[gds]; the OSDI device exposes gm, gds and its
          capacitances).  The table keeps the points on a 10 mV grid from 0 to
          VDD.  Capacitances from an AC run at 100 MHz at each grid point, 1 V
          AC on one terminal, the others at AC ground:
            cgg = Im(I_gate)/omega with AC at the gate (total gate capacitance);
            cgd = -Im(I_gate)/omega with AC at the drain (gate-drain
                  capacitance as the gate sees it: overlap plus intrinsic);
            cdb = Im(I_drain)/omega with AC at the drain, less cgd (the
                  drain's capacitance to source and bulk: junction plus
                  intrinsic, plus gm x Rg x Cgd through the PCell's gate
                  resistance, about 5 % of it at Vgs = VDD/2);
          I_gate, I_drain: the current into that terminal.
          The deck also prints, for the checks in tests/test_devices.py: the
          operating-point gm, the gds from a +-5 mV step of Vds, the drain's
          current with AC at the gate (cdg: larger than cgd in saturation by
          the intrinsic transcapacitance and by gm x Rg x Cgg through the
          PCell's gate resistance), and the operating-point capacitances at
          Vgs = Vds = VDD/2.  vth_v is the Vgs at which id = 100 nA x W/L,
          interpolated in log(id) on the 1 mV sweep.
switch    sg13_lv_nmos, the same 30 um / 10 fingers.  R_on: gate at VDD, source
          and bulk at 0 V, 1 uA per um into the drain, R_on = V(drain)/I.  Off
          node: gate and bulk at 0 V, source and drain at VMID = VDD/2, 1 V AC
          on the drain with the source at AC ground, and again on the source
          with the drain at AC ground; coff is the mean of the two node
          capacitances, Im(I)/omega at 100 MHz (the even finger count gives the
          two nodes slightly different junction areas).
varactor  sg13_lv_pmos W 10 um as 5 fingers, L 0.5 um, n-well (bulk) at VDD,
          source = drain = VTUNE swept 0-1.2 V in 0.1 V steps, gate DC at vg =
          0, 0.3 and 0.6 V with 1 V AC; C = Im(I_gate)/omega at 100 MHz per um2 of
          W x L.  L 0.5 um: at L 0.13 um the range Cmax/Cmin is only about 1.7
          (overlap and fringe dominate); at 0.5 um it is about 4, monotonic in
          Vtune at vg 0.3 and 0.6 V at the five corners, and the channel's
          resistance, which grows as L^2, stays four times under that of
          L 1 um (range about 5).
passives  cap_cmim 5 x 5 um and 20 x 20 um: C = Im(I)/omega at 100 MHz, area and
          perimeter terms from the two (C = a A + p P).  rppd W 1 um at L 20
          and 40 um, 10 uA: the sheet per drawn square from the difference
          (R2 - R1) W / (L2 - L1), which separates the two end resistances.
leak      At 85 C whatever the corner's temperature, the corner's process and
          VDD: sg13_lv_nmos W 1 um, L 0.13 um, gate, source and bulk at 0 V,
          drain at VDD; sg13_lv_pmos the same with gate, source and n-well at
          VDD and drain at 0 V.  The drain terminal's current, per um.  The
          deck also prints the currents at |Vgs| 0.1 and 0.2 V (the
          subthreshold line, for the check).
bias      sg13_lv_nmos and sg13_lv_pmos W 10 um as 2 fingers, L 1 um (the bias
          block's length), bulk on source, |Vds| = VDD/2: id per um against
          |Vgs| from 0 to VDD on the 10 mV grid, for the crossings too.

Usage: python -m plutile.sizing.devices               design/devices.json, the five locked corners
       python -m plutile.sizing.devices --crossings   design/crossings_devices.json, 80 combinations
The crossings (issue 4 item 4) hold the same tables with the nmos table on a
40 mV grid of Vgs; their names are MOS_rppd_MIM_VDD_temp, e.g. ss_bcs_wcs_1.32_85.
The first prints `name = value` lines of each corner's key figures; both print
the number of corners and the wall time.  A failed
ngspice run, a missing figure or a figure that is not a positive finite number
raises; nothing is written then.
"""
import concurrent.futures
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from plutile.kit import KIT  # noqa: E402  (the kit, named once in plutile/kit.py)
LIMITS_PATH = os.path.join(REPO, "signoff", "primitives.limits.toml")
OUT_PATH = os.path.join(REPO, "design", "devices.json")
CROSSINGS_PATH = os.path.join(REPO, "design", "crossings_devices.json")
WORKDIR = os.path.join(REPO, "build", "devices")
GENERATOR = "python -m plutile.sizing.devices (make devices); do not edit"
GENERATOR_CROSSINGS = "python -m plutile.sizing.devices --crossings (make crossings); do not edit"
NGSPICE = "ngspice"

# ---- what is measured ---------------------------------------------------------
NMOS_L_UM = 0.13
NMOS_W_UM = 30.0
NMOS_NG = 10
VGS_STEP_V = 0.01               # the table's grid
VGS_STEP_CROSSINGS_V = 0.04     # the crossings' reduced grid (a divisor of 1.08, 1.2 and 1.32 V)
DC_STEP_V = 0.001               # the sweep that gm is differentiated on
DC_MARGIN_V = 0.02              # the sweep runs this far past 0 and VDD so that gm at the ends is centred
GDS_STEP_V = 0.005              # the +-Vds step of the gds check
VTH_ID_A = 100e-9               # vth: id = 100 nA x W/L
F_AC_HZ = 100e6                 # far under fT (tens of GHz): the capacitances are the quasi-static ones
SWITCH_I_A_PER_UM = 1e-6        # under 1 mV across the on switch: deep in the linear region
VAR_W_UM = 10.0
VAR_NG = 5
VAR_L_UM = 0.5
VAR_VG_V = (0.0, 0.3, 0.6)
# The gate bias the reduced figures quote: monotonic at the five corners and the
# 80 crossings, its steep part at Vtune 0.6-0.9 V.  At vg 0 C falls by up to
# 0.25 % near Vtune 1.2 V at some corners; at vg 0.6 the step sits at 0.9-1.2 V.
VAR_VG_CHOSEN_V = 0.3
VTUNE_V = tuple(round(0.1 * k, 1) for k in range(13))
CMIM_SIDES_UM = (5.0, 20.0)
RPPD_W_UM = 1.0
RPPD_L_UM = (20.0, 40.0)
RPPD_I_A = 10e-6
LEAK_W_UM = 1.0
LEAK_TEMP_C = 85.0
# The bias block's devices: long channel, so that the beta multiplier's two
# nmos, whose drains sit at different voltages, see little DIBL.
BIAS_L_UM = 1.0
BIAS_W_UM = 10.0
BIAS_NG = 2
BIAS_STEP_V = 0.01
# At abstol 1e-15 every point of this sweep fell through gmin and source
# stepping (77 s a corner); 1e-14 runs in a second and prints the same currents.
BIAS_OPTIONS = ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-15"
# Fixed simulator settings: tight tolerances so that gm by differences on a
# 1 mV grid is not tolerance noise; gmin stays far under the leakage's pA to nA.
# (abstol 1e-16 made the first operating points need gmin and source stepping.)
OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15"

# The crossings of issue 4 item 4 (design review R12): every MOS corner of the
# kit's cornerMOSlv.lib with rppd and MIM at their extremes and VDD and
# temperature at the extremes of the locked corners.
CROSSING_MOS = ("tt", "ss", "ff", "sf", "fs")

SIG_FIGS = 6


class NgspiceError(RuntimeError):
    """An ngspice run that failed or printed less than it must."""


class DeviceTableError(ValueError):
    """A device-table file that is missing, garbled or short of the contract."""


# ---- corners --------------------------------------------------------------------
def locked_corners(path=LIMITS_PATH):
    """{name: corner description} of the locked corners, in the file's order."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        out[c["name"]] = {"process": c["process"], "vdd_v": float(c["vdd"]), "temp_c": float(c["temp"]),
                          "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}
    if not out:
        raise DeviceTableError(f"{path}: no [[corner]] entries")
    return out


def crossing_corners(path=LIMITS_PATH):
    """{name: corner description} of the 80 crossings; the axes' extremes come from the locked corners."""
    locked = locked_corners(path).values()
    vdds = sorted({c["vdd_v"] for c in locked})
    temps = sorted({c["temp_c"] for c in locked})
    res = sorted({c["res"] for c in locked} - {"typ"})
    cap = sorted({c["cap"] for c in locked} - {"typ"})
    out = {}
    for process in CROSSING_MOS:
        for r in res:
            for cp in cap:
                for vdd in (vdds[0], vdds[-1]):
                    for temp in (temps[0], temps[-1]):
                        name = f"{process}_{r}_{cp}_{vdd:g}_{temp:g}"
                        out[name] = {"process": process, "vdd_v": vdd, "temp_c": temp, "res": r, "cap": cp}
    return out


def corner_tag(corner):
    """A folder name for one corner description."""
    return (f"{corner['process']}_r{corner['res']}_c{corner['cap']}_"
            f"{corner['vdd_v']:g}v_{corner['temp_c']:g}c").replace("-", "m")


# ---- decks ----------------------------------------------------------------------------
def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set: the kit's models cannot be found")
    path = os.path.join(root, KIT, "libs.tech", "ngspice", "models")
    if not os.path.isdir(path):
        raise NgspiceError(f"no {KIT} ngspice models under PDK_ROOT={root} ({path})")
    return path


def _spiceinit():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise NgspiceError(f"the kit's .spiceinit is missing: {path}")
    return path


def _head(title, corner, libs, temp_c):
    models = models_dir()
    lines = [f"* {title}",
             f"* corner: {corner['process']} {corner['vdd_v']:g} V {temp_c:g} C rppd {corner['res']} MIM {corner['cap']}"]
    for lib in libs:
        if lib == "mos":
            lines.append(f".lib {models}/cornerMOSlv.lib mos_{corner['process']}")
        elif lib == "res":
            lines.append(f".lib {models}/cornerRES.lib res_{corner['res']}")
        elif lib == "cap":
            lines.append(f".lib {models}/cornerCAP.lib cap_{corner['cap']}")
    lines += [f".temp {temp_c:g}", OPTIONS]
    return lines


def _control_head():
    return [".control", "set num_threads=1", "set rndseed=1", "set numdgt=12", "set width=1000000",
            f"let omega = 2*pi*{F_AC_HZ:g}"]


def vgs_grid(vdd_v, step_v):
    """Gate voltages 0, step, ... up to VDD (VDD included when it falls on the grid)."""
    n = int(math.floor(vdd_v / step_v + 1e-9))
    return [round(k * step_v, 9) for k in range(n + 1)]


def nmos_deck(corner, step_v=VGS_STEP_V):
    vdd = corner["vdd_v"]
    vds = vdd / 2
    dev = f"sg13_lv_nmos w={NMOS_W_UM:g}u l={NMOS_L_UM:g}u ng={NMOS_NG} m=1"
    grid = vgs_grid(vdd, step_v)
    inst = "nsg13_lv_nmos"
    lines = _head(f"sg13_lv_nmos {NMOS_W_UM:g} um / {NMOS_NG} fingers, L {NMOS_L_UM:g} um: "
                  f"id, gm, gds against Vgs at Vds = VDD/2; capacitances by AC", corner, ["mos"], corner["temp_c"])
    lines += [
        "* DC: the device, and two more at Vds +- 5 mV for the gds check",
        f"Xdc d g 0 0 {dev}", f"Vd d 0 dc {vds:.9g}",
        f"Xhi dhi g 0 0 {dev}", f"Vdhi dhi 0 dc {vds + GDS_STEP_V:.9g}",
        f"Xlo dlo g 0 0 {dev}", f"Vdlo dlo 0 dc {vds - GDS_STEP_V:.9g}",
        "Vg g 0 dc 0",
        "* AC at the gate (cgg, and cdg for the record) and AC at the drain (cdd, cgd)",
        f"Xag dag gag 0 0 {dev}", f"Vdag dag 0 dc {vds:.9g}", "Vgag gag 0 dc 0 ac 1",
        f"Xad dad gad 0 0 {dev}", f"Vdad dad 0 dc {vds:.9g} ac 1", "Vgad gad 0 dc 0",
    ]
    lines += _control_head()
    lines += [
        # the AC loop's vectors live in the constant plot, made before any analysis
        f"let ac_n = {len(grid)}",
        f"let ac_vgs_v = vector(ac_n) * {step_v:g}",
        "let ac_cgg_f = vector(ac_n)", "let ac_cdg_f = vector(ac_n)",
        "let ac_cdd_f = vector(ac_n)", "let ac_cgd_f = vector(ac_n)",
        f"save all @n.xdc.{inst}[gm] @n.xdc.{inst}[gds]",
        f"dc vg {-DC_MARGIN_V:g} {vdd + DC_MARGIN_V:.9g} {DC_STEP_V:g}",
        "let dc_vgs_v = v(g)",
        "let dc_id_a = -i(vd)",
        "let dc_gm_s = deriv(dc_id_a)",
        f"let dc_gm_op_s = @n.xdc.{inst}[gm]",
        f"let dc_gds_op_s = @n.xdc.{inst}[gds]",
        f"let dc_gds_step_s = (i(vdlo) - i(vdhi)) / {2 * GDS_STEP_V:g}",
        "print line dc_vgs_v dc_id_a dc_gm_s dc_gm_op_s dc_gds_op_s dc_gds_step_s",
        # the loop's counters in the constant plot too: each AC run makes (and
        # destroy removes) a plot of its own
        "setplot const",
        "let k = 0",
        "while k < ac_n",
        "  let vk = ac_vgs_v[k]",
        "  alter vgag dc = $&vk",
        "  alter vgad dc = $&vk",
        f"  ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
        "  let ac_cgg_f[k] = -imag(i(vgag)) / omega",
        "  let ac_cdg_f[k] = imag(i(vdag)) / omega",
        "  let ac_cdd_f[k] = -imag(i(vdad)) / omega",
        "  let ac_cgd_f[k] = imag(i(vgad)) / omega",
        "  destroy",
        "  setplot const",
        "  let k = k + 1",
        "end",
        "print line ac_vgs_v ac_cgg_f ac_cdg_f ac_cdd_f ac_cgd_f",
        "* the check at Vgs = Vds = VDD/2: AC against the operating-point capacitances",
        f"alter vgag dc = {vds:.9g}",
        f"alter vgad dc = {vds:.9g}",
        "op",
        f"let chk_op_cgg_f = @n.xag.{inst}[cgg] + @n.xag.{inst}[cgsol] + @n.xag.{inst}[cgdol]",
        f"let chk_op_cgd_f = @n.xag.{inst}[cgd] + @n.xag.{inst}[cgdol]",
        f"let chk_op_cdd_f = @n.xag.{inst}[cdd] + @n.xag.{inst}[cgdol] + @n.xag.{inst}[cjd]",
        "print chk_op_cgg_f chk_op_cgd_f chk_op_cdd_f",
        f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
        "let chk_ac_cgg_f = -imag(i(vgag)) / omega",
        "let chk_ac_cgd_f = imag(i(vgad)) / omega",
        "let chk_ac_cdd_f = -imag(i(vdad)) / omega",
        "print chk_ac_cgg_f chk_ac_cgd_f chk_ac_cdd_f",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_deck(corner):
    vdd = corner["vdd_v"]
    vmid = vdd / 2
    dev = f"sg13_lv_nmos w={NMOS_W_UM:g}u l={NMOS_L_UM:g}u ng={NMOS_NG} m=1"
    inst = "nsg13_lv_nmos"
    i_on = SWITCH_I_A_PER_UM * NMOS_W_UM
    lines = _head(f"sg13_lv_nmos {NMOS_W_UM:g} um / {NMOS_NG} fingers as the bank switch: "
                  "R_on at Vgs = VDD, off-state node capacitance at VMID", corner, ["mos"], corner["temp_c"])
    lines += [
        "* on: gate at VDD, source and bulk at 0 V, a small current into the drain",
        f"Xon don gon 0 0 {dev}", f"Vgon gon 0 dc {vdd:.9g}", f"Ion 0 don dc {i_on:.9g}",
        "* the same device at Vds = 0 for the check against 1/gds",
        f"Xonv donv gon 0 0 {dev}", "Vdonv donv 0 dc 0",
        "* off: gate and bulk at 0 V, source and drain at VMID; AC on the drain, then on the source",
        f"Xoffd doffd 0 soffd 0 {dev}", f"Vdoffd doffd 0 dc {vmid:.9g} ac 1", f"Vsoffd soffd 0 dc {vmid:.9g}",
        f"Xoffs doffs 0 soffs 0 {dev}", f"Vdoffs doffs 0 dc {vmid:.9g}", f"Vsoffs soffs 0 dc {vmid:.9g} ac 1",
    ]
    lines += _control_head()
    lines += [
        "op",
        f"let sw_ron_ohm = v(don) / {i_on:.9g}",
        f"let chk_ron_op_ohm = 1 / @n.xonv.{inst}[gds]",
        f"let chk_op_coff_d_f = @n.xoffd.{inst}[cjd] + @n.xoffd.{inst}[cgdol] + @n.xoffd.{inst}[cdd]",
        f"let chk_op_coff_s_f = @n.xoffs.{inst}[cjs] + @n.xoffs.{inst}[cgsol] + @n.xoffs.{inst}[css]",
        "print sw_ron_ohm chk_ron_op_ohm chk_op_coff_d_f chk_op_coff_s_f",
        f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}",
        "let sw_coff_d_f = -imag(i(vdoffd)) / omega",
        "let sw_coff_s_f = -imag(i(vsoffs)) / omega",
        "print sw_coff_d_f sw_coff_s_f",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def varactor_deck(corner):
    vdd = corner["vdd_v"]
    dev = f"sg13_lv_pmos w={VAR_W_UM:g}u l={VAR_L_UM:g}u ng={VAR_NG} m=1"
    area_m2 = VAR_W_UM * VAR_L_UM * 1e-12
    lines = _head(f"sg13_lv_pmos {VAR_W_UM:g} um / {VAR_NG} fingers, L {VAR_L_UM:g} um, inversion-mode varactor: "
                  "n-well at VDD, S = D = VTUNE, gate DC-biased, C-V by AC at the gate", corner, ["mos"],
                  corner["temp_c"])
    lines += [f"Vwell well 0 dc {vdd:.9g}", "Vtune tune 0 dc 0"]
    for i, vg in enumerate(VAR_VG_V):
        lines += [f"Xv{i} tune gv{i} tune well {dev}", f"Vgv{i} gv{i} 0 dc {vg:g} ac 1"]
    lines += _control_head()
    lines += [f"let var_n = {len(VTUNE_V)}", "let var_vtune_v = vector(var_n) * 0.1"]
    lines += [f"let var_c{i}_f_per_um2 = vector(var_n)" for i in range(len(VAR_VG_V))]
    lines += ["let k = 0", "while k < var_n", "  let vk = var_vtune_v[k]", "  alter vtune dc = $&vk",
              f"  ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}"]
    lines += [f"  let var_c{i}_f_per_um2[k] = -imag(i(vgv{i})) / omega / {area_m2 * 1e12:g}"
              for i in range(len(VAR_VG_V))]
    lines += ["  destroy", "  setplot const", "  let k = k + 1", "end",
              "print line var_vtune_v " + " ".join(f"var_c{i}_f_per_um2" for i in range(len(VAR_VG_V))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passives_deck(corner):
    lines = _head("cap_cmim at two sizes (area and perimeter terms); rppd at two lengths (sheet and ends)",
                  corner, ["res", "cap"], corner["temp_c"])
    for i, s in enumerate(CMIM_SIDES_UM):
        lines += [f"Xc{i} c{i} 0 cap_cmim w={s:g}u l={s:g}u", f"Vc{i} c{i} 0 dc 0 ac 1"]
    for i, length in enumerate(RPPD_L_UM):
        lines += [f"Xr{i} r{i} 0 0 rppd w={RPPD_W_UM:g}u l={length:g}u", f"Ir{i} 0 r{i} dc {RPPD_I_A:g}"]
    lines += _control_head()
    lines += ["op"]
    lines += [f"let rppd_r{i}_ohm = v(r{i}) / {RPPD_I_A:g}" for i in range(len(RPPD_L_UM))]
    lines += ["print " + " ".join(f"rppd_r{i}_ohm" for i in range(len(RPPD_L_UM))),
              f"ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}"]
    lines += [f"let cmim_c{i}_f = -imag(i(vc{i})) / omega" for i in range(len(CMIM_SIDES_UM))]
    lines += ["print " + " ".join(f"cmim_c{i}_f" for i in range(len(CMIM_SIDES_UM))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(corner):
    vdd = corner["vdd_v"]
    lines = _head(f"off-state leakage of W {LEAK_W_UM:g} um, L {NMOS_L_UM:g} um devices at {LEAK_TEMP_C:g} C, "
                  "the corner's process and VDD", corner, ["mos"], LEAK_TEMP_C)
    nd = f"sg13_lv_nmos w={LEAK_W_UM:g}u l={NMOS_L_UM:g}u ng=1 m=1"
    pd = f"sg13_lv_pmos w={LEAK_W_UM:g}u l={NMOS_L_UM:g}u ng=1 m=1"
    lines += [f"Vdd vdd 0 dc {vdd:.9g}"]
    # |Vgs| = 0 (the figure), 0.1 and 0.2 V (the subthreshold line of the check)
    for i, vg in enumerate((0.0, 0.1, 0.2)):
        lines += [f"Xn{i} dn{i} gn{i} 0 0 {nd}", f"Vdn{i} dn{i} 0 dc {vdd:.9g}", f"Vgn{i} gn{i} 0 dc {vg:g}",
                  f"Xp{i} dp{i} gp{i} vdd vdd {pd}", f"Vdp{i} dp{i} 0 dc 0", f"Vgp{i} gp{i} 0 dc {vdd - vg:.9g}"]
    lines += _control_head()
    lines += ["op"]
    # ngspice's i(V) is the current from + through the source: into the nmos drain is -i, out of the pmos drain +i
    names = []
    for i in range(3):
        lines += [f"let leak_n{i}_a = -i(vdn{i}) / {LEAK_W_UM:g}", f"let leak_p{i}_a = i(vdp{i}) / {LEAK_W_UM:g}"]
        names += [f"leak_n{i}_a", f"leak_p{i}_a"]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_deck(corner):
    vdd = corner["vdd_v"]
    nd = f"sg13_lv_nmos w={BIAS_W_UM:g}u l={BIAS_L_UM:g}u ng={BIAS_NG} m=1"
    pd = f"sg13_lv_pmos w={BIAS_W_UM:g}u l={BIAS_L_UM:g}u ng={BIAS_NG} m=1"
    lines = _head(f"sg13_lv_nmos and sg13_lv_pmos {BIAS_W_UM:g} um / {BIAS_NG} fingers, L {BIAS_L_UM:g} um: "
                  "id against |Vgs| at |Vds| = VDD/2, bulk on source", corner, ["mos"], corner["temp_c"])
    lines = [BIAS_OPTIONS if line == OPTIONS else line for line in lines]
    lines += [f"Vdd vdd 0 dc {vdd:.9g}",
              f"Xn dn g 0 0 {nd}", f"Vdn dn 0 dc {vdd / 2:.9g}",
              f"Xp dp gp vdd vdd {pd}", f"Vdp dp 0 dc {vdd / 2:.9g}",
              "Vg g 0 dc 0", "Egp gp vdd g 0 -1"]
    lines += _control_head()
    lines += [f"dc vg 0 {vdd:.9g} {BIAS_STEP_V:g}",
              "let bias_vgs_v = v(g)", "let bias_n_id_a = -i(vdn)", "let bias_p_id_a = i(vdp)",
              "print line bias_vgs_v bias_n_id_a bias_p_id_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"nmos": nmos_deck, "switch": switch_deck, "varactor": varactor_deck,
         "passives": passives_deck, "leak": leak_deck, "bias": bias_deck}


# ---- running and reading --------------------------------------------------------------
_SCALAR = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
_VECTOR = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*\((.*)\)\s*$", re.I)


def parse_output(text, expected):
    """{name: float or [floats]} of the `name = value` and `name = ( ... )` lines.

    NgspiceError if a name of `expected` is missing, or any value is garbled or
    not finite.
    """
    found = {}
    for line in text.splitlines():
        m = _VECTOR.match(line)
        if m:
            try:
                values = [float(x) for x in m.group(2).split()]
            except ValueError:
                raise NgspiceError(f"garbled ngspice vector: {line.strip()[:120]!r}") from None
            found[m.group(1).lower()] = values
            continue
        m = _SCALAR.match(line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise NgspiceError(f"garbled ngspice figure: {line.strip()[:120]!r}") from None
    for name in expected:
        if name not in found:
            raise NgspiceError(f"ngspice output has no {name}")
        values = found[name] if isinstance(found[name], list) else [found[name]]
        if not values:
            raise NgspiceError(f"ngspice gave an empty vector {name}")
        bad = [v for v in values if not math.isfinite(v)]
        if bad:
            raise NgspiceError(f"ngspice gave {name} = {bad[0]}")
    return found


def ngspice_version(ngspice=NGSPICE):
    """The version line of ngspice -v, e.g. 'ngspice-45 : Circuit level simulation program'."""
    try:
        proc = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except OSError as exc:
        raise NgspiceError(f"ngspice cannot run: {exc}") from None
    for line in (proc.stdout + proc.stderr).splitlines():
        if "ngspice-" in line:
            return line.strip(" *\t")
    raise NgspiceError(f"ngspice -v printed no version line: {(proc.stdout + proc.stderr)[:200]!r}")


def prepare_run(text, folder):
    """A fresh run folder holding deck.sp and the kit's .spiceinit; returns the
    environment of a one-thread ngspice run with the kit.  NgspiceError if the
    kit's .spiceinit is missing."""
    spiceinit = _spiceinit()
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(text)
    shutil.copyfile(spiceinit, os.path.join(folder, ".spiceinit"))
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def run_deck(text, folder, expected, ngspice=NGSPICE):
    """Write the deck and the kit's .spiceinit into folder, run ngspice -b, parse; NgspiceError on failure."""
    env = prepare_run(text, folder)
    try:
        proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=env)
    except OSError as exc:
        raise NgspiceError(f"ngspice cannot run: {exc}") from None
    out = proc.stdout
    with open(os.path.join(folder, "ngspice.out"), "w") as f:
        f.write(out)
    errors = [line.strip() for line in out.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if proc.returncode != 0 or errors:
        tail = "; ".join(errors[:3]) or out.strip()[-300:]
        raise NgspiceError(f"ngspice failed (exit {proc.returncode}) in {folder}: {tail}")
    return parse_output(out, expected)


EXPECTED = {
    "nmos": ["dc_vgs_v", "dc_id_a", "dc_gm_s", "dc_gm_op_s", "dc_gds_op_s", "dc_gds_step_s",
             "ac_vgs_v", "ac_cgg_f", "ac_cdg_f", "ac_cdd_f", "ac_cgd_f",
             "chk_op_cgg_f", "chk_op_cgd_f", "chk_op_cdd_f", "chk_ac_cgg_f", "chk_ac_cgd_f", "chk_ac_cdd_f"],
    "switch": ["sw_ron_ohm", "chk_ron_op_ohm", "chk_op_coff_d_f", "chk_op_coff_s_f", "sw_coff_d_f", "sw_coff_s_f"],
    "varactor": ["var_vtune_v"] + [f"var_c{i}_f_per_um2" for i in range(len(VAR_VG_V))],
    "passives": [f"rppd_r{i}_ohm" for i in range(len(RPPD_L_UM))] + [f"cmim_c{i}_f" for i in range(len(CMIM_SIDES_UM))],
    "leak": [f"leak_{k}{i}_a" for i in range(3) for k in "np"],
    "bias": ["bias_vgs_v", "bias_n_id_a", "bias_p_id_a"],
}


def _job(args):
    """One deck of one corner: (key, kind, parsed output).  Top level, so that a process pool can call it."""
    key, kind, corner, folder, step_v, ngspice = args
    deck = nmos_deck(corner, step_v) if kind == "nmos" else DECKS[kind](corner)
    return key, kind, run_deck(deck, folder, EXPECTED[kind], ngspice)


def run_corners(corners, workdir=WORKDIR, step_v=VGS_STEP_V, workers=None, ngspice=NGSPICE):
    """{name: {deck kind: parsed output}} for {name: corner}; the decks run in a pool of processes."""
    models_dir()
    _spiceinit()
    jobs = [(name, kind, corner, os.path.join(workdir, name, kind), step_v, ngspice)
            for name, corner in corners.items() for kind in DECKS]
    workers = max(1, min(workers or os.cpu_count() or 1, os.cpu_count() or 1, len(jobs)))
    raw = {name: {} for name in corners}
    if workers == 1:
        for job in jobs:
            key, kind, out = _job(job)
            raw[key][kind] = out
        return raw
    # start workers from a fresh server: a forked copy of a threaded caller (a pytest worker) can deadlock
    context = multiprocessing.get_context("forkserver")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        for key, kind, out in pool.map(_job, jobs):
            raw[key][kind] = out
    return raw


# ---- the tables ------------------------------------------------------------------------------------
def round_sig(x, sig=SIG_FIGS):
    """x rounded to sig significant figures (a float; 0.0 stays 0.0)."""
    return float(f"{x:.{sig}g}")


def _rounded(obj):
    if isinstance(obj, dict):
        return {k: _rounded(v) for k, v in obj.items()}
    if isinstance(obj, list):
        return [_rounded(v) for v in obj]
    if isinstance(obj, float):
        return round_sig(obj)
    return obj


def _positive(name, values):
    values = values if isinstance(values, list) else [values]
    for v in values:
        if not (math.isfinite(v) and v > 0):
            raise NgspiceError(f"{name}: {v!r} is not a positive number; the run did not measure it")


def _index_of(grid_v, value, tol=1e-6):
    best = min(range(len(grid_v)), key=lambda i: abs(grid_v[i] - value))
    if abs(grid_v[best] - value) > tol:
        raise NgspiceError(f"the sweep has no point at {value} V (nearest {grid_v[best]})")
    return best


def threshold_v(vgs_v, id_a, target_a):
    """The Vgs at which id first reaches target_a, interpolated in log(id); NgspiceError if never bracketed."""
    for i in range(1, len(vgs_v)):
        lo, hi = id_a[i - 1], id_a[i]
        if lo < target_a <= hi:
            if lo <= 0:
                raise NgspiceError(f"id = {lo} at {vgs_v[i - 1]} V: no log interpolation")
            t = (math.log(target_a) - math.log(lo)) / (math.log(hi) - math.log(lo))
            return vgs_v[i - 1] + t * (vgs_v[i] - vgs_v[i - 1])
    raise NgspiceError(f"id never crosses {target_a:g} A in the sweep")


def nmos_table(corner, out, step_v=VGS_STEP_V):
    """The contract's nmos table from the nmos deck's output."""
    grid = vgs_grid(corner["vdd_v"], step_v)
    dc_v = out["dc_vgs_v"]
    n = len(dc_v)
    for key in ("dc_id_a", "dc_gm_s", "dc_gds_op_s"):
        if len(out[key]) != n:
            raise NgspiceError(f"{key} has {len(out[key])} points, the sweep {n}")
    for key in ("ac_vgs_v", "ac_cgg_f", "ac_cgd_f", "ac_cdd_f"):
        if len(out[key]) != len(grid):
            raise NgspiceError(f"{key} has {len(out[key])} points, the grid {len(grid)}")
    for v, printed in zip(grid, out["ac_vgs_v"]):
        if abs(v - printed) > 1e-9:
            raise NgspiceError(f"the AC loop ran at {printed} V, the grid says {v} V")
    w = NMOS_W_UM
    idx = [_index_of(dc_v, v) for v in grid]
    id_a = [out["dc_id_a"][i] / w for i in idx]
    gm = [out["dc_gm_s"][i] / w for i in idx]
    gds = [out["dc_gds_op_s"][i] / w for i in idx]
    cgg = [c / w for c in out["ac_cgg_f"]]
    cgd = [c / w for c in out["ac_cgd_f"]]
    cdb = [(cdd - cgd_) / w for cdd, cgd_ in zip(out["ac_cdd_f"], out["ac_cgd_f"])]
    for name, values in (("id_a_per_um", id_a), ("gm_s_per_um", gm), ("gds_s_per_um", gds),
                         ("cgg_f_per_um", cgg), ("cgd_f_per_um", cgd), ("cdb_f_per_um", cdb)):
        _positive(f"nmos {name}", values)
    vth = threshold_v(dc_v, [i / w for i in out["dc_id_a"]], VTH_ID_A / NMOS_L_UM)
    return {"l_um": NMOS_L_UM, "vds_v": corner["vdd_v"] / 2, "vgs_v": grid,
            "id_a_per_um": id_a, "gm_s_per_um": gm, "gm_id_per_v": [g / i for g, i in zip(gm, id_a)],
            "gds_s_per_um": gds, "cgg_f_per_um": cgg, "cgd_f_per_um": cgd, "cdb_f_per_um": cdb,
            "vth_v": vth}


def switch_table(out):
    ron = out["sw_ron_ohm"] * NMOS_W_UM
    coff = 0.5 * (out["sw_coff_d_f"] + out["sw_coff_s_f"]) / NMOS_W_UM
    _positive("switch ron_ohm_um", ron)
    _positive("switch coff_f_per_um", coff)
    return {"ron_ohm_um": ron, "coff_f_per_um": coff}


def vg_key(vg_v):
    """The varactor table's key of one gate bias: '0', '0.3', '0.6'."""
    return f"{vg_v:g}"


def varactor_table(out):
    vt = out["var_vtune_v"]
    if len(vt) != len(VTUNE_V) or any(abs(a - b) > 1e-9 for a, b in zip(vt, VTUNE_V)):
        raise NgspiceError(f"the varactor loop ran at {vt}, not {list(VTUNE_V)}")
    c = {}
    for i, vg in enumerate(VAR_VG_V):
        values = out[f"var_c{i}_f_per_um2"]
        if len(values) != len(VTUNE_V):
            raise NgspiceError(f"varactor vg {vg:g} V: {len(values)} points, not {len(VTUNE_V)}")
        _positive(f"varactor c at vg {vg:g} V", values)
        c[vg_key(vg)] = list(values)
    return {"l_um": VAR_L_UM, "vg_v": list(VAR_VG_V), "vtune_v": list(VTUNE_V), "c_f_per_um2": c}


def passives_table(out):
    """cmim area and perimeter terms, rppd sheet per drawn square and end resistance x W."""
    (s1, s2) = CMIM_SIDES_UM
    a1, p1, a2, p2 = s1 * s1, 4 * s1, s2 * s2, 4 * s2
    c1, c2 = out["cmim_c0_f"], out["cmim_c1_f"]
    det = a1 * p2 - a2 * p1
    area = (c1 * p2 - c2 * p1) / det
    perim = (a1 * c2 - a2 * c1) / det
    (l1, l2) = RPPD_L_UM
    r1, r2 = out["rppd_r0_ohm"], out["rppd_r1_ohm"]
    rsq = (r2 - r1) * RPPD_W_UM / (l2 - l1)
    rend_ohm_um = 0.5 * (r1 - rsq * l1 / RPPD_W_UM) * RPPD_W_UM
    _positive("cmim_f_per_um2", area)
    _positive("rppd_ohm_per_sq", rsq)
    if not math.isfinite(perim):
        raise NgspiceError(f"cmim_f_per_um = {perim}")
    return {"cmim_f_per_um2": area, "cmim_f_per_um": perim, "rppd_ohm_per_sq": rsq,
            "rppd_end_ohm_um": rend_ohm_um}


def leak_table(out):
    n, p = out["leak_n0_a"], out["leak_p0_a"]
    _positive("leak nmos_off_85c", n)
    _positive("leak pmos_off_85c", p)
    return {"nmos_off_85c": n, "pmos_off_85c": p}


def bias_table(corner, out):
    """Long-channel nmos and pmos of the bias block: id per um against |Vgs| at |Vds| = VDD/2."""
    grid = vgs_grid(corner["vdd_v"], BIAS_STEP_V)
    vgs = out["bias_vgs_v"]
    for key in ("bias_n_id_a", "bias_p_id_a"):
        if len(out[key]) != len(vgs):
            raise NgspiceError(f"{key} has {len(out[key])} points, the sweep {len(vgs)}")
    idx = [_index_of(vgs, v) for v in grid]
    n = [out["bias_n_id_a"][i] / BIAS_W_UM for i in idx]
    p = [out["bias_p_id_a"][i] / BIAS_W_UM for i in idx]
    _positive("bias nmos id_a_per_um", n)
    _positive("bias pmos id_a_per_um", p)
    return {"l_um": BIAS_L_UM, "vds_v": corner["vdd_v"] / 2, "vgs_v": grid,
            "nmos_id_a_per_um": n, "pmos_id_a_per_um": p}


def assemble(corner, raw, step_v=VGS_STEP_V):
    """One corner's table in the contract's layout, rounded as written."""
    passives = passives_table(raw["passives"])
    table = dict(corner)
    table.update({
        "nmos": nmos_table(corner, raw["nmos"], step_v),
        "switch": switch_table(raw["switch"]),
        "varactor": varactor_table(raw["varactor"]),
        "cmim_f_per_um2": passives["cmim_f_per_um2"], "cmim_f_per_um": passives["cmim_f_per_um"],
        "rppd_ohm_per_sq": passives["rppd_ohm_per_sq"],
        "leak_a_per_um": leak_table(raw["leak"]),
        "bias_mos": bias_table(corner, raw["bias"]),
    })
    return _rounded(table)


def tables(corner, workdir=None, step_v=VGS_STEP_V, workers=None, ngspice=NGSPICE):
    """The contract's tables of one corner description {process, vdd_v, temp_c, res, cap}."""
    workdir = workdir or os.path.join(WORKDIR, "single")
    tag = corner_tag(corner)
    raw = run_corners({tag: corner}, workdir, step_v, workers, ngspice)
    return assemble(corner, raw[tag], step_v)


def build(corners, workdir, step_v, generator, workers=None, ngspice=NGSPICE):
    """The file's content for {name: corner}, and the raw outputs."""
    version = ngspice_version(ngspice)
    raw = run_corners(corners, workdir, step_v, workers, ngspice)
    data = {"generator": generator, "ngspice": version,
            "corners": {name: assemble(corner, raw[name], step_v) for name, corner in corners.items()}}
    return data, raw


def dumps(data):
    """The file's text: sorted keys, one-space indent, each list of numbers on one line, a final newline."""
    def dump(obj, level):
        if isinstance(obj, dict):
            if not obj:
                return "{}"
            pad = " " * (level + 1)
            items = [f"{pad}{json.dumps(k)}: {dump(obj[k], level + 1)}" for k in sorted(obj)]
            return "{\n" + ",\n".join(items) + "\n" + " " * level + "}"
        if isinstance(obj, list) and not any(isinstance(v, (dict, list)) for v in obj):
            return "[" + ", ".join(json.dumps(v, allow_nan=False) for v in obj) + "]"
        if isinstance(obj, list):
            pad = " " * (level + 1)
            return "[\n" + ",\n".join(pad + dump(v, level + 1) for v in obj) + "\n" + " " * level + "]"
        return json.dumps(obj, allow_nan=False)
    return dump(data, 0) + "\n"


# ---- reading the file ---------------------------------------------------------------------------------
CORNER_KEYS = ("process", "vdd_v", "temp_c", "res", "cap", "nmos", "switch", "varactor",
               "cmim_f_per_um2", "cmim_f_per_um", "rppd_ohm_per_sq", "leak_a_per_um")
NMOS_ARRAYS = ("vgs_v", "id_a_per_um", "gm_s_per_um", "gm_id_per_v", "gds_s_per_um",
               "cgg_f_per_um", "cgd_f_per_um", "cdb_f_per_um")
NMOS_KEYS = ("l_um", "vds_v", "vth_v") + NMOS_ARRAYS
SWITCH_KEYS = ("ron_ohm_um", "coff_f_per_um")
VARACTOR_KEYS = ("l_um", "vg_v", "vtune_v", "c_f_per_um2")
LEAK_KEYS = ("nmos_off_85c", "pmos_off_85c")
GENERATOR_PREFIX = "python -m plutile.sizing.devices"


def _need(obj, keys, where, path):
    if not isinstance(obj, dict):
        raise DeviceTableError(f"{path}: {where} is not a table")
    for k in keys:
        if k not in obj:
            raise DeviceTableError(f"{path}: {where} has no key {k!r} (contract: plutile/sizing/__init__.py)")


def _finite(obj, where, path):
    if isinstance(obj, bool):
        return
    if isinstance(obj, (int, float)):
        if not math.isfinite(obj):
            raise DeviceTableError(f"{path}: {where} = {obj}: not a finite number")
    elif isinstance(obj, dict):
        for k, v in obj.items():
            _finite(v, f"{where}.{k}", path)
    elif isinstance(obj, list):
        for i, v in enumerate(obj):
            _finite(v, f"{where}[{i}]", path)


def _numbers(obj, where, path):
    if not isinstance(obj, list) or not obj or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                       for v in obj):
        raise DeviceTableError(f"{path}: {where} is not a list of numbers")


def load(path=OUT_PATH, corners=None, generator_prefix=GENERATOR_PREFIX):
    """The device tables of path, checked against the contract; DeviceTableError if not.

    corners: the names that must be present (default: the locked corners of
    signoff/primitives.limits.toml).  generator_prefix: how the generator key
    must begin; a file without a generator key is refused whatever it is.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as exc:
        raise DeviceTableError(f"{path}: cannot read the device tables ({exc.strerror}); "
                               "run `make devices`") from None

    def refuse(value):
        raise DeviceTableError(f"{path}: {value} is not a finite number")
    try:
        data = json.loads(text, parse_constant=refuse)
    except json.JSONDecodeError as exc:
        raise DeviceTableError(f"{path}: not JSON ({exc.msg}, line {exc.lineno})") from None
    if not isinstance(data, dict):
        raise DeviceTableError(f"{path}: not a table of device tables")
    generator = data.get("generator")
    if not isinstance(generator, str) or not generator.strip():
        raise DeviceTableError(f"{path}: no generator key; not a generated device table")
    if not generator.startswith(generator_prefix):
        raise DeviceTableError(f"{path}: generator {generator[:80]!r} is not {generator_prefix!r}")
    _need(data, ("ngspice", "corners"), "the file", path)
    _finite(data, "the file", path)
    names = list(corners) if corners is not None else list(locked_corners())
    for name in names:
        if name not in data["corners"]:
            raise DeviceTableError(f"{path}: corner {name!r} is missing")
    for name, c in data["corners"].items():
        where = f"corners.{name}"
        _need(c, CORNER_KEYS, where, path)
        _need(c["nmos"], NMOS_KEYS, f"{where}.nmos", path)
        n = None
        for k in NMOS_ARRAYS:
            _numbers(c["nmos"][k], f"{where}.nmos.{k}", path)
            if n is not None and len(c["nmos"][k]) != n:
                raise DeviceTableError(f"{path}: {where}.nmos.{k} has {len(c['nmos'][k])} values, vgs_v {n}")
            n = len(c["nmos"][k]) if n is None else n
        _need(c["switch"], SWITCH_KEYS, f"{where}.switch", path)
        v = c["varactor"]
        _need(v, VARACTOR_KEYS, f"{where}.varactor", path)
        _numbers(v["vg_v"], f"{where}.varactor.vg_v", path)
        _numbers(v["vtune_v"], f"{where}.varactor.vtune_v", path)
        _need(v["c_f_per_um2"], [vg_key(x) for x in v["vg_v"]], f"{where}.varactor.c_f_per_um2", path)
        for x in v["vg_v"]:
            curve = v["c_f_per_um2"][vg_key(x)]
            _numbers(curve, f"{where}.varactor.c_f_per_um2.{vg_key(x)}", path)
            if len(curve) != len(v["vtune_v"]):
                raise DeviceTableError(f"{path}: {where}.varactor.c_f_per_um2.{vg_key(x)} has {len(curve)} "
                                       f"values, vtune_v {len(v['vtune_v'])}")
        _need(c["leak_a_per_um"], LEAK_KEYS, f"{where}.leak_a_per_um", path)
        scalars = [(c, k, f"{where}.{k}") for k in ("vdd_v", "temp_c", "cmim_f_per_um2", "cmim_f_per_um",
                                                    "rppd_ohm_per_sq")]
        scalars += [(c["nmos"], k, f"{where}.nmos.{k}") for k in ("l_um", "vds_v", "vth_v")]
        scalars += [(c["switch"], k, f"{where}.switch.{k}") for k in SWITCH_KEYS]
        scalars += [(c["leak_a_per_um"], k, f"{where}.leak_a_per_um.{k}") for k in LEAK_KEYS]
        scalars += [(v, "l_um", f"{where}.varactor.l_um")]
        for table, k, name in scalars:
            if isinstance(table[k], bool) or not isinstance(table[k], (int, float)):
                raise DeviceTableError(f"{path}: {name} is not a number")
    return data


# ---- figures for the reader ---------------------------------------------------------------------------
def reversal(values):
    """The largest fall from one point to the next, relative to the earlier point (0 for a rising curve)."""
    worst = 0.0
    for a, b in zip(values, values[1:]):
        if b < a:
            worst = max(worst, (a - b) / a)
    return worst


def key_figures(table, id_a_per_um=100e-6):
    """name -> value lines of one corner's key figures."""
    nm = table["nmos"]
    ids, vgs, gmid = nm["id_a_per_um"], nm["vgs_v"], nm["gm_id_per_v"]
    at = None
    for i in range(1, len(ids)):
        if ids[i - 1] < id_a_per_um <= ids[i]:
            t = (math.log(id_a_per_um) - math.log(ids[i - 1])) / (math.log(ids[i]) - math.log(ids[i - 1]))
            at = (vgs[i - 1] + t * (vgs[i] - vgs[i - 1]), gmid[i - 1] + t * (gmid[i] - gmid[i - 1]))
            break
    c = table["varactor"]["c_f_per_um2"][vg_key(VAR_VG_CHOSEN_V)]
    out = [("vgs_at_100ua_per_um_v", at[0] if at else float("nan")),
           ("gm_id_at_100ua_per_um_per_v", at[1] if at else float("nan")),
           ("gm_id_max_per_v", max(gmid)),
           ("vth_v", nm["vth_v"]),
           ("switch_ron_ohm_um", table["switch"]["ron_ohm_um"]),
           ("switch_coff_ff_per_um", table["switch"]["coff_f_per_um"] * 1e15),
           ("varactor_cmax_over_cmin", max(c) / min(c)),
           ("varactor_reversal_pct", 100 * reversal(c)),
           ("cmim_ff_per_um2", table["cmim_f_per_um2"] * 1e15),
           ("cmim_af_per_um", table["cmim_f_per_um"] * 1e18),
           ("rppd_ohm_per_sq", table["rppd_ohm_per_sq"]),
           ("leak_nmos_na_per_um", table["leak_a_per_um"]["nmos_off_85c"] * 1e9),
           ("leak_pmos_na_per_um", table["leak_a_per_um"]["pmos_off_85c"] * 1e9)]
    return out


def main(argv):
    crossings = "--crossings" in argv
    unknown = [a for a in argv if a != "--crossings"]
    if unknown:
        print(f"usage: python -m plutile.sizing.devices [--crossings]; got {' '.join(unknown)}", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    if crossings:
        corners, path, step, gen, sub = (crossing_corners(), CROSSINGS_PATH, VGS_STEP_CROSSINGS_V,
                                         GENERATOR_CROSSINGS, "crossings")
    else:
        corners, path, step, gen, sub = locked_corners(), OUT_PATH, VGS_STEP_V, GENERATOR, "corners"
    try:
        data, _ = build(corners, os.path.join(WORKDIR, sub), step, gen)
    except NgspiceError as exc:
        print(f"devices: FAIL {exc}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(dumps(data))
    if not crossings:
        for name, table in data["corners"].items():
            for key, value in key_figures(table):
                print(f"{name}.{key} = {value:.4g}")
    print(f"corners = {len(corners)}")
    print(f"wall_time_s = {time.monotonic() - t0:.1f}")
    print(f"written = {os.path.relpath(path, REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
