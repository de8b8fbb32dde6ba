"""Extracted netlist reduction"""
import argparse
import fnmatch
import re
import sys
from collections import defaultdict

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import splu

from plutile.benches import netlist as spice_lines

# Terminal counts of the kit devices that an extractor writes as subcircuit instances
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2, "cap_rfcmim": 3, "inductor3": 4}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
DIFFUSION = ("as", "ad", "ps", "pd")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)", re.I)

# The form that each cell is signed off in: nets whose wiring R is kept (lumped),
# nets among them whose wiring is joined into one node, and the parts that each
# row of parallel fingers is cut into.  Only static control and supply nets,
# which carry no tank current, are joined.  VSS keeps its R because the bulk of
# the pair and of the off bank switch returns tank current through it: joined,
# it raised the amplitude by 0.2 % on the 30-finger pair and 1.9 % on the bank
# unit.  A row cut in two keeps part of the R along it (0.21 % against 0.36 %
# left on the pair's amplitude).
FORMS = {
    "xpair_x": ("*", "", 2),
    "capcell": ("*", "VDD B VMID", 2),
    "mirror": ("*", "EN1 EN2 EN3", 2),
}

# Above this many anchors a net's reduced network is written as a star: the
# full network would need a resistor for every pair.
STAR_ABOVE = 12

# A resistor at or above this value is no wire: signoff ties each floating
# island to ground through 1e15 ohm, and such a tie must not join nets.
R_LEAK_OHM = 1e9

# A resistor of the reduced network is left out when its conductance is under
# this fraction of the largest on its net: it carries no current worth a node.
R_FLOOR = 1e-6


class ReduceError(Exception):
    """A netlist that the reduction cannot judge."""


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ReduceError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def cards(text):
    """The lines of a SPICE text with '+' continuations joined and both ends stripped, with their line numbers."""
    return [(number, line.strip()) for number, line in spice_lines.cards(text)]


