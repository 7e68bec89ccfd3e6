"""Capacitance of the macro's own wiring, from Magic's extraction of the drawn top.

top_wiring.py EXT SPICE_OUT: reads the top cell's .ext (lioq_ldo.ext, written by the macro
script), prints the capacitance of every net between the blocks, and writes the include that
the benches of the regulator load beside the schematic top.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# the include's ports, in order, as cells/lioq_ldo.spice connects them
PORTS = ["VIN", "VSS", "VOUT", "VFB", "HOLD", "V1", "V2", "VBP", "VBPC", "VBPS",
         "VBN", "VBNC", "VREF", "EN", "ON", "OFF", "VSNS", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
         "ISP", "IMP", "LIFT", "KICK", "PGS", "PG"]
PMOS_LINES = ["VBP", "VBPC", "VBPS"]
NMOS_LINES = ["VBN", "VBNC"]
# nets that must see under 5 fF from each of these
QUIET = {"VFB": ("V2", "VIN", "VOUT"), "VREF": ("V2", "VIN", "VOUT", "PG"), "PGS": ("V2", "VIN", "VOUT", "PG")}
QUIET_MAX_FF = 5.0
# couplings under this are left out of the include
SMALLEST_FF = 0.01


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SystemExit(f"top_wiring: no .subckt {name} in {path}")


def leaf_ports():
    """(instance, leaf port) -> top net, from the schematic top."""
    ports = {}
    for line in (CELLS / "lioq_ldo.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] == "top_wiring":
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        names = subckt_ports(CELLS / f"{cell}.spice", cell)
        if len(names) != len(nets):
            raise SystemExit(f"top_wiring: {instance} has {len(nets)} nets for {len(names)} ports of {cell}")
        for port, net in zip(names, nets):
            ports[(instance, port)] = net
    return ports


class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def read_ext(path):
    nodes = Nodes()
    own = {}
    couplings = []
    deltas = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        key = words[0]
        strip = [w.strip('"') for w in words]
        if key == "node":
            own[strip[1]] = float(strip[3])
            nodes.find(strip[1])
        elif key == "cap":
            couplings.append((strip[1], strip[2], float(strip[3])))
        elif key == "merge":
            nodes.join(strip[1], strip[2])
            if len(strip) > 3:
                deltas.append((strip[1], float(strip[3])))
        elif key in ("timestamp", "version", "tech", "style", "scale", "resistclasses",
                     "parameters", "use", "port", "equiv", "substrate", "device", "fet",
                     "subcap", "attr", "killnode", "distance", "abstract"):
            continue
        else:
            raise SystemExit(f"top_wiring: {path}:{number}: unread line: {line.strip()}")
    return nodes, own, couplings, deltas


def main():
    ext, out = sys.argv[1:3]
    ports = leaf_ports()
    nodes, own, couplings, deltas = read_ext(ext)

    # each group of joined names gets the top net of its labels and of the leaf ports in it
    groups = {}
    for name in list(nodes.parent):
        groups.setdefault(nodes.find(name), []).append(name)
    net_of = {}
    for root, names in groups.items():
        nets = set()
        for name in names:
            if "/" in name:
                instance, inner = name.split("/", 1)
                if (instance, inner) in ports:
                    nets.add(ports[(instance, inner)])
            elif name == "sub!":
                # the substrate, which the p-taps of every leaf hold at VSS
                nets.add("VSS")
            elif not name.endswith("#"):
                nets.add(name)
        if len(nets) > 1:
            raise SystemExit(f"top_wiring: nets {', '.join(sorted(nets))} are joined in the drawn top")
        net_of[root] = nets.pop() if nets else None

    def net(name):
        return net_of.get(nodes.find(name))

    # Ground takes each top node's own capacitance, the corrections Magic gives where the
    # top's wires overlap a leaf's, and coupling to nets inside a leaf.
    ground = {}
    coupled = {}
    loose = 0.0
    for name, value in own.items():
        n = net(name)
        if n is None:
            loose += value
            continue
        ground[n] = ground.get(n, 0.0) + value
    for name, value in deltas:
        n = net(name)
        if n is not None:
            ground[n] = ground.get(n, 0.0) + value
    for a, b, value in couplings:
        na, nb = net(a), net(b)
        if na is not None and nb is not None:
            if na != nb:
                pair = tuple(sorted((na, nb)))
                coupled[pair] = coupled.get(pair, 0.0) + value
        elif na is not None or nb is not None:
            n = na if na is not None else nb
            ground[n] = ground.get(n, 0.0) + value

    def ff(value):
        return value * 1e-3

    def between(a, b):
        return ff(coupled.get(tuple(sorted((a, b))), 0.0))

    # report
    print("top wiring: capacitance of the drawn top's wires, fF (leaf wiring is in each leaf's extraction)")
    print(f"{'net':6s} {'total':>8s} {'to VSS':>8s} {'to VIN':>8s} {'to VOUT':>8s}  largest other")
    for n in PORTS:
        if n in ("VIN", "VSS"):
            continue
        others = sorted(((ff(v), p) for p, v in coupled.items() if n in p and not {"VIN", "VSS", "VOUT"} & (set(p) - {n})),
                        reverse=True)
        total = ff(ground.get(n, 0.0)) + sum(ff(v) for p, v in coupled.items() if n in p)
        other = ", ".join(f"{[x for x in p if x != n][0]} {v:.2f}" for v, p in others[:2])
        print(f"{n:6s} {total:8.2f} {ff(ground.get(n, 0.0)) + between(n, 'VSS'):8.2f} "
              f"{between(n, 'VIN'):8.2f} {between(n, 'VOUT'):8.2f}  {other}")
    if loose:
        print(f"wires of no net (unconnected pieces): {ff(loose):.2f} fF")
    for n in PMOS_LINES:
        print(f"PMOS line {n} to VSS, the opposite rail: {ff(ground.get(n, 0.0)) + between(n, 'VSS'):.2f} fF")
    for n in NMOS_LINES:
        print(f"NMOS line {n} to VIN, the opposite rail: {between(n, 'VIN'):.2f} fF")
    over = []
    for n, sources in QUIET.items():
        for source in sources:
            value = between(n, source)
            print(f"coupling into {n} from {source}: {value:.2f} fF (at most {QUIET_MAX_FF:g})")
            if value >= QUIET_MAX_FF:
                over.append(f"{n} from {source}")

    # the include
    lines = [
        "* top_wiring: capacitance of the wires between the blocks in the drawn macro",
        f"* Generated by layout/top_wiring.py from Magic's extraction of layout/lioq_ldo.tcl; do not edit.",
        "* Coupling to nets inside a leaf is taken to VSS.",
        f".subckt top_wiring {' '.join(PORTS)}",
    ]
    for n in PORTS:
        if n == "VSS":
            continue
        value = ff(ground.get(n, 0.0)) + between(n, "VSS")
        if value >= SMALLEST_FF:
            lines.append(f"Cg_{n.lower()} {n} VSS {value:.2f}f")
    for (a, b), value in sorted(coupled.items()):
        if "VSS" in (a, b) or a not in PORTS or b not in PORTS or ff(value) < SMALLEST_FF:
            continue
        lines.append(f"Cc_{a.lower()}_{b.lower()} {a} {b} {ff(value):.2f}f")
    lines.append(".ends top_wiring")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    if over:
        raise SystemExit(f"top_wiring: coupling of 5 fF or more: {', '.join(over)}")


if __name__ == "__main__":
    main()
