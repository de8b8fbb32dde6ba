"""Varactor C-V check."""
import math
import os
import sys

from plutile import cells
from plutile.post.report import emit

# A step against the curve's direction may reach 1e-4 % of its range (about 0.1 aF
# on the signed-off cell) before the curve counts as turning back.  The sweep's
# bias points are all set by sources and no DC current flows, so the operating
# point is exact: going from reltol 1e-3 to 1e-6 moved no point by more than 2e-13
# of the range, and the table is printed to 13 digits (1e-12).  The tolerance
# stays six orders above that noise and far under any turn-back that moves K_VCO.
TOLERANCE_PCT = 1e-4
MIN_POINTS = 5
VTUNE_SPAN_V = (0.0, 1.2)
VTUNE_SLACK_V = 1e-6
CURVES = ("c_varactor_ff", "c_pair_g1_ff", "c_pair_g2_ff")
HEADER = ("Index", "vtune_v") + CURVES

# Hand calculation of the gate C in strong inversion: oxide capacitance over the
# model's charge area plus the two gate overlaps.  Values of sg13g2_lv_pmos_psp
# in the kit's MOS model card at pre_layout=0, as the extracted netlists set it:
# toxo = toxovo = 1.9704 nm times the corner's factor, epsroxo 3.9,
# dlq = -95.922 - 30 nm, dwq = 15 nm, lov = 25.254 - 8.85 nm.
EPS0_F_PER_M = 8.8541878128e-12
EPSR_OX = 3.9
TOX_M = 1.9704e-9
DLQ_M = -125.922e-9
DWQ_M = 15e-9
LOV_M = 16.404e-9
# sg13g2_lv_pmos_toxo and _toxovo of each process in the kit's MOS corner library
TOX_FACTOR = {"tt": 1.00, "ss": 1.04, "ff": 0.96, "sf": 0.98, "fs": 1.02}
# The C at |Vgs| = 0.9 V stays under the oxide's (poly depletion and the
# inversion layer's depth add about 0.6 nm), and a factor-2 error in the
# model, the netlist or the bench leaves this window.
HAND_RATIO = (0.6, 1.0)


class CurveError(ValueError):
    """The input cannot be judged; the check fails."""


def turnback_pct(curve):
    """The largest move against the curve's direction, in % of its range.

    A curve's direction is the one in which it moves least against itself:
    the largest fall below an earlier maximum and the largest rise above an
    earlier minimum are taken, and the smaller one is returned.  Rising and
    falling curves give 0; a U gives the smaller of its two arms.
    """
    values = [_finite(v, "C") for v in curve]
    if len(values) < 2:
        raise CurveError(f"a curve of {len(values)} point(s) has no direction")
    span = max(values) - min(values)
    if span <= 0:
        raise CurveError("the curve is flat: its range is zero, so a turn-back cannot be scaled to it")
    fall = rise = 0.0
    top = bottom = values[0]
    for v in values:
        top, bottom = max(top, v), min(bottom, v)
        fall, rise = max(fall, top - v), max(rise, v - bottom)
    return 100.0 * min(fall, rise) / span


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurveError(f"{what} = {value!r} is not a finite number")
    return float(value)


def check_sweep(vtune, curve, name):
    """Hold the sweep to the check's needs; returns the curve's turn-back in %."""
    vtune = [_finite(v, f"{name}: Vtune") for v in vtune]
    if len(vtune) != len(curve):
        raise CurveError(f"{name}: {len(vtune)} Vtune points but {len(curve)} C points")
    if len(vtune) < MIN_POINTS:
        raise CurveError(f"{name}: {len(vtune)} points, fewer than {MIN_POINTS}")
    if any(b <= a for a, b in zip(vtune, vtune[1:])):
        raise CurveError(f"{name}: Vtune does not rise from point to point: {vtune}")
    lo, hi = VTUNE_SPAN_V
    if vtune[0] > lo + VTUNE_SLACK_V or vtune[-1] < hi - VTUNE_SLACK_V:
        raise CurveError(f"{name}: Vtune covers {vtune[0]:g} to {vtune[-1]:g} V, not {lo:g} to {hi:g} V")
    return turnback_pct(curve)


