"""Bias sizing"""
import functools
import math

import numpy as np
from scipy.optimize import brentq

from plutile.sizing import devices
from plutile.sizing import tank as tk
from plutile.sizing.tank import TableError, pick

# ---- the core's interface ----------------------------------------------------------
# IREF at tt: tens of uA, so that the bias's own branches stay near 0.15 mA of
# the supply row while the loop of the amplitude control scales it up to a few
# times into the tail mirror's input (control.i_mirror_in_min_ua to _max_ua in
# the sizes), and the beta
# multiplier's rppd stays a few kOhm.
IREF_TT_A = 25e-6
REGULATED_AMPLITUDE_V = 0.9        # the amplitude control's differential peak

# ---- device choices ------------------------------------------------------------------
# Every MOS of the current paths is L = 1 um (the bias_mos table); 5 um fingers.
L_UM = devices.BIAS_L_UM
FINGER_UM = devices.BIAS_W_UM / devices.BIAS_NG
N1_W_UM = 10.0                     # beta multiplier: M1, diode, about 2.5 uA/um at tt (moderate inversion)
K_RATIO = 4                        # M2 = K x M1
PMOS_W_UM = 10.0                   # each pmos mirror device: |Vgs| near 0.6 V at tt
RPPD_W_UM = 1.0                    # the beta multiplier's, VB's and VREF's rppd
CHAIN_RPPD_W_UM = 0.5              # the VMID / VG divider's
CHAIN_UNIT_OHM = 30e3              # one unit of the divider at tt: 4 units draw 10 uA at 1.2 V
VREF_W_UM = (5.0, 10.0, 20.0, 40.0)    # the VREF diode's widths searched
VREF_R_STEP_OHM = 100.0
# Start-up: a minimum-length injector pulls the pmos gates low while its gate
# (the sense node) is high; a long pmos, on while EN is high, charges the sense
# node and an L = 1 um nmos on the beta multiplier's gate discharges it once
# the bias runs.  The sink must beat the pull-up by SENSE_MARGIN at every corner.
INJECT_W_UM, INJECT_L_UM = 2.0, 0.13
PULLUP_W_UM, PULLUP_L_UM = 0.5, 10.0
SENSE_W_UM = 5.0
SENSE_MARGIN = 3.0
# EN gating and resets, minimum length
GATE_NMOS_W_UM, GATE_PMOS_W_UM, GATE_L_UM = 0.5, 1.0, 0.13
SWITCH_PMOS_W_UM = 2.0             # the divider's supply switch
# EN switches under M2's rppd and under the VB sink.  With EN low they leave
# M2 and the sink with a floating source: at ff and 85 C the L = 1 um nmos
# leaks about 15 nA/um at Vgs = 0, 0.75 uA from those two alone.  Their R_on
# (the switch table's, at Vgs = VDD) adds to the multiplier's R, about 1 %.
SOURCE_SWITCH_W_UM = 20.0
# Headroom: the beta multiplier's M2 keeps at least this much Vds over its source
# at the lowest supply (weak to moderate inversion saturates near 4 kT/q).
VDS_MIN_V = 0.15
# VB: a copy of the pair (two 3 um fingers, L 0.13 um) diode-connected on an
# rppd, fed by VB_COPIES pmos mirror devices.  It sets the pair's source, the
# tail's headroom, near I R above VSS at every corner: VB from VDD (R5's
# window) left the tail mirror no headroom at slow and 1.08 V, where the
# oscillation died in the first run of the core.  EN low opens the switch
# under the rppd and the pull-down grounds VB, so that the pair blocks the
# tail mirror's off current (a VB lifted to VDD let 2 to 35 uA through at
# 85 C, the pd bench, 2026-12-23).
VB_COPIES = 4
VB_REPLICA_W_UM, VB_REPLICA_NF = 6.0, 2
VB_R_OHM_TT = 1500.0
VB_SWITCH_W_UM = 10.0
# also the width of MVMD and MVGD, which ground VMID and VG with EN low
VB_PULLDOWN_W_UM = 1.0
# VREF: flat within +-7 % over temperature and supply (V3)
VREF_FLAT_FRAC = 0.07
# Power-down: the bias's share of the locked 1.0 uA for the whole VCO
PD_BUDGET_A = 0.3e-6


