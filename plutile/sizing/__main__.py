"""Sizing command (make sizes)"""
import argparse
import hashlib
import math
import os
import sys

from plutile import cells
from plutile.sizing import amplitude as amp
from plutile.sizing import core
from plutile.sizing import loop
from plutile.benches import tune as tune_bench
from plutile.sizing import bias as bias_sizing
from plutile.sizing import tank as tk
from plutile.sizing.tank import BOUNDS, CODES, pick

GENERATOR = "python -m plutile.sizing (make sizes); do not edit"
OUT_PATH = os.path.join(tk.REPO, "design", "vco.sizes.json")


def _rel(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, tk.REPO) if path.startswith(tk.REPO + os.sep) else os.path.basename(path)


def _sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


# ---- figures of one corner (the locked five and each crossing alike) -----------------------------
FIGURES = {
    # name: (worse direction, what it is)
    "cover_margin_mhz": ("min", "band: the lesser reach of the covered span past 4.5 and 5.0 GHz"),
    "var_to_step": ("min", "varactor range over the largest adjacent-code bank step at 4.75 GHz"),
    "i_floor_max_ma": ("max", "least tail that holds 0.8 V at the worst code (eq. 1.17)"),
    "i_ceiling_min_ma": ("min", "most tail under the stress ceiling at the worst code (eq. 1.18)"),
    "i_reg_max_ma": ("max", "tail the loop commands for 0.9 V at the worst code"),
    "bias_budget_ma": ("min", "supply current left for the bias in the 4.0 mA row"),
    "startup_gain_min": ("min", "k gm R_p/2 at the wake current, worst code (eq. 1.3)"),
}


def corner_figures(tank, corner, i_wake_a, mirror_n=amp.MIRROR_N):
    band = tk.band_figures(tank, corner)
    win = amp.window(tank, corner, i_wake_a)
    codes = win["codes"]
    i_reg = max(e["i_reg_max_ma"] for e in codes.values())
    return {
        "cover_margin_mhz": band["cover_margin_hz"] / 1e6,
        "var_to_step": band["var_to_step"],
        "i_floor_max_ma": max(e["i_floor_ma"] for e in codes.values()),
        "i_ceiling_min_ma": min(e["i_ceiling_ma"] for e in codes.values()),
        "i_reg_max_ma": i_reg,
        "bias_budget_ma": BOUNDS["supply_current"].hi - i_reg * (1.0 + 1.0 / mirror_n),
        "startup_gain_min": min(e["startup_gain"] for e in codes.values()),
    }


def worse_than(locked, others):
    """{figure: {"locked_worst": (corner, value), "worse": {name: value}}}: every combination
    worse than the worst of the locked corners, figure by figure."""
    out = {}
    for fig, (direction, about) in FIGURES.items():
        wc, wv = pick({n: f[fig] for n, f in locked.items()}, direction)
        sign = 1.0 if direction == "min" else -1.0
        worse = {n: f[fig] for n, f in sorted(others.items()) if sign * (f[fig] - wv) < 0}
        out[fig] = {"about": about, "locked_worst": {"corner": wc, "value": wv}, "worse": worse,
                    "worst": dict(zip(("name", "value"), pick({n: f[fig] for n, f in others.items()}, direction)))
                    if others else None}
    return out


