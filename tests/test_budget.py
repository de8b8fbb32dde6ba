"""Simulation budget in counts"""
import os
import re
import tomllib

from plutile.benches import netlist, tune

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def table_row(name):
    with open(os.path.join(ROOT, "docs", "budget.md")) as f:
        for line in f:
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if cells and cells[0] == name:
                return [int(c) for c in cells[1:]]
    raise AssertionError(f"docs/budget.md has no row {name}")


def tune_runs():
    with open(os.path.join(ROOT, "signoff", "vco.toml"), "rb") as f:
        config = tomllib.load(f)
    with open(os.path.join(ROOT, "signoff", "vco.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    corners = len(limits["corner"])
    rows = {s["name"] for s in limits["spec"] + config.get("spec", []) if s["figure"].startswith("tune.")}
    faults = [f for f in config.get("fault", []) if re.sub("^spec:", "", f.get("fails", "")) in rows]
    return corners * (1 + len(faults))


def test_tune_row_holds_the_planned_counts():
    with open(os.path.join(ROOT, tune.NETLIST)) as f:
        terminals = netlist.mos_terminals(f.read(), "vco", tune.PORTS, "xv")
    nets = {n for t in terminals for n in t[1:]}
    planned = [tune_runs(), round(tune.stop_s() * 1e9), round(tune.STEP_S * 1e12),
               round(tune.stop_s() / tune.STEP_S), len(terminals), len(nets)]
    print(f"tune: runs, ns, ps, steps, MOS, nets = {planned}")
    assert table_row("tune") == planned
