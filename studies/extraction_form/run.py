"""Extraction form study"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from plutile import pex_reduce as pr  # noqa: E402
from plutile.checks import extraction_form as xf  # noqa: E402

CELLS = ("xpair_x", "capcell", "mirror")
PORTS = {"xpair_x": "D1 D2 S VSS", "capcell": "P N B VMID VDD VSS", "mirror": "IIN IOUT VSS EN1 EN2 EN3"}
TRY = os.path.join(ROOT, "build", "try")
OUT = os.path.join(ROOT, "build", "xform")
TAG = "xform"
PYTHON = os.path.join(ROOT, ".venv", "bin", "python")
KPEX = os.path.join(ROOT, ".venv", "bin", "kpex")

# Forms in the order of the table: (name, source, how it is made)
FORMS = ("schematic", "magic_c", "magic_rc", "kpex_rc", "kpex_ticer",
         "magic_c_merged", "magic_rc_reduced", "kpex_rc_merged", "kpex_ticer_reduced")


def say(text):
    print(f"study: {text}", flush=True)


def shell(command, log):
    say(" ".join(command))
    with open(log, "w") as f:
        return subprocess.run(command, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode


def layouts():
    """Build the layouts and their schematic netlists into the study's folder."""
    env = dict(os.environ, PLUTILE_GDS_DIR=os.path.join(OUT, "gds"), PLUTILE_CELLS=" ".join(CELLS))
    os.makedirs(os.path.join(OUT, "gds"), exist_ok=True)
    subprocess.run(["klayout", "-zz", "-r", "scripts/build_layout.py"], cwd=ROOT, env=env, check=True)
    subprocess.run(["make", "--no-print-directory", "netlists", f"CELLS={' '.join(CELLS)}",
                    f"BUILD={os.path.relpath(OUT, ROOT)}"], cwd=ROOT, check=True)


def magic():
    """Magic's C-only and RC netlists through signoff's lvs and pex on try configurations."""
    os.makedirs(TRY, exist_ok=True)
    for parasitics in ("c", "rc"):
        config = os.path.join(TRY, f"{TAG}_{parasitics}.toml")
        lines = ['include = "signoff/primitives.limits.toml"', "", "[library]",
                 f"cells = [{', '.join(repr(c).replace(chr(39), chr(34)) for c in CELLS)}]",
                 f'layout = "{os.path.relpath(OUT, ROOT)}/gds/{{cell}}.gds"',
                 f'schematic = "{os.path.relpath(OUT, ROOT)}/netlist/{{cell}}.spice"', "",
                 "[spice]", 'include = ["models/inductor3.lib"]']
        for cell in CELLS:
            lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{PORTS[cell]}"', f'parasitics = "{parasitics}"']
        with open(config, "w") as f:
            f.write("\n".join(lines) + "\n")
        rc = shell(["signoff", "run", config, "--only", "lvs,pex", "-v"], os.path.join(OUT, f"signoff_{parasitics}.txt"))
        say(f"signoff {parasitics}: exit {rc}")


def kpex():
    """klayout-pex 2.5D RC, as extracted and with its TICER reduction at 0.1 ps (checked at 4.75 GHz);
    MIM capacitors are kept as the kit's cap_cmim (--blackbox y)."""
    for cell in CELLS:
        for form, extra in (("full", []), ("ticer", ["--reduce", "ticer", "--reduce-tau", "0.1p", "--check-frequency", "4.75G"])):
            run = os.path.join(OUT, "kpex", f"{cell}.{form}")
            subprocess.run(["rm", "-rf", run], check=True)
            os.makedirs(run)
            # kpex's pin check refuses xpair_x, whose drain nets carry the labels G1 and G2 too, and
            # can't read the mirror's schematic (xschem's rppd value expression); the netlist is written all the same
            check = ["--check", "n"] if cell in ("xpair_x", "mirror") else []
            start = time.time()
            rc = shell([KPEX, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--threads", "1", "--blackbox", "y", *extra, *check,
                        "--gds", f"{OUT}/gds/{cell}.gds", "--cell", cell,
                        "--schematic", f"{OUT}/netlist/{cell}.spice", "--out-dir", run,
                        "--out-netlist", f"{run}/{cell}.kpex.spice", "--out-result", f"{run}/kpex_result.json"],
                       os.path.join(run, "console.log"))
            say(f"kpex {cell} {form}: exit {rc}, {time.time() - start:.0f} s")


