"""The differential spiral's lumped pi model, stated in code.

The device is the kit's inductor3 (the convention of its PCell and LVS deck):
an octagonal symmetric spiral, w = turn width, s = turn spacing, d = inner
diameter across flats, nr_r = turns (>= 2), outer diameter
d_out = d + 2*nr_r*w + 2*(nr_r - 1)*s.  Turns on TopMetal2; the crossunders and
the LA/LB leads on TopMetal1; the centre tap LC on TopMetal2.

The network (the same in Python and in the SPICE file), per half:

    LA -- R_tm2_a -- R_tm1_a -- R_via_a -- L_lead_a -- L_half_a -- LC
    LB -- R_tm2_b -- R_tm1_b -- R_via_b -- L_lead_b -- L_half_b -- LC
    K_half couples the two halves, K_lead the two leads;
    at LA and at LB: C_ox to an inner node, then R_si || C_si to sub.

Every element value is an expression of the subcircuit parameters w, s, d
(metres, as SPICE gives them) and nr_r, written once below (EXPRESSIONS) and
both evaluated here and rendered into models/inductor3.lib as .param lines, so
the two cannot drift.  Series resistances are evaluated at one model frequency
F_MODEL_HZ (a SPICE resistor has one value): the network's R is the 5 GHz R at
every frequency, and figures at 4 and 6 GHz carry that.

Sources (cited by title and section at each expression):
  "SG13G2 Process Specification" (Rev. 1.2): sections 1.1, 2.13, 2.14, 2.16;
  S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee, "Simple accurate
    expressions for planar spiral inductances", IEEE JSSC 1999;
  C. P. Yue, S. S. Wong, "Physical modeling of spiral inductors on silicon",
    IEEE Trans. Electron Devices 2000;
  H. M. Greenhouse, "Design of planar rectangular microelectronic inductors",
    IEEE Trans. Parts, Hybrids, and Packaging 1974;
  T. Sakurai, K. Tamaru, "Simple formulas for two- and three-dimensional
    capacitances", IEEE Trans. Electron Devices 1983.

Usage:
  python -m plutile.model.spiral lib [PATH]        write the SPICE library
                                                   (default models/inductor3.lib)
  python -m plutile.model.spiral shunt-elements CELL [LA LC LB SUB]
                                                   the spiral's shunt branches as
                                                   explicit element lines
  python -m plutile.model.spiral figures [CELL]    the model's figures
"""
import cmath
import functools
import math
import os
import sys
from collections import namedtuple

import numpy as np
from scipy.optimize import brentq

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIB_PATH = os.path.join(REPO, "models", "inductor3.lib")
GENERATOR = "python -m plutile.model.spiral lib"

# ---- physical constants ------------------------------------------------------
MU0_H_M = 4e-7 * math.pi           # vacuum permeability (the 2019 SI value differs by 1e-10)
EPS0_F_M = 8.8541878128e-12        # vacuum permittivity

# ---- process data: "SG13G2 Process Specification", Rev. 1.2 -------------------
RSH_TM2_OHM = 0.011                # 2.13, row RSTM2: TopMetal2 sheet 11 mOhm/sq typ (7.5-14.5)
RSH_TM1_OHM = 0.018                # 2.13, row RSTM1: TopMetal1 sheet 18 mOhm/sq typ (15-21)
TC1_TM2_PER_K = 3800e-6            # 2.13, row TC1RSTM2 (TopMetal2 sheet resistance TC): 3800 ppm/K
TC1_TM1_PER_K = 3700e-6            # 2.13, row TC1RSTM1 (TopMetal1 sheet resistance TC): 3700 ppm/K
T_NOM_C = 27.0                     # 1.2: parameters measured at T0 = 27 C; note A.af: R(T) = R(T0)[1 + TC1 (T - T0) + ...]
T_TM2_M = 3000e-9                  # 2.16, row TTM2
T_TM1_M = 2000e-9                  # 2.16, row TTM1
R_TV2_OHM = 1.1                    # 2.14, row RTV2: TopVia2 1.1 Ohm per via typ (0.5-2.2)
RHO_SUB_OHM_M = 0.50               # 2.13, row RSBLK: substrate 50 Ohm cm typ (37.5-62.5)
EPS_R_OX = 4.1                     # 1.1, Fig. 1.1.1: every inter-metal oxide eR = 4.1 +- 0.1
EPS_R_SI = 11.9                    # 1.1, Fig. 1.1.2: silicon eR = 11.9

