"""Wake and enable bench figures"""
import math
import os
import sys

import numpy as np

from plutile.benches import netlist
from plutile.benches import wake as bench
from plutile.post import osc, raw, seed
from plutile.post.report import emit
from plutile.post.stress import peak_abs, record_stress, vector  # noqa: F401  (peak_abs for the tests)

# 90 % of the settled amplitude
THRESHOLD = 0.9
# a bias net that moves less than this between running and power-down is left out of the discharge
DISCHARGE_FLOOR_V = 0.05


class InputError(ValueError):
    """An input that cannot be judged; the post-processor fails."""


def en_crossing(t, en, rise, high_v):
    """When EN passes high_v / 2 going up, within 1 ns of the scheduled rise."""
    t0, t1 = rise - 1e-9, rise + 1e-9
    inside = np.flatnonzero((t >= t0) & (t <= t1))
    if len(inside) < 2:
        raise InputError(f"the record has too few samples around the EN rise at {rise * 1e9:.4g} ns")
    half = high_v / 2
    k = inside[0] + int(np.argmax(en[inside] >= half)) if np.any(en[inside] >= half) else None
    if k is None or k == 0 or en[k - 1] >= half:
        raise InputError(f"EN does not rise through {half:.4g} V within 1 ns of {rise * 1e9:.4g} ns")
    return float(t[k - 1] + (half - en[k - 1]) * (t[k] - t[k - 1]) / (en[k] - en[k - 1]))


def startup(t, v, t_en, t_off, reference_s=bench.REFERENCE_S):
    """(start-up s, reference V, settled, words) of one wake: EN at t_en, EN falling at t_off.

    The reference is the mean envelope over the last reference_s before t_off,
    settled when its 10 ns averages move less than 1 %.  The start-up time runs
    from t_en to the moment the envelope last rises through 90 % of it,
    interpolated between the two half-cycle peaks either side.  A dead wake or
    an unsettled reference gives the record length, t_off - t_en.
    """
    length = t_off - t_en
    reference, settled, movement = osc.settled_amplitude(t, v, t_off - reference_s, t_off, last_s=reference_s)
    if reference <= osc.FLOOR_V:
        return length, reference, False, "dead: no oscillation by the end of the record"
    if not settled:
        return length, reference, False, (f"unsettled: the envelope moves {100 * movement:.3g} % over the last "
                                          f"{reference_s * 1e9:g} ns")
    when, peaks = osc.envelope(*osc.window(t, v, t_en, t_off))
    level = THRESHOLD * reference
    below = np.flatnonzero(peaks < level)
    if len(below) == 0:
        return float(when[0] - t_en), reference, True, "above 90 % from the first half cycle"
    j = below[-1]
    if j == len(peaks) - 1:
        return length, reference, True, "below 90 % at the end of the record"
    crossing = when[j] + (level - peaks[j]) * (when[j + 1] - when[j]) / (peaks[j + 1] - peaks[j])
    return float(crossing - t_en), reference, True, ""


def discharge(t, plot, cold_at, run_at, now_at):
    """(least discharge in %, net, [nets left out]): how far each bias net had moved from its
    running value (run_at) towards its power-down value (cold_at) by now_at."""
    least, where, skipped = math.inf, None, []
    for net in bench.BIAS_NETS:
        x = vector(plot, net)
        cold, run, now = (float(np.interp(at, t, x)) for at in (cold_at, run_at, now_at))
        if abs(run - cold) < DISCHARGE_FLOOR_V:
            skipped.append(net)
            continue
        share = 100 * (run - now) / (run - cold)
        if share < least:
            least, where = share, net
    if where is None:
        raise InputError("no bias net moves between running and power-down")
    return least, where, skipped


