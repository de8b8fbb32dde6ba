"""Core sizing"""
import copy
import math

from plutile.sizing import amplitude as amp
from plutile.sizing import tank as tk
from plutile.sizing.tank import BOUNDS, CODES, pick

# ---- stated choices ---------------------------------------------------------------
# The pair is drawn in fingers of 3 um at the shortest length, ABBA in one row,
# so its width a side steps by 2 fingers.
PAIR_FINGER_W_UM = 3.0
PAIR_NF_STEP = 2
PAIR_NF_MIN = 6
PAIR_NF_MAX = 60
# Start-up at the wake current: k gm R_p/2 >= 1.2 at every corner, code and
# Vtune end, with R_p lowered by 10 % for what extraction adds (wiring
# resistance, the pads' and rings' substrate loss), and the envelope's growth
# from the thermal level to the regulated amplitude within 50 ns, half of the
# plan's 100 ns for growth and regulation.  A wake from below sets the current
# near V/R_p, so the gain is about k (gm/Id) V/4, under 2 at any width; 20 %
# over eq. 1.3 is the margin that the growth time then bounds.
STARTUP_GAIN_MIN = 1.2
GROWTH_MAX_S = 50e-9
RP_EXTRACTION_LOSS = 0.10
# Cdec keeps k = Cdec/(Cdec + Cgg) at 0.95 or more.
K_MIN = 0.95
# The gate rppd from VB loads the tank through Cdec: 2 R_gate across the tank,
# held above 10 R_p (a tenth of the tank's conductance at most), and its time
# constant with Cdec under 20 ns so that VB reaches the gates early in a wake.
R_GATE_OVER_RP = 10.0
TAU_GATE_MAX_S = 20e-9
# Ctail: an AC short for the current pulses, its reactance at 2 f0 under a
# third of the pair's source impedance 1/(2 gm) at the regulated current; and
# no squegging (thesis section 1.3.2): the tail node must follow a 10 % step of
# the amplitude, which moves the common source by k 0.1 V/2, within half of
# the tank's own envelope time constant 2 R_p C, the wake current being what
# recharges it.  Ctail is the geometric mean of the two bounds.
CTAIL_SHORT_RATIO = 3.0
CTAIL_FOLLOW_RATIO = 2.0
CTAIL_STEP_FRAC = 0.1
# A class-C pulse of conduction angle 2 Phi = 90 deg peaks at 3 times the tail
# current in one device: the mean of a cosine cap of half-angle Phi over a
# period is I_pk (sin Phi - Phi cos Phi)/(pi (1 - cos Phi)) = 0.165 I_pk a
# device, and each device carries I_tail/2 on average.
PEAK_OVER_TAIL = 1.0 / (2.0 * (math.sin(amp.PHI_RAD) - amp.PHI_RAD * math.cos(amp.PHI_RAD))
                        / (math.pi * (1.0 - math.cos(amp.PHI_RAD))))
# The tail mirror's ratio error as its datasheet bounds it (docs/mirror.md):
# the wake current from below leaves room for +3 %, and start-up is judged
# 6 % under the drawn ratio, the mirror's worst measured error (-5.5 % at
# cold_highr) rounded up.
MIRROR_ERR_HIGH = 0.03
MIRROR_ERR_LOW = 0.06
# The amplitude reference's spread over the crossings (V3: within about 7 %).
VREF_SPREAD = 0.07
MIM_F_PER_UM2_TYP = 1.5e-15


def vb_window_v(tank, corner, v_amp_v, i_tail_a, k):
    """(least, most) of VDD - VB at a corner (design review R5).

    Saturation at the peak current: the drain at its lowest, VDD - V/2, must stay
    above the gate at its highest, VB + k V/2, less Vgs - Vdsat at that current,
    so VDD - VB >= (1 + k) V/2 - (Vgs - Vdsat).  Stress: the pair's peak |Vgd| is
    (VDD + V/2) - (VB - k V/2) <= 1.65 V, so VDD - VB <= 1.65 - (1 + k) V/2.
    Vdsat is taken as 2 Id/gm at the peak current density of the nmos table."""
    n = corner.nmos_at_id(PEAK_OVER_TAIL * i_tail_a / tank.pair_w_um)
    vdsat = 2.0 * n["id_a_per_um"] / n["gm_s_per_um"]
    swing = (1.0 + k) * v_amp_v / 2.0
    return swing - (n["vgs_v"] - vdsat), BOUNDS["device_stress"].hi - swing