# The dielectric between TopMetal2 and the silicon surface.  The kit's inductor
# PCell blocks every metal fill, Activ and PWell under the spiral, so each metal
# level is oxide there and field oxide lies on the silicon.  Thicknesses: section
# 2.16 (TILTM2 ... TILD0, TMET1..5, TTM1, TSTI); TILD0 at the effective 620 nm
# that section 1.1 (remark under Fig. 1.1.2) gives for the oxide-nitride ILD0 at
# eR 4.1; the field oxide (400 nm, eR 3.95 in Fig. 1.1.2) scaled to eR 4.1.
OXIDE_STACK_NM = (
    ("TILTM2", 2800.0, EPS_R_OX), ("TTM1", 2000.0, EPS_R_OX), ("TILDTM1", 850.0, EPS_R_OX),
    ("TMET5", 490.0, EPS_R_OX), ("TILD4", 540.0, EPS_R_OX), ("TMET4", 490.0, EPS_R_OX),
    ("TILD3", 540.0, EPS_R_OX), ("TMET3", 490.0, EPS_R_OX), ("TILD2", 540.0, EPS_R_OX),
    ("TMET2", 490.0, EPS_R_OX), ("TILD1", 540.0, EPS_R_OX), ("TMET1", 420.0, EPS_R_OX),
    ("TILD0 (effective)", 620.0, EPS_R_OX), ("TSTI", 400.0, 3.95),
)
H_TM2_M = sum(t * EPS_R_OX / er for _, t, er in OXIDE_STACK_NM) * 1e-9      # 11.23 um at eR 4.1
H_TM1_M = H_TM2_M - (2800.0 + 2000.0) * 1e-9                                # less TILTM2 and TTM1

# ---- the kit PCell's drawing conventions (SG13_dev inductor3) -----------------
# Its IND marker lies 30 um outside the outer turn and the LA/LB pins sit on the
# marker's edge; each TopMetal1 lead runs from there under the outer turns to the
# innermost turn's via array.  Its via arrays hold nv x nv TopVia2 with
# nv = round((w_um + 0.06)/1.96 - 0.5); here floor((w_um + 0.06)/1.96), which
# differs from the kit's round-half-to-even only at exact ties.
LEAD_MARGIN_M = 30e-6

F_MODEL_HZ = 5e9                   # the frequency the series R is evaluated at

# Mohan et al., section "Expression based on current sheet approximation",
# table of coefficients, octagonal row.
MOHAN_OCT = (1.07, 2.29, 0.00, 0.19)
PERIM_PER_DIAM = 8.0 * math.tan(math.pi / 8.0)   # octagon perimeter / across-flats diameter
OCT_AREA_PER_DIAM2 = 2.0 * (math.sqrt(2.0) - 1.0)  # octagon area / (across flats)^2
SQRT2 = math.sqrt(2.0)


def _f(x):
    return repr(float(x))