def figures(plot, wakes, terminals, vdd):
    """({figure: value}, [notes]) of a wake or enable record."""
    t = raw.vector(plot, "time")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise InputError("the record's time does not rise at every sample")
    if t[-1] < wakes[-1].fall - 1e-12:
        raise InputError(f"the record ends at {t[-1] * 1e9:.4f} ns, before the last wake's EN falls "
                         f"at {wakes[-1].fall * 1e9:.4f} ns")
    v = vector(plot, "outp") - vector(plot, "outn")
    en = vector(plot, "en")
    stresses = record_stress(t, plot, terminals, [(t >= t0) & (t < t1) for t0, t1 in bench.windows(wakes)])

    values, notes, per = {}, [], {}
    for i, w in enumerate(wakes):
        t_en = en_crossing(t, en, w.rise, vdd)
        seconds, reference, settled, words = startup(t, v, t_en, w.fall)
        stress, worst = stresses[i]
        per[w.name] = {"startup_ns": seconds * 1e9, "stress_v": stress}
        values[f"startup_{w.name}_ns"] = seconds * 1e9
        values[f"amp_{w.name}_v"] = reference
        values[f"stress_{w.name}_v"] = stress
        notes.append(f"wake {w.name}: code {w.code}, Vtune {w.vtune:g} V, start-up {seconds * 1e9:.4g} ns, "
                     f"reference {reference:.4g} V, stress {stress:.4g} V at {worst}" + (f"; {words}" if words else ""))
        if w.sleep == bench.SLEEP_S and i > 0:
            share, net, skipped = discharge(t, plot, wakes[0].rise, wakes[i - 1].fall, w.rise)
            values[f"discharge_{w.name}_pct"] = share
            notes.append(f"wake {w.name}: bias discharged {share:.4g} % at least ({net})"
                         + (f"; left out {', '.join(skipped)}" if i == 1 and skipped else ""))

    regular = {w.name: per[w.name]["startup_ns"] for w in wakes if w.kind == "regular"}
    extra = {w.name: per[w.name]["startup_ns"] for w in wakes if w.kind != "regular"}
    name, values["startup_max_ns"] = osc.greatest(regular)
    notes.append(f"worst startup_max_ns: {name}")
    if len(wakes) == 1:
        values["startup_ns"] = values["startup_max_ns"]
    if extra:
        name, values["startup_extra_max_ns"] = osc.greatest(extra)
        notes.append(f"worst startup_extra_max_ns: {name}")
    name, values["vstress_max_v"] = osc.greatest({n: p["stress_v"] for n, p in per.items()})
    notes.append(f"worst vstress_max_v: {name}")
    shares = {n[len("discharge_"):-len("_pct")]: x for n, x in values.items() if n.startswith("discharge_")}
    if shares:
        name, values["discharge_min_pct"] = osc.least(shares)
        notes.append(f"worst discharge_min_pct: {name}")
    return values, notes


def run(which, environ, root="."):
    folder = environ.get("SIGNOFF_DIR")
    vdd = environ.get("SIGNOFF_VDD")
    if not folder or vdd is None:
        raise InputError("SIGNOFF_DIR and SIGNOFF_VDD must be set (signoff sets them for a post)")
    try:
        vdd = float(vdd)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise InputError(f"SIGNOFF_VDD = {environ.get('SIGNOFF_VDD')!r} is not a supply")
    wakes = {"wake": bench.wake_schedule, "enable": bench.enable_schedule}[which]()

    # read the netlist, the log and the record
    path = os.path.join(root, bench.NETLIST)
    if not os.path.isfile(path):
        raise InputError(f"no netlist at {path}")
    with open(path) as f:
        terminals = netlist.mos_terminals(f.read(), "vco", bench.PORTS, "xv")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise InputError(f"no deck log at {log}")
    with open(log, errors="replace") as f:
        text = f.read()
    plot = raw.read_raw(os.path.join(folder, f"{which}.raw"))

    # prove the seed alive, then judge the wakes
    live, live_notes = seed.figures(plot, text)
    values, notes = figures(plot, wakes, terminals, vdd)
    return {**values, **live}, live_notes + notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("wake", "enable"):
        print("usage: python -m plutile.post.wake wake|enable", file=sys.stderr)
        return 2
    try:
        values, notes = run(argv[0], os.environ)
    except (InputError, raw.RawError, netlist.NetlistError, ValueError) as exc:
        print(f"{argv[0]} post: cannot judge: {exc}", file=sys.stderr)
        return 1
    emit(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