def simulation_schematic(text):
    """The LVS netlist as ngspice runs it: kit MOS and rppd as instances, each m repeated."""
    out, lines = [], []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("$"))
        count = int(params.pop("m", "1"))
        if words[0][0] in "Mm":
            nodes = [word for word in words[1:] if "=" not in word]
            body = " ".join(nodes + [f"{k}={v}" for k, v in params.items()])
        elif words[0][0] in "Rr" and "$[rppd]" in line:
            substrate = re.search(r"\$SUB=(\S+)", line).group(1)
            body = f"{words[1]} {words[2]} {substrate} rppd w={params['w']} l={params['l']} b={params['b']}"
        elif words[0][0] in "Cc" and "cap_cmim" in words:
            body = " ".join(words[1:4] + [f"{k}={v}" for k, v in params.items()])
        else:
            raise SystemExit(f"study: no simulation form for the schematic line {line[:80]}")
        out += [f"X{words[0]}_{k} {body}" for k in range(count)]
    return "\n".join(out) + "\n"


def forms():
    """Every form's netlist under the study's forms folder."""
    folder = os.path.join(OUT, "forms")
    os.makedirs(folder, exist_ok=True)
    for cell in CELLS:
        schematic = os.path.join(OUT, "netlist", f"{cell}.spice")
        with open(schematic) as f:
            text = f.read()
        with open(os.path.join(folder, f"{cell}.schematic.spice"), "w") as f:
            f.write(simulation_schematic(text))
        sources = {"magic_c": f"build/signoff/{TAG}_c/netlists/{cell}.spice",
                   "magic_rc": f"build/signoff/{TAG}_rc/netlists/{cell}.spice",
                   "kpex_rc": f"{OUT}/kpex/{cell}.full/{cell}.kpex.spice",
                   "kpex_ticer": f"{OUT}/kpex/{cell}.ticer/{cell}.kpex.spice"}
        made = {"magic_c": ("magic_c", ["--all-r"]), "magic_rc": ("magic_rc", ["--all-r"]),
                "kpex_rc": ("kpex_rc", ["--all-r"]), "kpex_ticer": ("kpex_ticer", ["--all-r"]),
                "magic_c_merged": ("magic_c", []), "magic_rc_reduced": ("magic_rc", ["--form"]),
                "kpex_rc_merged": ("kpex_rc", []), "kpex_ticer_reduced": ("kpex_ticer", ["--form"])}
        for form, (source, options) in made.items():
            path = os.path.join(ROOT, sources[source])
            if not os.path.isfile(path):
                say(f"{cell} {form}: no {sources[source]}, left out")
                continue
            rc = pr.main([cell, path, schematic, os.path.join(folder, f"{cell}.{form}.spice"), *options])
            if rc:
                raise SystemExit(f"study: pex_reduce failed on {cell} {form}")