class Netlist:
    """One flat .subckt: ports, kit devices, wire resistors and capacitors."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.devices = []
        self.resistors = []
        self.capacitors = []
        self.leaks = []

    def counts(self):
        mos = sum(1 for device in self.devices if device["model"] in MOS)
        return {"mos": mos, "other": len(self.devices) - mos,
                "r": len(self.resistors), "c": len(self.capacitors), "leak": len(self.leaks)}


def parse(text, cell, where="netlist"):
    """The one .subckt CELL of an extracted netlist; ReduceError on any line it can't place."""
    netlist, inside, done = None, False, False
    for index, line in cards(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        place = f"{where} line {index}"

        # structure
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise ReduceError(f"{place}: a .subckt other than {cell}")
            if netlist is not None:
                raise ReduceError(f"{place}: a second .subckt {cell}")
            netlist = Netlist(cell, [word for word in words[2:] if "=" not in word])
            inside = True
            continue
        if head == ".ends" and inside:
            inside, done = False, True
            continue
        if head in (".end", ".global") and not inside:
            continue
        if not inside:
            raise ReduceError(f"{place} lies outside .subckt {cell}: {line[:80]}")

        # elements
        if head[0] in "rc" and not head.startswith("."):
            if len(words) != 4:
                raise ReduceError(f"{place}: a {head[0].upper()} line needs two nodes and a value: {line[:80]}")
            value = number(words[3], place)
            if value <= 0:
                raise ReduceError(f"{place}: {words[0]} has value {words[3]}")
            element = {"name": words[0], "nodes": [words[1].lower(), words[2].lower()], "value": value}
            if head[0] == "c":
                netlist.capacitors.append(element)
            elif value >= R_LEAK_OHM:
                netlist.leaks.append(element)
            else:
                netlist.resistors.append(element)
        elif head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            params = [word.split("=", 1) for word in words[1:] if "=" in word]
            model = positional[-1].lower() if positional else ""
            if model not in TERMINALS:
                raise ReduceError(f"{place}: unknown device '{model}': {line[:80]}")
            if len(positional) - 1 != TERMINALS[model] or words.index(positional[-1]) != len(positional):
                raise ReduceError(f"{place}: {model} needs {TERMINALS[model]} nodes before its parameters: {line[:80]}")
            netlist.devices.append({"name": words[0], "model": model,
                                    "nodes": [word.lower() for word in positional[:-1]],
                                    "params": [(key.lower(), value) for key, value in params]})
        else:
            raise ReduceError(f"{place}: unknown device line: {line[:80]}")
    if netlist is None or not done:
        raise ReduceError(f"{where} has no complete .subckt {cell}")
    return netlist


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def safe(name):
    """A node name that ngspice reads as one plain token."""
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def parallel_key(device, net_of):
    """What parallel devices must share to be merged: model, nets and every size; a MOS finger
    may have source and drain swapped and other diffusion areas and perimeters (the row's ends)."""
    nets = [net_of[node] for node in device["nodes"]]
    if device["model"] in MOS:
        fixed = tuple(sorted((key, value) for key, value in device["params"] if key not in DIFFUSION + ("m",)))
        return (device["model"], tuple(sorted((nets[0], nets[2]))), nets[1], nets[3], fixed)
    fixed = tuple(sorted((key, value) for key, value in device["params"] if key != "m"))
    return (device["model"], tuple(nets), fixed)


def diffusion(device, where):
    values = dict(device["params"])
    if "w" not in values or "l" not in values:
        raise ReduceError(f"{where}: {device['name']} has no w or l")
    return {key: number(values.get(key, "0"), where) for key in DIFFUSION}


def kron(nodes, anchors, resistors):
    """Reduce a resistor network onto its anchor classes (Kron reduction, exact at DC).

    nodes: class of each node (anchor classes and lone inner nodes); returns
    (anchor names, their reduced Laplacian, anchor class that each inner node leans on most)."""
    classes = sorted(set(nodes.values()))
    index = {name: i for i, name in enumerate(classes)}
    size = len(classes)
    rows, cols, data = [], [], []
    for r in resistors:
        a, b = index[nodes[r["nodes"][0]]], index[nodes[r["nodes"][1]]]
        if a == b:
            continue
        g = 1.0 / r["value"]
        rows += [a, b, a, b]
        cols += [a, b, b, a]
        data += [g, g, -g, -g]
    laplacian = csc_matrix((data, (rows, cols)), shape=(size, size)).toarray()
    outer = [index[name] for name in classes if name in anchors]
    inner = [index[name] for name in classes if name not in anchors]
    reduced = laplacian[np.ix_(outer, outer)]
    lean = {}
    if inner:
        inner_block = csc_matrix(laplacian[np.ix_(inner, inner)])
        coupling = laplacian[np.ix_(inner, outer)]
        try:
            weights = -splu(inner_block).solve(coupling)
        except RuntimeError as exc:
            raise ReduceError(f"a resistor island without an anchor on net {sorted(anchors)[0]}: {exc}") from None
        reduced = reduced + coupling.T @ weights
        names = [classes[i] for i in outer]
        for row, i in enumerate(inner):
            lean[classes[i]] = names[int(np.argmax(weights[row]))]
    return [classes[i] for i in outer], reduced, lean


def network(order, reduced, ports):
    """Resistors (a, b, ohm) among the anchors: the whole reduced network for a few anchors,
    else a star from the hub (a port, or the anchor most strongly tied to the rest) that keeps
    each anchor's resistance to the hub."""
    count = len(order)
    if count <= STAR_ABOVE:
        largest = max((-reduced[i, j] for i in range(count) for j in range(i + 1, count)), default=0.0)
        return [(order[i], order[j], -1.0 / reduced[i, j]) for i in range(count) for j in range(i + 1, count)
                if -reduced[i, j] > 0 and -reduced[i, j] >= R_FLOOR * largest]
    hub = order.index(ports[0]) if ports else int(np.argmax(np.diag(reduced)))
    rest = [i for i in range(count) if i != hub]
    impedance = np.linalg.inv(reduced[np.ix_(rest, rest)])
    return [(order[hub], order[i], float(impedance[k, k])) for k, i in enumerate(rest)]


def prepare(netlist, ports, where="netlist"):
    """Put the extractor's substrate on VSS and check the ports; notes on what was changed."""
    notes = []
    elements = netlist.devices + netlist.resistors + netlist.capacitors + netlist.leaks
    nodes = {node for element in elements for node in element["nodes"]}
    port_keys = [port.lower() for port in ports]
    if "sub!" in nodes and "sub!" not in port_keys:
        if "vss" not in port_keys:
            raise ReduceError(f"{where}: the extractor's sub! has no VSS port to go to")
        for element in elements:
            element["nodes"] = ["vss" if node == "sub!" else node for node in element["nodes"]]
        notes.append("sub! joined to VSS")
    nodes = {node for element in elements for node in element["nodes"]}
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise ReduceError(f"{where}: the ports {' '.join(missing)} are on no element")
    extra = [port for port in netlist.ports if port.lower() not in port_keys and port.lower() != "sub!"]
    if extra:
        notes.append(f"the extractor's ports {' '.join(extra)} kept as inner nodes")
    netlist.ports = list(ports)
    return nodes, notes


class Names:
    """Plain, unique node names; the ports keep their spelling."""

    def __init__(self, ports):
        self.given = {port.lower(): port for port in ports}
        self.taken = {port.lower() for port in ports}

    def get(self, key, base=None):
        if key not in self.given:
            base = safe(base or key)
            name, count = base, 1
            while name in self.taken:
                count += 1
                name = f"{base}_{count}"
            self.taken.add(name)
            self.given[key] = name
        return self.given[key]


def passthrough(netlist, ports, where="netlist"):
    """Every element as extracted, with the schematic's ports and plain node names."""
    _, notes = prepare(netlist, ports, where)
    names = Names(ports)
    for element in netlist.devices + netlist.resistors + netlist.capacitors + netlist.leaks:
        element["nodes"] = [names.get(node) for node in element["nodes"]]
    return netlist, notes


def orientation(device, first, net_of):
    """Terminal positions of a finger in the order of the group's first finger (source and drain may swap)."""
    if device["model"] not in MOS:
        return list(range(len(device["nodes"])))
    if net_of[device["nodes"][0]] == net_of[first["nodes"][0]]:
        return [0, 1, 2, 3]
    return [2, 1, 0, 3]


def matches(name, patterns):
    return any(fnmatch.fnmatch(name.lower(), pattern.lower()) for pattern in patterns)


def port_resistance(net_nodes, wires, port, targets):
    """Resistance from the port to each target node of one net, the other nodes left open."""
    index = {node: i for i, node in enumerate(sorted(net_nodes))}
    rows, cols, data = [], [], []
    for r in wires:
        a, b = (index[node] for node in r["nodes"])
        g = 1.0 / r["value"]
        rows += [a, b, a, b]
        cols += [a, b, b, a]
        data += [g, g, -g, -g]
    size = len(index)
    laplacian = csc_matrix((data, (rows, cols)), shape=(size, size)).tolil()
    ground = index[port]
    laplacian[ground, :] = 0
    laplacian[:, ground] = 0
    laplacian[ground, ground] = 1.0
    solver = splu(laplacian.tocsc())
    out = {}
    for node in targets:
        unit = np.zeros(size)
        unit[index[node]] = 1.0
        out[node] = float(solver.solve(unit)[index[node]])
    return out


def split_groups(groups, parts, kept, net_of, by_net, wires_of, ports):
    """Each group of parallel fingers cut into up to parts groups of fingers at alike distance
    (wiring resistance) from the ports of the kept nets they touch."""
    distance = {}
    for port in ports:
        net = net_of.get(port.lower())
        if net in kept and wires_of[net]:
            targets = {node for fingers in groups.values() for device in fingers
                       for node in device["nodes"] if net_of[node] == net}
            distance.update(port_resistance(by_net[net], wires_of[net], port.lower(), targets))
    out = {}
    for key, fingers in groups.items():
        if len(fingers) <= parts or not any(node in distance for device in fingers for node in device["nodes"]):
            out[key] = fingers
            continue
        ranked = sorted(fingers, key=lambda d: sum(distance.get(node, 0.0) for node in d["nodes"]))
        for part in range(parts):
            chunk = ranked[part * len(ranked) // parts:(part + 1) * len(ranked) // parts]
            if chunk:
                out[(key, part)] = chunk
    return out


def reduce(netlist, ports, keep=(), short=(), merge=True, parts=1, where="netlist"):
    """The reduced netlist: ports in the given order, R kept (lumped) on the nets that match keep
    and not short, every other net's wiring joined into one node, parallel MOS fingers merged;
    (Netlist, notes)."""
    nodes, notes = prepare(netlist, ports, where)
    names = Names(ports)

    # find nets: nodes joined by wire resistors
    wiring = Union()
    for node in nodes:
        wiring.find(node)
    for r in netlist.resistors:
        wiring.join(*r["nodes"])
    members = defaultdict(list)
    for node in sorted(nodes):
        members[wiring.find(node)].append(node)
    net_name = {}
    for root, group in members.items():
        on_ports = [port for port in ports if port.lower() in group]
        if len(on_ports) > 1:
            raise ReduceError(f"{where}: the ports {' '.join(on_ports)} are joined by wiring")
        net_name[root] = names.get(on_ports[0].lower() if on_ports else min(group, key=lambda n: (len(n), n)))
    net_of = {node: net_name[wiring.find(node)] for node in nodes}
    kept = {net for net in set(net_of.values()) if matches(net, keep) and not matches(net, short)}

    # group parallel fingers; cut long rows by their distance from the ports
    groups = defaultdict(list)
    for position, device in enumerate(netlist.devices):
        key = parallel_key(device, net_of) if merge else ("single", position)
        groups[key].append(device)
    by_net, wires_of = defaultdict(list), defaultdict(list)
    for node in sorted(nodes):
        by_net[net_of[node]].append(node)
    for r in netlist.resistors:
        wires_of[net_of[r["nodes"][0]]].append(r)
    if parts > 1:
        groups = split_groups(groups, parts, kept, net_of, by_net, wires_of, ports)

    # join each group's terminals into anchors; ports are anchors too
    anchor = Union()
    anchored = {port.lower() for port in ports}
    for fingers in groups.values():
        first = fingers[0]
        for device in fingers:
            for terminal, position in enumerate(orientation(device, first, net_of)):
                anchor.join(device["nodes"][position], first["nodes"][terminal])
                anchored.add(device["nodes"][position])

    # reduce each kept net's wiring onto its anchors; join every other net into one node
    node_out, resistors = {}, []
    for net, net_nodes in sorted(by_net.items()):
        classes = {node: (anchor.find(node) if node in anchored else node) for node in net_nodes}
        anchor_classes = sorted({classes[node] for node in net_nodes if node in anchored})
        if net not in kept or len(anchor_classes) <= 1:
            for node in net_nodes:
                node_out[node] = net
            continue
        label = {}
        for count, cls in enumerate(anchor_classes):
            port_here = [p for p in ports if p.lower() in net_nodes and classes[p.lower()] == cls]
            label[cls] = port_here[0] if port_here else names.get(("anchor", net, count), f"{net}_{count}")
        order, reduced, lean = kron(classes, set(anchor_classes), wires_of[net])
        for a, b, ohm in network(order, reduced, [cls for cls in order if label[cls] in ports]):
            resistors.append({"name": f"R{len(resistors)}", "nodes": [label[a], label[b]], "value": ohm})
        for node in net_nodes:
            cls = classes[node]
            node_out[node] = label[cls] if cls in label else label[lean[cls]]
    lumped = sorted(net for net in kept if wires_of[net])
    if lumped:
        notes.append(f"R kept on {' '.join(lumped)}")

    # write the merged devices
    devices = []
    for fingers in groups.values():
        first = fingers[0]
        out_nodes = [node_out[node] for node in first["nodes"]]
        if len(fingers) == 1:
            devices.append({"name": first["name"], "model": first["model"], "nodes": out_nodes, "params": first["params"]})
            continue
        count = len(fingers)
        for device in fingers:
            if "m" in dict(device["params"]) and number(dict(device["params"])["m"], where) != 1:
                raise ReduceError(f"{where}: {device['name']} already has m={dict(device['params'])['m']}: "
                                  "its parallel devices can't be counted")
        params = [(key, value) for key, value in first["params"] if key != "m"]
        if first["model"] in MOS:
            total = dict.fromkeys(DIFFUSION, 0.0)
            for device in fingers:
                values = diffusion(device, where)
                straight = orientation(device, first, net_of)[0] == 0
                total["as"] += values["as"] if straight else values["ad"]
                total["ad"] += values["ad"] if straight else values["as"]
                total["ps"] += values["ps"] if straight else values["pd"]
                total["pd"] += values["pd"] if straight else values["ps"]
            # The kit's sg13_lv_nmos with ng = N shows less drain C than N single
            # fingers of the same diffusion; m = N on the mean finger is exact.
            params = [(key, value) for key, value in params if key not in DIFFUSION]
            params += [(key, f"{total[key] / count:.6g}") for key in DIFFUSION if total[key] > 0]
        devices.append({"name": f"{first['name']}_x{count}", "model": first["model"],
                        "nodes": out_nodes, "params": params + [("m", str(count))]})

    # sum capacitors between the same two nodes
    summed = defaultdict(float)
    for c in netlist.capacitors:
        a, b = sorted(node_out[node] for node in c["nodes"])
        if a != b:
            summed[(a, b)] += c["value"]
    capacitors = [{"name": f"C{i}", "nodes": list(pair), "value": value}
                  for i, (pair, value) in enumerate(sorted(summed.items()))]

    # keep the ties of floating islands
    leaks = [{"name": r["name"], "nodes": [node_out[node] for node in r["nodes"]], "value": r["value"]}
             for r in netlist.leaks]
    leaks = [r for r in leaks if r["nodes"][0] != r["nodes"][1]]

    out = Netlist(netlist.cell, list(ports))
    out.devices, out.resistors, out.capacitors, out.leaks = devices, resistors, capacitors, leaks
    return out, notes


def write(netlist, title):
    """SPICE text of a netlist whose nodes are already plain names."""
    lines = [f"* {title}", f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        params = " ".join(f"{key}={value}" for key, value in device["params"])
        lines.append(f"{safe(device['name'])} {' '.join(device['nodes'])} {device['model']} {params}".rstrip())
    for r in netlist.resistors:
        lines.append(f"R{safe(r['name'][1:]) or len(lines)} {' '.join(r['nodes'])} {r['value']:.6g}")
    for c in netlist.capacitors:
        lines.append(f"C{safe(c['name'][1:]) or len(lines)} {' '.join(c['nodes'])} {c['value']:.6g}")
    for r in netlist.leaks:
        lines.append(f"R{safe(r['name'][1:]) or len(lines)} {' '.join(r['nodes'])} {r['value']:.6g}")
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


def schematic_ports(text, cell, where):
    heads = [line.split()[2:] for _, line in cards(text)
             if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower()]
    if len(heads) != 1:
        raise ReduceError(f"{where} has {len(heads)} .subckt {cell} lines, not one")
    return [word for word in heads[0] if "=" not in word]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plutile.pex_reduce",
                                     description="Merge parallel MOS fingers of an extracted netlist and lump its wiring R.")
    parser.add_argument("cell")
    parser.add_argument("extracted", help="the extractor's flat netlist")
    parser.add_argument("schematic", help="the cell's schematic netlist: its .subckt line gives the ports")
    parser.add_argument("out")
    parser.add_argument("--keep", default="", help="nets whose wiring R is kept, lumped (space separated, * allowed)")
    parser.add_argument("--short", default="", help="nets left out of --keep, whose wiring is joined into one node")
    parser.add_argument("--parts", type=int, default=1,
                        help="cut each group of parallel fingers into this many by distance from the ports")
    parser.add_argument("--form", action="store_true", help="take --keep, --short and --parts from the cell's form (FORMS)")
    parser.add_argument("--no-merge", action="store_true", help="keep every finger (only the ports and names are rewritten)")
    parser.add_argument("--all-r", action="store_true", help="write the wiring as extracted, no net joined")
    args = parser.parse_args(argv)
    if args.form:
        if args.cell not in FORMS or args.keep or args.short or args.parts != 1:
            print(f"pex_reduce: --form needs a cell of {', '.join(FORMS)} and no --keep, --short or --parts",
                  file=sys.stderr)
            return 2
        args.keep, args.short, args.parts = FORMS[args.cell]
    try:
        with open(args.extracted) as f:
            text = f.read()
        with open(args.schematic) as f:
            ports = schematic_ports(f.read(), args.cell, args.schematic)
        netlist = parse(text, args.cell, args.extracted)
        print(f"pex_reduce: {args.extracted}: {netlist.counts()}")
        if args.all_r:
            reduced, notes = passthrough(netlist, ports, args.extracted)
        else:
            reduced, notes = reduce(netlist, ports, args.keep.split(), args.short.split(),
                                   merge=not args.no_merge, parts=args.parts, where=args.extracted)
    except (OSError, ReduceError) as exc:
        print(f"pex_reduce: {exc}", file=sys.stderr)
        return 1
    title = (f"{args.cell}: {args.extracted} through plutile.pex_reduce"
             + (" (as extracted)" if args.all_r else f", R kept on '{args.keep}' but '{args.short}', rows cut in {args.parts}, "
                                               f"fingers {'kept' if args.no_merge else 'merged'}"))
    with open(args.out, "w") as f:
        f.write(write(reduced, title))
    print(f"pex_reduce: wrote {args.out}: {reduced.counts()}" + (f"; {'; '.join(notes)}" if notes else ""))
    return 0



if __name__ == "__main__":
    sys.exit(main())
