"""Simulation budget in counts"""
import os
import re
import tomllib

import pytest

from plutile.benches import netlist, tune, wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def table_row(name):
    with open(os.path.join(ROOT, "docs", "budget.md")) as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells and cells[0] == name:
                return [int(c) for c in cells[1:]]
    raise AssertionError(f"docs/budget.md has no row {name}")


def runs(bench):
    """How many runs of a bench `make test` makes: its corners, or its samples where its rows
    are mismatch rows, once for the clean design and once for each fault that fails one of them."""
    with open(os.path.join(ROOT, "signoff", "vco.toml"), "rb") as f:
        config = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "vco.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    rows = [s for s in limits["spec"] + config.get("spec", []) if s["figure"].startswith(f"{bench}.")]
    samples = {s.get("samples", 0) for s in rows}
    assert len(samples) == 1, f"{bench}'s rows mix corners and samples: {samples}"
    each = samples.pop() or len(limits["corner"])
    names = {s["name"] for s in rows}
    faults = [f for f in config.get("fault", []) if re.sub("^spec:", "", f.get("fails", "")) in names]
    return each * (1 + len(faults))


def planned(bench, stop_s, step_s):
    with open(os.path.join(ROOT, tune.NETLIST)) as f:
        text = f.read()
    terminals = netlist.mos_terminals(text, "vco", tune.PORTS, "xv")
    nets = {n for t in terminals for n in t[1:]}
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as f:
        lines = len(f.read().splitlines())
    counts = [runs(bench), round(stop_s * 1e9), round(step_s * 1e12), round(stop_s / step_s), len(terminals),
              netlist.rppd_count(text, "vco"), len(nets), lines]
    print(f"{bench}: runs, ns, ps, steps, MOS, rppd, nets, deck lines = {counts}")
    return counts


def test_tune_row_holds_the_planned_counts():
    assert table_row("tune") == planned("tune", tune.stop_s(), tune.STEP_S)


def test_wake_row_holds_the_planned_counts():
    assert table_row("wake") == planned("wake", wake.stop_s(wake.wake_schedule()), wake.STEP_S)


def test_enable_row_holds_the_planned_counts():
    assert table_row("enable") == planned("enable", wake.stop_s(wake.enable_schedule()), wake.STEP_S)


RPPD_CASE = """.subckt top a b
Xu1 a b unit
Xu2 a b unit
R1 a b 1k $[rppd] w=1e-06 l=1e-05
R2 a b 1k
.ends
.subckt unit a b
RR1 a x 5000 $SUB=VSS $[rppd] w=2e-06 l=3.8925e-05 b=0 m=1
RR2 b x 5000 $SUB=VSS $[rppd] w=2e-06 l=3.8925e-05 b=0 m=1
XL1 a b 0 0 inductor3 w=5u
.ends
"""


def test_rppd_count_walks_every_instance():
    # two units of two rppd each and one rppd of the top's own; the plain R is no rppd
    assert netlist.rppd_count(RPPD_CASE, "top") == 5
    assert netlist.rppd_count(RPPD_CASE, "unit") == 2


def test_rppd_count_refuses_a_missing_cell():
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.rppd_count(RPPD_CASE, "nokit")
    with pytest.raises(netlist.NetlistError, match="unknown cell"):
        netlist.rppd_count(RPPD_CASE.replace("Xu2 a b unit", "Xu2 a b other"), "top")


def test_total_holds_the_rows():
    rows = [table_row(name) for name in ("tune", "wake", "enable")]
    simulated_us = sum(r[0] * r[1] for r in rows) / 1000
    steps_m = sum(r[0] * r[3] for r in rows) / 1e6
    with open(os.path.join(ROOT, "docs", "budget.md")) as f:
        text = " ".join(f.read().split())
    assert f"simulate {simulated_us:.1f} µs in {steps_m:.2f} million steps" in text