# ---- the model: (name, expression, why) -----------------------------------------
# Expressions use + - * / ( ), numbers, earlier names, the inputs w s d (m) and
# nr_r, and the functions sqrt exp ln floor max pow: the same text is Python and
# SPICE (ngspice .param).
C1, C2, C3, C4 = (_f(c) for c in MOHAN_OCT)
MU0 = _f(MU0_H_M)
EXPRESSIONS = (
    # geometry (the convention stated in the module docstring)
    ("d_out_m", "d + 2*nr_r*w + 2*(nr_r - 1)*s", "outer diameter across flats"),
    ("d_avg_m", "(d + d_out_m)/2", "Mohan et al., current-sheet section: d_avg"),
    ("fill", "(d_out_m - d)/(d_out_m + d)", "Mohan et al., current-sheet section: fill ratio rho"),
    # inductance of the winding, LA to LB
    ("l_total_h", f"{MU0}*nr_r*nr_r*d_avg_m*{C1}/2*(ln({C2}/fill) + {C3}*fill + {C4}*fill*fill)",
     "Mohan et al., current-sheet expression L = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2), "
     "octagonal coefficients; n = nr_r: LA to LB the path runs once round every turn"),
    # the halves: at any angle a half holds the conductors of every other turn
    # position, so it is taken as a spiral of nr_r/2 turns of width w at pitch
    # 2 (w + s) (radial extent (nr_r - 1) w + (nr_r - 2) s) about the same mean
    # diameter.  Assumption, stated: L_half is the current-sheet expression for
    # it, and k follows from L = 2 L_half (1 + k).  For nr_r = 2 each half is one
    # loop of width w (inner half turn, crossing, outer half turn).  k sets only
    # the common mode: the differential L of the winding is l_total_h whatever
    # k is.  A Neumann sum over the drawn halves would measure it.
    ("fill_half", "((nr_r - 1)*w + (nr_r - 2)*s)/d_avg_m", "fill ratio of one half"),
    ("l_half_h", f"{MU0}*(nr_r/2)*(nr_r/2)*d_avg_m*{C1}/2*(ln({C2}/fill_half) + {C3}*fill_half"
                 f" + {C4}*fill_half*fill_half)",
     "Mohan et al., current-sheet expression for one half (nr_r/2 turns)"),
    ("k_halves", "l_total_h/(2*l_half_h) - 1", "from L = 2 L_half (1 + k)"),
    # lengths.  Turn i (1 = innermost) has mean across-flats diameter
    # d + (2i - 1) w + 2 (i - 1) s; the sum over the turns is
    # nr_r d + nr_r^2 w + nr_r (nr_r - 1) s.
    ("l_turns_m", f"{_f(PERIM_PER_DIAM)}*(nr_r*d + nr_r*nr_r*w + nr_r*(nr_r - 1)*s)",
     "octagon perimeter 8 tan(pi/8) D at each turn's mean diameter, summed"),
    # A symmetric spiral swaps its halves once between each pair of adjacent
    # turns: nr_r - 1 crossings, each with one TopMetal1 crossunder.  Its length
    # between the via arrays' centres, read from the kit PCell's crossing (a
    # 45-degree jog of one pitch w + s between stubs reaching x_via + w/2 on
    # either side, x_via = w/sqrt2 + s/2 + s tan(pi/8)):
    # 2 x_via + w + (sqrt2 - 1)(w + s) = 2 sqrt2 w + (3 sqrt2 - 2) s.
    ("n_cross", "nr_r - 1", "crossings of a symmetric spiral"),
    ("l_cross_m", f"{_f(2 * SQRT2)}*w + {_f(3 * SQRT2 - 2)}*s", "one crossunder, via centre to via centre"),
    # TopMetal2 carries the turns less the spans the crossunders take over and
    # the innermost turn's opening for the leads (w + 2 s wide in the kit's
    # 2-turn drawing).
    ("l_tm2_m", "l_turns_m - n_cross*l_cross_m - (w + 2*s)", "TopMetal2 length of the turns"),
    ("l_lead_m", f"{_f(LEAD_MARGIN_M)} + (nr_r - 1)*(w + s) + w/2",
     "one TopMetal1 lead: pin at the IND edge to the innermost turn's via array (kit PCell)"),
    # DC resistance: sheet resistance times squares (process specification 2.13)
    ("r_tm2_dc_ohm", f"{_f(RSH_TM2_OHM)}*l_tm2_m/w", "TopMetal2 turns at RSTM2"),
    ("r_cross_dc_ohm", f"{_f(RSH_TM1_OHM)}*n_cross*l_cross_m/w", "TopMetal1 crossunders at RSTM1"),
    ("r_lead_dc_ohm", f"{_f(RSH_TM1_OHM)}*2*l_lead_m/w", "both TopMetal1 leads at RSTM1"),
    ("r_tm1_dc_ohm", "r_cross_dc_ohm + r_lead_dc_ohm", "all TopMetal1"),
    # TopVia2: nv x nv vias at each of 2 lead connections and 2 per crossing
    ("n_via", "max(1, floor((w*1e6 + 0.06)/1.96))", "TopVia2 per side of a kit PCell via array"),
    ("r_via_ohm", f"2*nr_r*{_f(R_TV2_OHM)}/(n_via*n_via)",
     "2 nr_r via arrays in series LA to LB, RTV2 per via (process specification 2.14)"),
    # skin effect, Yue and Wong, physical-model section: R = rho l/(w delta
    # (1 - exp(-t/delta))), delta = sqrt(rho/(pi f mu0)); rho = sheet x thickness.
    ("delta_tm2_m", f"sqrt({_f(RSH_TM2_OHM * T_TM2_M)}/({_f(math.pi * F_MODEL_HZ)}*{MU0}))",
     "TopMetal2 skin depth at F_MODEL_HZ"),
    ("x_tm2", f"{_f(T_TM2_M)}/delta_tm2_m", "TopMetal2 thickness over skin depth"),
    ("skin_tm2", "x_tm2/(1 - exp(-x_tm2))", "R_ac/R_dc = (t/delta)/(1 - exp(-t/delta))"),
    ("delta_tm1_m", f"sqrt({_f(RSH_TM1_OHM * T_TM1_M)}/({_f(math.pi * F_MODEL_HZ)}*{MU0}))",
     "TopMetal1 skin depth at F_MODEL_HZ"),
    ("x_tm1", f"{_f(T_TM1_M)}/delta_tm1_m", "TopMetal1 thickness over skin depth"),
    ("skin_tm1", "x_tm1/(1 - exp(-x_tm1))", "R_ac/R_dc for TopMetal1"),
    # Temperature: R(T) = R(27 C) (1 + tc1 (T - 27)), the first-order form of
    # note A.af of the process specification, which ngspice applies to a
    # resistor's tc1 with tnom 27 C.  Skin depth's own temperature dependence
    # is NOT small at 5 GHz: delta grows as sqrt(rho), so d ln R_ac / d ln rho
    # = 1 - (1/2)(1 - x/(e^x - 1)) with x = t/delta, 0.63 for TopMetal2 (x 2.3)
    # and 0.72 for TopMetal1 (x 1.5).  It is kept, to first order, by giving
    # each metal resistor the effective tc1 = TC1 (1/2 + (1/2) x/(e^x - 1));
    # against the skin expression with rho(T) this first-order form is within
    # 1 % of R at -40 and 85 C (a test compares them).  The specification
    # gives no TC for TopVia2; the vias take TopMetal1's TC1 (an assumption).
    ("tc_tm2", f"{_f(TC1_TM2_PER_K)}*(0.5 + 0.5*x_tm2/(exp(x_tm2) - 1))", "TopMetal2, TC1RSTM2 with skin"),
    ("tc_tm1", f"{_f(TC1_TM1_PER_K)}*(0.5 + 0.5*x_tm1/(exp(x_tm1) - 1))", "TopMetal1, TC1RSTM1 with skin"),
    ("tc_via", f"{_f(TC1_TM1_PER_K)}", "TopVia2: TopMetal1's TC1 assumed"),
    ("r_tm2_half_ohm", "r_tm2_dc_ohm*skin_tm2/2", "half the TopMetal2 R at F_MODEL_HZ, 27 C"),
    ("r_tm1_half_ohm", "r_tm1_dc_ohm*skin_tm1/2", "half the TopMetal1 R at F_MODEL_HZ, 27 C"),
    ("r_via_half_ohm", "r_via_ohm/2", "half the TopVia2 R, no skin factor (a 0.9 um via is under two skin depths across)"),
    # the leads' partial inductances, Greenhouse, self-inductance of a straight
    # rectangular conductor L = (mu0/2pi) l (ln(2l/(w+t)) + 0.50049 + (w+t)/(3l))
    # and mutual of two parallel conductors M = (mu0/2pi) l (ln(l/p +
    # sqrt(1 + l^2/p^2)) - sqrt(1 + p^2/l^2) + p/l) at the kit's lead pitch
    # p = 2 (w + s); the differential mode sees L - M a lead.
    ("l_lead_h", f"{_f(MU0_H_M / (2 * math.pi))}*l_lead_m*(ln(2*l_lead_m/(w + {_f(T_TM1_M)})) + 0.50049"
                 f" + (w + {_f(T_TM1_M)})/(3*l_lead_m))", "Greenhouse: self-inductance of one lead"),
    ("p_lead_m", "2*(w + s)", "lead pitch, kit PCell (leads at +-(w + s))"),
    ("m_lead_h", f"{_f(MU0_H_M / (2 * math.pi))}*l_lead_m*(ln(l_lead_m/p_lead_m + sqrt(1 + (l_lead_m/p_lead_m)"
                 "*(l_lead_m/p_lead_m))) - sqrt(1 + (p_lead_m/l_lead_m)*(p_lead_m/l_lead_m)) + p_lead_m/l_lead_m)",
     "Greenhouse: mutual inductance of the two leads"),
    ("k_lead", "m_lead_h/l_lead_h", "coupling of the leads"),
    # oxide capacitance.  Yue and Wong's C_ox = eps_ox A/(2 t_ox) is the
    # parallel-plate term; under 11.2 um of oxide the turns' fringe field is as
    # large, so each conductor is taken as a line over a plane by Sakurai and
    # Tamaru's formula C/(eps l) = 1.15 (w/h) + 2.80 (t/h)^0.222 (its first
    # term the plate, its second the edges).  At h >> s the substrate sees the
    # winding as one ring nr_r w + (nr_r - 1) s wide at the mean diameter; the
    # leads outside the winding (LEAD_MARGIN_M each) are TopMetal1 lines.
    # Half of it at each side.
    ("w_ring_m", "nr_r*w + (nr_r - 1)*s", "radial width of the winding"),
    ("c_ox_ring_f", f"{_f(EPS0_F_M * EPS_R_OX)}*{_f(PERIM_PER_DIAM)}*d_avg_m*(1.15*w_ring_m/{_f(H_TM2_M)}"
                    f" + 2.80*pow({_f(T_TM2_M / H_TM2_M)}, 0.222))", "Sakurai-Tamaru, winding over the substrate"),
    ("c_ox_lead_f", f"{_f(EPS0_F_M * EPS_R_OX)}*2*{_f(LEAD_MARGIN_M)}*(1.15*w/{_f(H_TM1_M)}"
                    f" + 2.80*pow({_f(T_TM1_M / H_TM1_M)}, 0.222))", "Sakurai-Tamaru, both leads outside"),
    ("c_ox_side_f", "(c_ox_ring_f + c_ox_lead_f)/2", "Yue-Wong C_ox: half at each port"),
    # substrate, Yue and Wong's branch R_si = 2/(G_sub A), C_si = C_sub A/2 with
    # G_sub = 1/(rho t_eff), C_sub = eps_si/t_eff.  Stated effective thickness:
    # the spiral's footprint (the outer octagon) as a disc of equal area,
    # radius a, on a half-space of RSBLK.  Into the half-space the disc has
    # capacitance 4 eps_si a (half the 8 eps a of an isolated thin disc) and,
    # by R C = rho eps in one homogeneous medium, spreading resistance
    # rho/(4a), the constriction resistance of a circular spot (R. Holm,
    # "Electric Contacts: Theory and Application", section on constriction
    # resistance); i.e. t_eff = pi a/4.  Each side takes half the conductance.
    # The 3.75 um epitaxial layer of Fig. 1.1.2 (20 Ohm cm) is left out.
    ("a_foot_m", f"d_out_m*{_f(math.sqrt(OCT_AREA_PER_DIAM2 / math.pi))}", "radius of the footprint's equal-area disc"),
    ("r_si_side_ohm", f"{_f(RHO_SUB_OHM_M)}/(2*a_foot_m)", "per side: twice rho/(4a)"),
    ("c_si_side_f", f"2*{_f(EPS0_F_M * EPS_R_SI)}*a_foot_m", "per side: half of 4 eps_si a"),
)
NAMES = tuple(name for name, _, _ in EXPRESSIONS)

_FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "floor": math.floor,
              "max": max, "pow": math.pow}

# The network: (kind, name, node 1, node 2, value name, tc1 name or None, scaled by shunt).
# A K element's "nodes" are the two inductors it couples.  The nodes "sub", "LA",
# "LB", "LC" are the ports; the rest are inside.
NETWORK = (
    ("R", "R_tm2_a", "LA", "a1", "r_tm2_half_ohm", "tc_tm2", False),
    ("R", "R_tm1_a", "a1", "a2", "r_tm1_half_ohm", "tc_tm1", False),
    ("R", "R_via_a", "a2", "a3", "r_via_half_ohm", "tc_via", False),
    ("L", "L_lead_a", "a3", "a4", "l_lead_h", None, False),
    ("L", "L_half_a", "a4", "LC", "l_half_h", None, False),
    ("R", "R_tm2_b", "LB", "b1", "r_tm2_half_ohm", "tc_tm2", False),
    ("R", "R_tm1_b", "b1", "b2", "r_tm1_half_ohm", "tc_tm1", False),
    ("R", "R_via_b", "b2", "b3", "r_via_half_ohm", "tc_via", False),
    ("L", "L_lead_b", "b3", "b4", "l_lead_h", None, False),
    # LC first: the differential current runs a4 -> LC -> b4, so the halves aid
    ("L", "L_half_b", "LC", "b4", "l_half_h", None, False),
    ("K", "K_half", "L_half_a", "L_half_b", "k_halves", None, False),
    # both leads drawn pin -> spiral: the differential current runs them in
    # opposite senses, so a positive k subtracts M
    ("K", "K_lead", "L_lead_a", "L_lead_b", "k_lead", None, False),
    ("C", "C_ox_a", "LA", "sa", "c_ox_side_f", None, True),
    ("R", "R_si_a", "sa", "sub", "r_si_side_ohm", None, False),
    ("C", "C_si_a", "sa", "sub", "c_si_side_f", None, True),
    ("C", "C_ox_b", "LB", "sb", "c_ox_side_f", None, True),
    ("R", "R_si_b", "sb", "sub", "r_si_side_ohm", None, False),
    ("C", "C_si_b", "sb", "sub", "c_si_side_f", None, True),
)
# the kit's terminal order (its LVS deck: inductor3 la lc lb sub) and defaults
# (its PCell: w 2u, s 2.1u, d 25.84u, nr_r 2)
PORTS = ("LA", "LC", "LB", "sub")
DEFAULTS = (("w", "2u"), ("s", "2.1u"), ("d", "25.84u"), ("nr_r", "2"), ("shunt", "1"))

