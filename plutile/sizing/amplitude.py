"""Amplitude window and tail range"""
import math

from scipy.optimize import brentq

from plutile.sizing import tank as tk
from plutile.sizing.tank import BOUNDS, CODES, pick

# ---- stated choices ---------------------------------------------------------------
# Conduction angle 2 Phi = 90 deg (Phi = pi/4): sinc(Phi/pi) = sin(Phi)/Phi = 0.900,
# between the class-B square wave (2 Phi = 180 deg: 2/pi = 0.637, the Rael-Abidi
# current of eq. 2.3) and eq. 1.18's narrow pulses (1.0).  A Ctail that keeps the
# pair in saturation makes the pulses narrow (thesis section 1.3.2); 90 deg is a
# stated figure until the core bench measures it.
PHI_RAD = math.pi / 4
V_REG_V = 0.9                      # the regulated amplitude (plan section 2, R13: "near 0.9 V")
VDD_MINUS_VB_V = tk.VDD_MINUS_VB_V  # VDD-referenced VB (R5; plan section 2)
MIRROR_N = 20                      # a 1:N tail mirror where no core sizing gives N (the tests' stub)
# The mirror's unit device and its parts, provisional until a layout of the
# core asks otherwise.  A unit is 4 fingers of 10 um at L 1 um, so that at the
# loop's top unit current it stays in saturation with its drain near 0.3 V.
# The segments are the core sizing's (core.wake_units).  Every unit has a
# 1 x 1 um rppd in its source (about 0.3 kOhm), and each segment's drain
# switch is 16 um wide a unit.
MIRROR_UNIT = {"w_um": 10.0, "l_um": 1.0, "nf": 4}
MIRROR_R_DEGEN = {"w_um": 1.0, "l_um": 1.0}
MIRROR_SWITCH = {"w_um_per_unit": 16.0, "l_um": 0.13}
# Start-up: small-signal loop gain k gm R_p/2 at the wake current >= 2 at every
# corner and code.  Twice the threshold of eq. 1.3 covers what the table's point
# leaves out (gm at Vds = VDD/2; the pair's mismatch; the gate bias resistors'
# loading) and grows the envelope from the thermal level in a few ns.
STARTUP_GAIN_MIN = 2.0
K_BOLTZMANN = 1.380649e-23


def sinc_factor(phi_rad=PHI_RAD):
    """sinc(Phi/pi) = sin(Phi)/Phi of eq. 1.17 (1 at Phi -> 0, eq. 1.18)."""
    if not 0.0 <= phi_rad <= math.pi:
        raise ValueError(f"phi_rad = {phi_rad}: the half conduction angle lies in 0..pi")
    return 1.0 if phi_rad == 0.0 else math.sin(phi_rad) / phi_rad


def amplitude_v(i_tail_a, r_p_ohm, phi_rad=PHI_RAD):
    """Eq. 1.17: differential peak amplitude of a tail current I into R_p."""
    return i_tail_a * r_p_ohm * sinc_factor(phi_rad)


def rael_abidi_current_a(v_amp_v, r_p_ohm):
    """Eq. 2.3: I = pi V/(2 R_p)."""
    return math.pi * v_amp_v / (2.0 * r_p_ohm)


def pair_vgd_peak_v(v_diff_v, vdd_minus_vb_v=VDD_MINUS_VB_V):
    """The pair's peak |Vgd|: drain at VDD + V/2, gate at VB - V/2 (R5, issue 6 case 1)."""
    return vdd_minus_vb_v + v_diff_v


def floor_ok(v_amp_v):
    """The amplitude row (locked): amplitude >= 0.8 V."""
    return BOUNDS["amplitude"].ok(v_amp_v)


def stress_ok(v_peak_v):
    """The device_stress row (locked): every peak |Vgs|, |Vgd|, |Vds| <= 1.65 V."""
    return BOUNDS["device_stress"].ok(v_peak_v)


def supply_ok(i_supply_ma):
    """The supply_current row (locked): <= 4.0 mA, bias included."""
    return BOUNDS["supply_current"].ok(i_supply_ma)


def startup_ok(loop_gain, margin=STARTUP_GAIN_MIN):
    """Eq. 1.3 with the stated margin: k gm R_p/2 >= margin."""
    return loop_gain >= margin


# ---- losses and R_p --------------------------------------------------------------------
def _passive_losses(tank, corner, code, vt_index):
    """f, C and the conductances that do not depend on the tail current (cached on the tank)."""
    cache = tank.__dict__.setdefault("_loss_cache", {})
    key = (id(corner), code, vt_index)
    if key not in cache:
        f = tank.f_hz(corner, code, vt_index)
        cache[key] = {"f_hz": f, "c_f": tank.c_tank_f(corner, f, code, vt_index),
                      "spiral": tank.spiral.g_par_s(f, corner.temp_c),
                      "bank": tank.y_bank(corner, f, code).real,
                      "varactor": tank.y_var(corner, f, vt_index).real}
    return cache[key]