class BiasError(TableError):
    """A bias table that is missing or garbled, or a size the bias cannot use."""


# ---- the bias devices' tables -----------------------------------------------------------
class BiasCorner:
    """One corner's long-channel nmos and pmos, rppd sheet and leakage."""

    def __init__(self, name, d, where="bias table"):
        self.name = name
        try:
            b = d["bias_mos"]
            self.vdd_v, self.temp_c = float(d["vdd_v"]), float(d["temp_c"])
            self.process, self.res = d["process"], d["res"]
            self.rppd_ohm_per_sq = float(d["rppd_ohm_per_sq"])
            self.ron_ohm_um = float(d["switch"]["ron_ohm_um"])
            self.leak_n = float(d["leak_a_per_um"]["nmos_off_85c"])
            self.leak_p = float(d["leak_a_per_um"]["pmos_off_85c"])
            self.l_um = float(b["l_um"])
            self.vgs_v = np.array(b["vgs_v"], dtype=float)
            self.n_id = np.array(b["nmos_id_a_per_um"], dtype=float)
            self.p_id = np.array(b["pmos_id_a_per_um"], dtype=float)
            self.short_vgs = np.array(d["nmos"]["vgs_v"], dtype=float)
            self.short_id = np.array(d["nmos"]["id_a_per_um"], dtype=float)
        except (KeyError, TypeError, ValueError) as exc:
            raise BiasError(f"{where}: corner {name}: {exc!r}") from None
        values = [self.vdd_v, self.temp_c, self.rppd_ohm_per_sq, self.ron_ohm_um, self.leak_n, self.leak_p, self.l_um]
        arrays = (self.vgs_v, self.n_id, self.p_id)
        if not all(math.isfinite(v) for v in values) or not all(np.all(np.isfinite(a)) for a in arrays):
            raise BiasError(f"{where}: corner {name}: a figure is not a finite number")
        if len(self.vgs_v) < 10 or len(self.n_id) != len(self.vgs_v) or len(self.p_id) != len(self.vgs_v):
            raise BiasError(f"{where}: corner {name}: bias_mos arrays of unequal or short length")
        if np.any(np.diff(self.vgs_v) <= 0):
            raise BiasError(f"{where}: corner {name}: bias_mos.vgs_v does not rise")
        # Keep each curve from its last fall on: near Vgs = 0 a cold pmos sits on its
        # junction leakage (tens of fA), which wobbles.
        self.n_vgs, self.n_id = self._rising(self.n_id, "nmos_id_a_per_um", where)
        self.p_vgs, self.p_id = self._rising(self.p_id, "pmos_id_a_per_um", where)
        if min(self.rppd_ohm_per_sq, self.ron_ohm_um, self.leak_n, self.leak_p) <= 0:
            raise BiasError(f"{where}: corner {name}: rppd sheet, switch R_on and leakage must be > 0")
        if abs(self.l_um - L_UM) > 1e-9:
            raise BiasError(f"{where}: corner {name}: bias_mos is at L {self.l_um:g} um, the bias draws {L_UM:g} um")

    def _rising(self, ids, label, where):
        if np.any(ids <= 0):
            raise BiasError(f"{where}: corner {self.name}: bias_mos.{label} holds a current <= 0")
        falls = np.nonzero(np.diff(ids) <= 0)[0]
        start = int(falls[-1]) + 1 if len(falls) else 0
        if len(ids) - start < len(ids) // 2:
            raise BiasError(f"{where}: corner {self.name}: bias_mos.{label} does not rise "
                            f"(falls at {self.vgs_v[start]:g} V)")
        return self.vgs_v[start:], ids[start:]

    def _vgs(self, vgs, ids, id_a_per_um, kind):
        if not ids[0] <= id_a_per_um <= ids[-1]:
            raise BiasError(f"corner {self.name}: {kind} at {id_a_per_um:.4g} A/um lies outside the table's "
                            f"{ids[0]:.3g}..{ids[-1]:.3g} A/um")
        return float(np.interp(math.log(id_a_per_um), np.log(ids), vgs))

    def vgs_n(self, id_a_per_um):
        return self._vgs(self.n_vgs, self.n_id, id_a_per_um, "nmos")

    def vgs_p(self, id_a_per_um):
        return self._vgs(self.p_vgs, self.p_id, id_a_per_um, "pmos")

    def vgs_short(self, id_a_per_um):
        """Vgs of the L = 0.13 um nmos (the pair's device) at Vds 0.6 V."""
        start = int(np.nonzero(np.diff(self.short_id) <= 0)[0][-1]) + 1 if np.any(np.diff(self.short_id) <= 0) else 0
        return self._vgs(self.short_vgs[start:], self.short_id[start:], id_a_per_um, "short nmos")


