"""Bank cell figures against the sizing's and against a hand calculation."""
import json
import math
import os
import re
import sys

from plutile import cells
from plutile.post.report import emit

# what the bench prints (benches/capcell.sp) and this module reads back from its log
BENCH = ("f_ghz", "c_on_ff", "c_off_ff", "q_on")
SIZING_F_HZ = 4.75e9

# Tolerances against the sizing (design/vco.sizes.json, tank.<corner>.bank_cells.<cell>).
# The sizing builds each unit from device tables and a layout allowance taken
# from the first extraction of the unit cell (plutile/sizing/tank.py,
# BANK_NODE_C_F_PER_UM and the two after it), and a cell of u units as u units
# in parallel sharing the cell's drawn MIMs, so these bounds hold each drawn
# cell to the cell the tank was sized with.  Each is what the tank can absorb
# with seven units in one state, at the sizes of 2026-12-23 (92.4 fF caps,
# 27 um switch).  C_off within 15 %: 14 fF over seven units at code 0, a third
# of the 44 fF of tank C that the least reach above 5.0 GHz leaves (224 MHz of
# 5.22 GHz at cold_highr, C near 518 fF).  C_on no more than 5 % under: 18 fF
# over seven units at code 7, under two fifths of the 48 fF that the least reach
# below 4.5 GHz leaves (140 MHz of 4.36 GHz at hot_lowr, C near 743 fF); above,
# C_on only lowers the band's bottom, and what raises it, the plates' and
# ports' capacitance, is there at every code and judged through C_off, so 10 %
# only stops a gross error.  Q_on no more than 20 % under: the bank's loss
# grows from a fifth of the spiral's to a quarter and R_p falls by 4 %.
TOLERANCE_PCT = {"c_on": (-5.0, 10.0), "c_off": (-15.0, 15.0), "q_on": (-20.0, math.inf)}

# Hand calculation of C_on: the two MIMs in series, C/2, from the cap_cmim model
# card (the kit's capacitor model library): area term CJ = cap_carea, 1.5 fF/um2
# times the corner's factor (the kit's capacitor corner library: 0.9 at bcs,
# 1.1 at wcs), perimeter term CJSW = 40 aF/um at every corner.  R_on and
# the bias network move Im(Y)/w by under 0.1 % (Q_on > 30); what the bench adds
# over C/2 is the extraction's plate and port capacitance, 6 % at tt.  A factor-2
# error in the bench (one side, one cap) or a wrong cap size falls far outside.
CAP_AREA_FF_PER_UM2 = 1.5
CAP_PERIMETER_FF_PER_UM = 0.04
CAP_CORNER_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
HAND_TOLERANCE_PCT = 10.0


class InputError(ValueError):
    """An input that cannot be judged; the post-processor fails."""


def read_bench(log_text):
    """The bench's figures from its log: {name: value}, each printed exactly once."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in BENCH:
            continue
        if match[1] in found:
            raise InputError(f"{match[1]} is printed twice in the bench's log")
        found[match[1]] = _number(match[2], match[1])
    missing = [name for name in BENCH if name not in found]
    if missing:
        raise InputError(f"the bench's log has no {', '.join(missing)}")
    return found


def _number(text, name):
    try:
        value = float(text.split(",")[0])
    except ValueError:
        raise InputError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name} = {text} is not finite")
    return value


def sizing_figures(sizes, corner, f_hz, cell="capcell"):
    """The sizing's C_on, C_off (fF) and Q_on of a bank cell at one corner, which it states at 4.75 GHz."""
    if abs(f_hz - SIZING_F_HZ) > 1e3:
        raise InputError(f"the bench ran at {f_hz / 1e9:g} GHz; the sizing states the cells at 4.75 GHz")
    try:
        unit = sizes["tank"][corner]["bank_cells"][cell]
        c_on, c_off, q_on = (float(unit[k]) for k in ("c_on_ff", "c_off_ff", "q_on"))
    except (KeyError, TypeError, ValueError) as exc:
        raise InputError(f"the sizes file has no figures of bank cell {cell!r} at corner {corner!r} ({exc!r})") \
            from None
    for name, value in (("c_on_ff", c_on), ("c_off_ff", c_off), ("q_on", q_on)):
        if not math.isfinite(value) or value <= 0:
            raise InputError(f"the sizing's {name} at {corner} is {value}, not a positive number")
    return {"c_on": c_on, "c_off": c_off, "q_on": q_on}


