"""Amplitude loop sizing"""
import math

import numpy as np

from plutile.sizing import bias as bias_sizing

# ---- devices ------------------------------------------------------------------------
# (w_um, l_um, nf) of each MOS; caps as the side of a square cap_cmim (um).
# IREF2 feeds the stack MX over MNB: X, the detector's and replica's gate bias,
# and NB1, the gate of every nmos sink below.
MOS = {
    "en_p": (1.0, 0.13, 1), "en_n": (0.5, 0.13, 1),          # ENB
    "kick_p": (4.0, 0.13, 1), "kick_n": (2.0, 0.13, 1),      # ENK, drives the kick cap
    "stack_top": (4.0, 2.0, 1), "stack_bottom": (10.0, 1.0, 2),
    "follower": (4.0, 0.13, 1),                              # MD1, MD2 on the tank
    "replica": (8.0, 0.13, 2),                               # MR, both followers' width
    "det_sink": (5.0, 1.0, 1),                               # half of IREF2
    "rep_sink": (10.0, 1.0, 2),                              # the replica's and the chain's current
    "det_reset": (0.5, 0.13, 1), "vc_reset": (0.5, 0.13, 1),  # EN low: DET and VC to VSS
    "bias_reset": (0.5, 0.13, 1), "pb_reset": (0.5, 0.13, 1),  # EN low: IREF, IREF2, NB1, CS to VSS, PB to VDD
    "pb_sink": (2.0, 1.0, 1), "pb_diode": (4.0, 1.0, 1),     # PB, the pmos bias
    "chain_pmos": (10.0, 1.0, 2),                            # the reference chain's current
    "ref_diode": (80.0, 1.0, 16),
    "vr_pmos": (0.5, 1.0, 1), "vr_diode": (1.0, 0.13, 1),    # VR, the adder's held gate
    "cmp_tail": (2.0, 1.0, 1), "cmp_det": (2.0, 0.5, 1), "cmp_rep": (1.0, 0.5, 1),
    "cmp_load": (1.0, 0.5, 1), "cmp_pullup": (0.5, 0.13, 1),
    "cmp_foot": (2.0, 0.13, 1),                              # MLS: EN low opens the loads' path
    "inv_p": (1.0, 0.13, 1), "inv_n": (0.5, 0.13, 1),
    "ota_tail": (8.0, 1.0, 2), "ota_switch": (8.0, 0.13, 1),
    "ota_in": (8.0, 0.5, 1), "ota_load": (4.0, 0.5, 1),
    "hold_switch": (1.0, 0.13, 1),
    "adder": (60.0, 0.13, 12),
}
CAP_SIDE_UM = {"couple": 6.0, "hold": 15.0, "loop": 25.8, "kick": 29.4}
# rppd (w_um, ohm at tt): the followers' gate bias from X, and the reference's drop
RPPD = {"det_gate": (0.5, 20001.0), "ref": (1.0, 1250.0)}

# ---- loop figures ---------------------------------------------------------------------
CMIM_F_PER_UM2 = 1.5e-15
SLOPE_FACTOR = 1.4                 # weak-inversion n of the OTA pair
THERMAL_V_27C = 0.02585
# differential peak of the detector's DET - REP per volt of differential amplitude,
# from the first runs of the core (build/try, 2026-12-23): DET rose 0.18 V from 0.5 to 1.09 V
DETECTOR_GAIN = 0.31
V_REG_V = 0.9
# a hold settles for this many of the loop's slowest time constants before its settled window
HOLDS_PER_TAU = 3.0


class LoopError(ValueError):
    """A loop figure outside its bound."""


def ota_current_a(iref_a):
    """The OTA's tail: a copy of the stack's bottom device, carrying IREF2's share."""
    tail, bottom = MOS["ota_tail"], MOS["stack_bottom"]
    return iref_a * (tail[0] / tail[1]) / (bottom[0] / bottom[1])


def loop_cap_f():
    return CMIM_F_PER_UM2 * CAP_SIDE_UM["loop"] ** 2


def slew_v_per_s(iref_a):
    return ota_current_a(iref_a) / loop_cap_f()


# the comparator's offset that releases the loop: n kT/q ln(W_det / W_rep) of its pmos pair
RELEASE_V = SLOPE_FACTOR * THERMAL_V_27C * math.log(MOS["cmp_det"][0] / MOS["cmp_rep"][0])
# the envelope's start, the tank's thermal level sqrt(kT/C) (about 80 uV at -40 C and 0.5 pF)
THERMAL_AMPLITUDE_V = 1e-4


def exposed_growth_s(growth_s, v_reg_v, gain=DETECTOR_GAIN):
    """The part of the growth from thermal level to v_reg_v that follows the loop's release."""
    v_release = RELEASE_V / gain
    return growth_s * math.log(v_reg_v / v_release) / math.log(v_reg_v / THERMAL_AMPLITUDE_V)


def held_gate_v(corner, iref_a):
    """VR, the adder's held gate: the diode MVR at the pmos copy's share of IREF2."""
    pb = iref_a * (MOS["pb_sink"][0] / MOS["pb_sink"][1]) / (MOS["stack_bottom"][0] / MOS["stack_bottom"][1])
    i_vr = pb * (MOS["vr_pmos"][0] / MOS["vr_pmos"][1]) / (MOS["pb_diode"][0] / MOS["pb_diode"][1])
    return float(np.interp(math.log(i_vr / MOS["vr_diode"][0]), np.log(corner.nmos["id_a_per_um"]), corner.vgs_v))