@functools.lru_cache(maxsize=8)
def _raw(path):
    return devices.load(path, corners=())


def bias_corners(tables):
    """{name: BiasCorner} for the sizing's tables ({name: tank.Corner}), read from their files."""
    out = {}
    for name, c in tables.items():
        try:
            d = _raw(c.path)["corners"][name]
        except (devices.DeviceTableError, KeyError) as exc:
            raise BiasError(f"{c.path}: {exc}") from None
        out[name] = BiasCorner(name, d, c.path)
    return out


# ---- the beta multiplier ------------------------------------------------------------------
def delta_vgs_v(corner, i_a, w1_um=N1_W_UM, k=K_RATIO):
    return corner.vgs_n(i_a / w1_um) - corner.vgs_n(i_a / (k * w1_um))


def iref_a(corner, r_squares, w1_um=N1_W_UM, k=K_RATIO):
    """The running solution of Vgs1(I) = Vgs2(I) + I R, M2 = k x M1, R = squares x sheet.

    The table's Vds is VDD/2 for both devices, while M1's is its own Vgs and
    M2's about VDD - |Vgs_p| - I R; at L = 1 um the difference moves I by a few
    per cent.  M2's source sits I R above its bulk, and the table has no body
    effect: the real M2 needs more Vgs, so the simulated I lies under this one.
    """
    r = r_squares * corner.rppd_ohm_per_sq + corner.ron_ohm_um / SOURCE_SWITCH_W_UM
    lo = corner.n_id[0] * k * w1_um * 1.01
    hi = corner.n_id[-1] * w1_um * 0.99
    f = lambda i: delta_vgs_v(corner, i, w1_um, k) - i * r  # noqa: E731
    if not f(lo) > 0 > f(hi):
        raise BiasError(f"corner {corner.name}: no running solution of the beta multiplier between "
                        f"{lo:.3g} and {hi:.3g} A with R = {r:.4g} ohm")
    return brentq(f, lo, hi, xtol=1e-12)


def r_squares_for(corner, i_a, w1_um=N1_W_UM, k=K_RATIO):
    """Squares of rppd that put the running point at i_a, its source switch's R_on counted."""
    r = delta_vgs_v(corner, i_a, w1_um, k) / i_a - corner.ron_ohm_um / SOURCE_SWITCH_W_UM
    return r / corner.rppd_ohm_per_sq


# ---- the outputs ----------------------------------------------------------------------------
def vref_v(corner, i_a, r_squares, w_um):
    """VREF = I R_ref + Vgs of the diode at I: the rppd term follows I R of the beta
    multiplier (rising with temperature), the diode's Vgs falls."""
    return i_a * r_squares * corner.rppd_ohm_per_sq + corner.vgs_n(i_a / w_um)


def spread(values):
    """(half the span over the mean of the ends, low, high)."""
    lo, hi = min(values), max(values)
    return (hi - lo) / (hi + lo), lo, hi