def wake_units(ratio_needed, even=True):
    """(base, step) of the mirror's wake segments: units(code) = base + step code,
    the most units in all with units(code) <= ratio_needed[code] at every code
    (approached from below, V1).  The bits switch step, 2 step and 4 step units.
    even: the units at code 7 even, as the mirror's common centroid about its one
    input unit needs."""
    best = None
    top = max(ratio_needed)
    for step in range(0, int(max(ratio_needed.values())) + 1):
        base = math.floor(min(r - step * code for code, r in ratio_needed.items()) + 1e-9)
        if even and (base + step * top) % 2:
            base -= 1
        if base < 1:
            continue
        total = sum(base + step * code for code in ratio_needed)
        if best is None or total > best[0]:
            best = (total, base, step)
    if best is None:
        raise tk.Infeasible(f"no wake segments fit under {ratio_needed}: the reference current is too large")
    return best[1], best[2]


def startup_gains(tank, corners, i_wake_a):
    """{(corner, code, vtune index): (k gm R_p (1 - extraction loss)/2, growth time in s)}
    at each code's wake current.  The envelope grows as e^(t (G - 1)/(2 R_p C)) from
    the thermal level sqrt(kT/C) to the regulated amplitude; no growth is inf."""
    out = {}
    for name, c in corners.items():
        for code in CODES:
            for i in tank.vtune_ends(c):
                i_w = i_wake_a[name][code]
                g = amp.startup_gain(tank, c, code, i, i_w) * (1.0 - RP_EXTRACTION_LOSS)
                r = amp.losses(tank, c, code, i, i_w)
                r_p, c_f = r["r_p_ohm"] * (1.0 - RP_EXTRACTION_LOSS), r["c_f"]
                v_noise = math.sqrt(amp.K_BOLTZMANN * (c.temp_c + 273.15) / c_f)
                grow = 2 * r_p * c_f / (g - 1) * math.log(amp.V_REG_V / v_noise) if g > 1 else math.inf
                out[(name, code, i)] = (g, grow)
    return out


def cdec_f(corners, w_um):
    """Cdec for k >= K_MIN against the largest Cgg + Cgd of the pair's table at any corner."""
    cg = max(max(c.nmos["cgg_f_per_um"]) + max(c.nmos["cgd_f_per_um"]) for c in corners.values()) * w_um
    c = K_MIN / (1.0 - K_MIN) * cg
    side = tk._square_cap(next(iter(corners.values())), c)
    return side, c