def pair_gds_diff_s(corner, i_tail_a, w_um):
    """The pair's output conductance across the tank: each side's gds to its source
    (an AC ground of the differential mode) at Id = I_tail/2, so gds/2 differential."""
    n = corner.nmos_at_id(i_tail_a / 2.0 / w_um)
    return n["gds_s_per_um"] * w_um / 2.0


def losses(tank, corner, code, vt_index, i_tail_a=None):
    """The tank's conductances at its resonance for a code and Vtune point.

    i_tail_a: the tail current whose half sets the pair's gds (None: no gds).
    Returns a dict of f, C, the conductances and Q's (eq. 1.23, 1.27), R_p.
    """
    base = _passive_losses(tank, corner, code, vt_index)
    w = 2 * math.pi * base["f_hz"]
    l_h = tank.spiral.l_h
    g = {k: base[k] for k in ("spiral", "bank", "varactor")}
    g["pair"] = 0.0 if i_tail_a is None else pair_gds_diff_s(corner, i_tail_a, tank.pair_w_um)
    g_total = sum(g.values())
    out = {"f_hz": base["f_hz"], "c_f": base["c_f"], "r_p_ohm": 1.0 / g_total}
    for k, v in g.items():
        out[f"g_{k}_s"] = v
        out[f"q_{k}"] = math.inf if v == 0 else 1.0 / (w * l_h * v)   # eq. 1.27: each loss as a Q
    out["q_tot"] = 1.0 / (w * l_h * g_total)                           # eq. 1.23
    return out


def startup_gain(tank, corner, code, vt_index, i_tail_a):
    """Eq. 1.3 as a loop gain: k gm R_p/2, gm of one side at I_tail/2, k the Cdec divider."""
    n = corner.nmos_at_id(i_tail_a / 2.0 / tank.pair_w_um)
    _, k = tk.pair_c_diff_f(corner, tank.pair_w_um, cdec_f=tank.cdec_f)
    return k * n["gm_s_per_um"] * tank.pair_w_um * losses(tank, corner, code, vt_index, i_tail_a)["r_p_ohm"] / 2.0


def tail_for_amplitude_a(v_amp_v, tank, corner, code, vt_index, phi_rad=PHI_RAD, with_gds=True):
    """The tail current that gives v_amp_v by eq. 1.17, R_p holding the pair's gds at I/2."""
    factor = sinc_factor(phi_rad)
    if not with_gds:
        return v_amp_v / (losses(tank, corner, code, vt_index)["r_p_ohm"] * factor)

    def excess(i_a):
        return i_a * losses(tank, corner, code, vt_index, i_a)["r_p_ohm"] * factor - v_amp_v
    i_max = corner.nmos["id_a_per_um"][-1] * tank.pair_w_um * 2.0 * 0.999
    i_min = corner.nmos["id_a_per_um"][0] * tank.pair_w_um * 2.0 * 1.001
    i_min = max(i_min, 1e-6)
    if excess(i_max) < 0:
        raise tk.Infeasible(f"{corner.name} code {code}: {v_amp_v} V needs more than the table's "
                            f"{i_max * 1e3:.3g} mA")
    return brentq(excess, i_min, i_max, xtol=1e-9)


def v_ceiling_v(tank, corner, stress_v=None):
    """The largest differential amplitude under the stress bound at a corner, and which device sets it.

    pair: |Vgd| = (VDD - VB) + V (pair_vgd_peak_v);
    off bank switch (R4): node at VMID + kappa V/2, gate at 0 V, kappa =
      C_mim/(C_mim + C_par); |Vds| = kappa V between its antiphase nodes;
    varactor: gate at vg +- V/2 (no Cc divider: pessimistic), S/D at 0..1.2 V,
      n-well at VDD: |Vgs| and |Vgb|.
    """
    stress_v = BOUNDS["device_stress"].hi if stress_v is None else stress_v
    c_mim = corner.cmim_f(tank.cap_w_um, tank.cap_l_um)
    c_par = corner.coff_f_per_um * tank.sw_w_um
    kappa = c_mim / (c_mim + c_par)
    vmid = tk.VMID_OVER_VDD * corner.vdd_v
    limits = {
        "pair_vgd": stress_v - VDD_MINUS_VB_V,
        "switch_vgd": 2.0 * (stress_v - vmid) / kappa,
        "switch_vds": stress_v / kappa,
        "varactor_vgs": 2.0 * (stress_v - max(abs(tank.vg_v - v) for v in tk.VTUNE_SPAN_V)),
        "varactor_vgb": 2.0 * (stress_v - abs(tank.vg_v - corner.vdd_v)),
    }
    which, v = pick(limits, "min")
    return v, which, limits