def hand_c_on_ff(w_um, l_um, cap_corner):
    """C/2 of a cell's two cap_cmim of w x l at a cap corner (typ, bcs, wcs)."""
    if cap_corner not in CAP_CORNER_FACTOR:
        raise InputError(f"cap corner {cap_corner!r} is none of {', '.join(CAP_CORNER_FACTOR)}")
    c = CAP_AREA_FF_PER_UM2 * CAP_CORNER_FACTOR[cap_corner] * w_um * l_um \
        + CAP_PERIMETER_FF_PER_UM * 2 * (w_um + l_um)
    return c / 2


def error_pct(value, reference):
    return 100.0 * (value - reference) / reference


def judge(bench, sizing, hand_c_on):
    """Figures to print: errors in % and a 0/1 verdict for each comparison."""
    out = {}
    for key, measured in (("c_on", bench["c_on_ff"]), ("c_off", bench["c_off_ff"]), ("q_on", bench["q_on"])):
        err = error_pct(measured, sizing[key])
        lo, hi = TOLERANCE_PCT[key]
        out[f"{key}_sizing"] = sizing[key]
        out[f"{key}_err_pct"] = err
        out[f"{key}_ok"] = int(lo <= err <= hi)
    err = error_pct(bench["c_on_ff"], hand_c_on)
    out["c_on_hand_ff"] = hand_c_on
    out["c_on_hand_err_pct"] = err
    out["c_on_hand_ok"] = int(abs(err) <= HAND_TOLERANCE_PCT)
    return out


def cell_caps_um(cell):
    """The drawn sides of a bank cell's MIMs (plutile.cells and capcell.weighted)."""
    from plutile.primitives import capcell
    entry = cells.CELLS.get(cell)
    if entry is None or entry[0] != "capcell":
        raise InputError(f"{cell!r} is not a bank cell (plutile.cells has {', '.join(cells.BANK_CELLS.values())})")
    s = capcell.weighted(**entry[1])
    return s["cap_w_um"], s["cap_l_um"]


def run(environ, cell="capcell"):
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    cap_corner = environ.get("SIGNOFF_CAP")
    if not folder or not corner or not cap_corner:
        raise InputError("SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_CAP must be set (signoff sets them for a post)")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise InputError(f"no bench log at {log}")
    with open(log) as f:
        bench = read_bench(f.read())
    try:
        with open(cells.SIZES_PATH) as f:
            sizes = json.load(f)
    except (OSError, ValueError) as exc:
        raise InputError(f"the sizes file {cells.SIZES_PATH} cannot be read: {exc}") from None
    w_um, l_um = cell_caps_um(cell)
    sizing = sizing_figures(sizes, corner, bench["f_ghz"] * 1e9, cell)
    return judge(bench, sizing, hand_c_on_ff(w_um, l_um, cap_corner))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m plutile.post.capcell CELL (capcell, capcell_x2 or capcell_x4)", file=sys.stderr)
        return 2
    print(f"capcell post: comparing {argv[0]}'s bench with the sizing and the hand calculation", file=sys.stderr)
    try:
        figures = run(os.environ, argv[0])
    except InputError as exc:
        print(f"capcell post: cannot judge: {exc}", file=sys.stderr)
        return 1
    emit(figures, [])
    return 0


if __name__ == "__main__":
    sys.exit(main())