# ---- the whole sizing ----------------------------------------------------------------------------------
def build(devices_path=tk.DEVICES_PATH, crossings_path=None, generator_prefix=None):
    tables = tk.load_tables(devices_path, generator_prefix=generator_prefix)
    cross_tables = None
    if crossings_path and os.path.exists(crossings_path):
        cross_tables = tk.load_tables(crossings_path, locked=False, generator_prefix=generator_prefix)
    iref = core.iref_map(tables, cross_tables)
    tank, notes, band, pair_nf, core_figures = core.size_core(tables, cross_tables, iref)
    core_sizes = core.sizes(tank, tables, pair_nf, core_figures, iref)
    mirror_n = core_sizes["wake"]["base_units"] + 7 * core_sizes["wake"]["step_units"]
    wins, per_corner, control = amp.amplitude_plan(tank, tables, cross_tables, mirror_n)
    tt, slow = tables["tt"], tables["slow"]
    sp = tank.spiral
    unmet = []

    # ---- sizes
    sizes = {
        "spiral": {"w_um": sp.geom.w_um, "s_um": sp.geom.s_um, "d_um": sp.geom.d_um, "turns": sp.geom.turns,
                   "l_eff_5ghz_nh": sp.l_h * 1e9, "srf_ghz": sp.srf_hz / 1e9, "c_self_diff_ff": sp.c_self_f * 1e15},
        "bank": {
            "bits_units": {"b0": tk.BITS[0], "b1": tk.BITS[1], "b2": tk.BITS[2]},
            "unit": {
                "cap_cmim": {"w_um": tank.cap_w_um, "l_um": tank.cap_l_um,
                             "c_tt_ff": tt.cmim_f(tank.cap_w_um, tank.cap_l_um) * 1e15, "per_side": 1},
                "switch": {"w_um": tank.sw_w_um, "l_um": tank.sw_l_um, "nf": tank.sw_nf},
                "r_bias_rppd": {"w_um": tk.RPPD_W_UM, "l_um": tank.r_bias_sq * tk.RPPD_W_UM,
                                "r_tt_ohm": tank.r_bias_sq * tt.rppd_ohm_per_sq, "per_node": 1},
                "inverter": {"nmos": {"w_um": tk.INV_NMOS_W_UM, "l_um": tk.INV_L_UM},
                             "pmos": {"w_um": tk.INV_PMOS_W_UM, "l_um": tk.INV_L_UM}},
            },
        },
        "varactor": {"w_um": tank.var_w_um, "l_um": tank.var_l_um, "nf": tank.var_nf, "vg_v": tank.vg_v,
                     "area_um2": tank.var_area_um2, "per_side": 1,
                     "cc_cmim": {"w_um": tank.cc_w_um, "l_um": tank.cc_l_um,
                                 "c_tt_ff": tt.cmim_f(tank.cc_w_um, tank.cc_l_um) * 1e15},
                     "r_gate_rppd": {"w_um": tk.RPPD_W_UM, "l_um": tank.r_gate_sq * tk.RPPD_W_UM,
                                     "r_tt_ohm": tank.r_gate_sq * tt.rppd_ohm_per_sq},
                     "vg_tried": {f"{vg:g}": (v if isinstance(v, str) else float(v))
                                  for vg, v in notes["vg_tried"].items()}},
        "vmid": {"over_vdd": tk.VMID_OVER_VDD, "v": {c.name: tk.VMID_OVER_VDD * c.vdd_v for c in tables.values()}},
        "tail": {"mirror_ratio_n": mirror_n, "i_full_scale_ma": control["i_full_scale_ma"],
                 "i_command_max_ma": control["i_command_max_ma"], "i_command_min_ma": control["i_command_min_ma"],
                 "i_reg_ma": {c: {str(code): wins[c]["codes"][code]["i_reg_max_ma"] for code in CODES}
                              for c in wins},
                 "v_reg_v": amp.V_REG_V},
        "mirror": {"ratio_n": mirror_n, "unit": dict(amp.MIRROR_UNIT),
                   "segments_units": [core_sizes["wake"]["base_units"]]
                   + [k * core_sizes["wake"]["step_units"] for k in tk.BITS],
                   "r_degen_rppd": dict(amp.MIRROR_R_DEGEN),
                   "switch": dict(amp.MIRROR_SWITCH)},
        "bias_budget_ma": {c: p["bias_budget_ma"] for c, p in per_corner.items()},
        "pair": core_sizes["pair"],
        "core": {k: v for k, v in core_sizes.items() if k != "pair"},
    }
    unmet += core.unmet(core_sizes)
    # the mirror's input at the loop's top and bottom, from the core's command range
    control["i_mirror_in_max_ua"] = core_sizes["command"]["i_unit_max_ua"]
    control["i_mirror_in_min_ua"] = core_sizes["command"]["i_unit_min_ua"]

    sizes["bank"]["lsb_step_ff"] = {c: band[c]["largest_step_f"] * 1e15 for c in band}
    sizes["cfix"] = {"w_um": tank.cfix_side_um, "l_um": tank.cfix_side_um, "count": tk.CFIX_COUNT,
                     "c_tt_ff": tank.c_fix_f(tt) * 1e15,
                     "reach_above_without_mhz": notes["cfix_reach_free_hz"] / 1e6}

    # ---- bias block (plutile/sizing/bias.py)
    bias_plan = bias_sizing.size_bias(tables, cross_tables, vg_v=tank.vg_v)
    sizes["bias"] = bias_plan["sizes"]
    unmet += [dict(u, item=f"bias: {u['item']}") for u in bias_plan["unmet"]]
    unmet += core.vb_spread_unmet(core_sizes, bias_plan)

    # ---- amplitude loop (plutile/sizing/loop.py)
    sizes["loop"] = loop.device_sizes(tt)
    sizes["loop"]["figures"] = loop.plan(tables, core_sizes, wins, tune_bench.HOLD_SETTLE_S)

    # ---- tank figures at each corner
    tank_corners = {}
    for c in tables.values():
        w = 2 * math.pi * tk.F_RATIO_HZ
        f_floor = notes["f_floor_hz"]
        bank_cells = {}
        for bit, units in enumerate(tk.BITS):
            on = tank.y_cell(c, tk.F_RATIO_HZ, units, True)
            off = tank.y_cell(c, tk.F_RATIO_HZ, units, False)
            on_floor = tank.y_cell(c, f_floor, units, True)
            on_bare = tank.y_cell(c, tk.F_RATIO_HZ, units, True, layout=False)
            off_bare = tank.y_cell(c, tk.F_RATIO_HZ, units, False, layout=False)
            bank_cells[cells.BANK_CELLS[f"b{bit}"]] = {
                "units": units, "c_on_ff": on.imag / w * 1e15, "c_off_ff": off.imag / w * 1e15,
                "r_on_ohm": c.ron_ohm_um / (tank.sw_w_um * units), "q_on": on.imag / on.real,
                "q_on_at_floor": on_floor.imag / on_floor.real,
                "devices_only": {"c_on_ff": on_bare.imag / w * 1e15, "c_off_ff": off_bare.imag / w * 1e15,
                                 "q_on": on_bare.imag / on_bare.real}}
        c_pair, k = tk.pair_c_diff_f(c, tank.pair_w_um, cdec_f=tank.cdec_f)
        b = band[c.name]
        vcs = [tank.y_var(c, tk.F_RATIO_HZ, i).imag / w for i in range(len(c.vtune_v))]
        bl = tk.band_figures(tank, c, amp.V_REG_V)
        kvco = tk.kvco_mhz_per_v(tank, c)
        tank_corners[c.name] = {
            "c_fix_ff": tank.c_fix_f(c) * 1e15,
            "kvco_mhz_per_v": {str(code): k for code, k in kvco.items()},
            "codes_in_band": tk.codes_in_band(b["codes"]),
            "c_fixed_ff": {"pair": c_pair * 1e15, "load": tk.C_LOAD_SIDE_F / 2 * 1e15,
                           "wiring": tk.WIRING_C_SIDE_F / 2 * 1e15, "spiral": sp.c_self_f * 1e15,
                           "total": tank.c_fixed_f(c) * 1e15, "cdec_k": k},
            # each bank cell with the capcell's layout allowance; devices_only leaves it out
            "bank_cells": bank_cells,
            "lsb_ff": b["largest_step_f"] * 1e15,
            "varactor_diff_ff": {"min": min(vcs) * 1e15, "max": max(vcs) * 1e15},
            "var_to_step": b["var_to_step"],
            # the varactors' large-signal C at the regulated amplitude (describing function)
            "band_at_v_reg": {"cover_margin_mhz": bl["cover_margin_hz"] / 1e6,
                              "overlap_min_mhz": min(bl["overlaps_hz"].values()) / 1e6,
                              "var_range_ff": bl["var_range_f"] * 1e15, "var_to_step": bl["var_to_step"]},
            "band": {"cover_margin_mhz": b["cover_margin_hz"] / 1e6,
                     "reach_below_4g5_mhz": b["reach_below_hz"] / 1e6,
                     "reach_above_5g0_mhz": b["reach_above_hz"] / 1e6,
                     "overlap_min_mhz": min(b["overlaps_hz"].values()) / 1e6,
                     "codes": {str(code): {"f_min_ghz": lo / 1e9, "f_max_ghz": hi / 1e9,
                                           "f_ghz_at_vtune": {f"{c.vtune_v[i]:g}": tank.f_hz(c, code, i) / 1e9
                                                              for i in (0, len(c.vtune_v) - 1)}}
                               for code, (lo, hi) in b["codes"].items()}},
        }

    # ---- amplitude window at each corner and code
    window = {}
    for name, w in wins.items():
        window[name] = dict(per_corner[name])
        window[name]["vmid_v"] = w["vmid_v"]
        window[name]["codes"] = {}
        for code, e in w["codes"].items():
            row = {k: e[k] for k in ("i_floor_ma", "i_ceiling_ma", "i_reg_max_ma", "i_reg_min_ma", "startup_gain")}
            for end, r in e["vtune"].items():
                row[end] = {k: r[k] for k in ("vtune_v", "f_ghz", "r_p_ohm", "r_p_nogds_ohm", "q_spiral", "q_bank",
                                              "q_varactor", "q_tot_nogds", "i_floor_ma", "i_floor_rael_abidi_ma",
                                              "i_ceiling_ma", "i_reg_ma", "startup_gain", "growth_ns",
                                              "v_wake_steady_v")}
            window[name]["codes"][str(code)] = row

    # ---- margins, against the locked rows and the sizing's own targets
    mc, mv = pick({n: t["band"]["cover_margin_mhz"] for n, t in tank_corners.items()}, "min")
    rc, rv = pick({n: t["var_to_step"] for n, t in tank_corners.items()}, "min")
    margins = {
        "cfix_reach_above_mhz": {"value": notes["cfix_reach_hz"] / 1e6, "corner": notes["cfix_reach_corner"],
                                 "window_mhz": [x / 1e6 for x in tk.cfix_window_hz()]},
        "band_cover_margin_mhz": {"value": mv, "corner": mc, "locked_min": BOUNDS["band"].lo,
                                  "target_below_mhz": tk.BAND_MARGIN_FRAC * tk.BAND_LO_HZ / 1e6,
                                  "target_above_mhz": tk.BAND_MARGIN_FRAC * tk.BAND_HI_HZ / 1e6},
        "band_reach_below_mhz": dict(zip(("corner", "value"), pick(
            {n: t["band"]["reach_below_4g5_mhz"] for n, t in tank_corners.items()}, "min"))),
        "band_reach_above_mhz": dict(zip(("corner", "value"), pick(
            {n: t["band"]["reach_above_5g0_mhz"] for n, t in tank_corners.items()}, "min"))),
        "var_to_step": {"value": rv, "corner": rc, "locked_min": BOUNDS["varactor_range"].lo,
                        "target": tk.VAR_TO_STEP_TARGET},
        "amplitude_v_reg_to_floor_v": {"value": control["margin_to_floor_v"], "locked_min": BOUNDS["amplitude"].lo},
        "amplitude_v_reg_to_ceiling_v": {"value": control["margin_to_ceiling_v"],
                                         "corner": control["ceiling_corner"],
                                         "locked_max_stress_v": BOUNDS["device_stress"].hi},
        "bias_budget_ma": {"value": control["bias_budget_min_ma"], "corner": control["bias_budget_corner"],
                           "locked_max_supply_ma": BOUNDS["supply_current"].hi},
        "startup_gain": {"value": control["startup_gain_min"], "corner": control["startup_corner"],
                         "target": amp.STARTUP_GAIN_MIN, "at_ma": control["i_full_scale_ma"]},
        "fixed_tail_window_ma": {"value": control["fixed_tail_window_ma"],
                                 "floor": {"corner": control["fixed_tail_floor_corner"],
                                           "ma": control["fixed_tail_floor_ma"]},
                                 "ceiling": {"corner": control["fixed_tail_ceiling_corner"],
                                             "ma": control["fixed_tail_ceiling_ma"]}},
    }

    # ---- what the sizing cannot meet, with its best figure
    if mv < BOUNDS["band"].lo:
        unmet.append({"item": "band", "figure": "cover_margin_mhz", "best": mv, "corner": mc})
    if rv < BOUNDS["varactor_range"].lo:
        unmet.append({"item": "varactor_range", "figure": "var_to_step", "best": rv, "corner": rc})
    if control["bias_budget_min_ma"] < 0:
        unmet.append({"item": "supply_current", "figure": "bias_budget_ma", "best": control["bias_budget_min_ma"],
                      "corner": control["bias_budget_corner"]})
    if control["margin_to_ceiling_v"] < 0:
        unmet.append({"item": "device_stress", "figure": "v_ceiling_minus_v_reg_v",
                      "best": control["margin_to_ceiling_v"], "corner": control["ceiling_corner"]})
    if control["startup_gain_min"] < amp.STARTUP_GAIN_MIN:
        unmet.append({"item": "startup_margin", "figure": "startup_gain_min", "best": control["startup_gain_min"],
                      "corner": control["startup_corner"]})

    # ---- crossings (R12)
    crossings = None
    if cross_tables is not None:
        i_wake = control["i_full_scale_ma"] / 1e3
        locked = {c.name: corner_figures(tank, c, i_wake, mirror_n) for c in tables.values()}
        others = {n: corner_figures(tank, c, i_wake, mirror_n) for n, c in cross_tables.items()}
        crossings = {"source": _rel(crossings_path), "sha256": _sha256(crossings_path),
                     "combinations": len(others), "locked": locked, "figures": worse_than(locked, others)}
        for fig, bound, key in (("cover_margin_mhz", BOUNDS["band"], "band"),
                                ("var_to_step", BOUNDS["varactor_range"], "varactor_range"),
                                ("bias_budget_ma", None, "supply_current")):
            worst = crossings["figures"][fig]["worst"]
            limit = bound.lo if bound is not None else 0.0
            if worst and worst["value"] < limit:
                unmet.append({"item": f"{key} at a crossing", "figure": fig, "best": worst["value"],
                              "corner": worst["name"]})
        gworst = crossings["figures"]["startup_gain_min"]["worst"]
        if gworst and gworst["value"] < amp.STARTUP_GAIN_MIN:
            unmet.append({"item": "startup_margin at a crossing", "figure": "startup_gain_min",
                          "best": gworst["value"], "corner": gworst["name"]})
        fworst = crossings["figures"]["i_reg_max_ma"]["worst"]
        if fworst and fworst["value"] > control["i_command_max_ma"]:
            unmet.append({"item": "amplitude control range at a crossing", "figure": "i_reg_max_ma",
                          "best": fworst["value"], "corner": fworst["name"]})

    return {
        "generator": GENERATOR,
        "inputs": {"devices": _rel(devices_path), "devices_sha256": _sha256(devices_path),
                   "limits": _rel(tk.LIMITS_PATH), "spiral_model": "plutile/model/spiral.py",
                   "crossings": crossings["source"] if crossings else None},
        "assumptions": {
            "band_margin_frac": tk.BAND_MARGIN_FRAC, "var_to_step_target": tk.VAR_TO_STEP_TARGET,
            "bank_q_over_q_l": tk.BANK_Q_OVER_QL, "cc_over_cvar": tk.CC_OVER_CVAR,
            "q_var_at_5ghz": tk.Q_VAR_AT_5GHZ, "wiring_c_side_ff": tk.WIRING_C_SIDE_F * 1e15,
            "c_load_side_ff": tk.C_LOAD_SIDE_F * 1e15, "pair_id_half_ma": tk.PAIR_ID_HALF_A * 1e3,
            "cdec_ff": tk.CDEC_F * 1e15, "conduction_angle_deg": 2 * math.degrees(amp.PHI_RAD),
            "sinc_factor": amp.sinc_factor(), "vdd_minus_vb_v": amp.VDD_MINUS_VB_V,
            "startup_gain_min": amp.STARTUP_GAIN_MIN, "r_bias_ohm": tk.R_BIAS_OHM, "r_gate_ohm": tk.R_GATE_OHM,
            "spiral_search": {"turns": tk.SPIRAL_TURNS, "w_um": list(tk.SPIRAL_W_UM), "s_min_um": tk.SPIRAL_S_MIN_UM,
                              "d_min_um": tk.SPIRAL_D_MIN_UM, "l_window_nh": list(tk.SPIRAL_L_NH),
                              "ranked_by": "spiral parallel R at slow (85 C) at the floor frequency"},
            "f_floor_ghz": notes["f_floor_hz"] / 1e9,
        },
        "sizes": sizes,
        "tank": tank_corners,
        "amplitude": window,
        "control": control,
        "margins": margins,
        "crossings": crossings,
        "bias": {k: v for k, v in bias_plan.items() if k != "sizes"},
        "unmet": unmet,
    }


