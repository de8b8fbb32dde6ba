"""Largest step study"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from plutile.benches import tune as tune_bench  # noqa: E402
from plutile.post import raw  # noqa: E402

STEPS_PS = (10, 20, 25)
BENCHES = ("tune", "wake")
# the first line of each deck after its sizes include: where signoff's corner header ends
FIRST = {"tune": ".csparam vdd_cs = {vdd}", "wake": "Vdd vdd 0 dc {vdd}"}
SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


def say(text):
    print(f"study: {text}", flush=True)


def folders(reference, corner, out):
    """Run folders at every step: signoff's corner header from reference/BENCH/CORNER/run.sp,
    the committed deck's body, the tran step changed."""
    made = []
    for bench in BENCHES:
        with open(os.path.join(reference, bench, corner, "run.sp")) as f:
            old = f.read().split("\n")
        head = old[:old.index(FIRST[bench])]
        with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as f:
            new = f.read().split("\n")
        if not new[2].startswith(".include $ROOT/build/bench/sizes.sp"):
            raise SystemExit(f"benches/{bench}.sp: no sizes include on its third line")
        for ps in STEPS_PS:
            folder = os.path.join(out, f"{bench}_{ps}")
            os.makedirs(folder, exist_ok=True)
            shutil.copy(os.path.join(reference, bench, corner, "cells.spice"), folder)
            shutil.copy(SPICEINIT, folder)
            text, n = re.subn(r"^tran 2e-11 (\S+) 0 2e-11$", rf"tran {ps}e-12 \1 0 {ps}e-12",
                              "\n".join(head + new[3:]), flags=re.M)
            if n != 1:
                raise SystemExit(f"benches/{bench}.sp: no 20 ps tran line")
            with open(os.path.join(folder, "run.sp"), "w") as f:
                f.write(text)
            made.append((bench, ps, folder))
    return made


def simulate(made):
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    runs = [subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                             stdout=open(os.path.join(folder, "run.log"), "w"), stderr=subprocess.STDOUT)
            for _, _, folder in made]
    for (bench, ps, _), run in zip(made, runs):
        if run.wait() != 0:
            raise SystemExit(f"{bench} at {ps} ps: ngspice failed")
        say(f"{bench} at {ps} ps simulated")


def judge(bench, ps, folder, temp_c, vdd):
    """The post-processor's figures of one run, the deck's step allowed to be ps."""
    tune_bench.STEP_S = max(tune_bench.STEP_S, ps * 1e-12)
    env = {"SIGNOFF_DIR": folder, "SIGNOFF_TEMP": str(temp_c), "SIGNOFF_VDD": str(vdd)}
    if bench == "tune":
        from plutile.post import tune
        values, notes = tune.run(env, root=ROOT)
    else:
        from plutile.post import wake
        values, notes = wake.run("wake", env, root=ROOT)
    with open(os.path.join(folder, "run.log")) as f:
        values["analysis_s"] = float(re.search(r"Total analysis time \(seconds\) = (\S+)", f.read())[1])
    values["points"] = len(raw.read_raw(os.path.join(folder, f"{bench}.raw"))["time"])
    return values, notes


def kind(name):
    for prefix, what in (("f_", "frequency"), ("amp_", "amplitude"), ("startup_", "start-up")):
        if name.startswith(prefix):
            return what
    return "stress" if "stress" in name else None


def compare(figures):
    """{(bench, ps): {kind: (figure, % from the 10 ps run)}}, the largest difference of each kind."""
    out = {}
    for bench in BENCHES:
        base = figures[(bench, 10)]
        for ps in STEPS_PS[1:]:
            worst = {}
            for name, value in base.items():
                what = kind(name)
                if what is None or not value or name not in figures[(bench, ps)]:
                    continue
                pct = 100 * (figures[(bench, ps)][name] - value) / value
                if what not in worst or abs(pct) > abs(worst[what][1]):
                    worst[what] = (name, pct)
            out[f"{bench}_{ps}"] = worst
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="signoff's spec folder of a vco run (build/signoff/vco/spec)")
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "studies", "largest_step"))
    args = parser.parse_args()
    made = folders(args.reference, args.corner, args.out)
    simulate(made)
    figures = {}
    for bench, ps, folder in made:
        figures[(bench, ps)], _ = judge(bench, ps, folder, args.temp, args.vdd)
    result = {"figures": {f"{b}_{p}": v for (b, p), v in figures.items()}, "against_10ps": compare(figures)}
    with open(os.path.join(args.out, "result.json"), "w") as f:
        json.dump(result, f, indent=1)
    for name, worst in result["against_10ps"].items():
        say(f"{name}: " + ", ".join(f"{what} {fig} {pct:+.3f} %" for what, (fig, pct) in worst.items()))


if __name__ == "__main__":
    main()
