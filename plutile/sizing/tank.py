"""Tank sizing"""
import json
import math
import os
import tomllib

import numpy as np
from scipy.optimize import brentq

from plutile import cells
from plutile.model import spiral as spiral_model
from plutile.primitives import capcell
from plutile.sizing import devices

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEVICES_PATH = os.path.join(REPO, "design", "devices.json")
CROSSINGS_PATH = os.path.join(REPO, "design", "crossings_devices.json")
LIMITS_PATH = os.path.join(REPO, "signoff", "vco.limits.toml")

# ---- the specification's conditions (signoff/vco.limits.toml) --------------------
BAND_LO_HZ = 4.5e9                 # band row: "every frequency from 4.5 to 5.0 GHz"
BAND_HI_HZ = 5.0e9
BAND_CENTRE_HZ = 4.75e9            # band row: "the covered span around 4.75 GHz"
F_RATIO_HZ = 4.75e9                # varactor_range row: "both differential at 4.75 GHz"
C_LOAD_SIDE_F = 20e-15             # header: OUTP and OUTN each loaded with 20 fF to VSS
VTUNE_SPAN_V = (0.0, 1.2)          # header: Vtune swept over 0 to 1.2 V
CODES = tuple(range(8))            # codes 0 to 7
BITS = (1, 2, 4)                   # plan section 2: B0 x1, B1 x2, B2 x4 units, one capcell a bit

# ---- stated estimates and design choices (each used as it stands) ----------------
# The pair: provisional size of plutile/cells.py until the core sizing fixes it.
PAIR_W_UM = cells.PAIR["w_um"] * cells.PAIR["nf"]
# Its capacitances are read at one quiescent point, Id = 1 mA a side (the pair
# benches' point, about the regulated tail of 2 mA): in class C the gate swings
# through cut-off and strong inversion, and this is the average's stand-in.
PAIR_ID_HALF_A = 1e-3
# Cdec couples each gate to the opposite drain (plan section 2).  Provisional
# until the core sizing (plan section 4, step 4) sets it: 1 pF, about 25x the
# pair's gate capacitance, so the gate sees k = Cdec/(Cdec + Cgg) of the swing.
CDEC_F = 1e-12
# Wiring allowance on each tank node (design review V6): about 25 fF, the figure
# the review gives for the leads from the spiral to the pair, bank and
# varactors.  It is an estimate, not a run, and the first klayout-pex run of
# vco_tank replaces it.
WIRING_C_SIDE_F = 25e-15

# The spiral (plutile/primitives/spiral.py draws it through the kit's inductor3
# PCell, which enlarges a diameter under its minimum; the primitive measures the
# realised diameter in KLayout and refuses it).  The sizing holds to a region
# where the kit's minimum lies well inside: 2 turns (even counts only: the kit's
# LVS deck misreads odd counts; 4 turns at d >= 160 um, the least run through
# LVS, is above 4.5 nH in the model, far from 1.5-1.8 nH), 8 <= w <= 15 um
# (TopMetal2 stays under the 30 um slit width; the model has no proximity
# term, which grows with width, so the search stops at 15 um), s >= 2.1 um (the
# PCell's Smin), d >= 150 um (generous: the primitive, run under KLayout at
# w 15 um, s 2.1 um, 2 turns, measured the PCell's minimum as 133.03 um and
# refused d 130 um; narrower turns need less).
SPIRAL_TURNS = 2
SPIRAL_W_UM = (8.0, 15.0)
SPIRAL_S_MIN_UM = 2.1
SPIRAL_D_MIN_UM = 150.0
SPIRAL_L_NH = (1.5, 1.8)           # the plan's L window (section 2, amplitude window)
SEARCH_W_UM = tuple(8.0 + 0.5 * k for k in range(15))
SEARCH_S_UM = (2.1, 2.5, 3.0)
SEARCH_D_UM = tuple(150.0 + 2.0 * k for k in range(66))

# Band: each end reached with 3 % to spare at every corner on paper: 135 MHz
# below 4.5 GHz and 150 MHz above 5.0 GHz.  It must hold the estimates above
# (pair C at one bias point, wiring) and the trapezoidal rule's phase error of
# the tune bench (plan section 8: 0.19 % at 5 ps).
BAND_MARGIN_FRAC = 0.03
# Varactor range over the largest bank step: the locked row asks >= 1.2; the
# sizing asks 1.5 (25 % over it) for the MIM plate and wiring capacitance at
# the varactor gates that extraction adds and the models leave out.
VAR_TO_STEP_TARGET = 1.5
# Bank switch width from the on-state Q (thesis section 2.3.1: on, the unit is
# C/2 in series with R_on; eq. 1.27: 1/Q_tot = 1/Q_L + 1/Q_C): at the amplitude
# floor (slow, code 7) the bank's loss is held to a fifth of the spiral's, so
# Q_C of the bank >= 5 Q_L and the tank keeps 1/1.2 of the spiral's R_p.  A
# tenth cannot be had with the capcell's layout allowance below: the switch
# then grows until its own node C takes the bank's range and the band's top
# falls under 5.0 GHz at the slow corners, whatever the fixed C.
BANK_Q_OVER_QL = 5.0
R_MIM_OHM = 0.055                  # the kit's cap_cmim model: 55 mOhm in series with the plate
# Layout allowance of a bank unit, from the first extraction of the capcell
# (Magic RC, signoff run of 2026-12-23 at a 97.8 fF unit cap and a 51 um
# switch): each switch node carried 50 fF against the device table's 29.8 fF
# (stripes, buses and the top plate's stack; 0.39 fF a um of switch); each
# tank node 6.2 fF more to ground (the bottom plate and the port), which adds
# to C_on and C_off alike; and the via stacks and contacts 3.6 ohm in series
# with the on switch's 12.6 ohm.  The sizing carries them so that the unit it
# sizes is the one drawn; docs/capcell.md compares the two.
BANK_NODE_C_F_PER_UM = 0.39e-15
BANK_PLATE_C_SIDE_F = 6.2e-15
BANK_R_SERIES_OHM = 3.6
R_BIAS_OHM = 20e3                  # rppd from each switch node to the VMID inverter: 20 kOhm
RPPD_W_UM = 0.5                    # rppd width for the bias resistors
# Cc = 10 x the varactor's largest C: the series pair keeps (10/11)^2 = 83 % of
# the varactor's range at its top.
CC_OVER_CVAR = 10.0
R_GATE_OHM = 20e3                  # rppd from each varactor gate to its vg source
# The varactor's own loss is not in the device tables (a quasi-static MOS model
# carries no channel resistance either): stated, Q_var = 20 at 5 GHz as a fixed
# series R (Q falling as 1/f).  Eq. 1.29 of the thesis weighs it by the
# varactor's share of the tank's C: it takes 6 % of the tank's conductance at
# the floor (slow, code 7, most C) and up to 26 % at code 0, most C, where the
# varactors hold the largest share (design/vco.sizes.json, q_varactor).
Q_VAR_AT_5GHZ = 20.0
# Fingers as the device tables measured them (per-um figures hold for that finger):
# the switch in fingers of 3 um (sg13_lv_nmos, 30 um as 10), the varactor in
# fingers of 2 um at L 0.5 um (sg13_lv_pmos, 10 um as 5).
SWITCH_FINGER_W_UM = devices.NMOS_W_UM / devices.NMOS_NG
VAR_FINGER_W_UM = devices.VAR_W_UM / devices.VAR_NG
GRID_UM = 0.005                    # the kit's 5 nm grid
VMID_OVER_VDD = 0.5                # R4: the off switch's S/D at VDD/2 (thesis section 2.3.1)
# The VMID inverter of a bank unit drives only the two bias rppd and the switch's
# leakage, so it takes small devices: 0.5 um nmos, 1 um pmos, minimum length.
INV_NMOS_W_UM = 0.5
INV_PMOS_W_UM = 1.0
INV_L_UM = 0.13
# VB is VDD-referenced (R5; plan section 2).  VDD - VB = 0.66 V is the middle of
# the window that the core sizing finds over the corners and crossings
# (core.vb_window_v: saturation at the class-C peak current, and the pair's
# |Vgd| at the reference's upper spread); the pair's peak |Vgd| is
# (VDD - VB) + V_diff, so the stress row caps V_diff at 1.65 - 0.66 = 0.99 V.
VDD_MINUS_VB_V = 0.66