def write(data, path=OUT_PATH):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="\n") as f:
        f.write(tk.dump_json(data))
    return path


def markdown(data):
    """The tables of docs/sizing.md, from a sizes file's figures."""
    s, t, a, m, ctl = data["sizes"], data["tank"], data["amplitude"], data["margins"], data["control"]
    out = ["| size | value |", "|---|---|"]
    sp = s["spiral"]
    out.append(f"| spiral (inductor3) | w {sp['w_um']:g} µm, s {sp['s_um']:g} µm, d {sp['d_um']:g} µm, "
               f"{sp['turns']} turns; L(5 GHz) {sp['l_eff_5ghz_nh']:.4g} nH, SRF {sp['srf_ghz']:.4g} GHz, "
               f"own C {sp['c_self_diff_ff']:.3g} fF |")
    u = s["bank"]["unit"]
    out.append(f"| bank unit cap_cmim (2 a unit) | {u['cap_cmim']['w_um']:g} × {u['cap_cmim']['l_um']:g} µm, "
               f"{u['cap_cmim']['c_tt_ff']:.4g} fF at tt |")
    out.append(f"| bank unit switch sg13_lv_nmos | W {u['switch']['w_um']:g} µm ({u['switch']['nf']} fingers), "
               f"L {u['switch']['l_um']:g} µm |")
    out.append(f"| bank unit bias rppd (2 a unit) | {u['r_bias_rppd']['w_um']:g} × "
               f"{u['r_bias_rppd']['l_um']:.4g} µm, {u['r_bias_rppd']['r_tt_ohm'] / 1e3:.4g} kΩ at tt |")
    out.append("| bank cells | B0 capcell (1 unit), B1 capcell_x2 (2 units), B2 capcell_x4 (4 units): MIM area, "
               "switch fingers, bias rppd width and inverter widths times the units |")
    v = s["varactor"]
    out.append(f"| varactor sg13_lv_pmos (a side) | W {v['w_um']:g} µm × {v['nf']} fingers, L {v['l_um']:g} µm "
               f"({v['area_um2']:.4g} µm²), vg {v['vg_v']:g} V |")
    out.append(f"| Cc cap_cmim (a side) | {v['cc_cmim']['w_um']:g} × {v['cc_cmim']['l_um']:g} µm, "
               f"{v['cc_cmim']['c_tt_ff']:.4g} fF at tt |")
    out.append(f"| varactor gate rppd (a side) | {v['r_gate_rppd']['w_um']:g} × {v['r_gate_rppd']['l_um']:.4g} µm, "
               f"{v['r_gate_rppd']['r_tt_ohm'] / 1e3:.4g} kΩ at tt |")
    fx = s["cfix"]
    out.append(f"| fixed capacitor cap_cmim ({fx['count']} in antiparallel) | {fx['w_um']:g} × {fx['l_um']:g} µm each, "
               f"{fx['c_tt_ff']:.4g} fF in all at tt |")
    out.append(f"| VMID | VDD/2: " + ", ".join(f"{c} {x:.3g} V" for c, x in s["vmid"]["v"].items()) + " |")
    out.append(f"| tail mirror | 1:{s['tail']['mirror_ratio_n']}; loop command {s['tail']['i_command_min_ma']:.3g}"
               f"–{s['tail']['i_command_max_ma']:.3g} mA (full scale {s['tail']['i_full_scale_ma']:.3g} mA) |")
    out.append(f"| regulated amplitude | {s['tail']['v_reg_v']:g} V |")
    out += ["", "| corner | C_fixed (fF) | LSB step (fF) | varactor range (fF) | var/step | reach below 4.5 GHz (MHz) "
                "| reach above 5.0 GHz (MHz) | cover margin (MHz) | least overlap (MHz) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, x in t.items():
        b = x["band"]
        out.append(f"| {c} | {x['c_fixed_ff']['total']:.4g} | {x['lsb_ff']:.4g} | "
                   f"{x['varactor_diff_ff']['max'] - x['varactor_diff_ff']['min']:.4g} | {x['var_to_step']:.3g} | "
                   f"{b['reach_below_4g5_mhz']:.4g} | {b['reach_above_5g0_mhz']:.4g} | {b['cover_margin_mhz']:.4g} | "
                   f"{b['overlap_min_mhz']:.4g} |")
    out += ["", "| corner | " + " | ".join(f"code {k} (GHz)" for k in CODES) + " | codes in band |",
            "|---|" + "---|" * (len(CODES) + 1)]
    for c, x in t.items():
        b = x["band"]["codes"]
        out.append(f"| {c} | " + " | ".join(f"{b[str(k)]['f_min_ghz']:.3f}–{b[str(k)]['f_max_ghz']:.3f}" for k in CODES)
                   + f" | {x['codes_in_band']} |")
    out += ["", "| corner | " + " | ".join(f"code {k}" for k in CODES) + " |", "|---|" + "---|" * len(CODES)]
    for c, x in t.items():
        kv = x["kvco_mhz_per_v"]
        out.append(f"| {c} | " + " | ".join(f"{kv[str(k)]['mean']:.0f} ({kv[str(k)]['steepest']:.0f})" for k in CODES)
                   + " |")
    out += ["", "| corner | code 0 (GHz) | code 7 (GHz) | R_p code 0, least C (Ω) | R_p code 7, most C (Ω) |",
            "|---|---|---|---|---|"]
    for c, x in t.items():
        b = x["band"]["codes"]
        out.append(f"| {c} | {b['0']['f_min_ghz']:.4g}–{b['0']['f_max_ghz']:.4g} | "
                   f"{b['7']['f_min_ghz']:.4g}–{b['7']['f_max_ghz']:.4g} | "
                   f"{a[c]['codes']['0']['least_c']['r_p_ohm']:.4g} | "
                   f"{a[c]['codes']['7']['most_c']['r_p_ohm']:.4g} |")
    out += ["", "| corner | floor tail code 0 / 7 (mA) | Rael–Abidi at the floor, code 7 (mA) "
                "| ceiling tail code 0 / 7 (mA) | regulated tail code 0 / 7 (mA) | bias budget (mA) "
                "| start-up gain at wake |",
            "|---|---|---|---|---|---|---|"]
    for c, x in a.items():
        k0, k7 = x["codes"]["0"], x["codes"]["7"]
        ra = max(k7[e]["i_floor_rael_abidi_ma"] for e in ("least_c", "most_c"))
        out.append(f"| {c} | {k0['i_floor_ma']:.3g} / {k7['i_floor_ma']:.3g} | {ra:.3g} | "
                   f"{k0['i_ceiling_ma']:.3g} / {k7['i_ceiling_ma']:.3g} | {k0['i_reg_max_ma']:.3g} / "
                   f"{k7['i_reg_max_ma']:.3g} | {x['bias_budget_ma']:.3g} | {x['startup_gain_min']:.3g} |")
    out += ["", "| margin | value | bound |", "|---|---|---|",
            f"| band cover margin | {m['band_cover_margin_mhz']['value']:.4g} MHz "
            f"({m['band_cover_margin_mhz']['corner']}) | ≥ 0 (locked); sizing target "
            f"{m['band_cover_margin_mhz']['target_below_mhz']:.4g} / "
            f"{m['band_cover_margin_mhz']['target_above_mhz']:.4g} MHz |",
            f"| least reach above 5.0 GHz (sets the fixed C) | {m['cfix_reach_above_mhz']['value']:.4g} MHz "
            f"({m['cfix_reach_above_mhz']['corner']}) | {m['cfix_reach_above_mhz']['window_mhz'][0]:.4g}–"
            f"{m['cfix_reach_above_mhz']['window_mhz'][1]:.4g} MHz (one to two band margins) |",
            f"| varactor range / step | {m['var_to_step']['value']:.4g} ({m['var_to_step']['corner']}) | "
            f"≥ 1.2 (locked); sizing target {m['var_to_step']['target']:g} |",
            f"| regulated amplitude to floor | {m['amplitude_v_reg_to_floor_v']['value']:.3g} V | 0.8 V (locked) |",
            f"| regulated amplitude to ceiling | {m['amplitude_v_reg_to_ceiling_v']['value']:.3g} V | "
            f"1.65 V stress (locked) |",
            f"| bias budget | {m['bias_budget_ma']['value']:.3g} mA ({m['bias_budget_ma']['corner']}) | "
            f"supply ≤ 4.0 mA (locked) |",
            f"| start-up gain at {m['startup_gain']['at_ma']:.3g} mA | {m['startup_gain']['value']:.3g} "
            f"({m['startup_gain']['corner']}) | ≥ {m['startup_gain']['target']:g} (stated) |",
            f"| fixed-tail window | {m['fixed_tail_window_ma']['value']:.3g} mA "
            f"(floor {m['fixed_tail_window_ma']['floor']['ma']:.3g} at {m['fixed_tail_window_ma']['floor']['corner']}, "
            f"ceiling {m['fixed_tail_window_ma']['ceiling']['ma']:.3g} at "
            f"{m['fixed_tail_window_ma']['ceiling']['corner']}) | negative: no fixed tail (R13) |"]
    core_, pair = s["core"], s["pair"]
    out += ["", "| core | value |", "|---|---|",
            f"| pair sg13_lv_nmos (a side) | {pair['nf']} fingers of {pair['finger_w_um']:g} µm ({pair['w_um']:g} µm), "
            f"L {pair['l_um']:g} µm |",
            f"| Cdec cap_cmim (a side) | {pair['cdec_cmim']['w_um']:g} × {pair['cdec_cmim']['l_um']:g} µm, "
            f"{pair['cdec_cmim']['c_tt_ff']:.4g} fF at tt |",
            f"| gate rppd from VB (a side) | {pair['r_gate_rppd']['w_um']:g} × {pair['r_gate_rppd']['l_um']:.4g} µm, "
            f"{pair['r_gate_rppd']['r_tt_ohm'] / 1e3:.3g} kΩ at tt (window {pair['r_gate_rppd']['least_ohm'] / 1e3:.3g}–"
            f"{pair['r_gate_rppd']['most_ohm'] / 1e3:.3g} kΩ) |",
            f"| Ctail cap_cmim | {core_['ctail']['cmim']['w_um']:g} × {core_['ctail']['cmim']['l_um']:g} µm, "
            f"{core_['ctail']['cmim']['c_tt_ff']:.4g} fF at tt (window {core_['ctail']['least_ff']:.4g}–"
            f"{core_['ctail']['most_ff']:.4g} fF) |",
            f"| wake segments | {core_['wake']['base_units']} units always on, then {core_['wake']['step_units']}, "
            f"{2 * core_['wake']['step_units']} and {4 * core_['wake']['step_units']} on B0, B1, B2 |",
            f"| loop command | {core_['command']['down_over_iref']:.3g} to {core_['command']['up_over_iref']:.3g} × IREF "
            f"a unit ({core_['command']['i_unit_min_ua']:.3g}–{core_['command']['i_unit_max_ua']:.3g} µA) |",
            f"| VDD − VB | {core_['vb']['vdd_minus_vb_v']:g} V stated; window {core_['vb']['least_v']:.3f} "
            f"({core_['vb']['least_at']}) to {core_['vb']['most_v']:.3f} V ({core_['vb']['most_at']}) |",
            "", "| corner | IREF (µA) | wake code 0 / 7 (mA) | start-up gain, least | growth, longest (ns) |",
            "|---|---|---|---|---|"]
    for c, su in core_["startup"]["corners"].items():
        wk = core_["wake"]["i_ma"][c]
        out.append(f"| {c} | {core_['iref_ua'][c]:.3g} | {wk['0']:.3g} / {wk['7']:.3g} | {su['gain_min']:.3g} | "
                   f"{su['growth_max_ns']:.3g} |")
    if data["crossings"]:
        out += ["", "| figure | worst of the locked five | combinations worse | worst combination |",
                "|---|---|---|---|"]
        for fig, x in data["crossings"]["figures"].items():
            w = x["worst"]
            out.append(f"| {fig} | {x['locked_worst']['value']:.4g} ({x['locked_worst']['corner']}) | "
                       f"{len(x['worse'])} | {w['value']:.4g} ({w['name']}) |")
    if data["crossings"]:
        out.append("")
        for fig, x in data["crossings"]["figures"].items():
            if x["worse"]:
                out.append(f"- {fig} (locked worst {x['locked_worst']['value']:.4g}): " + ", ".join(
                    f"{n} {v:.4g}" for n, v in x["worse"].items()))
    return "\n".join(out) + "\n" + f"\nunmet: {data['unmet']}\ncontrol: {ctl}\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m plutile.sizing", description=__doc__.splitlines()[0])
    ap.add_argument("--devices", default=tk.DEVICES_PATH)
    ap.add_argument("--crossings", default=tk.CROSSINGS_PATH, help="a crossings table, or 'none'")
    ap.add_argument("--out", default=OUT_PATH)
    ap.add_argument("--markdown", action="store_true", help="print the doc tables of the written file")
    args = ap.parse_args(argv)
    crossings = None if args.crossings == "none" else args.crossings
    try:
        data = build(args.devices, crossings)
    except (tk.TableError, tk.Infeasible) as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    path = write(data, args.out)
    print(f"wrote {_rel(path)}")
    for name, t in data["tank"].items():
        b = t["band"]
        print(f"{name}: cover_margin_mhz = {b['cover_margin_mhz']:.4g} (below 4.5 GHz {b['reach_below_4g5_mhz']:.4g}, "
              f"above 5.0 GHz {b['reach_above_5g0_mhz']:.4g}); var_to_step = {t['var_to_step']:.4g}")
    for u in data["unmet"]:
        print(f"unmet: {u}")
    if args.markdown:
        import json
        with open(path) as f:
            print(markdown(json.load(f)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