Geometry = namedtuple("Geometry", "w_um s_um d_um turns")


# ---- geometry --------------------------------------------------------------------
def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} = {value!r}: not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: not a finite number")
    return value


def geometry(w_um, s_um=None, d_um=None, turns=None):
    """A checked Geometry from four numbers, a 4-tuple, a mapping with those keys, or a Geometry.

    Refuses, with a ValueError naming the parameter and the bound: a non-number,
    w_um, s_um or d_um <= 0, turns not a whole number >= 2.
    """
    if isinstance(w_um, Geometry) or (isinstance(w_um, (tuple, list)) and s_um is None):
        if len(w_um) != 4:
            raise ValueError(f"spiral geometry {w_um!r}: four values (w_um, s_um, d_um, turns) expected")
        w_um, s_um, d_um, turns = w_um
    elif isinstance(w_um, dict):
        p = w_um
        missing = [k for k in Geometry._fields if k not in p]
        if missing:
            raise ValueError(f"spiral geometry lacks {', '.join(missing)}")
        w_um, s_um, d_um, turns = (p[k] for k in Geometry._fields)
    values = {}
    for name, value in (("w_um", w_um), ("s_um", s_um), ("d_um", d_um)):
        v = _number(name, value)
        if v <= 0:
            raise ValueError(f"{name} = {v:g}: must be > 0 um")
        values[name] = v
    t = _number("turns", turns)
    if t != int(t) or t < 2:
        raise ValueError(f"turns = {t:g}: must be a whole number >= 2")
    return Geometry(values["w_um"], values["s_um"], values["d_um"], int(t))