class TableError(ValueError):
    """A device table that is missing, garbled or outside what the sizing needs."""


# ---- the locked rows ----------------------------------------------------------------
class Bound:
    """One locked row's bound: margin() is the signed distance inside (>= 0 is met)."""

    def __init__(self, name, figure, lo=None, hi=None, unit=""):
        self.name, self.figure, self.lo, self.hi, self.unit = name, figure, lo, hi, unit

    def margin(self, value):
        m = math.inf
        if self.lo is not None:
            m = min(m, value - self.lo)
        if self.hi is not None:
            m = min(m, self.hi - value)
        return m

    def ok(self, value):
        return bool(self.margin(value) >= 0.0)

    def __repr__(self):
        return f"Bound({self.name}: {self.lo} <= {self.figure} <= {self.hi} {self.unit})"


def read_limits(path=LIMITS_PATH):
    """(corners {name: spec}, bounds {row name: Bound}) of the locked specification."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise TableError(f"{path}: the locked specification is missing") from None
    corners = {c["name"]: c for c in data.get("corner", [])}
    bounds = {}
    for row in data.get("spec", []):
        bounds[row["name"]] = Bound(row["name"], row["figure"], row.get("min"), row.get("max"),
                                    row.get("unit", ""))
    for need in ("band", "varactor_range", "supply_current", "amplitude", "device_stress"):
        if need not in bounds:
            raise TableError(f"{path}: no row {need!r}")
    band_about = next(r["about"] for r in data["spec"] if r["name"] == "band")
    if "4.5 to 5.0 GHz" not in band_about or "4.75 GHz" not in band_about:
        raise TableError(f"{path}: the band row no longer says 4.5 to 5.0 GHz around 4.75 GHz")
    return corners, bounds


CORNER_SPEC, BOUNDS = read_limits()


# ---- picks of a worst value -------------------------------------------------------------
def pick(values, worst):
    """(key, value) of the worst entry of {key: value}: worst = "min" or "max".

    The pick follows the value, never the position; equal values go to the
    first key in sorted order, so the result does not depend on insertion order.
    """
    if worst not in ("min", "max"):
        raise ValueError(f"worst={worst!r}: 'min' or 'max'")
    if not values:
        raise ValueError("pick from no values")
    sign = 1.0 if worst == "min" else -1.0
    key = min(sorted(values), key=lambda k: sign * values[k])
    return key, values[key]


# ---- the device tables ---------------------------------------------------------------------
def _load_raw(path, generator_prefix=None, corners=None):
    """The table as the device tables' own loader (plutile.sizing.devices.load) reads it.

    generator_prefix: what the file's generator key must begin with (default:
    the device tables' command); only the tests pass another, for their stub.
    corners: names that must be present (default: the locked five; () for none).
    """
    kwargs = {"corners": corners}
    if generator_prefix is not None:
        kwargs["generator_prefix"] = generator_prefix
    try:
        return devices.load(path, **kwargs)
    except devices.DeviceTableError as exc:
        raise TableError(str(exc)) from None


def _num(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path}: {where} = {value!r} is not a finite number")
    return float(value)


def _arr(path, where, value, n=None):
    if not isinstance(value, (list, tuple)) or not value:
        raise TableError(f"{path}: {where} is not a non-empty list")
    out = np.array([_num(path, f"{where}[{i}]", v) for i, v in enumerate(value)])
    if n is not None and len(out) != n:
        raise TableError(f"{path}: {where} holds {len(out)} values, its axis {n}")
    return out


def _get(path, d, where):
    node = d
    for key in where.split("."):
        if not isinstance(node, dict) or key not in node:
            raise TableError(f"{path}: no {where}")
        node = node[key]
    return node


class Corner:
    """One corner's tables, checked, with the interpolations the sizing uses."""

    def __init__(self, name, d, path):
        self.name, self.path = name, path
        g = lambda w: _get(path, d, w)  # noqa: E731
        self.process = g("process")
        self.vdd_v = _num(path, f"corners.{name}.vdd_v", g("vdd_v"))
        self.temp_c = _num(path, f"corners.{name}.temp_c", g("temp_c"))
        self.res, self.cap = g("res"), g("cap")
        p = f"corners.{name}.nmos"
        self.nmos_l_um = _num(path, f"{p}.l_um", g("nmos.l_um"))
        self.vgs_v = _arr(path, f"{p}.vgs_v", g("nmos.vgs_v"))
        n = len(self.vgs_v)
        if np.any(np.diff(self.vgs_v) <= 0):
            raise TableError(f"{path}: {p}.vgs_v is not increasing")
        self.nmos = {k: _arr(path, f"{p}.{k}", g(f"nmos.{k}"), n)
                     for k in ("id_a_per_um", "gm_s_per_um", "gds_s_per_um", "cgg_f_per_um",
                               "cgd_f_per_um", "cdb_f_per_um")}
        if np.any(np.diff(self.nmos["id_a_per_um"]) <= 0) or self.nmos["id_a_per_um"][0] < 0:
            raise TableError(f"{path}: {p}.id_a_per_um does not rise with vgs_v")
        self.ron_ohm_um = _num(path, f"corners.{name}.switch.ron_ohm_um", g("switch.ron_ohm_um"))
        self.coff_f_per_um = _num(path, f"corners.{name}.switch.coff_f_per_um", g("switch.coff_f_per_um"))
        v = f"corners.{name}.varactor"
        self.var_l_um = _num(path, f"{v}.l_um", g("varactor.l_um"))
        self.vtune_v = _arr(path, f"{v}.vtune_v", g("varactor.vtune_v"))
        if np.any(np.diff(self.vtune_v) <= 0):
            raise TableError(f"{path}: {v}.vtune_v is not increasing")
        if self.vtune_v[0] > VTUNE_SPAN_V[0] + 1e-9 or self.vtune_v[-1] < VTUNE_SPAN_V[1] - 1e-9 \
                or len(self.vtune_v) < 5:
            raise TableError(f"{path}: {v}.vtune_v must run 0 to 1.2 V in at least five points")
        self.var_vg_v = _arr(path, f"{v}.vg_v", g("varactor.vg_v"))
        cmap = g("varactor.c_f_per_um2")
        if not isinstance(cmap, dict):
            raise TableError(f"{path}: {v}.c_f_per_um2 is not a mapping of vg to curves")
        self.var_c = {}
        for key, curve in cmap.items():
            try:
                vg = float(key)
            except ValueError:
                raise TableError(f"{path}: {v}.c_f_per_um2 key {key!r} is not a gate voltage") from None
            c = _arr(path, f"{v}.c_f_per_um2[{key}]", curve, len(self.vtune_v))
            if np.any(c <= 0):
                raise TableError(f"{path}: {v}.c_f_per_um2[{key}] holds a capacitance <= 0")
            self.var_c[round(vg, 6)] = c
        for vg in self.var_vg_v:
            if round(float(vg), 6) not in self.var_c:
                raise TableError(f"{path}: {v}.c_f_per_um2 has no curve for vg {vg:g} V")
        self.cmim_f_per_um2 = _num(path, f"corners.{name}.cmim_f_per_um2", g("cmim_f_per_um2"))
        self.cmim_f_per_um = _num(path, f"corners.{name}.cmim_f_per_um", g("cmim_f_per_um"))
        self.rppd_ohm_per_sq = _num(path, f"corners.{name}.rppd_ohm_per_sq", g("rppd_ohm_per_sq"))
        for what, value in (("switch.ron_ohm_um", self.ron_ohm_um), ("switch.coff_f_per_um", self.coff_f_per_um),
                            ("cmim_f_per_um2", self.cmim_f_per_um2), ("rppd_ohm_per_sq", self.rppd_ohm_per_sq)):
            if value <= 0:
                raise TableError(f"{path}: corners.{name}.{what} = {value:g} must be > 0")

    # the nmos at a drain current per um (Vds = the table's, VDD/2)
    def nmos_at_id(self, id_a_per_um):
        ids = self.nmos["id_a_per_um"]
        if not ids[0] <= id_a_per_um <= ids[-1]:
            raise TableError(f"{self.path}: corners.{self.name}.nmos: {id_a_per_um:.4g} A/um lies outside the "
                             f"table's {ids[0]:.3g}..{ids[-1]:.3g} A/um")

        # look up a point asked before (the sizing asks the same few many times)
        cache = self.__dict__.setdefault("_at_id", {})
        if id_a_per_um not in cache:
            vgs = float(np.interp(math.log(id_a_per_um), np.log(np.maximum(ids, 1e-30)), self.vgs_v))
            out = {"vgs_v": vgs}
            for k, arr in self.nmos.items():
                out[k] = float(np.interp(vgs, self.vgs_v, arr))
            out["id_a_per_um"] = id_a_per_um
            cache[id_a_per_um] = out
        return dict(cache[id_a_per_um])

    def cmim_f(self, w_um, l_um):
        """cap_cmim of w x l: area and perimeter terms (the contract's two figures)."""
        return self.cmim_f_per_um2 * w_um * l_um + self.cmim_f_per_um * 2.0 * (w_um + l_um)

    def var_curve(self, vg_v):
        key = round(float(vg_v), 6)
        if key not in self.var_c:
            raise TableError(f"{self.path}: corners.{self.name}.varactor has no curve at vg {vg_v:g} V")
        return self.var_c[key]


