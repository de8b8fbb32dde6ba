"""Tune bench figures"""
import functools
import math
import os
import re
import sys

import numpy as np

from plutile.benches import netlist
from plutile.benches import tune as bench
from plutile.model import spiral
from plutile.post import osc, raw, seed
from plutile.post.report import emit
from plutile.post.stress import record_stress
from plutile.post.trap import correct_frequency_steps

BAND_HZ = (4.5e9, 5.0e9)
CENTRE_HZ = 4.75e9
SPIRAL_CELL = "spiral"

# printed where a figure cannot be measured, failing its row
NOTHING_COVERED_MHZ = -250.0
FAILED_PCT = 100.0

OUTP = ("v(outp)", "outp")
OUTN = ("v(outn)", "outn")
SUPPLY = ("i(vdd)", "vdd#branch")

LOG_LINE = re.compile(r"\s*(yim_c\d+_v\d+\.\d+|lc_f_hz)\s*=\s*(\S+)\s*$")


class InputError(ValueError):
    """An input that cannot be judged; the post-processor fails."""


def read_log(text, points):
    """(lc_f_hz, {point name: Im(Y) in S}) from the deck's log, each line printed exactly once."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"\s*(yim_|lc_f_hz\b)", line):
            continue
        match = LOG_LINE.match(line)
        if not match:
            raise InputError(f"the log line {line.strip()!r} does not parse as 'name = number'")
        name = match[1]
        if name in found:
            raise InputError(f"{name} is printed twice in the log")
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{name} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{name} = {match[2]} is not finite")
        found[name] = value

    # match the schedule's points
    wanted = [f"yim_{point.name}" for point in points]
    missing = [name for name in ["lc_f_hz"] + wanted if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        raise InputError(f"the log has no {shown}")
    unknown = [name for name in found if name != "lc_f_hz" and name not in wanted]
    if unknown:
        raise InputError(f"the log has {', '.join(unknown)}, which the schedule has no point for")
    if found["lc_f_hz"] <= 0:
        raise InputError(f"lc_f_hz = {found['lc_f_hz']} is no frequency")
    return found["lc_f_hz"], {point.name: found[f"yim_{point.name}"] for point in points}


def stress(t, plot, points, terminals):
    """(V, words): the largest |Vgs|, |Vgd| or |Vds| of any MOS over the measure windows, from the record."""
    inside = np.zeros(len(t), dtype=bool)
    for point in points:
        inside |= (t >= point.measure[0]) & (t <= point.measure[1])
    [(volts, label)] = record_stress(t, plot, terminals, [inside])
    return volts, label


def signals(plot, points):
    """(t, v(outp) - v(outn), supply current) of the record, checked against the schedule."""
    t = raw.vector(plot, "time")
    v = raw.vector(plot, *OUTP) - raw.vector(plot, *OUTN)
    supply = -raw.vector(plot, *SUPPLY)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise InputError("the record's time does not rise at every sample")
    last = points[-1].end
    if t[-1] < last - 1e-3 * bench.STEP_S:
        raise InputError(f"the record ends at {t[-1] * 1e9:.4f} ns, before the schedule's last point "
                         f"{points[-1].name} ends at {last * 1e9:.4f} ns")
    return t, v, supply


def measure(t, v, supply, point, step_s):
    """The figures of one schedule point over its measure window."""
    t0, t1 = point.measure
    try:
        steps = osc.check_step(t, t0, t1, step_s)
    except osc.StepNotHeld as exc:
        raise osc.StepNotHeld(f"point {point.name}, {exc}") from None
    out = {"dead": None}
    amplitude, settled, movement = osc.settled_amplitude(t, v, t0, t1, last_s=bench.SETTLED_WINDOW_S)
    out.update(amplitude=amplitude, settled=settled, movement=movement)
    try:
        out["f_zc"] = osc.zero_crossing_frequency(t, v, t0, t1)
        out["f_fft"] = osc.fft_peak_frequency(t, v, t0, t1)
    except osc.DeadOscillator as exc:
        out.update(dead=str(exc), f_zc=None, f_fft=None, f=None)
        out["idd"] = osc.mean_between(t, supply, t0, t1)
        return out
    out["f"] = correct_frequency_steps(out["f_zc"], steps)

    # average over whole cycles
    crossings = osc.rising_crossings(*osc.window(t, v, t0, t1))
    out["idd"] = osc.mean_between(t, supply, crossings[0], crossings[-1])
    return out


@functools.lru_cache(maxsize=8)
def spiral_susceptance(f_hz, temp_c, geom):
    """Im(1/Z) of the spiral alone (S)."""
    return (1 / spiral.impedance(f_hz, temp_c, geom)).imag


def lc_frequency(yim, lc_f_hz, f_hz, temp_c, geom):
    """1/(2 pi sqrt(L C_rest)): C_rest from the netlist's Im(Y) less the spiral's, L at f_hz.

    Returns (f_lc, C_rest, L); f_lc is None where C_rest or L is not positive.
    """
    c_rest = (yim - spiral_susceptance(lc_f_hz, temp_c, geom)) / (2 * math.pi * lc_f_hz)
    inductance = spiral.l_q(f_hz, temp_c, geom)[0]
    if c_rest <= 0 or inductance <= 0:
        return None, c_rest, inductance
    return 1 / (2 * math.pi * math.sqrt(inductance * c_rest)), c_rest, inductance


def cover_margin_mhz(ranges):
    """(margin in MHz, words) of the connected covered span around 4.75 GHz.

    ranges is {code: (lowest, highest) Hz}.  Overlapping or touching ranges
    merge; the margin is the lesser of the span's reach past 5.0 GHz and below
    4.5 GHz.  With 4.75 GHz uncovered it is minus the distance to the nearest
    covered frequency, and NOTHING_COVERED_MHZ with no range at all.
    """
    spans = []
    for code, (low, high) in sorted(ranges.items(), key=lambda item: item[1]):
        if spans and low <= spans[-1]["high"]:
            span = spans[-1]
            if high > span["high"]:
                span["high"], span["top_code"] = high, code
        else:
            spans.append({"low": low, "high": high, "bottom_code": code, "top_code": code})
    if not spans:
        return NOTHING_COVERED_MHZ, "no code oscillates at all its Vtune points"

    # judge the span at 4.75 GHz
    for span in spans:
        if span["low"] <= CENTRE_HZ <= span["high"]:
            top = (span["high"] - BAND_HZ[1]) / 1e6
            bottom = (BAND_HZ[0] - span["low"]) / 1e6
            if top <= bottom:
                return top, f"top end, code {span['top_code']} at {span['high'] / 1e9:.4f} GHz"
            return bottom, f"bottom end, code {span['bottom_code']} at {span['low'] / 1e9:.4f} GHz"

    # measure the distance to coverage
    nearest = min((abs(CENTRE_HZ - edge), edge) for span in spans for edge in (span["low"], span["high"]))
    distance, edge = nearest
    return -distance / 1e6, f"4.75 GHz is not covered, the nearest covered frequency is {edge / 1e9:.4f} GHz"


def figures(t, v, supply, points, yim, lc_f_hz, temp_c, step_s=bench.STEP_S, report=None):
    """({figure name: value}, [comment lines]) of the whole record."""
    geom = spiral.cell_geometry(SPIRAL_CELL)
    measured, notes = {}, []
    for point in points:
        measured[point.name] = measure(t, v, supply, point, step_s)
        if report and point.hold:
            report(f"measured code {point.code}")

    # compare frequencies per point
    fft_err, lc_err = {}, {}
    for point in points:
        m = measured[point.name]
        if m["dead"]:
            notes.append(f"dead {point.name}: {m['dead']}")
            fft_err[point.name] = lc_err[point.name] = FAILED_PCT
            continue

        # The zero-crossing frequency is taken uncorrected here.  It and the FFT read the
        # same samples, so the trapezoidal shift is common to both and cancels.
        fft_err[point.name] = 100 * abs(m["f_zc"] - m["f_fft"]) / m["f_fft"]

        f_lc, c_rest, inductance = lc_frequency(yim[point.name], lc_f_hz, m["f"], temp_c, geom)
        if f_lc is None:
            notes.append(f"lc {point.name}: C_rest {c_rest * 1e15:.4g} fF, L {inductance * 1e9:.4g} nH, "
                         "not both positive")
            lc_err[point.name] = FAILED_PCT
        else:
            lc_err[point.name] = 100 * abs(m["f"] - f_lc) / f_lc

    # gather each code's range
    ranges = {}
    for code in sorted({point.code for point in points}):
        own = [measured[point.name] for point in points if point.code == code]
        if all(not m["dead"] for m in own):
            frequencies = [m["f"] for m in own]
            ranges[code] = (min(frequencies), max(frequencies))
    margin, where = cover_margin_mhz(ranges)

    # pick each figure's worst
    ends = [point for point in points if point.vtune in (bench.VTUNE_V[0], bench.VTUNE_V[-1])]
    idd_name, idd = osc.greatest({point.name: measured[point.name]["idd"] for point in ends})
    amp_name, amp = osc.least({point.name: measured[point.name]["amplitude"] for point in ends})
    fft_name, fft = osc.greatest(fft_err)
    lc_name, lc = osc.greatest(lc_err)
    holds = [point for point in points if point.hold]
    values = {
        "cover_margin_mhz": margin,
        "idd_max_ma": idd * 1e3,
        "amp_min_v": amp,
        "fft_err_pct": fft,
        "lc_err_pct": lc,
        "settled_all": int(all(measured[point.name]["settled"] for point in holds)),
        "dead_points": sum(1 for m in measured.values() if m["dead"]),
    }
    notes += [f"worst cover_margin_mhz: {where}", f"worst idd_max_ma: {idd_name}", f"worst amp_min_v: {amp_name}",
              f"worst fft_err_pct: {fft_name}", f"worst lc_err_pct: {lc_name}"]

    # list holds and frequencies
    for point in holds:
        m = measured[point.name]
        values[f"amp_c{point.code}_v"] = m["amplitude"]
        values[f"settled_c{point.code}"] = int(m["settled"])
        if not m["settled"]:
            notes.append(f"unsettled {point.name}: the envelope moves {100 * m['movement']:.3g} % "
                         f"over the last {bench.SETTLED_WINDOW_S * 1e9:g} ns")
    for point in points:
        f = measured[point.name]["f"]
        values[f"f_c{point.code}_v{point.vtune:.1f}_ghz".replace(".", "p")] = f / 1e9 if f else 0.0
    return values, notes


def run(environ, report=None, root="."):
    folder = environ.get("SIGNOFF_DIR")
    temp = environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        raise InputError("SIGNOFF_DIR and SIGNOFF_TEMP must be set (signoff sets them for a post)")
    try:
        temp_c = float(temp)
    except ValueError:
        temp_c = math.nan
    if not math.isfinite(temp_c):
        raise InputError(f"SIGNOFF_TEMP = {temp!r} is not a temperature")
    points = bench.schedule()

    # read the deck's log and the netlist
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise InputError(f"no deck log at {log}")
    with open(log, errors="replace") as f:
        text = f.read()
    lc_f_hz, yim = read_log(text, points)
    path = os.path.join(root, bench.NETLIST)
    if not os.path.isfile(path):
        raise InputError(f"no netlist at {path}")
    with open(path) as f:
        terminals = netlist.mos_terminals(f.read(), "vco", bench.PORTS, "xv")

    # read the record
    if report:
        report(f"reading {os.path.join(folder, 'tune.raw')}")
    plot = raw.read_raw(os.path.join(folder, "tune.raw"))
    t, v, supply = signals(plot, points)
    live, live_notes = seed.figures(plot, text)
    values, notes = figures(t, v, supply, points, yim, lc_f_hz, temp_c, bench.STEP_S, report)
    values["vstress_max_v"], words = stress(t, plot, points, terminals)
    notes.append(f"worst vstress_max_v: {words}")
    return {**values, **live}, live_notes + notes


def main():
    def report(text):
        print(f"tune post: {text}", file=sys.stderr)

    report("measuring the tune record point by point")
    try:
        values, notes = run(os.environ, report)
    except (InputError, raw.RawError, osc.StepNotHeld, netlist.NetlistError, seed.DeadSeed) as exc:
        report(f"cannot judge: {exc}")
        return 1
    emit(values, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