def choose_vref(irefs, corners, widths=VREF_W_UM, r_step_ohm=VREF_R_STEP_OHM, tt="tt"):
    """(diode width, rppd squares) of the least VREF spread over the given corners."""
    sheet = corners[tt].rppd_ohm_per_sq
    best = None
    for w in widths:
        for k in range(0, 301):
            sq = k * r_step_ohm / sheet
            s = spread([vref_v(corners[n], irefs[n], sq, w) for n in corners])[0]
            if best is None or s < best[0] - 1e-12:
                best = (s, w, sq)
    return best[1], best[2]


def chain_units(vg_over_vdd, max_units=24):
    """(units above VMID, units VMID to VG, units VG to VSS) of equal rppd: VMID = VDD/2, VG nearest."""
    best = None
    for n in range(2, max_units + 1, 2):
        below = round(vg_over_vdd * n)
        if not 0 < below < n // 2:
            continue
        err = abs(below / n - vg_over_vdd)
        if best is None or err < best[0] - 1e-12:
            best = (err, n, below)
    if best is None:
        raise BiasError(f"VG/VDD = {vg_over_vdd:g}: no divider of up to {max_units} units puts VG under VMID")
    _, n, below = best
    return n // 2, n // 2 - below, below


def headroom_v(corner, i_a, r_squares):
    """VDD less the pmos diode, I R and M2's least Vds: >= 0 keeps the multiplier in saturation."""
    return corner.vdd_v - corner.vgs_p(i_a / PMOS_W_UM) - i_a * r_squares * corner.rppd_ohm_per_sq - VDS_MIN_V


def sense_ratio(corner, i_a):
    """Start-up let-go: the sense nmos's current at the running gate voltage over the pull-up's.

    The pull-up (L = 10 um) is taken from the L = 1 um table scaled by 1/L, a long-channel estimate."""
    sink = i_a / N1_W_UM * SENSE_W_UM
    pull = corner.p_id[-1] * PULLUP_W_UM * (L_UM / PULLUP_L_UM)
    return float(sink / pull)


def off_widths():
    """(nmos um, pmos um) of the devices that hold VDD across them with EN low."""
    nmos = SOURCE_SWITCH_W_UM + VB_SWITCH_W_UM + INJECT_W_UM + GATE_NMOS_W_UM
    pmos = 4 * PMOS_W_UM + SWITCH_PMOS_W_UM + PULLUP_W_UM
    return nmos, pmos


def leakage_a(corner):
    """Power-down leakage: every off device with VDD across it at the table's 85 C figure (L = 0.13 um,
    Vgs = 0).  M2 and the VB replica stand on their source switches, whose stacks leak less than
    the switch alone.  At -40 C the 85 C figure is taken, pessimistic there since leakage falls
    with temperature.  The pmos mirror is L = 1 um, whose off current the table does not hold."""
    nmos, pmos = off_widths()
    return nmos * corner.leak_n + pmos * corner.leak_p


def vdd_minus_vb_v(corner, i_a, vb_squares):
    """VDD - VB: the replica's Vgs at VB_COPIES x IREF and the rppd's drop under it."""
    i_vb = VB_COPIES * i_a
    return corner.vdd_v - corner.vgs_short(i_vb / VB_REPLICA_W_UM) - i_vb * vb_squares * corner.rppd_ohm_per_sq


def corner_figures(corner, r_squares, vb_squares, vref_squares, vref_w_um, units):
    i = iref_a(corner, r_squares)
    above, middle, below = units
    total = above + middle + below
    return {
        "iref_ua": i * 1e6,
        "vdd_minus_vb_v": vdd_minus_vb_v(corner, i, vb_squares),
        "vref_v": vref_v(corner, i, vref_squares, vref_w_um),
        "vmid_v": corner.vdd_v * (middle + below) / total,
        "vg_v": corner.vdd_v * below / total,
        "vgs1_v": corner.vgs_n(i / N1_W_UM),
        "headroom_v": headroom_v(corner, i, r_squares),
        "sense_ratio": sense_ratio(corner, i),
        "leak_ua": leakage_a(corner) * 1e6,
        "supply_ua": ((5 + VB_COPIES) * i + corner.vdd_v / (total * CHAIN_UNIT_OHM)) * 1e6,
    }