def load_tables(path=DEVICES_PATH, locked=True, generator_prefix=None):
    """{corner name: Corner} from a device table.  locked=True: exactly the five
    locked corners with the conditions of the specification; locked=False: every
    corner the file holds (the crossings)."""
    data = _load_raw(path, generator_prefix, None if locked else ())
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise TableError(f"{path}: no corners")
    out = {}
    for name, d in sorted(data["corners"].items()):
        if not isinstance(d, dict):
            raise TableError(f"{path}: corners.{name} is not a table")
        out[name] = Corner(name, d, path)
    if locked:
        missing = sorted(set(CORNER_SPEC) - set(out))
        if missing:
            raise TableError(f"{path}: the locked corners {', '.join(missing)} are missing")
        for name, spec in CORNER_SPEC.items():
            c = out[name]
            want = (spec["process"], float(spec["vdd"]), float(spec["temp"]), spec.get("res", "typ"),
                    spec.get("cap", "typ"))
            got = (c.process, c.vdd_v, c.temp_c, c.res, c.cap)
            if want[0] != got[0] or abs(want[1] - got[1]) > 1e-9 or abs(want[2] - got[2]) > 1e-9 \
                    or want[3:] != got[3:]:
                raise TableError(f"{path}: corner {name} is {got}, the specification says {want}")
        out = {name: out[name] for name in CORNER_SPEC}
    return out


# ---- the spiral -------------------------------------------------------------------------------
def check_spiral(w_um, s_um, d_um, turns):
    """ValueError naming the parameter, its value and the bound, for a spiral the sizing refuses."""
    if turns != SPIRAL_TURNS:
        raise ValueError(f"turns={turns}: the sizing holds {SPIRAL_TURNS} turns (even only; "
                         "4 turns at the diameters run through LVS exceed 4.5 nH)")
    if not SPIRAL_W_UM[0] <= w_um <= SPIRAL_W_UM[1]:
        raise ValueError(f"w_um={w_um:g}: outside {SPIRAL_W_UM[0]:g}..{SPIRAL_W_UM[1]:g} um")
    if s_um < SPIRAL_S_MIN_UM:
        raise ValueError(f"s_um={s_um:g}: under the inductor3 PCell's minimum {SPIRAL_S_MIN_UM:g} um")
    if d_um < SPIRAL_D_MIN_UM:
        raise ValueError(f"d_um={d_um:g}: under {SPIRAL_D_MIN_UM:g} um, the least diameter the sizing "
                         "allows (the kit's minimum, which the primitive measures, lies below it)")
    return spiral_model.geometry(w_um, s_um, d_um, turns)