def core_figures(tank, tables, cross, iref_a):
    """Wake currents, start-up, VB window, Ctail and Cdec for one sized tank.

    iref_a: {corner or crossing name: IREF in A} from the bias sizing."""
    every = dict(tables)
    every.update(cross or {})
    missing = sorted(set(every) - set(iref_a))
    if missing:
        raise tk.TableError(f"no IREF for {', '.join(missing[:3])}")
    ends = {n: tank.vtune_ends(c) for n, c in every.items()}

    # wake ratio: the least regulated tail over corners and crossings, in IREF units
    i_least = {n: {code: min(amp.tail_for_amplitude_a(amp.V_REG_V, tank, c, code, i, 0.0, False)
                             for i in ends[n]) for code in CODES} for n, c in every.items()}
    ratio = {code: min(i_least[n][code] / iref_a[n] for n in every) / (1.0 + MIRROR_ERR_HIGH) for code in CODES}
    base, step = wake_units(ratio)
    units = {code: base + step * code for code in CODES}
    i_wake = {n: {code: units[code] * iref_a[n] for code in CODES} for n in every}
    i_wake_low = {n: {code: i * (1.0 - MIRROR_ERR_LOW) for code, i in by_code.items()} for n, by_code in i_wake.items()}

    gains = startup_gains(tank, every, i_wake_low)
    (g_corner, g_code, _), g_min = pick({key: g for key, (g, _) in gains.items()}, "min")
    (t_corner, t_code, _), t_max = pick({key: t for key, (_, t) in gains.items()}, "max")
    per_corner = {n: {"gain_min": min(g for (m, _, _), (g, _) in gains.items() if m == n),
                      "growth_max_ns": max(t for (m, _, _), (_, t) in gains.items() if m == n) * 1e9}
                  for n in tables}

    # regulated tail and the loop's command in IREF units, both ways
    i_reg = {n: {code: max(amp.tail_for_amplitude_a(amp.V_REG_V, tank, c, code, i) for i in ends[n])
                 for code in CODES} for n, c in every.items()}
    command = {(n, code): i_reg[n][code] / (units[code] * iref_a[n]) for n in every for code in CODES}
    (up_n, up_code), up = pick(command, "max")
    command_least = {(n, code): i_least[n][code] / (units[code] * iref_a[n]) for n in every for code in CODES}
    (dn_n, dn_code), down = pick(command_least, "min")
    i_unit_max = max(i_reg[n][code] / units[code] for n in every for code in CODES)
    i_unit_min = min(i_least[n][code] / units[code] for n in every for code in CODES)

    # VB window over corners and crossings at the reference's upper spread
    v_amp = amp.V_REG_V * (1.0 + VREF_SPREAD)
    windows = {}
    for n, c in every.items():
        _, k = tk.pair_c_diff_f(c, tank.pair_w_um, cdec_f=tank.cdec_f)
        i_top = max(i_reg[n].values())
        windows[n] = vb_window_v(tank, c, v_amp, i_top, k)
    lo_n, lo = pick({n: w[0] for n, w in windows.items()}, "max")
    hi_n, hi = pick({n: w[1] for n, w in windows.items()}, "min")

    # Ctail bounds at every corner and code
    short, follow = {}, {}
    for n, c in every.items():
        for code in CODES:
            for i in ends[n]:
                r = amp.losses(tank, c, code, i, i_reg[n][code])
                gm = c.nmos_at_id(i_reg[n][code] / 2.0 / tank.pair_w_um)["gm_s_per_um"] * tank.pair_w_um
                w2 = 2.0 * 2.0 * math.pi * r["f_hz"]
                short[(n, code, i)] = CTAIL_SHORT_RATIO * 2.0 * gm / w2
                _, k = tk.pair_c_diff_f(c, tank.pair_w_um, cdec_f=tank.cdec_f)
                dv = k * CTAIL_STEP_FRAC * amp.V_REG_V / 2.0
                tau_env = 2.0 * r["r_p_ohm"] * r["c_f"]
                follow[(n, code, i)] = tau_env / CTAIL_FOLLOW_RATIO * i_wake[n][code] / dv
    (s_n, s_code, _), c_short = pick(short, "max")
    (f_n, f_code, _), c_follow = pick(follow, "min")
    c_tail = math.sqrt(c_short * c_follow)

    return {
        "wake": {"base_units": base, "step_units": step, "units": units, "ratio_needed": ratio,
                 "i_wake_a": i_wake},
        "startup": {"gain_min": g_min, "corner": g_corner, "code": g_code,
                    "growth_max_ns": t_max * 1e9, "growth_corner": t_corner, "growth_code": t_code,
                    "corners": per_corner},
        "command": {"up": up, "up_at": (up_n, up_code), "down": down, "down_at": (dn_n, dn_code),
                    "i_unit_max_a": i_unit_max, "i_unit_min_a": i_unit_min},
        "vb": {"least": lo, "least_at": lo_n, "most": hi, "most_at": hi_n, "windows": windows},
        "ctail": {"c_f": c_tail, "least_f": c_short, "least_at": (s_n, s_code), "most_f": c_follow,
                  "most_at": (f_n, f_code)},
        "i_reg_a": i_reg,
    }


def least_pair(tank, tables, cross, iref_a):
    """The narrowest pair (nf fingers a side) whose start-up gain holds and whose
    peak current lies inside the nmos table, on this tank's capacitors."""
    tried = {}
    for nf in range(PAIR_NF_MIN, PAIR_NF_MAX + 1, PAIR_NF_STEP):
        trial = copy.copy(tank)
        trial.pair_w_um = nf * PAIR_FINGER_W_UM
        trial.cdec_f = cdec_f(tables, trial.pair_w_um)[1]
        trial.__dict__.pop("_loss_cache", None)
        try:
            figures = core_figures(trial, tables, cross, iref_a)
        except (tk.TableError, tk.Infeasible) as exc:
            tried[nf] = str(exc)
            continue
        su = figures["startup"]
        tried[nf] = (round(float(su["gain_min"]), 3), round(float(su["growth_max_ns"]), 1))
        if su["gain_min"] >= STARTUP_GAIN_MIN and su["growth_max_ns"] <= GROWTH_MAX_S * 1e9:
            return nf, figures, tried
    raise tk.Infeasible(f"no pair up to {PAIR_NF_MAX} fingers a side starts: {tried}")