FIGURES = {
    # name: (figure, worse direction, what it is)
    "iref_high_ua": ("iref_ua", "max", "IREF, high side (supply)"),
    "iref_low_ua": ("iref_ua", "min", "IREF, low side (wake current)"),
    "vdd_minus_vb_high_v": ("vdd_minus_vb_v", "max", "VDD - VB, high side"),
    "vdd_minus_vb_low_v": ("vdd_minus_vb_v", "min", "VDD - VB, low side"),
    "vref_high_v": ("vref_v", "max", "VREF, high side"),
    "vref_low_v": ("vref_v", "min", "VREF, low side"),
    "headroom_v": ("headroom_v", "min", "beta multiplier headroom at the lowest supply"),
    "sense_ratio": ("sense_ratio", "min", "start-up sense sink over pull-up"),
    "leak_ua": ("leak_ua", "max", "power-down leakage (85 C figure)"),
}


def worse_than(locked, others):
    """{figure: {"locked_worst", "worse", "worst"}}: every crossing worse than the worst of the locked corners."""
    out = {}
    for name, (key, direction, about) in FIGURES.items():
        wc, wv = pick({n: f[key] for n, f in locked.items()}, direction)
        sign = 1.0 if direction == "min" else -1.0
        worse = {n: f[key] for n, f in sorted(others.items()) if sign * (f[key] - wv) < 0}
        worst = pick({n: f[key] for n, f in others.items()}, direction) if others else None
        out[name] = {"about": about, "locked_worst": {"corner": wc, "value": wv}, "worse": worse,
                     "worst": dict(zip(("name", "value"), worst)) if worst else None}
    return out


def flatness(figures):
    """VREF's spread over temperature and supply at each process and passive crossing, the worst of them,
    and its spread over everything."""
    groups = {}
    for name, f in figures.items():
        key = "_".join(name.split("_")[:3])
        groups.setdefault(key, []).append(f["vref_v"])
    per = {k: spread(v)[0] for k, v in groups.items() if len(v) > 1}
    worst = pick(per, "max") if per else (None, math.nan)
    total, lo, hi = spread([f["vref_v"] for f in figures.values()])
    return {"over_temp_vdd_worst": {"group": worst[0], "frac": worst[1]},
            "over_all": {"frac": total, "low_v": lo, "high_v": hi}}


def check(figures, flat, budget_a=PD_BUDGET_A):
    """What the bias misses: [{item, figure, value, corner}]."""
    unmet = []
    for item, key, direction, ok in (
            ("headroom", "headroom_v", "min", lambda v: v >= 0.0),
            ("start-up let-go", "sense_ratio", "min", lambda v: v >= SENSE_MARGIN),
            ("power-down leakage", "leak_ua", "max", lambda v: v <= budget_a * 1e6)):
        name, value = pick({n: f[key] for n, f in figures.items()}, direction)
        if not ok(value):
            unmet.append({"item": item, "figure": key, "value": value, "corner": name})
    worst = flat["over_temp_vdd_worst"]
    if worst["frac"] > VREF_FLAT_FRAC:
        unmet.append({"item": "VREF flat over temperature and supply", "figure": "vref_spread_frac",
                      "value": worst["frac"], "corner": worst["group"]})
    return unmet