def evaluate(geom):
    """Every named value of EXPRESSIONS at a geometry (SI units), 27 C, F_MODEL_HZ."""
    return dict(_evaluate_geometry(geometry(geom)))


# the sizing asks the network at thousands of frequencies of one geometry
@functools.lru_cache(maxsize=256)
def _evaluate_geometry(g):
    scope = dict(_FUNCTIONS, w=g.w_um * 1e-6, s=g.s_um * 1e-6, d=g.d_um * 1e-6, nr_r=float(g.turns))
    scope["__builtins__"] = {}
    return _evaluate_in(scope, g)


def _evaluate_in(scope, g):
    values = {}
    for name, expr, _ in EXPRESSIONS:
        try:
            value = float(eval(expr, scope))  # noqa: S307 - the module's own expression text
        except (ValueError, ZeroDivisionError, OverflowError) as exc:
            raise ValueError(f"spiral model: {name} undefined at {g}: {exc}") from None
        if not math.isfinite(value):
            raise ValueError(f"spiral model: {name} = {value} at {g}")
        scope[name] = value
        values[name] = value
    for name in ("k_halves", "k_lead"):
        if not 0.0 < values[name] < 1.0:
            raise ValueError(f"spiral model: {name} = {values[name]:.4g} outside (0, 1) at {g}")
    for name in ("l_tm2_m", "r_si_side_ohm", "c_ox_side_f"):
        if values[name] <= 0:
            raise ValueError(f"spiral model: {name} = {values[name]:.4g} must be > 0 at {g}")
    return values


def closed_form_l_h(w_um, s_um, d_um, turns):
    """L of the whole spiral, LA to LB, from Mohan et al.'s current-sheet expression (H)."""
    return evaluate(geometry(w_um, s_um, d_um, turns))["l_total_h"]


# ---- the network in Python ---------------------------------------------------------
def element_values(geom, temp_c=T_NOM_C, shunt=True):
    """{element name: value} of NETWORK at a temperature (resistors with their tc1).

    K elements give their coupling coefficient.  shunt=False draws the shunt
    capacitors as 0 F, as the SPICE file does with shunt=0.
    """
    values = evaluate(geom)
    scale = 1.0 if shunt else 0.0
    out = {}
    for kind, name, _, _, value, tc, scaled in NETWORK:
        v = values[value] * (scale if scaled else 1.0)
        if tc:
            v *= 1.0 + values[tc] * (temp_c - T_NOM_C)
        out[name] = v
    return out


def _solve(geom, f_hz, temp_c, shunt, drive):
    """MNA of NETWORK with ideal voltage sources {node: volts} to ground (sub = ground).

    Returns ({node: voltage}, {source node: current delivered into the node}).
    """
    vals = element_values(geom, temp_c, shunt)
    omega = 2.0 * math.pi * f_hz
    nodes = []
    for kind, _, n1, n2, _, _, _ in NETWORK:
        if kind != "K":
            for n in (n1, n2):
                if n != "sub" and n not in nodes:
                    nodes.append(n)
    index = {n: i for i, n in enumerate(nodes)}
    inductors = [e[1] for e in NETWORK if e[0] == "L"]
    sources = list(drive)
    size = len(nodes) + len(inductors) + len(sources)
    a = np.zeros((size, size), dtype=complex)
    b = np.zeros(size, dtype=complex)

    def stamp_y(n1, n2, y):
        for p, q, sgn in ((n1, n1, 1), (n2, n2, 1), (n1, n2, -1), (n2, n1, -1)):
            if p in index and q in index:
                a[index[p], index[q]] += sgn * y

    branch = {}
    for kind, name, n1, n2, _, _, _ in NETWORK:
        if kind == "R":
            stamp_y(n1, n2, 1.0 / vals[name])
        elif kind == "C":
            stamp_y(n1, n2, 1j * omega * vals[name])
        elif kind == "L":
            row = len(nodes) + len(branch)
            branch[name] = row
            for n, sgn in ((n1, 1), (n2, -1)):
                if n in index:
                    a[index[n], row] += sgn          # branch current leaves n1, enters n2
                    a[row, index[n]] += sgn          # V(n1) - V(n2) ...
            a[row, row] -= 1j * omega * vals[name]   # ... - jwL I = 0
    for kind, name, l1, l2, _, _, _ in NETWORK:
        if kind == "K":
            m = vals[name] * math.sqrt(vals[l1] * vals[l2])
            a[branch[l1], branch[l2]] -= 1j * omega * m
            a[branch[l2], branch[l1]] -= 1j * omega * m
    for i, node in enumerate(sources):
        row = len(nodes) + len(inductors) + i
        a[index[node], row] += 1      # source current j flows out of the node's KCL as -j: delivered = -j
        a[row, index[node]] = 1
        b[row] = drive[node]
    x = np.linalg.solve(a, b)
    volts = {n: x[index[n]] for n in nodes}
    delivered = {node: -x[len(nodes) + len(inductors) + i] for i, node in enumerate(sources)}
    return volts, delivered


