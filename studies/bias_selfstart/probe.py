"""Bias self-start probe"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from plutile import cells
from plutile.sizing import devices

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WORKDIR = os.path.join(REPO, "build", "bias_selfstart")
CASES = ("powerdown", "ramp_10n", "ramp_100u")
SETTLE_S = 10e-6           # simulated after the supply ramp, or after EN rises
EN_AT_S = 100e-9           # EN rises here in the power-down case
STEPS = 4000               # the largest step is the record over this count
STARTED_A = 1e-6           # IREF above this at the end: the copy started


def sim_netlist(folder):
    """vco_bias as xschem's simulation netlist (X devices), written into folder."""
    tcl = os.path.join(folder, "sizes.tcl")
    with open(tcl, "w") as f:
        f.write(cells.tcl())
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    env = dict(os.environ, HOME=home, PDK="ihp-sg13g2")
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                          "--tcl", f"set undo_type memory; set lvs_netlist 0; set top_subckt 1; source {tcl}",
                          "-o", folder, "-N", "vco_bias_sim.spice", "xschem/plutile/vco_bias.sch"],
                         cwd=REPO, env=env, capture_output=True, text=True)
    path = os.path.join(folder, "vco_bias_sim.spice")
    if run.returncode or not os.path.exists(path):
        raise RuntimeError(f"xschem failed: {run.stdout[-500:]} {run.stderr[-500:]}")
    with open(path) as f:
        text = f.read()

    # make the top level a subcircuit, as a bench instantiates it
    text = re.sub(r"(?m)^\*\*\.subckt vco_bias ", ".subckt vco_bias ", text)
    text = re.sub(r"(?m)^\*\*\.ends$", ".ends", text)
    return re.sub(r"(?m)^\.end$", "", text)


def without_startup(text):
    """The netlist with the start-up instance taken out of vco_bias."""
    lines = text.splitlines()
    kept = [line for line in lines if not re.match(r"(?i)^x\S*\s.*\svco_bias_startup\s*$", line)]
    if len(kept) != len(lines) - 1:
        raise RuntimeError("the netlist does not hold exactly one vco_bias_startup instance")
    return "\n".join(kept) + "\n"


def deck(corner, case, netlist_path, leak_a=0.0):
    vdd = corner["vdd_v"]
    m = cells.MIRROR
    lines = devices._head(f"vco_bias without start-up: {case}", corner, ["mos", "res", "cap"], corner["temp_c"])
    lines += [f".include {netlist_path}"]
    if case == "powerdown":
        stop = EN_AT_S + SETTLE_S
        lines += [f"Vdd vdd 0 dc {vdd:g}", f"Ven en 0 pwl(0 0 {EN_AT_S:g} 0 {EN_AT_S + 1e-9:g} {vdd:g})"]
    else:
        ramp = {"ramp_10n": 10e-9, "ramp_100u": 100e-6}[case]
        stop = ramp + SETTLE_S
        lines += [f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})", "Ven en vdd 0"]
    lines += ["Xb vdd 0 en iref iref2 vb vmid vg vref vco_bias",
              "Vm iref iin 0",
              f"Xl iin iin sin 0 sg13_lv_nmos w={m['w_um'] * m['nf']:g}u l={m['l_um']:g}u ng={m['nf']} m=1",
              f"Xr sin 0 0 rppd w={m['r_w_um']:g}u l={m['r_l_um']:g}u",
              "Vm2 iref2 iin2 0",
              f"Xl2 iin2 iin2 sin2 0 sg13_lv_nmos w={m['w_um'] * m['nf']:g}u l={m['l_um']:g}u ng={m['nf']} m=1",
              f"Xr2 sin2 0 0 rppd w={m['r_w_um']:g}u l={m['r_l_um']:g}u"]
    if leak_a:
        lines += [f"Ileak xb.nb 0 dc {leak_a:g}"]
    step = stop / STEPS
    lines += [".control", "set num_threads=1", "set rndseed=1",
              f"tran {step:g} {stop:g} 0 {step:g} uic",
              f"meas tran iref_end_a find i(vm) at={stop - step:g}",
              f"meas tran iref_max_a max i(vm) from={stop - SETTLE_S:g} to={stop:g}",
              f"meas tran nb_end_v find v(xb.nb) at={stop - step:g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_one(args):
    name, corner, case, netlist_path, leak_a = args
    folder = os.path.join(WORKDIR, f"{name}_{case}")
    env = devices.prepare_run(deck(corner, case, netlist_path, leak_a), folder)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(folder, "ngspice.out"), "w") as f:
        f.write(out)
    values = {}
    for key in ("iref_end_a", "iref_max_a", "nb_end_v"):
        match = re.search(rf"(?m)^{key}\s*=\s*(\S+)", out)
        if proc.returncode or not match:
            raise RuntimeError(f"{name} {case}: ngspice gave no {key} (exit {proc.returncode}); see {folder}")
        values[key] = float(match.group(1))
    return name, case, values


def main(argv=None):
    ap = argparse.ArgumentParser(description="vco_bias without its start-up, from power-down and two ramps")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--leak", type=float, default=0.0, help="a current sunk from the reference node NB, in A")
    args = ap.parse_args(argv)
    os.makedirs(WORKDIR, exist_ok=True)
    print("writing the copy without start-up", flush=True)
    netlist_path = os.path.join(WORKDIR, "vco_bias_nostartup.spice")
    with open(netlist_path, "w") as f:
        f.write(without_startup(sim_netlist(WORKDIR)))
    jobs = [(name, corner, case, netlist_path, args.leak)
            for name, corner in devices.locked_corners().items() for case in CASES]
    started = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        for name, case, v in pool.map(run_one, jobs):
            state = "STARTED" if v["iref_end_a"] > STARTED_A else "off"
            started += state == "STARTED"
            print(f"{name:11s} {case:10s} iref_end = {v['iref_end_a'] * 1e6:9.4g} uA  iref_max = "
                  f"{v['iref_max_a'] * 1e6:9.4g} uA  nb_end = {v['nb_end_v']:.4g} V  {state}", flush=True)
    print(f"started = {started} of {len(jobs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