def window(tank, corner, i_wake_a=None):
    """Per code: floor and ceiling tail bounds, the regulated current, start-up (at i_wake_a)."""
    ends = dict(zip(("least_c", "most_c"), tank.vtune_ends(corner)))
    v_ceil, ceil_by, _ = v_ceiling_v(tank, corner)
    floor_v = BOUNDS["amplitude"].lo
    codes = {}
    for code in CODES:
        rows = {}
        for end, i in ends.items():
            r_p0 = losses(tank, corner, code, i)
            i_floor = tail_for_amplitude_a(floor_v, tank, corner, code, i)
            r_floor = losses(tank, corner, code, i, i_floor)
            i_reg = tail_for_amplitude_a(V_REG_V, tank, corner, code, i)
            rows[end] = {
                "vtune_v": float(corner.vtune_v[i]),
                "f_ghz": r_p0["f_hz"] / 1e9,
                "r_p_ohm": r_floor["r_p_ohm"],          # with the pair's gds at the floor current
                "r_p_nogds_ohm": r_p0["r_p_ohm"],
                "q_spiral": r_p0["q_spiral"], "q_bank": r_p0["q_bank"], "q_varactor": r_p0["q_varactor"],
                "q_tot_nogds": r_p0["q_tot"],
                "i_floor_ma": i_floor * 1e3,
                "i_floor_rael_abidi_ma": rael_abidi_current_a(floor_v, r_floor["r_p_ohm"]) * 1e3,
                "i_ceiling_ma": tail_for_amplitude_a(v_ceil, tank, corner, code, i, 0.0, False) * 1e3,
                "i_reg_ma": i_reg * 1e3,
                "i_reg_least_ma": tail_for_amplitude_a(V_REG_V, tank, corner, code, i, 0.0, False) * 1e3,
            }
            if i_wake_a is not None:
                r_w = losses(tank, corner, code, i, i_wake_a)
                gain = startup_gain(tank, corner, code, i, i_wake_a)
                c = r_w["c_f"]
                # envelope growth e^(t (G - 1)/(2 R_p C)) from the thermal level sqrt(kT/C) to V_REG_V
                v_noise = math.sqrt(K_BOLTZMANN * (corner.temp_c + 273.15) / c)
                grow = 2 * r_w["r_p_ohm"] * c / (gain - 1) * math.log(V_REG_V / v_noise) if gain > 1 else math.inf
                rows[end]["startup_gain"] = gain
                rows[end]["growth_ns"] = grow * 1e9
                # the amplitude the wake current would settle at were the loop to stay at full scale (eq. 1.18)
                rows[end]["v_wake_steady_v"] = amplitude_v(i_wake_a, r_w["r_p_ohm"], 0.0)
        entry = {
            # floor: the larger current over the two Vtune ends; ceiling: the smaller
            "i_floor_ma": max(r["i_floor_ma"] for r in rows.values()),
            "i_ceiling_ma": min(r["i_ceiling_ma"] for r in rows.values()),
            "i_reg_max_ma": max(r["i_reg_ma"] for r in rows.values()),
            "i_reg_min_ma": min(r["i_reg_least_ma"] for r in rows.values()),
            "vtune": rows,
        }
        if i_wake_a is not None:
            entry["startup_gain"] = min(r["startup_gain"] for r in rows.values())
        codes[code] = entry
    return {"v_ceiling_v": v_ceil, "v_ceiling_set_by": ceil_by, "vmid_v": tk.VMID_OVER_VDD * corner.vdd_v,
            "codes": codes}


def wake_current_a(tank, tables, i_reg_top_a):
    """The loop's full scale, where every wake starts (plan section 2, R13): the
    larger of the top regulated current and the least current whose start-up
    loop gain reaches STARTUP_GAIN_MIN at every corner, code and Vtune end.
    Returns (current, least gain there); the table's end if no current reaches it."""
    points = [(c, code, i) for c in tables.values() for code in CODES for i in tank.vtune_ends(c)]

    def least_gain(i_a):
        return min(startup_gain(tank, c, code, i, i_a) for c, code, i in points)
    if least_gain(i_reg_top_a) >= STARTUP_GAIN_MIN:
        return i_reg_top_a, least_gain(i_reg_top_a)
    i_top = 0.999 * min(c.nmos["id_a_per_um"][-1] for c in tables.values()) * tank.pair_w_um * 2.0
    if least_gain(i_top) < STARTUP_GAIN_MIN:
        return i_top, least_gain(i_top)
    i_a = brentq(lambda x: least_gain(x) - STARTUP_GAIN_MIN, i_reg_top_a, i_top, xtol=1e-8)
    # rounded up to 10 uA so that the figure written is met
    i_a = math.ceil(i_a * 1e5) / 1e5
    return i_a, least_gain(i_a)