def impedance(f_hz, temp_c, geom, shunt=True):
    """Differential impedance LA to LB (Ohm, complex): LC floating, sub at ground.

    Driven as the SPICE check drives it, +0.5 V at LA and -0.5 V at LB; the
    network is symmetric, so this equals a floating source across LA-LB.
    """
    if f_hz <= 0:
        raise ValueError(f"f_hz = {f_hz}: must be > 0")
    _, delivered = _solve(geom, f_hz, temp_c, shunt, {"LA": 0.5, "LB": -0.5})
    return 1.0 / delivered["LA"]


def l_q(f_hz, temp_c, geom, shunt=True):
    """(L_eff in H = Im(Z)/omega, Q = Im(Z)/Re(Z)) of the differential impedance."""
    z = impedance(f_hz, temp_c, geom, shunt)
    return z.imag / (2.0 * math.pi * f_hz), z.imag / z.real


def srf_hz(geom, temp_c=T_NOM_C, shunt=True):
    """Self-resonance: the first frequency where Im(Z) turns from + to - (Hz); inf if none.

    A log scan of 400 points from 100 MHz to 1 THz, then Brent's method on the
    first sign change.
    """
    freqs = np.logspace(8, 12, 400)
    im = [impedance(f, temp_c, geom, shunt).imag for f in freqs]
    for i in range(len(freqs) - 1):
        if im[i] > 0 >= im[i + 1]:
            return brentq(lambda f: impedance(f, temp_c, geom, shunt).imag, freqs[i], freqs[i + 1],
                          xtol=1.0, rtol=1e-10, maxiter=200)
    return math.inf


def common_mode_c_f(geom, shunt=True, f_hz=1e6):
    """The capacitance the network shows to sub with LA, LB and LC tied (F).

    Im(Y)/omega at a low frequency: the spiral's shunt C as a simulator counts it.
    """
    _, delivered = _solve(geom, f_hz, T_NOM_C, shunt, {"LA": 1.0, "LB": 1.0})
    return sum(delivered.values()).imag / (2.0 * math.pi * f_hz)


# ---- SPICE -------------------------------------------------------------------------
def lib_text():
    """The text of models/inductor3.lib."""
    lines = [
        f"* Generated by `{GENERATOR}` (make models); do not edit.",
        "* inductor3: the lumped pi model of IHP SG13G2's octagonal symmetric centre-tapped",
        "* spiral (TopMetal2 turns, TopMetal1 crossunders and leads), in the kit's terminal",
        "* order LA LC LB sub and its parameters w s d (m) nr_r.  The expressions, their",
        "* sources and the network are stated in plutile/model/spiral.py.",
        f"* Series R is evaluated at {F_MODEL_HZ / 1e9:g} GHz and scales with temperature",
        f"* through tc1 (tnom {T_NOM_C:g} C).  shunt=1 draws the shunt branches at LA and LB",
        "* (C_ox, then R_si || C_si to sub); shunt=0 draws their capacitors as 0 F, for a",
        "* netlist that carries them as explicit elements",
        "* (`python -m plutile.model.spiral shunt-elements CELL`).",
        ".subckt inductor3 " + " ".join(PORTS) + " " + " ".join(f"{k}={v}" for k, v in DEFAULTS),
    ]
    for name, expr, why in EXPRESSIONS:
        lines.append(f"* {why}")
        lines.append(f".param {name} = {{{expr}}}")
    for kind, name, n1, n2, value, tc, scaled in NETWORK:
        v = f"{{{value}*shunt}}" if scaled else f"{{{value}}}"
        line = f"{name} {n1} {n2} {v}"
        if tc:
            line += f" tc1={{{tc}}}"
        lines.append(line)
    lines.append(".ends inductor3")
    return "\n".join(lines) + "\n"


def write_lib(path=LIB_PATH):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="\n") as f:
        f.write(lib_text())
    return path


def cell_geometry(cell):
    """The Geometry of a spiral cell of plutile.cells.CELLS; ValueError if there is none."""
    from plutile.cells import CELLS
    if cell not in CELLS:
        raise ValueError(f"no cell {cell!r} in plutile.cells.CELLS")
    kind, params = CELLS[cell]
    if kind != "spiral":
        raise ValueError(f"cell {cell!r} is a {kind}, not a spiral")
    return geometry(params)