def size_core(tables, cross, iref_a, nf0=10):
    """Pair width and tank together: the tank is re-sized with each new pair's C until
    the least pair that starts no longer changes.  Returns (tank, notes, band, nf, figures)."""
    nf = nf0
    for _ in range(4):
        tank, notes, band = tk.size_tank(tables, nf * PAIR_FINGER_W_UM, cdec_f(tables, nf * PAIR_FINGER_W_UM)[1])
        new_nf, figures, tried = least_pair(tank, tables, cross, iref_a)
        if new_nf == nf:
            return tank, notes, band, nf, figures
        nf = new_nf
    raise tk.Infeasible(f"the pair width does not settle: last {nf} fingers, tried {tried}")


def gate_rppd_ohm(tank, tables, cdec):
    """The gate rppd from VB: at least R_GATE_OVER_RP/2 times the largest R_p (2 R across
    the tank), at most TAU_GATE_MAX_S over Cdec + Cgg; 20 kOhm where that fits."""
    r_p = max(amp.losses(tank, c, 0, i)["r_p_ohm"] for c in tables.values() for i in tank.vtune_ends(c))
    cg = max(max(c.nmos["cgg_f_per_um"]) for c in tables.values()) * tank.pair_w_um
    least, most = R_GATE_OVER_RP / 2.0 * r_p, TAU_GATE_MAX_S / (cdec + cg)
    if least > most:
        raise tk.Infeasible(f"no gate rppd: at least {least:.4g} ohm for the tank's loss, at most {most:.4g} ohm "
                            f"for {TAU_GATE_MAX_S * 1e9:g} ns with {(cdec + cg) * 1e15:.4g} fF")
    return min(max(20e3, least), most), least, most


def check_vb(figures, vdd_minus_vb_v):
    """Margins of a stated VDD - VB against the window over corners and crossings (R5)."""
    vb = figures["vb"]
    return {"saturation_v": vdd_minus_vb_v - vb["least"], "stress_v": vb["most"] - vdd_minus_vb_v}


def iref_map(tables, cross=None):
    """IREF of the bias block at every corner and crossing, at its sized resistor."""
    from plutile.sizing import bias
    corners = bias.bias_corners(tables)
    everything = {**corners, **(bias.bias_corners(cross) if cross else {})}
    r_squares = bias.r_squares_for(corners["tt"], bias.IREF_TT_A)
    return {n: bias.iref_a(c, r_squares) for n, c in everything.items()}