def amplitude_plan(tank, tables, crossings=None, mirror_n=MIRROR_N):
    """The window at every corner and the amplitude control's figures.

    crossings: {name: Corner} of the crossing combinations (R12), or None.  The
    loop's command range and its wake current cover them too, so that the
    control is not sized for the locked five alone.
    """
    every = dict(tables)
    every.update({f"crossing {n}": c for n, c in (crossings or {}).items()})
    first = {name: window(tank, c) for name, c in every.items()}
    i_reg_top = max(e["i_reg_max_ma"] for w in first.values() for e in w["codes"].values()) / 1e3
    i_least = min(e["i_reg_min_ma"] for w in first.values() for e in w["codes"].values())
    i_fs, gain_at_fs = wake_current_a(tank, every, i_reg_top)
    wins = {c.name: window(tank, c, i_fs) for c in tables.values()}
    per_corner = {}
    for name, w in wins.items():
        codes = w["codes"]
        floor_code, i_floor = pick({c: e["i_floor_ma"] for c, e in codes.items()}, "max")
        ceil_code, i_ceil = pick({c: e["i_ceiling_ma"] for c, e in codes.items()}, "min")
        reg_code, i_reg = pick({c: e["i_reg_max_ma"] for c, e in codes.items()}, "max")
        su_code, gain = pick({c: e["startup_gain"] for c, e in codes.items()}, "min")
        i_supply = i_reg * (1.0 + 1.0 / mirror_n)
        per_corner[name] = {
            "i_floor_max_ma": i_floor, "i_floor_worst_code": floor_code,
            "i_ceiling_min_ma": i_ceil, "i_ceiling_worst_code": ceil_code,
            "i_reg_max_ma": i_reg, "i_reg_worst_code": reg_code,
            "i_reg_min_ma": min(e["i_reg_min_ma"] for e in codes.values()),
            "i_tail_branch_ma": i_supply,
            "bias_budget_ma": BOUNDS["supply_current"].hi - i_supply,
            "startup_gain_min": gain, "startup_worst_code": su_code,
            "v_ceiling_v": w["v_ceiling_v"], "v_ceiling_set_by": w["v_ceiling_set_by"],
        }
    i_min = i_least
    fixed_floor_corner, fixed_floor = pick({n: p["i_floor_max_ma"] for n, p in per_corner.items()}, "max")
    fixed_ceil_corner, fixed_ceil = pick({n: p["i_ceiling_min_ma"] for n, p in per_corner.items()}, "min")
    budget_corner, budget = pick({n: p["bias_budget_ma"] for n, p in per_corner.items()}, "min")
    su_corner, su_gain = pick({n: p["startup_gain_min"] for n, p in per_corner.items()}, "min")
    vceil_corner, vceil = pick({n: p["v_ceiling_v"] for n, p in per_corner.items()}, "min")
    control = {
        "v_reg_v": V_REG_V,
        "margin_to_floor_v": V_REG_V - BOUNDS["amplitude"].lo,
        "margin_to_ceiling_v": vceil - V_REG_V, "ceiling_corner": vceil_corner,
        "i_reg_top_ma": i_reg_top * 1e3, "i_command_max_ma": i_fs * 1e3, "i_command_min_ma": i_min,
        "command_range_ratio": i_fs * 1e3 / i_min,
        "mirror_ratio_n": mirror_n,
        "i_mirror_in_max_ua": i_fs * 1e6 / mirror_n, "i_mirror_in_min_ua": i_min * 1e3 / mirror_n,
        "i_full_scale_ma": i_fs * 1e3,
        "bias_budget_min_ma": budget, "bias_budget_corner": budget_corner,
        "fixed_tail_window_ma": fixed_ceil - fixed_floor,
        "fixed_tail_floor_ma": fixed_floor, "fixed_tail_floor_corner": fixed_floor_corner,
        "fixed_tail_ceiling_ma": fixed_ceil, "fixed_tail_ceiling_corner": fixed_ceil_corner,
        "startup_gain_min": su_gain, "startup_corner": su_corner,
    }
    return wins, per_corner, control