def adder_current_a(corner, vgs_v):
    """The adder's current at a gate voltage, from the L = 0.13 um table."""
    return float(np.interp(vgs_v, corner.vgs_v, corner.nmos["id_a_per_um"])) * MOS["adder"][0]


def added_during_growth_a(corner, iref_a, slew, exposed_s):
    """Tail current the loop adds from its release to the end of the growth, slewing from VR."""
    vr = held_gate_v(corner, iref_a)
    return adder_current_a(corner, vr + slew * exposed_s) - adder_current_a(corner, vr)


def check_rate(added_a, margin_a):
    """The current added during the fastest growth must stay inside the ceiling margin."""
    if added_a > margin_a:
        raise LoopError(f"the loop adds {added_a * 1e3:.3g} mA during the fastest growth, "
                        f"over the ceiling margin of {margin_a * 1e3:.3g} mA")
    return margin_a - added_a


def time_constant_s(iref_a, gm_adder_s, amp_per_a, gain=DETECTOR_GAIN):
    """The loop's small-signal time constant: C_L / (gm_ota x gm_adder x dA/dI x detector gain)."""
    gm_ota = ota_current_a(iref_a) / 2 / (SLOPE_FACTOR * THERMAL_V_27C)
    loop = gm_ota * gm_adder_s * amp_per_a * gain
    if loop <= 0:
        raise LoopError(f"the loop has no gain ({loop!r})")
    return loop_cap_f() / loop


def check_hold(tau_s, hold_s, holds=HOLDS_PER_TAU):
    if hold_s < holds * tau_s:
        raise LoopError(f"a hold's settling of {hold_s * 1e9:.3g} ns is under {holds:g} loop time constants "
                        f"({tau_s * 1e9:.3g} ns each)")
    return hold_s / tau_s


def _mos(w, l, nf):
    return {"w_um": w, "l_um": l, "nf": nf}


def device_sizes(tt):
    """Every control device as the schematic places it; rppd lengths on the kit's 5 nm grid."""
    rlen = lambda ohm, w: round(ohm / tt.rppd_ohm_per_sq * w / 0.005) * 0.005  # noqa: E731
    return {
        "mos": {name: _mos(*size) for name, size in MOS.items()},
        "cap": {name: {"w_um": side, "l_um": side, "c_tt_ff": tt.cmim_f(side, side) * 1e15}
                for name, side in CAP_SIDE_UM.items()},
        "rppd": {name: {"w_um": w, "l_um": rlen(ohm, w), "r_tt_ohm": ohm} for name, (w, ohm) in RPPD.items()},
    }


def plan(tables, core_sizes, wins, hold_s):
    """Loop figures: the current added during the fastest growth against the
    ceiling margin (fast, code 0), and the slowest small-signal time constant
    over corners and codes against the settling that the bench's holds give
    before their settled window (hold_s)."""
    iref = {n: v * 1e-6 for n, v in core_sizes["iref_ua"].items()}
    wake = {n: {int(k): v * 1e-3 for k, v in by_code.items()} for n, by_code in core_sizes["wake"]["i_ma"].items()}
    w_adder = MOS["adder"][0]

    def gm(corner, i_a):
        return tables[corner].nmos_at_id(max(i_a, 1e-6) / w_adder)["gm_s_per_um"] * w_adder

    # top of the adder: the most it adds over corners and codes
    top = max(wins[n]["codes"][code]["i_reg_max_ma"] * 1e-3 - wake[n][code] for n in wins for code in wake[n])
    growth_s = core_sizes["startup"]["corners"]["fast"]["growth_max_ns"] * 1e-9
    exposed = exposed_growth_s(growth_s, V_REG_V)
    added = added_during_growth_a(tables["fast"], iref["fast"], slew_v_per_s(iref["fast"]), exposed)
    margin = wins["fast"]["codes"][0]["i_ceiling_ma"] * 1e-3 - wake["fast"][0]
    left = check_rate(added, margin)

    taus = {}
    for n in wins:
        for code in wake[n]:
            i_reg = wins[n]["codes"][code]["i_reg_max_ma"] * 1e-3
            amp_per_a = V_REG_V / i_reg
            taus[(n, code)] = time_constant_s(iref[n], gm(n, i_reg - wake[n][code]), amp_per_a)
    (slow_corner, slow_code), tau = max(taus.items(), key=lambda kv: kv[1])
    holds = check_hold(tau, hold_s)
    return {
        "ota_current_ua": {n: ota_current_a(i) * 1e6 for n, i in iref.items()},
        "loop_cap_ff": loop_cap_f() * 1e15,
        "slew_v_per_us": {n: slew_v_per_s(i) * 1e-6 for n, i in iref.items()},
        "adder_top_ma": top * 1e3,
        "rate": {"growth_ns": growth_s * 1e9, "after_release_ns": exposed * 1e9,
                 "release_v": RELEASE_V, "added_ma": added * 1e3, "ceiling_margin_ma": margin * 1e3,
                 "left_ma": left * 1e3},
        "tau_slowest_ns": tau * 1e9, "tau_slowest_at": [slow_corner, slow_code],
        "hold_settle_ns": hold_s * 1e9, "settle_per_tau": holds, "detector_gain": DETECTOR_GAIN,
    }
