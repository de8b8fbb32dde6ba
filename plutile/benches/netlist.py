"""Flattened MOS terminals of a netlist"""
import re


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# model subcircuits that hold no MOS
DEVICE_CELLS = ("inductor3",)


class NetlistError(ValueError):
    """A netlist line that cannot be placed."""


def cards(text):
    """The lines of a SPICE text with '+' continuations joined, and their line numbers."""
    out = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line.rstrip()))
    return out


def read_subckts(text, kinds="mx"):
    """{name: (ports, [lines whose element letter is in kinds])} from a SPICE netlist; continuation
    lines joined.  The default keeps MOS and instance lines."""
    subckts, current = {}, None
    for _, line in cards(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current and key[0] in kinds:
            subckts[current][1].append(words)
    return subckts


def mos_terminals(text, top, port_nets, prefix):
    """[(path, drain, gate, source)] for every MOS under the cell top, with ngspice's flat net names.

    port_nets maps the top cell's ports to the bench's nets; a net inside an
    instance is named prefix.instance...net, as ngspice names it.
    """
    subckts = read_subckts(text)
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    out = []

    def walk(cell, nets, path):
        ports, body = subckts[cell]
        for words in body:
            name = words[0].lower()
            pins = [w.lower() for w in words[1:] if "=" not in w]
            if name[0] == "m" or (len(pins) == 5 and pins[4] in MOS_MODELS):
                if len(pins) < 5 or pins[4] not in MOS_MODELS:
                    raise NetlistError(f"{cell}: cannot read MOS line {' '.join(words)}")
                drain, gate, source = (local(n, nets, path) for n in pins[:3])
                out.append((f"{path}.{name}", drain, gate, source))
                continue
            child = pins[-1]
            if child in DEVICE_CELLS:
                continue
            if child not in subckts:
                raise NetlistError(f"{cell}: instance {name} of unknown cell {child}")
            child_ports = subckts[child][0]
            if len(child_ports) != len(pins) - 1:
                raise NetlistError(f"{cell}: instance {name} has {len(pins) - 1} pins, {child} has {len(child_ports)}")
            mapping = {p: local(n, nets, path) for p, n in zip(child_ports, pins[:-1])}
            walk(child, mapping, f"{path}.{name}")

    def local(net, nets, path):
        if net in nets:
            return nets[net]
        if net in ("0", "gnd"):
            return "0"
        return f"{path}.{net}"

    walk(top, {p.lower(): n.lower() for p, n in port_nets.items()}, prefix.lower())
    return out


def rppd_count(text, top):
    """The rppd resistors under the cell top, each instance of a cell counted (xschem writes them
    as R lines whose model is $[rppd])."""
    subckts = read_subckts(text, kinds="rx")
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")

    def count(cell, depth=0):
        if cell not in subckts:
            raise NetlistError(f"an instance of unknown cell {cell}")
        if depth > 50:
            raise NetlistError(f"{cell} holds itself")
        total = 0
        for words in subckts[cell][1]:
            if words[0][0].lower() == "r":
                total += any(w.lower() in ("rppd", "$[rppd]") for w in words[3:])
                continue
            pins = [w.lower() for w in words[1:] if "=" not in w]
            if pins and pins[-1] not in DEVICE_CELLS:
                total += count(pins[-1], depth + 1)
        return total

    return count(top.lower())


def stress_pairs(terminals):
    """Every distinct (net, net, label) whose |V| a stress probe must bound: Vgs, Vgd and Vds."""
    seen, pairs = set(), []
    for path, drain, gate, source in terminals:
        for a, b, kind in ((gate, source, "vgs"), (gate, drain, "vgd"), (drain, source, "vds")):
            key = tuple(sorted((a, b)))
            if a == b or key in seen:
                continue
            seen.add(key)
            pairs.append((a, b, f"{path} {kind}"))
    return pairs