class Spiral:
    """The spiral's figures the sizing uses."""

    def __init__(self, w_um, s_um, d_um, turns, srf=True):
        self.geom = check_spiral(w_um, s_um, d_um, turns)
        # the winding's effective L at 5 GHz: the model's series network alone (shunt=0),
        # so that its shunt C is counted once, in the tank's C below
        self.l_h = spiral_model.l_q(5e9, 27.0, self.geom, shunt=False)[0]
        self.srf_hz = spiral_model.srf_hz(self.geom, 27.0) if srf else math.nan
        # its shunt C, differential: the C that resonates with the winding at its SRF
        self.c_self_f = 1.0 / ((2 * math.pi * self.srf_hz) ** 2 * self.l_h) if srf else math.nan
        # the sizing asks the same points many times over
        self._g_par = {}

    def g_par_s(self, f_hz, temp_c):
        """The spiral's parallel conductance at f (full model, shunt branches and TC)."""
        key = (f_hz, temp_c)
        if key not in self._g_par:
            self._g_par[key] = (1.0 / spiral_model.impedance(f_hz, temp_c, self.geom, shunt=True)).real
        return self._g_par[key]


def spiral_candidates():
    """Every geometry of the search with L_eff(5 GHz) inside SPIRAL_L_NH: [(geom, L_h)]."""
    out = []
    for w in SEARCH_W_UM:
        for s in SEARCH_S_UM:
            for d in SEARCH_D_UM:
                g = check_spiral(w, s, d, SPIRAL_TURNS)
                l_h = spiral_model.l_q(5e9, 27.0, g, shunt=False)[0]
                if SPIRAL_L_NH[0] * 1e-9 <= l_h <= SPIRAL_L_NH[1] * 1e-9:
                    out.append((g, l_h))
    return out


# ---- element admittances (differential, across OUTP-OUTN) -----------------------------------
def bank_unit_y(f_hz, c_mim_f, w_sw_um, ron_ohm_um, coff_f_per_um, r_bias_ohm, on, layout=True, plate=1.0):
    """Y of one unit cell cap - switch - cap (thesis section 2.3.1, figure 2.3).

    Each half: R_mim + cap, then the switch node with C_par = coff W to ground
    in parallel with the bias rppd.  On, the switch R_on = ron/W joins the two
    nodes and its middle is the differential zero (R_on/2 a half); off, the
    node's C_par is in series with the cap: C_off = C C_par/(C + C_par) a half.
    layout=True adds the capcell's layout allowance (BANK_NODE_C_F_PER_UM,
    BANK_PLATE_C_SIDE_F times `plate`, BANK_R_SERIES_OHM); False gives the devices alone.
    """
    w = 2 * math.pi * f_hz
    c_node = coff_f_per_um * w_sw_um + (BANK_NODE_C_F_PER_UM * w_sw_um if layout else 0.0)
    z_node = 1.0 / (1j * w * c_node + 1.0 / r_bias_ohm)
    if on:
        r_half = ron_ohm_um / w_sw_um / 2.0
        z_node = 1.0 / (1.0 / r_half + 1.0 / z_node)
    z_half = R_MIM_OHM + (BANK_R_SERIES_OHM / 2.0 if layout else 0.0) + 1.0 / (1j * w * c_mim_f) + z_node
    y = 1.0 / (2.0 * z_half)
    if layout:
        y += 1j * w * BANK_PLATE_C_SIDE_F * plate / 2.0
    return y


def cell_mim_f(table, cap_w_um, cap_l_um, units):
    """A unit's share of a bank cell's MIM: the C of the cell's drawn sides (capcell.weighted) over
    its units.  A cell of u units is taken as u units in parallel, each with this cap."""
    s = capcell.weighted(units, cap_w_um=cap_w_um, cap_l_um=cap_l_um)
    return table.cmim_f(s["cap_w_um"], s["cap_l_um"]) / units


def cell_plate_share(cap_w_um, cap_l_um, units):
    """A unit's share of a bank cell's plate allowance, in units of the unit cell's.

    Half of the unit's plate C is the top plate's fringe to the bottom plate and
    the rest the bottom plate's edge and its port (docs/capcell.md), so it goes
    with the MIM's perimeter, which grows 1.5 and 2 times at 2 and 4 units."""
    s = capcell.weighted(units, cap_w_um=cap_w_um, cap_l_um=cap_l_um)
    return (s["cap_w_um"] + s["cap_l_um"]) / (cap_w_um + cap_l_um) / units


def varactor_y(f_hz, c_var_f, cc_f, r_gate_ohm):
    """Y of the varactor pair: per side Cc, then the gate node (the varactor's C
    with its stated series R to VTUNE, in parallel with the gate rppd to vg)."""
    w = 2 * math.pi * f_hz
    r_var = 1.0 / (2 * math.pi * 5e9 * Q_VAR_AT_5GHZ * c_var_f)
    z_var = r_var + 1.0 / (1j * w * c_var_f)
    z_node = 1.0 / (1.0 / z_var + 1.0 / r_gate_ohm)
    z_side = R_MIM_OHM + 1.0 / (1j * w * cc_f) + z_node
    return 1.0 / (2.0 * z_side)


def pair_c_diff_f(corner, w_um=PAIR_W_UM, id_half_a=PAIR_ID_HALF_A, cdec_f=CDEC_F):
    """The pair's differential C.  Per side (OUTP = D1, and G2 through Cdec):
    Cdb; M1's Cgd to G1, which swings -k times OUTP, so (1 + k) Cgd; and through
    Cdec the gate G2 with Cgs + Cgb to ground and Cgd to OUTN, which draws
    Cdec (Cgg + Cgd)/(Cdec + Cgg) with k = (Cdec - Cgd)/(Cdec + Cgg).  For
    Cdec -> infinity this is Cdb + Cgg + 3 Cgd a side.  Returns (C_diff, k)."""
    n = corner.nmos_at_id(id_half_a / w_um)
    cgg, cgd, cdb = (n[k] * w_um for k in ("cgg_f_per_um", "cgd_f_per_um", "cdb_f_per_um"))
    k = (cdec_f - cgd) / (cdec_f + cgg)
    c_side = cdb + (1.0 + k) * cgd + cdec_f * (cgg + cgd) / (cdec_f + cgg)
    return c_side / 2.0, k


