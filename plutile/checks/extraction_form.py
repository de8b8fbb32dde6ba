"""Extraction form check"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

from plutile import cells
from plutile.sizing import devices as dev

LIMIT_PCT = 0.5
REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WORKDIR = os.path.join(REPO, "build", "extraction_form")

# The ideal tank: a differential L near the spiral's, with C for 4.75 GHz and
# a parallel R that gives the class-C pair about the VCO's swing at 2 mA.
VDD_V = 1.2
F_TANK_HZ = 4.75e9
L_DIFF_H = 1.8e-9
R_DIFF_OHM = 1200.0
I_TAIL_A = 2e-3
BANK_UNITS = 7

# Run 30 ns at a fixed 5 ps step; the last 10 ns are measured, once the
# envelope has settled (the tank's Q of about 23 settles it within a few ns).
STEP_S = 5e-12
STOP_S = 30e-9
WINDOW_S = 10e-9
MIN_CYCLES = 10

# The mirror steps from the loop's least to its full-scale input; 400 ns at
# 0.1 ns hold the gate line's settling and a record of the final current.
MIRROR_STEP_AT_S = 20e-9
MIRROR_STOP_S = 400e-9
MIRROR_STEP_S = 0.1e-9
MIRROR_VOUT_V = 0.3

KINDS = {"xpair_x": "pair", "capcell": "bank", "mirror": "mirror"}


class CheckError(RuntimeError):
    """A check that cannot run or whose input can't be read."""


def tank_capacitance(f_hz=F_TANK_HZ, l_h=L_DIFF_H):
    """Differential C that resonates with l_h at f_hz."""
    return 1.0 / ((2 * math.pi * f_hz) ** 2 * l_h)


