"""The extracted netlist of a cell that holds the spiral, from klayout-pex's output.

scripts/pex.sh runs klayout-pex (2.5D, RC) and then
    python -m plutile.pex_netlist CELL KPEX_NETLIST SCHEMATIC OUT
which writes OUT in the form signoff's pex check accepted (docs/pex-probe.md):
    .subckt CELL <the schematic's ports, in its order>
    kpex's elements, with the inductor3 instance at shunt=0
    the spiral's shunt elements from plutile.model.spiral, on the instance's own nets
    .ends CELL
so that the coil's shunt C is counted once (design review R2).  kpex's
substrate net sub! becomes VSS where the schematic has a port VSS (Plutile's
substrate); otherwise it stays sub! and a .global card is written, since
ngspice keeps sub! local to the subcircuit.  Any line that can't be placed,
differing ports, no or several inductor3, or a shunt element on a net the
netlist lacks ends the run with a message that starts 'pex:' and exit 1.
"""
import re
import sys

from plutile.benches.netlist import cards
from plutile.model import spiral

NODE = re.compile(r"[A-Za-z0-9_!$.#\[\]/-]+")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*", re.I)


class PexError(Exception):
    """A netlist that can't be turned into the form signoff accepts."""


def ports_of(cell, where, lines):
    heads = [line.split()[2:] for _, line in lines
             if line.lower().startswith(".subckt ") and len(line.split()) > 1 and line.split()[1].lower() == cell.lower()]
    if len(heads) != 1:
        raise PexError(f"{where} has {len(heads)} .subckt {cell} lines, not one")
    return [word for word in heads[0] if "=" not in word]


def draft(cell, kpex_text, sch_text, where="kpex's netlist"):
    """kpex's netlist with the schematic's ports and shunt=0 on inductor3: (lines, summary)."""
    sch_ports = ports_of(cell, "the schematic netlist", cards(sch_text))
    lines = cards(kpex_text)
    kpex_ports = ports_of(cell, where, lines)

    body, inside, done = [], False, False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower() and not done:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            inside, done = False, True
        elif inside and not words[0].startswith("."):
            body.append(words)
        else:
            raise PexError(f"{where} line {number} can't be placed: {line[:100]}")
    if not done:
        raise PexError(f"{where} has no complete .subckt {cell}")

    lower = {port.lower() for port in sch_ports}
    substrate = None
    if "sub!" in {port.lower() for port in kpex_ports} and "sub!" not in lower:
        substrate = "VSS" if "vss" in lower else "sub!"
        kpex_ports = [port for port in kpex_ports if port.lower() != "sub!"]
        if substrate == "VSS":
            vss = next(p for p in sch_ports if p.lower() == "vss")
            body = [[vss if word.lower() == "sub!" else word for word in words] for words in body]
    # a capacitor or resistor that the renaming put between a net and itself
    shorted = [words for words in body if words[0][0].lower() in "cr" and words[1].lower() == words[2].lower()]
    body = [words for words in body if words not in shorted]
    missing = [port for port in sch_ports if port.lower() not in {p.lower() for p in kpex_ports}]
    extra = [port for port in kpex_ports if port.lower() not in lower]
    if missing or extra:
        raise PexError(f"the ports differ: schematic {' '.join(sch_ports)}, kpex {' '.join(kpex_ports)}"
                       + (f"; missing {' '.join(missing)}" if missing else "")
                       + (f"; extra {' '.join(extra)}" if extra else ""))

    inductors = 0
    for words in body:
        model = [word for word in words[1:] if "=" not in word][-1:]
        if model and model[0].lower() == "inductor3":
            if any(word.lower().startswith("shunt=") for word in words):
                raise PexError(f"kpex's inductor3 {words[0]} already has a shunt parameter")
            words.append("shunt=0")
            inductors += 1
    if inductors == 0:
        raise PexError(f"kpex's netlist of {cell} holds no inductor3: pex.sh is for cells that hold the spiral; "
                       "the others are extracted by Magic inside signoff")

    out = [f"* {cell}: klayout-pex 2.5D RC extraction (kpex extract --pdk ihp-sg13g2 --2.5D --mode RC), by scripts/pex.sh",
           "* each inductor3 has shunt=0: its shunt elements come from plutile.model.spiral, below"]
    if substrate == "sub!":
        out.append(".global sub!")
    out += [f".subckt {cell} {' '.join(sch_ports)}", *(" ".join(words) for words in body), f".ends {cell}"]
    summary = (f"{len(body)} elements, {inductors} inductor3 with shunt=0; substrate "
               + {"VSS": "sub! -> VSS", "sub!": "sub! (global)", None: "as kpex named it"}[substrate]
               + (f"; left out {len(shorted)} element(s) between a net and itself: "
                  f"{' '.join(w[0] for w in shorted)}" if shorted else ""))
    return out, summary