# ---- the sized tank -----------------------------------------------------------------------------
class Tank:
    """A sized tank; figures at a corner (a Corner) for a code and a vtune index."""

    def __init__(self, spiral, c_mim_f_typ, cap_w_um, cap_l_um, sw_w_um, sw_l_um, var_w_um, var_l_um, var_nf,
                 vg_v, cc_w_um, cc_l_um, r_bias_sq, r_gate_sq, cfix_side_um=0.0, pair_w_um=PAIR_W_UM,
                 cdec_f=CDEC_F):
        self.spiral = spiral
        self.cfix_side_um = cfix_side_um
        self.pair_w_um, self.cdec_f = pair_w_um, cdec_f
        # the rppd bias resistors in squares, drawn for R_BIAS_OHM and R_GATE_OHM at tt
        self.r_bias_sq, self.r_gate_sq = r_bias_sq, r_gate_sq
        self.cap_w_um, self.cap_l_um = cap_w_um, cap_l_um
        self.sw_w_um, self.sw_l_um = sw_w_um, sw_l_um
        self.var_w_um, self.var_l_um, self.var_nf = var_w_um, var_l_um, var_nf
        self.vg_v = vg_v
        self.cc_w_um, self.cc_l_um = cc_w_um, cc_l_um
        self.c_mim_f_typ = c_mim_f_typ

    @classmethod
    def from_sizes(cls, data, tt):
        """The Tank of a sizes file (design/vco.sizes.json) with the tt table for the unit cap's C."""
        s = data["sizes"]
        sp, unit, var = s["spiral"], s["bank"]["unit"], s["varactor"]
        spiral = Spiral(sp["w_um"], sp["s_um"], sp["d_um"], sp["turns"])
        cap = unit["cap_cmim"]
        return cls(spiral, tt.cmim_f(cap["w_um"], cap["l_um"]), cap["w_um"], cap["l_um"], unit["switch"]["w_um"],
                   unit["switch"]["l_um"], var["w_um"], var["l_um"], var["nf"], var["vg_v"], var["cc_cmim"]["w_um"],
                   var["cc_cmim"]["l_um"], unit["r_bias_rppd"]["l_um"] / unit["r_bias_rppd"]["w_um"],
                   var["r_gate_rppd"]["l_um"] / var["r_gate_rppd"]["w_um"], s["cfix"]["w_um"],
                   s["pair"]["w_um"], s["pair"]["cdec_ff"] * 1e-15)

    @property
    def sw_nf(self):
        return int(round(self.sw_w_um / SWITCH_FINGER_W_UM))

    @property
    def var_area_um2(self):
        return self.var_w_um * self.var_l_um * self.var_nf

    def c_fix_f(self, corner):
        """The fixed MIMs' differential C at a corner (0 without them)."""
        if self.cfix_side_um <= 0:
            return 0.0
        return CFIX_COUNT * corner.cmim_f(self.cfix_side_um, self.cfix_side_um)

    def y_fix(self, corner, f_hz):
        if self.cfix_side_um <= 0:
            return 0j
        w = 2 * math.pi * f_hz
        one = corner.cmim_f(self.cfix_side_um, self.cfix_side_um)
        return CFIX_COUNT / (R_MIM_OHM + 1.0 / (1j * w * one))

    def c_fixed_f(self, corner):
        """Differential C of the parts outside the tank's capacitors: pair, load, wiring, spiral."""
        c_pair, _ = pair_c_diff_f(corner, self.pair_w_um, cdec_f=self.cdec_f)
        return c_pair + C_LOAD_SIDE_F / 2 + WIRING_C_SIDE_F / 2 + self.spiral.c_self_f

    def y_cell(self, corner, f_hz, units, on, layout=True):
        """Y of the bank cell of `units` units: its units in parallel, each with its share of the drawn MIM."""
        c_mim = cell_mim_f(corner, self.cap_w_um, self.cap_l_um, units)
        plate = cell_plate_share(self.cap_w_um, self.cap_l_um, units)
        r_bias = self.r_bias_sq * corner.rppd_ohm_per_sq
        return units * bank_unit_y(f_hz, c_mim, self.sw_w_um, corner.ron_ohm_um, corner.coff_f_per_um,
                                   r_bias, on, layout, plate)

    def y_bank(self, corner, f_hz, code):
        return sum(self.y_cell(corner, f_hz, units, bool(code >> bit & 1)) for bit, units in enumerate(BITS))

    def c_var_side_f(self, corner, vt_index, diff_amp_v=0.0):
        """One varactor's C at a Vtune point: small-signal (diff_amp_v = 0), or its
        large-signal describing function at a differential amplitude."""
        curve = corner.var_curve(self.vg_v)
        if diff_amp_v <= 0:
            return curve[vt_index] * self.var_area_um2
        c_ss = curve[vt_index] * self.var_area_um2
        cc = corner.cmim_f(self.cc_w_um, self.cc_l_um)
        a = diff_amp_v / 2.0 * cc / (cc + c_ss)          # the gate's swing through the Cc divider
        return c_eff_f(corner.vtune_v, curve, corner.vtune_v[vt_index], a) * self.var_area_um2

    def y_var(self, corner, f_hz, vt_index, diff_amp_v=0.0):
        r_gate = self.r_gate_sq * corner.rppd_ohm_per_sq
        return varactor_y(f_hz, self.c_var_side_f(corner, vt_index, diff_amp_v),
                          corner.cmim_f(self.cc_w_um, self.cc_l_um), r_gate)

    def y_caps(self, corner, f_hz, code, vt_index, diff_amp_v=0.0):
        return (self.y_fix(corner, f_hz) + self.y_bank(corner, f_hz, code)
                + self.y_var(corner, f_hz, vt_index, diff_amp_v))

    def c_tank_f(self, corner, f_hz, code, vt_index, diff_amp_v=0.0):
        w = 2 * math.pi * f_hz
        return self.c_fixed_f(corner) + self.y_caps(corner, f_hz, code, vt_index, diff_amp_v).imag / w

    def f_hz(self, corner, code, vt_index, diff_amp_v=0.0):
        """f = 1/(2 pi sqrt(L C)), C taken at f itself (a fixed point; C moves little with f)."""
        f = BAND_CENTRE_HZ
        for _ in range(50):
            c = self.c_tank_f(corner, f, code, vt_index, diff_amp_v)
            f_new = 1.0 / (2 * math.pi * math.sqrt(self.spiral.l_h * c))
            if abs(f_new - f) < 1e-3:
                return f_new
            f = f_new
        return f

    def code_ranges_hz(self, corner, diff_amp_v=0.0):
        """{code: (f_min, f_max)} over the table's Vtune points (at least five, 0 to 1.2 V)."""
        out = {}
        for code in CODES:
            fs = [self.f_hz(corner, code, i, diff_amp_v) for i in range(len(corner.vtune_v))]
            out[code] = (min(fs), max(fs))
        return out

    def vtune_ends(self, corner):
        """(index of least C, index of most C) among the Vtune points."""
        cs = corner.var_curve(self.vg_v)
        return int(np.argmin(cs)), int(np.argmax(cs))

    def steps_f(self, corner, f_hz=F_RATIO_HZ):
        """{code: C(code + 1) - C(code)} of the bank, differential at f."""
        w = 2 * math.pi * f_hz
        c = [self.y_bank(corner, f_hz, code).imag / w for code in CODES]
        return {code: c[code + 1] - c[code] for code in CODES[:-1]}

    def var_range_f(self, corner, f_hz=F_RATIO_HZ, diff_amp_v=0.0):
        """The varactor pair's C range over Vtune, differential at f."""
        w = 2 * math.pi * f_hz
        c = [self.y_var(corner, f_hz, i, diff_amp_v).imag / w for i in range(len(corner.vtune_v))]
        return max(c) - min(c)

    def var_to_step(self, corner):
        _, step = pick(self.steps_f(corner), "max")
        return var_to_step(self.var_range_f(corner), step)