def deck_counts(path):
    """(resets, AC sweeps, points per sweep) that a deck's control block runs, loops unrolled."""
    repeat, resets, sweeps, points = [1], 0, 0, set()
    with open(os.path.join(ROOT, path)) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == "foreach":
                repeat.append(repeat[-1] * (len(words) - 2))
            elif words[0] in ("if", "while", "repeat", "dowhile"):
                repeat.append(repeat[-1])
            elif words[0] == "end":
                repeat.pop()
            elif words[0] == "reset":
                resets += repeat[-1]
            elif words[0] == "ac":
                sweeps += repeat[-1]
                points.add(int(words[2]))
    assert len(repeat) == 1 and len(points) == 1, f"{path}: unbalanced loops or mixed sweeps"
    return resets, sweeps, points.pop()


def test_ac_rows_hold_the_deck_counts():
    for bench in ("smallsig", "tank"):
        counts = [runs(bench), *deck_counts(f"benches/{bench}.sp")]
        print(f"{bench}: runs, operating points, AC sweeps, frequencies = {counts}")
        assert table_row(bench) == counts



COST_HEADER = "| bench | runs | each (s) | all runs (CPU-minutes) | time points a run | per time point |"


def cost_rows(text):
    """{bench: (runs, s least, s most, CPU-minutes, points least, points most, ms least, ms most)} of
    the first measured-cost table."""
    lines = text.splitlines()
    start = lines.index(COST_HEADER) + 2
    rows = {}
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        numbers = [float(x.replace(",", "")) for x in re.findall(r"[\d,]+(?:\.\d+)?", " ".join(cells[1:]))]
        if len(numbers) != 8:
            raise AssertionError(f"measured-cost row does not parse: {line}")
        rows[cells[0]] = tuple(numbers)
    return rows


def check_costs(rows, total):
    """The CPU-minutes of each row lie within its runs times its least and most run, each row's
    cost a point within its seconds over its points, and the total is the rows' sum."""
    for bench, (runs, s_lo, s_hi, minutes, p_lo, p_hi, ms_lo, ms_hi) in rows.items():
        assert runs * (s_lo - 0.5) / 60 - 0.05 <= minutes <= runs * (s_hi + 0.5) / 60 + 0.05, bench
        assert ms_lo >= 1e3 * (s_lo - 0.5) / p_hi - 0.05 and ms_hi <= 1e3 * (s_hi + 0.5) / p_lo + 0.05, bench
        assert ms_lo <= ms_hi and s_lo <= s_hi and p_lo <= p_hi, bench
    assert abs(sum(r[3] for r in rows.values()) - total) <= 0.15


def test_measured_costs_add_up():
    with open(os.path.join(ROOT, "docs", "budget.md")) as f:
        text = f.read()
    rows = cost_rows(text)
    assert set(rows) == {"tune", "wake", "enable"}
    total = float(re.search(r"That is ([\d.]+) CPU-minutes of transients", " ".join(text.split()))[1])
    check_costs(rows, total)


COST_CASE = f"""{COST_HEADER}
|---|---|---|---|---|---|
| tune | 5 | 343 to 450 | 32.8 | 144,070 to 151,631 | 2.4 to 3.0 ms |
| wake | 5 | 1141 to 1286 | 100.1 | 428,631 to 445,706 | 2.6 to 2.9 ms |
"""


def test_cost_check_catches_a_wrong_sum_or_a_doubled_cost():
    rows = cost_rows(COST_CASE)
    check_costs(rows, 132.9)
    with pytest.raises(AssertionError):
        check_costs(rows, 133.1)
    doubled = dict(rows, tune=rows["tune"][:3] + (65.6,) + rows["tune"][4:])
    with pytest.raises(AssertionError):
        check_costs(doubled, 165.7)
    per_point = dict(rows, wake=rows["wake"][:6] + (5.2, 5.8))
    with pytest.raises(AssertionError):
        check_costs(per_point, 132.9)


def test_cost_table_that_does_not_parse_fails():
    with pytest.raises(AssertionError, match="does not parse"):
        cost_rows(COST_CASE.replace("2.4 to 3.0 ms", "about 3 ms"))
    with pytest.raises(ValueError):
        cost_rows(COST_CASE.replace(COST_HEADER, "| bench | runs |"))