def read_table(text):
    """The bench's C-V table: {column: [values]} from the lines under its header."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if tuple(line.split()) == HEADER]
    if len(heads) != 1:
        raise CurveError(f"found {len(heads)} C-V tables headed {' '.join(HEADER)}, expected one")
    table = {name: [] for name in HEADER[1:]}
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            if table["vtune_v"]:
                break
            continue
        if not words[0].isdigit():
            break
        if int(words[0]) != len(table["vtune_v"]) or len(words) != len(HEADER):
            raise CurveError(f"garbled C-V row: {line.strip()!r}")
        for name, word in zip(HEADER[1:], words[1:]):
            try:
                value = float(word)
            except ValueError:
                raise CurveError(f"garbled C-V row, {name} = {word!r}: {line.strip()!r}") from None
            table[name].append(_finite(value, name))
    return table


def hand_c_ff(w_um, l_um, nf, process):
    """Cox W L nf plus the overlaps, from the model's oxide and charge geometry."""
    if process not in TOX_FACTOR:
        raise CurveError(f"process {process!r}: no oxide factor (known: {', '.join(TOX_FACTOR)})")
    cox = EPSR_OX * EPS0_F_PER_M / (TOX_M * TOX_FACTOR[process])
    w, l = w_um * 1e-6, l_um * 1e-6
    channel = cox * (w + DWQ_M) * (l + DLQ_M)
    overlap = 2 * cox * LOV_M * w
    return 1e15 * nf * (channel + overlap)


def figures(text, process, sizes=None):
    """(name, value) of every figure the check prints; CurveError when it cannot judge."""
    sizes = sizes or cells.VARACTOR
    table = read_table(text)
    vtune = table["vtune_v"]
    single = check_sweep(vtune, table["c_varactor_ff"], "varactor")
    halves = [check_sweep(vtune, table[name], name) for name in ("c_pair_g1_ff", "c_pair_g2_ff")]
    top = [i for i, v in enumerate(vtune) if abs(v - VTUNE_SPAN_V[1]) <= VTUNE_SLACK_V]
    if not top:
        raise CurveError(f"no point at Vtune = {VTUNE_SPAN_V[1]:g} V for the hand calculation")
    imbalance = max(200.0 * abs(a - b) / (a + b)
                    for a, b in zip(table["c_pair_g1_ff"], table["c_pair_g2_ff"]))
    hand = hand_c_ff(sizes["w_um"], sizes["l_um"], sizes["nf"], process)
    return [("cv_turnback_pct", single),
            ("pair_cv_turnback_pct", max(halves)),
            ("pair_imbalance_pct", imbalance),
            ("c_hand_ff", hand),
            ("c_hand_ratio", table["c_varactor_ff"][top[0]] / hand)]


def post(path, process):
    """Print the figures of one run's log; returns the exit status (0 only when every figure was made)."""
    try:
        with open(path) as f:
            text = f.read()
        made = figures(text, process)
    except (OSError, CurveError) as exc:
        print(f"varactor_cv: FAIL {path}: {exc}")
        return 1
    verdict = "monotonic" if max(made[0][1], made[1][1]) <= TOLERANCE_PCT else "turns back"
    emit(dict(made), [f"varactor_cv: {verdict} (tolerance {TOLERANCE_PCT:g} % of the range)"])
    return 0


def main(argv):
    if len(argv) > 1:
        print("usage: python -m plutile.checks.varactor_cv [RUN_LOG]")
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", "")
    path = argv[0] if argv else os.path.join(run_dir, "run.log")
    if not argv and not run_dir:
        print("varactor_cv: FAIL neither a run log nor SIGNOFF_DIR was given")
        return 1
    return post(path, os.environ.get("SIGNOFF_PROCESS", ""))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