def c_eff_f(vtune_grid_v, c_curve, vtune_v, gate_amp_v, n=181):
    """Describing-function C of a nonlinear capacitor driven by gate_amp_v cos(theta):
    C_eff = (2/pi) int_0^pi C(v(theta)) sin^2(theta) dtheta (the fundamental current over
    omega times the amplitude).  The gate's swing moves Vgs as a Vtune shift of the
    opposite sign would, so C(v) is read from the curve at vtune - a cos(theta);
    past the table's 0-1.2 V the curve is held at its end value (an assumption; the
    curves level off at both ends, docs/sizing.md gives how far)."""
    theta = np.linspace(0.0, math.pi, n)
    c = np.interp(vtune_v - gate_amp_v * np.cos(theta), vtune_grid_v, c_curve)
    w = np.sin(theta) ** 2
    return float(np.trapezoid(c * w, theta) * 2.0 / math.pi)


def var_to_step(var_range_f, largest_step_f):
    """The varactor_range row's figure: range over the largest adjacent-code step."""
    if largest_step_f <= 0:
        raise ValueError(f"largest bank step {largest_step_f:g} F: must be > 0")
    return var_range_f / largest_step_f


# ---- band coverage ---------------------------------------------------------------------------
def covered_span_hz(code_ranges, centre_hz=BAND_CENTRE_HZ):
    """The connected union of the codes' ranges that holds the centre: (lo, hi).

    code_ranges: iterable of (f_min, f_max).  A centre no range holds gives the
    empty span (centre, centre).
    """
    spans = sorted((min(a, b), max(a, b)) for a, b in code_ranges)
    merged = []
    for lo, hi in spans:
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= centre_hz <= hi:
            return lo, hi
    return centre_hz, centre_hz


def cover_reach_hz(code_ranges):
    """(reach below 4.5 GHz, reach above 5.0 GHz) of the covered span; negative: a short end or a gap."""
    lo, hi = covered_span_hz(code_ranges)
    return BAND_LO_HZ - lo, hi - BAND_HI_HZ


def cover_margin_hz(code_ranges):
    """The band row's figure (tune.cover_margin_mhz, in Hz here): the lesser reach of the two ends."""
    return min(cover_reach_hz(code_ranges))


def band_ends_ok(code_ranges, margin_frac=0.0):
    """Both ends reached, each with margin_frac of its edge to spare (0: the locked row's bound)."""
    below, above = cover_reach_hz(code_ranges)
    return below >= margin_frac * BAND_LO_HZ and above >= margin_frac * BAND_HI_HZ


def codes_in_band(code_ranges):
    """How many codes' ranges reach into 4.5-5.0 GHz."""
    return sum(1 for lo, hi in code_ranges.values() if hi >= BAND_LO_HZ and lo <= BAND_HI_HZ)


def kvco_mhz_per_v(tank, corner):
    """{code: (mean, steepest)} tuning slope in MHz/V over the Vtune points.

    The mean is (f(1.2 V) - f(0 V))/1.2 V; the steepest is the largest
    magnitude between adjacent points, with its sign.  Negative: f falls as
    Vtune rises, because the inversion-mode varactor's C grows with Vtune."""
    vt = corner.vtune_v
    out = {}
    for code in CODES:
        f = [tank.f_hz(corner, code, i) for i in range(len(vt))]
        slopes = [(f[i + 1] - f[i]) / (vt[i + 1] - vt[i]) / 1e6 for i in range(len(vt) - 1)]
        mean = (f[-1] - f[0]) / (vt[-1] - vt[0]) / 1e6
        out[code] = {"mean": mean, "steepest": max(slopes, key=abs)}
    return out


def overlaps_hz(code_ranges):
    """{code: overlap of code's range with code + 1's} (negative: a gap): the top of the
    lower-lying range less the bottom of the higher-lying one."""
    r = dict(code_ranges) if isinstance(code_ranges, dict) else dict(enumerate(code_ranges))
    out = {}
    for c in sorted(r)[:-1]:
        low, high = sorted((r[c], r[c + 1]), key=lambda x: (min(x), max(x)))
        out[c] = max(low) - min(high)
    return out


# ---- the design procedure ----------------------------------------------------------------------------
def choose_vg(tables, v_ceiling_v=None, stress_v=None):
    """The varactor gate bias among the table's: C-V monotonic over Vtune at every corner,
    |Vgs| and |Vgb| under the stress bound with the ceiling swing, and the largest
    least-over-corners tuning ratio (C_max - C_min)/C_min.  Returns (vg, {vg: reason or ratio})."""
    stress_v = BOUNDS["device_stress"].hi if stress_v is None else stress_v
    v_ceiling_v = stress_v - VDD_MINUS_VB_V if v_ceiling_v is None else v_ceiling_v
    first = next(iter(tables.values()))
    tried = {}
    best = None
    for vg in sorted(float(v) for v in first.var_vg_v):
        ratios = []
        why = None
        for c in tables.values():
            curve = c.var_curve(vg)
            d = np.diff(curve)
            if not (np.all(d >= 0) or np.all(d <= 0)):
                why = f"C-V not monotonic at {c.name}"
                break
            swing = v_ceiling_v / 2.0
            vgs_peak = max(abs(vg + sgn * swing - vt) for sgn in (-1, 1) for vt in VTUNE_SPAN_V)
            vgb_peak = max(abs(vg + sgn * swing - c.vdd_v) for sgn in (-1, 1))
            if max(vgs_peak, vgb_peak) > stress_v:
                why = f"|Vgs| or |Vgb| {max(vgs_peak, vgb_peak):.3g} V > {stress_v:g} V at {c.name}"
                break
            ratios.append((curve.max() - curve.min()) / curve.min())
        if why:
            tried[vg] = why
            continue
        tried[vg] = min(ratios)
        if best is None or min(ratios) > tried[best] + 1e-12:
            best = vg
    if best is None:
        raise TableError(f"no varactor gate bias is usable: {tried}")
    return best, tried