# ---- the whole bias ---------------------------------------------------------------------------------
def size_bias(tables, cross_tables=None, vg_v=0.3, corners=None, cross_corners=None):
    """The bias block's sizes and figures.  tables: {name: tank.Corner} of the locked corners
    (their files hold the bias_mos tables); corners: {name: BiasCorner} in their place (tests)."""
    corners = corners or bias_corners(tables)
    if "tt" not in corners:
        raise BiasError("the bias is sized at tt, and the tables hold no tt corner")
    if cross_corners is None and cross_tables:
        cross_corners = bias_corners(cross_tables)
    cross_corners = cross_corners or {}
    tt = corners["tt"]

    # beta multiplier resistor from the target at tt
    r_sq = r_squares_for(tt, IREF_TT_A)
    i_tt = iref_a(tt, r_sq)
    vb_sq = VB_R_OHM_TT / tt.rppd_ohm_per_sq

    # VREF diode and rppd over every corner and crossing
    everything = {**corners, **cross_corners}
    irefs = {n: iref_a(c, r_sq) for n, c in everything.items()}
    vref_w, vref_sq = choose_vref(irefs, everything)

    # VMID / VG divider
    nominal_vdd = tt.vdd_v
    units = chain_units(vg_v / nominal_vdd)
    chain_sq = CHAIN_UNIT_OHM / tt.rppd_ohm_per_sq

    figures = {n: corner_figures(c, r_sq, vb_sq, vref_sq, vref_w, units) for n, c in corners.items()}
    cross = {n: corner_figures(c, r_sq, vb_sq, vref_sq, vref_w, units) for n, c in cross_corners.items()}
    flat = flatness({**figures, **cross} if cross else figures)
    unmet = check({**figures, **cross}, flat)

    vref_tt = figures["tt"]["vref_v"]
    rlen = lambda sq, w=RPPD_W_UM: round(sq * w / 0.005) * 0.005  # noqa: E731  (the kit's 5 nm grid)
    mos = lambda w, l: {"w_um": w, "l_um": l, "nf": max(1, int(round(w / FINGER_UM)))}  # noqa: E731
    sizes = {
        "iref_tt_ua": i_tt * 1e6,
        "m1": mos(N1_W_UM, L_UM), "m2": mos(K_RATIO * N1_W_UM, L_UM), "k_ratio": K_RATIO,
        "pmos": mos(PMOS_W_UM, L_UM),
        "r_bm": {"w_um": RPPD_W_UM, "l_um": rlen(r_sq), "r_tt_ohm": r_sq * tt.rppd_ohm_per_sq},
        "vb_pmos": mos(VB_COPIES * PMOS_W_UM, L_UM),
        "vb_replica": {"w_um": VB_REPLICA_W_UM, "l_um": GATE_L_UM, "nf": VB_REPLICA_NF},
        "r_vbh": {"w_um": RPPD_W_UM, "l_um": rlen(vb_sq), "r_tt_ohm": vb_sq * tt.rppd_ohm_per_sq},
        "vb_switch": {"w_um": VB_SWITCH_W_UM, "l_um": GATE_L_UM, "nf": 2},
        "vb_pulldown": {"w_um": VB_PULLDOWN_W_UM, "l_um": GATE_L_UM, "nf": 1},
        "tank_bias_reset": {"w_um": VB_PULLDOWN_W_UM, "l_um": GATE_L_UM, "nf": 1},
        "vref_diode": mos(vref_w, L_UM),
        "r_vref": {"w_um": RPPD_W_UM, "l_um": rlen(vref_sq), "r_tt_ohm": vref_sq * tt.rppd_ohm_per_sq},
        "chain": {"w_um": CHAIN_RPPD_W_UM, "l_um": rlen(chain_sq, CHAIN_RPPD_W_UM), "r_tt_ohm": CHAIN_UNIT_OHM,
                  "units_above_vmid": units[0], "units_vmid_to_vg": units[1], "units_below_vg": units[2]},
        "inject": mos(INJECT_W_UM, INJECT_L_UM), "pullup": mos(PULLUP_W_UM, PULLUP_L_UM),
        "sense": mos(SENSE_W_UM, L_UM),
        "gate_nmos": mos(GATE_NMOS_W_UM, GATE_L_UM), "gate_pmos": mos(GATE_PMOS_W_UM, GATE_L_UM),
        "switch_pmos": mos(SWITCH_PMOS_W_UM, GATE_L_UM),
        "source_switch": mos(SOURCE_SWITCH_W_UM, GATE_L_UM),
        "vref_v_tt": vref_tt, "detector_gain": vref_tt / REGULATED_AMPLITUDE_V,
        "pd_budget_ua": PD_BUDGET_A * 1e6,
    }
    out = {"sizes": sizes, "corners": figures, "flatness": flat, "unmet": unmet}
    if cross:
        out["crossings"] = {"combinations": len(cross), "figures": worse_than(figures, cross)}
    return out