def shunt_element_lines(cell, nets=("LA", "LC", "LB", "sub!")):
    """The spiral's shunt branches as explicit SPICE element lines for an extracted netlist.

    `nets` are the four nodes of the inductor3 instance in the extracted
    netlist (LA LC LB sub, the kit deck's order), so the elements land on the
    nets that netlist has (the spiral cell's substrate is VSS).  This network
    has no branch at LC; inner nodes carry the cell name.  With the inductor3
    instance at shunt=0 these are the spiral's shunt C, counted once.
    """
    if len(nets) != 4:
        raise ValueError(f"nets={nets!r}: the inductor3 instance has four nodes LA LC LB sub")
    g = cell_geometry(cell)
    vals = element_values(g, T_NOM_C, shunt=True)
    net = {"LA": nets[0], "LC": nets[1], "LB": nets[2], "sub": nets[3], "sa": f"{cell}_sa", "sb": f"{cell}_sb"}
    lines = [f"* shunt branches of spiral {cell} (w={g.w_um:g}u s={g.s_um:g}u d={g.d_um:g}u nr_r={g.turns}),",
             "* written by `python -m plutile.model.spiral shunt-elements "
             f"{cell}`; pair with inductor3 ... shunt=0"]
    for kind, name, n1, n2, _, _, _ in NETWORK:
        if kind in ("C", "R") and (n1 in ("sa", "sb") or n2 in ("sa", "sb")):
            suffix = name.split("_", 1)[1]
            lines.append(f"{kind}spiral_{suffix} {net[n1]} {net[n2]} {vals[name]:.9e}")
    return lines


# ---- figures -------------------------------------------------------------------------
def figures(geom, temp_c=T_NOM_C):
    """The figures the report names: (name, value) in display units."""
    g = geometry(geom)
    v = evaluate(g)
    out = [("w_um", g.w_um), ("s_um", g.s_um), ("d_um", g.d_um), ("turns", g.turns),
           ("d_out_um", v["d_out_m"] * 1e6),
           ("l_closed_form_ph", v["l_total_h"] * 1e12),
           ("k_halves", v["k_halves"]),
           ("l_leads_diff_ph", 2 * (v["l_lead_h"] - v["m_lead_h"]) * 1e12),
           ("r_winding_dc_ohm", v["r_tm2_dc_ohm"] + v["r_cross_dc_ohm"]),
           ("r_dc_ohm", v["r_tm2_dc_ohm"] + v["r_tm1_dc_ohm"] + v["r_via_ohm"]),
           ("r_leads_dc_ohm", v["r_lead_dc_ohm"]),
           ("r_vias_ohm", v["r_via_ohm"]),
           ("r_5ghz_ohm", 2 * (v["r_tm2_half_ohm"] + v["r_tm1_half_ohm"] + v["r_via_half_ohm"]))]
    for f_ghz in (4, 5, 6):
        l_h, q = l_q(f_ghz * 1e9, temp_c, g)
        out += [(f"l_{f_ghz}ghz_ph", l_h * 1e12), (f"q_{f_ghz}ghz", q)]
    out += [("srf_ghz", srf_hz(g, temp_c) / 1e9),
            ("c_ox_side_ff", v["c_ox_side_f"] * 1e15),
            # Yue and Wong's parallel-plate C_ox on the metal area alone, for comparison
            ("c_ox_side_plate_only_ff", EPS0_F_M * EPS_R_OX * g.w_um * 1e-6 * (v["l_tm2_m"] / H_TM2_M
                                                                             + 2 * LEAD_MARGIN_M / H_TM1_M) / 2 * 1e15),
            ("r_si_side_ohm", v["r_si_side_ohm"]), ("c_si_side_ff", v["c_si_side_f"] * 1e15),
            ("t_ox_um", H_TM2_M * 1e6), ("tc_tm2_ppm", v["tc_tm2"] * 1e6), ("tc_tm1_ppm", v["tc_tm1"] * 1e6)]
    return out


def main(argv):
    usage = ("usage: python -m plutile.model.spiral lib [PATH] | shunt-elements CELL [LA LC LB SUB] | figures [CELL]")
    if not argv:
        print(usage, file=sys.stderr)
        return 2
    what, rest = argv[0], argv[1:]
    try:
        if what == "lib" and len(rest) <= 1:
            print(f"wrote {write_lib(rest[0] if rest else LIB_PATH)}")
            return 0
        if what == "shunt-elements" and len(rest) in (1, 5):
            print("\n".join(shunt_element_lines(rest[0], *([tuple(rest[1:])] if len(rest) == 5 else []))))
            return 0
        if what == "figures" and len(rest) <= 1:
            g = cell_geometry(rest[0]) if rest else geometry(2.0, 2.1, 25.84, 2)
            for name, value in figures(g):
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
            return 0
    except ValueError as exc:
        print(f"spiral model: {exc}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