def _round_up(x, grid=GRID_UM):
    return math.ceil(x / grid - 1e-9) * grid


def _square_cap(corner, c_f):
    """Side of a square cap_cmim of c_f at a corner's area and perimeter figures, on the grid (rounded up)."""
    a, p = corner.cmim_f_per_um2, corner.cmim_f_per_um
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c_f)) / (2 * a)     # a s^2 + 4 p s = C
    return _round_up(side)


class Infeasible(Exception):
    pass


# ---- the fixed capacitor (design review R14; thesis section 2.3.1, figure 2.1) ----------------
# Drawn as two equal cap_cmim in antiparallel across OUTP-OUTN, so that each
# node carries one top and one bottom plate and the tank stays symmetric.
CFIX_COUNT = 2


def cfix_window_hz():
    """(least, most) allowed for the least reach above 5.0 GHz over the corners:
    one band margin to two."""
    m = BAND_MARGIN_FRAC * BAND_HI_HZ
    return m, 2.0 * m


def least_reach_above_hz(tank, tables):
    """(corner, least over the corners of the covered span's reach above 5.0 GHz)."""
    return pick({c.name: cover_reach_hz(tank.code_ranges_hz(c).values())[1] for c in tables.values()}, "min")


def check_cfix(tank, tables):
    """ValueError naming the fixed C when the least reach above 5.0 GHz lies outside its window."""
    lo, hi = cfix_window_hz()
    corner, reach = least_reach_above_hz(tank, tables)
    if not lo <= reach <= hi:
        raise ValueError(f"cfix={tank.c_fix_f(tables['tt']) * 1e15:.4g} fF: least reach above 5.0 GHz "
                         f"{reach / 1e6:.4g} MHz ({corner}) lies outside {lo / 1e6:.4g}..{hi / 1e6:.4g} MHz")
    return corner, reach


def design_with_cfix(tables, spiral, f_floor_hz=4.2e9, pair_w_um=PAIR_W_UM, cdec_f=CDEC_F):
    """Size the bank and varactor around a fixed C chosen for the top of the band.

    The fixed C is searched on its square MIM's side so that the least reach
    above 5.0 GHz comes to the middle of its window; the bank is re-sized at
    each step, because a larger fixed C lets a smaller bank reach the bottom.
    Returns (Tank, notes)."""
    lo, hi = cfix_window_hz()
    target = 0.5 * (lo + hi)

    def reach(side_um):
        # a bank that cannot reach the bottom with this little fixed C counts as a top too high
        try:
            tank, notes = design_for_spiral(tables, spiral, f_floor_hz, side_um, pair_w_um, cdec_f)
        except Infeasible:
            return math.inf, None, None
        return least_reach_above_hz(tank, tables)[1], tank, notes

    r0, tank, notes = reach(0.0)
    if r0 < lo:
        raise Infeasible(f"the band's top reaches only {r0 / 1e6:.4g} MHz past 5.0 GHz without a fixed C")
    side = 0.0
    if r0 > hi:
        a, b = 0.0, 4.0
        while reach(b)[0] > target:
            a, b = b, 1.5 * b
            if b > 400.0:
                raise Infeasible("no fixed MIM under 400 um square brings the top of the band down")
        side = _round_up(brentq(lambda x: min(reach(x)[0], 1e12) - target, a, b, xtol=GRID_UM))
        _, tank, notes = reach(side)
        if tank is None:
            raise Infeasible(f"the bank cannot reach the bottom with {side:g} um fixed MIMs")
    corner, reach_hz = check_cfix(tank, tables)
    notes = dict(notes, cfix_side_um=side, cfix_reach_free_hz=min(r0, 1e12), cfix_reach_hz=reach_hz,
                 cfix_reach_corner=corner)
    return tank, notes