def tree():
    """The commit and the files changed in the work tree, so that a figure names the sizes it ran at."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--short", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    return {"head": head, "changed": [line[3:] for line in changed if line.strip()]}


def counts(path, cell):
    with open(path) as f:
        text = f.read()
    netlist = pr.parse(text, cell, path)
    found = netlist.counts()
    return {"mos": found["mos"], "r": found["r"], "c": found["c"], "other": found["other"]}


def benches(repeat, only=FORMS):
    """Each form on its cell's bench, one thread; a run under 10 s is repeated up to repeat times
    and the least analysis time is kept.  Forms left out of only keep their earlier results."""
    results = {}
    if os.path.isfile(os.path.join(OUT, "results.json")):
        with open(os.path.join(OUT, "results.json")) as f:
            results = json.load(f)["results"]
    for cell in CELLS:
        for form in only:
            path = os.path.join(OUT, "forms", f"{cell}.{form}.spice")
            if not os.path.isfile(path):
                continue
            times = []
            for k in range(repeat):
                values, seconds = xf.figures(cell, path, os.path.join(OUT, "runs", cell, form, str(k)))
                times.append(seconds)
                if seconds >= 10:
                    break
            entry = {"counts": counts(path, cell), "seconds": min(times), "all_seconds": times, "figures": values}
            results[f"{cell}.{form}"] = entry
            say(f"{cell} {form}: {entry['counts']} {min(times):.3f} s {values}")
            with open(os.path.join(OUT, "results.json"), "w") as f:
                json.dump({"cores": os.cpu_count(), "date": time.strftime("%Y-%m-%d %H:%M"), "tree": tree(),
                           "bank_pair": xf.cells.PAIR, "results": results}, f, indent=1)
    return results


def table():
    with open(os.path.join(OUT, "results.json")) as f:
        data = json.load(f)
    results = data["results"]
    print(f"{data['date']}, {data['cores']} cores, HEAD {data['tree']['head']}, changed: {' '.join(data['tree']['changed'])}")
    print(f"bank bench pair: {data['bank_pair']}")
    for cell in CELLS:
        base = results.get(f"{cell}.schematic")
        print(f"\n{cell}\n")
        names = list(base["figures"]) if base else []
        print("| form | MOS | R | C | analysis time (s) | x schematic | " + " | ".join(names) + " |")
        print("|---|---|---|---|---|---|" + "---|" * len(names))
        for form in FORMS:
            entry = results.get(f"{cell}.{form}")
            if not entry:
                continue
            c = entry["counts"]
            cells_ = [format_figure(name, entry["figures"][name]) for name in names]
            ratio = entry["seconds"] / base["seconds"] if base else float("nan")
            print(f"| {form} | {c['mos']} | {c['r']} | {c['c']} | {entry['seconds']:.3f} | {ratio:.1f} | " + " | ".join(cells_) + " |")
    held(results)


# Reduced forms and the full netlist of the same extraction that each is held to
PAIRS = (("magic_c_merged", "magic_c"), ("magic_rc_reduced", "magic_rc"), ("kpex_ticer", "kpex_rc"),
         ("kpex_rc_merged", "kpex_rc"), ("kpex_ticer_reduced", "kpex_rc"))


def held(results):
    """Each reduced form against its full netlist, as the extraction_form check judges them."""
    print("\n| cell | form | against | " + "deviations (%) | worst | within 0.5 % |")
    print("|---|---|---|---|---|---|")
    for cell in CELLS:
        for form, full in PAIRS:
            a, b = results.get(f"{cell}.{full}"), results.get(f"{cell}.{form}")
            if not a or not b:
                continue
            rows, worst = xf.deviations(a["figures"], b["figures"])
            text = ", ".join(f"{name} {pct:+.3f}" for name, _, _, pct, _ in rows)
            print(f"| {cell} | {form} | {full} | {text} | {worst[0]} {worst[3]:+.3f} | {'yes' if all(r[4] for r in rows) else 'no'} |")


def format_figure(name, value):
    if name.endswith("_hz"):
        return f"{value / 1e9:.4f} GHz"
    if name.endswith("_v"):
        return f"{value:.4f} V"
    if name.endswith("_a"):
        return f"{value * 1e6:.2f} uA"
    return f"{value * 1e9:.3f} ns"


def main():
    global CELLS, OUT, TAG
    parser = argparse.ArgumentParser(description="Compare the extraction forms of xpair_x, capcell and mirror.")
    parser.add_argument("steps", nargs="*", default=["layouts", "magic", "kpex", "forms", "benches", "table"])
    parser.add_argument("--repeat", type=int, default=2)
    parser.add_argument("--forms", default=" ".join(FORMS), help="the forms that the benches step runs")
    parser.add_argument("--cells", default=" ".join(CELLS), help="the cells of every step")
    parser.add_argument("--tag", default=TAG, help="names the study's folder build/TAG and its signoff configurations")
    args = parser.parse_args()
    CELLS, TAG = tuple(args.cells.split()), args.tag
    OUT = os.path.join(ROOT, "build", TAG)
    for step in args.steps:
        say(f"step {step}")
        if step == "benches":
            benches(args.repeat, args.forms.split())
        else:
            {"layouts": layouts, "magic": magic, "kpex": kpex, "forms": forms, "table": table}[step]()


if __name__ == "__main__":
    main()