def sizes(tank, tables, nf, figures, iref_a):
    """The core's sizes and figures as the sizes file holds them."""
    tt = tables["tt"]
    cdec_side, cdec = cdec_f(tables, tank.pair_w_um)
    r_gate, r_least, r_most = gate_rppd_ohm(tank, tables, cdec)
    r_sq = tk._round_up(r_gate / tt.rppd_ohm_per_sq * tk.RPPD_W_UM) / tk.RPPD_W_UM
    c_tail = figures["ctail"]["c_f"]
    tail_side = tk._square_cap(tt, c_tail)
    wake = figures["wake"]
    vb_margin = check_vb(figures, amp.VDD_MINUS_VB_V)
    return {
        "pair": {"w_um": tank.pair_w_um, "nf": nf, "finger_w_um": PAIR_FINGER_W_UM, "l_um": tt.nmos_l_um,
                 "cdec_ff": tank.cdec_f * 1e15,
                 "cdec_cmim": {"w_um": cdec_side, "l_um": cdec_side, "c_tt_ff": tt.cmim_f(cdec_side, cdec_side) * 1e15},
                 "r_gate_rppd": {"w_um": tk.RPPD_W_UM, "l_um": r_sq * tk.RPPD_W_UM,
                                 "r_tt_ohm": r_sq * tt.rppd_ohm_per_sq,
                                 "least_ohm": r_least, "most_ohm": r_most}},
        "ctail": {"cmim": {"w_um": tail_side, "l_um": tail_side, "c_tt_ff": tt.cmim_f(tail_side, tail_side) * 1e15},
                  "least_ff": figures["ctail"]["least_f"] * 1e15, "least_at": list(figures["ctail"]["least_at"]),
                  "most_ff": figures["ctail"]["most_f"] * 1e15, "most_at": list(figures["ctail"]["most_at"])},
        "wake": {"base_units": wake["base_units"], "step_units": wake["step_units"],
                 "units": {str(k): v for k, v in wake["units"].items()},
                 "need_units": {str(k): v for k, v in wake["ratio_needed"].items()},
                 "i_ma": {n: {str(k): v * 1e3 for k, v in by_code.items()} for n, by_code in wake["i_wake_a"].items()
                          if n in tables}},
        "startup": {"gain_min": figures["startup"]["gain_min"], "corner": figures["startup"]["corner"],
                    "code": figures["startup"]["code"], "target": STARTUP_GAIN_MIN,
                    "rp_extraction_loss": RP_EXTRACTION_LOSS,
                    "growth_max_ns": figures["startup"]["growth_max_ns"],
                    "growth_corner": figures["startup"]["growth_corner"], "growth_target_ns": GROWTH_MAX_S * 1e9,
                    "corners": figures["startup"]["corners"]},
        "command": {"up_over_iref": figures["command"]["up"], "up_at": list(figures["command"]["up_at"]),
                    "down_over_iref": figures["command"]["down"], "down_at": list(figures["command"]["down_at"]),
                    "i_unit_max_ua": figures["command"]["i_unit_max_a"] * 1e6,
                    "i_unit_min_ua": figures["command"]["i_unit_min_a"] * 1e6},
        "vb": {"vdd_minus_vb_v": amp.VDD_MINUS_VB_V, "least_v": figures["vb"]["least"],
               "least_at": figures["vb"]["least_at"], "most_v": figures["vb"]["most"],
               "most_at": figures["vb"]["most_at"], "margin_saturation_v": vb_margin["saturation_v"],
               "margin_stress_v": vb_margin["stress_v"], "amplitude_v": amp.V_REG_V * (1 + VREF_SPREAD)},
        "iref_ua": {n: v * 1e6 for n, v in iref_a.items() if n in tables},
    }


def unmet(core_sizes):
    """What the core sizing does not meet, with its best figure."""
    out = []
    su, vb, ct = core_sizes["startup"], core_sizes["vb"], core_sizes["ctail"]
    if su["gain_min"] < STARTUP_GAIN_MIN:
        out.append({"item": "core: start-up gain at the wake current", "best": su["gain_min"], "corner": su["corner"]})
    if su["growth_max_ns"] > GROWTH_MAX_S * 1e9:
        out.append({"item": "core: envelope growth", "best": su["growth_max_ns"], "corner": su["growth_corner"]})
    if vb["margin_saturation_v"] < 0 or vb["margin_stress_v"] < 0:
        out.append({"item": "core: VDD - VB outside R5's window", "best": vb["vdd_minus_vb_v"],
                    "window": [vb["least_v"], vb["most_v"]]})
    if ct["least_ff"] > ct["most_ff"]:
        out.append({"item": "core: no Ctail between the short and the follow bound", "best": ct["least_ff"]})
    return out


def vb_spread_unmet(core_sizes, bias_plan):
    """The bias's VDD - VB at every corner and crossing against the core's window (R5)."""
    vb = core_sizes["vb"]
    values = {n: f["vdd_minus_vb_v"] for n, f in bias_plan["corners"].items()}
    for fig in ("vdd_minus_vb_low_v", "vdd_minus_vb_high_v"):
        worst = bias_plan.get("crossings", {}).get("figures", {}).get(fig, {}).get("worst")
        if worst:
            values[worst["name"]] = worst["value"]
    (lo_n, lo), (hi_n, hi) = pick(values, "min"), pick(values, "max")
    if lo < vb["least_v"] or hi > vb["most_v"]:
        return [{"item": "core: the bias's VDD - VB leaves R5's window", "best": [lo, hi], "corner": [lo_n, hi_n],
                 "window": [vb["least_v"], vb["most_v"]]}]
    return []