def design_for_spiral(tables, spiral, f_floor_hz=4.2e9, cfix_side_um=0.0, pair_w_um=PAIR_W_UM, cdec_f=CDEC_F):
    """Size bank and varactor for a spiral and a fixed C (two square MIMs of cfix_side_um).
    Returns (Tank, notes)."""
    tt, slow = tables["tt"], tables["slow"]
    vg, vg_tried = choose_vg(tables)
    var_l_um = tt.var_l_um
    r_bias_sq = _round_up(R_BIAS_OHM / tt.rppd_ohm_per_sq * RPPD_W_UM) / RPPD_W_UM
    r_gate_sq = _round_up(R_GATE_OHM / tt.rppd_ohm_per_sq * RPPD_W_UM) / RPPD_W_UM
    cap_grid_tank = None
    for _ in range(6):
        # switch width from the on-state Q (eq. 1.27 with section 2.3.1's R_on):
        # at slow, code 7, f_floor the bank's loss is the spiral's over BANK_Q_OVER_QL.
        g_l = spiral.g_par_s(f_floor_hz, slow.temp_c)

        def switch_w(side):
            c_mims = [cell_mim_f(tt, side, side, units) for units in BITS]
            plates = [cell_plate_share(side, side, units) for units in BITS]
            c_mim_f = c_mims[0]

            def excess(w_um):
                y = sum(units * bank_unit_y(f_floor_hz, c, w_um, slow.ron_ohm_um, slow.coff_f_per_um,
                                            math.inf, True, plate)
                        for units, c, plate in zip(BITS, c_mims, plates))
                return y.real - g_l / BANK_Q_OVER_QL
            # the loss peaks where R_on/2 meets the cap's reactance (Q_on near 1); a switch
            # starts wider than that, where the loss falls as the width grows
            w_lo = slow.ron_ohm_um * 2 * math.pi * f_floor_hz * c_mim_f
            if excess(w_lo) <= 0:
                return w_lo
            w_hi = w_lo
            while excess(w_hi) > 0:
                w_hi *= 2.0
                if w_hi > 1e6:
                    raise Infeasible(f"no switch holds the bank's loss to the target with {c_mim_f * 1e15:.4g} fF "
                                     "caps (their own series R exceeds it)")
            return brentq(excess, w_lo, w_hi, xtol=1e-6)

        def build(c_mim_typ_f):
            side = _square_cap(tt, c_mim_typ_f)
            w_sw = SWITCH_FINGER_W_UM * math.ceil(switch_w(side) / SWITCH_FINGER_W_UM - 1e-9)
            t = Tank(spiral, tt.cmim_f(side, side), side, side, w_sw, tt.nmos_l_um, VAR_FINGER_W_UM, var_l_um,
                     1, vg, 1.0, 1.0, r_bias_sq, r_gate_sq, cfix_side_um, pair_w_um, cdec_f)
            # varactor: the ratio target at every corner (section 2.3.2: its range a little
            # more than the bank step), Cc = CC_OVER_CVAR x its largest C; the range grows
            # nearly in proportion to the area, so a few rescalings settle it
            area_um2 = 1.0
            for _ in range(30):
                t.var_nf = area_um2 / (VAR_FINGER_W_UM * var_l_um)
                cmax = max(c.var_curve(vg).max() for c in tables.values()) * area_um2
                t.cc_w_um = t.cc_l_um = math.sqrt(CC_OVER_CVAR * cmax / tt.cmim_f_per_um2)
                worst = min(t.var_to_step(c) for c in tables.values())
                if abs(worst / VAR_TO_STEP_TARGET - 1) < 1e-9:
                    break
                area_um2 *= VAR_TO_STEP_TARGET / worst
            return t

        def bottom_excess(c_mim_typ_f):
            t = build(c_mim_typ_f)
            worst = min(BAND_LO_HZ - min(t.f_hz(c, 7, i) for i in range(len(c.vtune_v)))
                        for c in tables.values())
            return worst - BAND_MARGIN_FRAC * BAND_LO_HZ

        # the least unit cap that reaches the bottom of the band with its margin at every corner
        hi_f = 10e-15
        while True:
            try:
                if bottom_excess(hi_f) >= 0:
                    break
            except Infeasible:
                raise Infeasible(f"the bank cannot reach {BAND_LO_HZ / 1e9:g} GHz less the margin: at "
                                 f"{hi_f * 1e15:.4g} fF units its switch cannot meet the Q target") from None
            hi_f *= 1.25
        c_unit = brentq(bottom_excess, hi_f / 1.25, hi_f, xtol=1e-19) if hi_f > 10e-15 else hi_f
        t = build(c_unit)
        # on the grid: cap side rounded up (already); varactor fingers rounded up; Cc rounded up
        nf = math.ceil(t.var_nf - 1e-9)
        cmax = max(c.var_curve(vg).max() for c in tables.values()) * VAR_FINGER_W_UM * var_l_um * nf
        cc_side = _round_up(math.sqrt(CC_OVER_CVAR * cmax / tt.cmim_f_per_um2))
        cap_grid_tank = Tank(spiral, t.c_mim_f_typ, t.cap_w_um, t.cap_l_um, t.sw_w_um, t.sw_l_um, VAR_FINGER_W_UM,
                             var_l_um, nf, vg, cc_side, cc_side, r_bias_sq, r_gate_sq, cfix_side_um, pair_w_um, cdec_f)
        lo_idx = {c.name: cap_grid_tank.vtune_ends(c)[1] for c in tables.values()}
        f_new = cap_grid_tank.f_hz(slow, 7, lo_idx["slow"])
        if abs(f_new - f_floor_hz) < 1e3:
            break
        f_floor_hz = f_new
    return cap_grid_tank, {"vg_tried": vg_tried, "f_floor_hz": f_floor_hz}


def band_figures(tank, corner, diff_amp_v=0.0):
    """The band at a corner: code ranges, reaches, margin, overlaps, var_to_step.

    diff_amp_v > 0: the varactors at their large-signal C at that differential
    amplitude (c_eff_f); the bank and the pair stay small-signal."""
    ranges = tank.code_ranges_hz(corner, diff_amp_v)
    below, above = cover_reach_hz(ranges.values())
    steps = tank.steps_f(corner)
    step_code, step = pick(steps, "max")
    var_range = tank.var_range_f(corner, F_RATIO_HZ, diff_amp_v)
    return {"codes": ranges, "reach_below_hz": below, "reach_above_hz": above,
            "cover_margin_hz": min(below, above), "overlaps_hz": overlaps_hz(ranges),
            "var_range_f": var_range, "largest_step_f": step, "largest_step_code": step_code,
            "var_to_step": var_to_step(var_range, step)}


def size_tank(tables, pair_w_um=PAIR_W_UM, cdec_f=CDEC_F):
    """Pick the spiral for R_p at the amplitude floor and size the tank around it.

    The candidates (L_eff at 5 GHz in 1.5-1.8 nH) are ranked by the spiral's own
    parallel resistance at slow (85 C, its TC) at the floor frequency (slow,
    code 7, most C), which the bank's Q target (a fixed fraction of the spiral's
    loss) and the varactor's small share leave in the same order for the tank.
    The first candidate whose band closes with its margin at every corner is
    taken; the floor frequency is re-estimated from that design and the ranking
    repeated until it settles.
    """
    cands = spiral_candidates()
    if not cands:
        raise Infeasible("no spiral of the search lies in the L window")
    f_floor = 4.2e9
    slow = tables["slow"]
    chosen = None
    for _ in range(4):
        ranked = sorted(cands, key=lambda gl: (-_rp_spiral(gl[0], f_floor, slow.temp_c),
                                               gl[0].d_um, gl[0].w_um, gl[0].s_um))
        pick_tank = None
        tried = []
        for geom, _ in ranked:
            sp = Spiral(*geom)
            try:
                tank, notes = design_with_cfix(tables, sp, f_floor, pair_w_um, cdec_f)
            except Infeasible as exc:
                tried.append((geom, str(exc)))
                continue
            figs = {c.name: band_figures(tank, c) for c in tables.values()}
            above = min(f["reach_above_hz"] for f in figs.values())
            if above >= BAND_MARGIN_FRAC * BAND_HI_HZ:
                pick_tank = (tank, notes, figs)
                break
            tried.append((geom, f"reach above 5.0 GHz {above / 1e6:.1f} MHz < target"))
            if len(tried) > 40:
                break
        if pick_tank is None:
            raise Infeasible(f"no spiral closes the band with its margin; tried {tried[:5]} ...")
        same = chosen is not None and chosen[0].spiral.geom == pick_tank[0].spiral.geom
        chosen = pick_tank
        if same:
            break
        f_floor = pick_tank[1]["f_floor_hz"]
    return chosen


def _rp_spiral(geom, f_hz, temp_c):
    return 1.0 / (1.0 / spiral_model.impedance(f_hz, temp_c, geom, shunt=True)).real


def dump_json(obj):
    """JSON text with sorted keys and every float at 6 significant figures."""
    def fix(x):
        if isinstance(x, float):
            if not math.isfinite(x):
                return repr(x)
            return float(f"{x:.6g}")
        if isinstance(x, dict):
            return {str(k): fix(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [fix(v) for v in x]
        if isinstance(x, (np.floating,)):
            return fix(float(x))
        if isinstance(x, (np.integer,)):
            return int(x)
        return x
    return json.dumps(fix(obj), indent=1, sort_keys=True) + "\n"