def _models():
    try:
        models = dev.models_dir()
    except dev.NgspiceError as exc:
        raise CheckError(str(exc)) from None
    return [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", ".temp 27"]


def _control(vectors, stop_s, step_s):
    return [".option method=trap xmu=0.5 interp=0",
            f".tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}",
            ".control", "set num_threads=1", "set rndseed=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=10", "run", "rusage trantime tranpoints",
            f"wrdata wave.txt {' '.join(vectors)}", ".endc", ".end"]


def _tank(c_diff_f):
    """The ideal tank on d1 and d2, each side L/2 and R/2 to VDD and 2C to ground."""
    return [f"Vdd vdd 0 dc {VDD_V}",
            f"L1 vdd d1 {L_DIFF_H / 2:.6g}", f"L2 vdd d2 {L_DIFF_H / 2:.6g}",
            f"R1 vdd d1 {R_DIFF_OHM / 2:.6g}", f"R2 vdd d2 {R_DIFF_OHM / 2:.6g}",
            f"C1 d1 0 {2 * c_diff_f:.6g}", f"C2 d2 0 {2 * c_diff_f:.6g}",
            "* kick the tank: 1 mA from d2 into d1 for 0.1 ns",
            "Ikick d2 d1 pulse(0 1m 0.1n 10p 10p 0.1n 1)"]


def pair_deck(netlist, title="xpair_x in the ideal tank"):
    """xpair_x (ports D1 D2 S VSS) as the tank's negative resistance, with the tail forced."""
    return "\n".join([f"* {title}", *_models(), f".include {netlist}", *_tank(tank_capacitance()),
                      f"Itail s 0 dc {I_TAIL_A:g}", "Xdut d1 d2 s 0 xpair_x",
                      *_control(["v(d1)", "v(d2)"], STOP_S, STEP_S)]) + "\n"


def bank_deck(netlist, on, title="capcell bank in the ideal tank"):
    """Seven unit capcells across the tank (the bank's seven units, which vco_tank draws as
    cells of 1, 2 and 4 units; the form is checked on the unit), all on or all off,
    driven by the pair's two halves as kit devices; the tank's own C is cut so that the
    bank on rings near 4.75 GHz."""
    c_unit = _capcell_c_on_f()
    c_diff = tank_capacitance() - BANK_UNITS * c_unit
    pair = cells.PAIR
    half = f"sg13_lv_nmos w={pair['w_um'] * pair['nf']:g}u l={pair['l_um']:g}u ng={pair['nf']}"
    lines = [f"* {title}, B {'high' if on else 'low'}", *_models(), f".include {netlist}",
             *_tank(c_diff), f"Itail s 0 dc {I_TAIL_A:g}", f"Xhalf1 d1 d2 s 0 {half}", f"Xhalf2 d2 d1 s 0 {half}",
             f"Vb b 0 dc {VDD_V if on else 0}", f"Vmid vmid 0 dc {VDD_V * _sizes()['sizes']['vmid']['over_vdd']:g}"]
    lines += [f"Xunit{k} d1 d2 b vmid vdd 0 capcell" for k in range(BANK_UNITS)]
    return "\n".join(lines + _control(["v(d1)", "v(d2)"], STOP_S, STEP_S)) + "\n"


def mirror_deck(netlist, title="mirror under an input step"):
    """The mirror with all segments on and IOUT held at 0.3 V; its input steps from the loop's least to its full scale."""
    control = _sizes()["control"]
    low, high = control["i_mirror_in_min_ua"] * 1e-6, control["i_mirror_in_max_ua"] * 1e-6
    t0 = MIRROR_STEP_AT_S
    lines = [f"* {title}", *_models(), f".include {netlist}",
             f"Vdd vdd 0 dc {VDD_V}", f"Vout iout 0 dc {MIRROR_VOUT_V}",
             f"Iin vdd iin pwl(0 {low:.6g} {t0:.6g} {low:.6g} {t0 + 1e-9:.6g} {high:.6g})",
             "Xdut iin iout 0 vdd vdd vdd mirror"]
    return "\n".join(lines + _control(["i(vout)"], MIRROR_STOP_S, MIRROR_STEP_S)) + "\n"


def _sizes():
    try:
        with open(cells.SIZES_PATH) as f:
            return json.load(f)
    except (OSError, ValueError) as exc:
        raise CheckError(f"the sizes can't be read: {exc}") from None


def _capcell_c_on_f():
    """C of one unit with its switch on: its two cap_cmim in series, from the sizing."""
    return _sizes()["sizes"]["bank"]["unit"]["cap_cmim"]["c_tt_ff"] * 1e-15 / 2


def read_wave(path, columns):
    """(time, columns...) of a wrdata file written with one scale and vector names."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as exc:
        raise CheckError(f"no waveform: {exc}") from None
    if len(head) != columns + 1 or not rows:
        raise CheckError(f"{path}: expected {columns + 1} columns of data, found {len(head)} and {len(rows)} rows")
    try:
        data = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise CheckError(f"{path}: a row that is not numbers") from None
    if any(len(row) != columns + 1 for row in data) or any(not math.isfinite(x) for row in data for x in row):
        raise CheckError(f"{path}: a row of the wrong length or a value that is not finite")
    return [list(column) for column in zip(*data)]


def _vertex(times, values, i):
    """Time and value of the parabola through the sample i and its neighbours."""
    y0, y1, y2 = values[i - 1], values[i], values[i + 1]
    den = y0 - 2 * y1 + y2
    x = 0.0 if den == 0 else 0.5 * (y0 - y2) / den
    return times[i] + x * (times[i + 1] - times[i - 1]) / 2, y1 - 0.25 * (y0 - y2) * x


def measure_tank(times, diff, window_s=WINDOW_S):
    """(frequency in Hz, amplitude in V) of the differential voltage over the last window_s.

    Frequency from the first and last rising zero crossings; amplitude as half of
    the mean peak-to-trough, each extreme refined by a parabola."""
    if len(times) != len(diff) or len(times) < 3:
        raise CheckError("the waveform has too few points")
    start = times[-1] - window_s
    rising = []
    for i in range(1, len(times)):
        if times[i - 1] >= start and diff[i - 1] < 0 <= diff[i]:
            rising.append((i, times[i - 1] - diff[i - 1] * (times[i] - times[i - 1]) / (diff[i] - diff[i - 1])))
    if len(rising) < MIN_CYCLES + 1:
        raise CheckError(f"{max(len(rising) - 1, 0)} cycles in the last {window_s * 1e9:g} ns, "
                         f"fewer than {MIN_CYCLES}: the tank does not oscillate")
    frequency = (len(rising) - 1) / (rising[-1][1] - rising[0][1])
    swings = []
    for (a, _), (b, _) in zip(rising, rising[1:]):
        top = max(range(a, b), key=lambda k: diff[k])
        bottom = min(range(a, b), key=lambda k: diff[k])
        if top in (0, len(diff) - 1) or bottom in (0, len(diff) - 1):
            raise CheckError("an extreme lies on the record's edge")
        swings.append(_vertex(times, diff, top)[1] - _vertex(times, diff, bottom)[1])
    return frequency, sum(swings) / (2 * len(swings))


def measure_mirror(times, current, step_at_s=MIRROR_STEP_AT_S):
    """(current before the step, final current, time to 90 % of the change) of I(IOUT) in A and s."""
    if len(times) != len(current) or len(times) < 10:
        raise CheckError("the waveform has too few points")
    before = [i for i, t in enumerate(times) if t <= step_at_s]
    tail = [i for i, t in enumerate(times) if t >= times[-1] - 10e-9]
    if not before or len(tail) < 2:
        raise CheckError("the record holds no point before the step or no final stretch")
    low = current[before[-1]]
    high = sum(current[i] for i in tail) / len(tail)
    if abs(high - low) <= 1e-3 * abs(high):
        raise CheckError("the output current does not follow the input step")
    level = low + 0.9 * (high - low)
    for i in range(before[-1] + 1, len(times)):
        if (current[i] - level) * (current[i - 1] - level) <= 0 and current[i] != current[i - 1]:
            t90 = times[i - 1] + (level - current[i - 1]) * (times[i] - times[i - 1]) / (current[i] - current[i - 1])
            return abs(low), abs(high), t90 - step_at_s
    raise CheckError("the output current never reaches 90 % of its step")


def deviations(reference, candidate, limit_pct=LIMIT_PCT):
    """Rows (figure, reference, candidate, deviation %, within) and the worst row by |deviation|."""
    if set(reference) != set(candidate) or not reference:
        raise CheckError(f"the figures differ: {sorted(reference)} against {sorted(candidate)}")
    rows = []
    for name in sorted(reference):
        ref, got = reference[name], candidate[name]
        if not (math.isfinite(ref) and math.isfinite(got)) or ref == 0:
            raise CheckError(f"{name}: no usable value ({ref}, {got})")
        pct = 100.0 * (got - ref) / abs(ref)
        rows.append((name, ref, got, pct, abs(pct) <= limit_pct))
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst


def run(deck, folder, columns):
    """Run a deck in its own folder on one thread: (waveform columns, analysis time in s, time points)."""
    try:
        env = dev.prepare_run(deck, folder)
    except dev.NgspiceError as exc:
        raise CheckError(str(exc)) from None
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except OSError as exc:
        raise CheckError(f"ngspice cannot run: {exc}") from None
    out = proc.stdout + proc.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as f:
        f.write(out)
    errors = [line.strip() for line in out.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if proc.returncode != 0 or errors:
        raise CheckError(f"ngspice failed (exit {proc.returncode}) in {folder}: {'; '.join(errors[:3]) or out[-300:]}")
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", out)
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", out)
    if not seconds or not points:
        raise CheckError(f"ngspice printed no analysis time in {folder}")
    return read_wave(os.path.join(folder, "wave.txt"), columns), float(seconds.group(1)), int(points.group(1))


def figures(cell, netlist, folder):
    """The figures of one netlist of a cell on its bench: ({name: value}, analysis seconds)."""
    if not os.path.isfile(netlist):
        raise CheckError(f"no netlist {netlist}")
    kind = KINDS.get(cell)
    if kind is None:
        raise CheckError(f"no bench for {cell}: the check knows {', '.join(KINDS)}")
    netlist = os.path.abspath(netlist)
    if kind == "pair":
        (times, d1, d2), seconds, _ = run(pair_deck(netlist), folder, 2)
        f, a = measure_tank(times, [x - y for x, y in zip(d1, d2)])
        return {"f_hz": f, "amplitude_v": a}, seconds
    if kind == "bank":
        result, total = {}, 0.0
        for on in (True, False):
            state = "on" if on else "off"
            (times, d1, d2), seconds, _ = run(bank_deck(netlist, on), os.path.join(folder, state), 2)
            f, a = measure_tank(times, [x - y for x, y in zip(d1, d2)])
            result[f"f_{state}_hz"], result[f"amplitude_{state}_v"] = f, a
            total += seconds
        return result, total
    (times, current), seconds, _ = run(mirror_deck(netlist), folder, 1)
    low, high, t90 = measure_mirror(times, current)
    return {"iout_least_a": low, "iout_full_a": high, "t90_s": t90}, seconds


def check(cell, full, reduced, workdir, limit_pct=LIMIT_PCT):
    """Figures of the reduced form against the full RC netlist: (rows, worst, seconds of each)."""
    print(f"extraction_form: {cell}: full RC {full}")
    reference, t_full = figures(cell, full, os.path.join(workdir, cell, "full"))
    print(f"extraction_form: {cell}: reduced {reduced}")
    candidate, t_reduced = figures(cell, reduced, os.path.join(workdir, cell, "reduced"))
    rows, worst = deviations(reference, candidate, limit_pct)
    return rows, worst, (t_full, t_reduced)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plutile.checks.extraction_form",
                                     description="Hold a reduced extracted netlist to the full RC netlist of the same layout.")
    parser.add_argument("cell", choices=sorted(KINDS))
    parser.add_argument("full", help="the full RC netlist")
    parser.add_argument("reduced", help="the reduced netlist that the benches simulate")
    parser.add_argument("--workdir", default=WORKDIR)
    args = parser.parse_args(argv)
    try:
        rows, worst, (t_full, t_reduced) = check(args.cell, args.full, args.reduced, args.workdir)
    except CheckError as exc:
        print(f"extraction_form: {args.cell}: FAIL, {exc}")
        return 1
    for name, ref, got, pct, ok in rows:
        print(f"  {name:16s} full {ref:.7g}  reduced {got:.7g}  {pct:+.3f} %  {'ok' if ok else 'over'}")
    print(f"  analysis time: full {t_full:.2f} s, reduced {t_reduced:.2f} s")
    verdict = "PASS" if all(row[4] for row in rows) else "FAIL"
    print(f"extraction_form: {args.cell}: {verdict}, worst {worst[0]} {worst[3]:+.3f} % (limit {LIMIT_PCT} %)")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