def coil_nodes(cell, lines):
    """The four nodes (LA LC LB sub) of the one inductor3 instance of the draft."""
    found = [line.split()[1:5] for line in lines
             if line and not line.startswith("*") and "inductor3" in [w.lower() for w in line.split()]]
    if len(found) != 1:
        raise PexError(f"{cell}'s extracted netlist holds {len(found)} inductor3, not one; "
                       "the shunt elements' names are one spiral's")
    return tuple(found[0])


def append_shunt(cell, lines, shunt_lines):
    """The draft with the shunt elements put inside its .subckt."""
    names = {line.split()[0].lower() for line in lines if line and not line.startswith((".", "*"))}
    # the draft's nets: ports, element nodes and .global names (parameters and model names are not nets,
    # which is enough for the one question asked of them: is a global-looking net there?)
    nets = {word.lower() for line in lines if line and not line.startswith("*")
            for word in line.split()[1:] if "=" not in word}
    added = []
    for line in shunt_lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        nodes = words[1:3] if kind in "crl" else [word for word in words[1:] if "=" not in word][:-1]
        if (kind not in "crlx" or len(words) < 4 or not all(map(NODE.fullmatch, nodes))
                or kind in "crl" and not VALUE.fullmatch(words[3])):
            raise PexError(f"shunt-elements printed a line that is no C, R, L or X element: {line[:100]}")
        if words[0].lower() in names:
            raise PexError(f"shunt-elements printed {words[0]}, a name the netlist already has")
        # a global-looking net (sub!) that the netlist lacks would be a new node local to the
        # .subckt in ngspice: the shunt C would float there (docs/pex-probe.md, run N2)
        lost = [node for node in nodes if node.endswith("!") and node.lower() not in nets]
        if lost:
            raise PexError(f"shunt-elements printed {words[0]} on {' '.join(lost)}, a net this netlist does not have "
                           "(its substrate is a port or another net): the shunt C would float")
        names.add(words[0].lower())
        added.append(" ".join(words))
    if not added:
        raise PexError(f"shunt-elements printed no element for {cell}, whose inductor3 has shunt=0: "
                       "its shunt C would be missing")
    if not lines or lines[-1] != f".ends {cell}":
        raise PexError(f"the draft of {cell} does not end in .ends {cell}")
    head, end = lines[:-1], lines[-1]
    return head + [f"* ---- shunt elements: python -m plutile.model.spiral shunt-elements {cell}", *added, end], len(added)


def main(argv):
    if len(argv) != 4:
        print("usage: python -m plutile.pex_netlist CELL KPEX_NETLIST SCHEMATIC OUT", file=sys.stderr)
        return 2
    cell, raw, sch, out = argv
    try:
        with open(raw) as f:
            kpex_text = f.read()
        with open(sch) as f:
            sch_text = f.read()
        lines, summary = draft(cell, kpex_text, sch_text, where=raw)
        print(f"pex: {summary}")
        shunt = spiral.shunt_element_lines(cell, coil_nodes(cell, lines))
        lines, count = append_shunt(cell, lines, shunt)
    except (OSError, PexError, ValueError) as exc:
        print(f"pex: {exc}", file=sys.stderr)
        return 1
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"pex: {count} shunt elements from plutile.model.spiral")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
