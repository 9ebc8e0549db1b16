#!/usr/bin/env python3
"""Capacitance of the core's nets between blocks, from the assembled macro's extraction.

Usage: wire_caps.py MACRO_SPICE BLOCKS_SPICE CORE LDO. MACRO_SPICE is the macro's (merged)
extraction, BLOCKS_SPICE a netlist with each block's own extraction as a subcircuit (the
cells.spice of a regulator run), CORE and LDO the schematics of the core and the macro. A net's
wire capacitance is its total in the macro less what the blocks' own extractions put on the ports
it joins. Coupling to any other net counts as capacitance to ground.
"""
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitances(lines, rename=lambda net: net):
    """Capacitance between each pair of nets of a list of netlist lines."""
    pairs = defaultdict(float)
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            first, second = (rename(net) for net in fields[1:3])
            farads = value(fields[3])
            pairs[first, second] += farads
            pairs[second, first] += farads
    return pairs


def on(pairs, net, other=None):
    """A net's capacitance to one other net, or to all of them."""
    return sum(farads for (first, second), farads in pairs.items()
               if first == net and second != net and other in (None, second))


class Circuits(dict):
    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise ValueError(f"no subcircuit {name} in {self.path}")


def subcircuits(path):
    """Ports and body lines of every subcircuit in a netlist."""
    circuits = Circuits(path)
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                name = fields[1]
                circuits[name] = (fields[2:], [])
            elif keyword == ".ends":
                name = None
            elif name:
                circuits[name][1].append(line)
    return circuits


def instances(lines):
    """(nets, subcircuit) of each instance line that calls a subcircuit by name."""
    for line in lines:
        fields = line.split(";")[0].split()
        if fields and fields[0][0] in "xX" and not any("=" in field for field in fields):
            yield fields[1:-1], fields[-1]


def wires(macro_path, blocks_path, core_path, ldo_path):
    """(net, estimate, total, in blocks, wire, coupling to each supply) of every estimated net."""
    core_ports, core_lines = subcircuits(core_path)["bodvane_core"]
    ldo_ports, ldo_lines = subcircuits(ldo_path)["bodvane_ldo"]
    blocks = subcircuits(blocks_path)
    macro = subcircuits(macro_path)["bodvane_ldo"][1]

    # Name in the flat macro of each core net
    core_call = next(nets for nets, cell in instances(ldo_lines) if cell == "bodvane_core")
    outside = dict(zip(core_ports, core_call))
    estimates = defaultdict(float)
    for line in core_lines:
        fields = line.split(";")[0].split()
        if fields and "cparasitic" in fields:
            estimates[fields[1]] += value(fields[-1].split("=")[1])
    if not estimates:
        raise ValueError(f"no wire estimates in {core_path}")

    def flat(net):
        return outside.get(net, f"xcore_{net}")

    # The blocks' own capacitance between their ports, under the macro's net names
    in_blocks = defaultdict(float)
    for nets, cell in instances(core_lines):
        ports, body = blocks[cell]
        names = dict(zip(ports, (flat(net) for net in nets)))
        for pair, farads in capacitances(body, lambda net: names.get(net, f"{cell}:{net}")).items():
            in_blocks[pair] += farads

    in_macro = capacitances(macro)
    supplies = list(dict.fromkeys(flat(net) for net in ("VIN", "VINF", "VOUT")))
    rows = []
    for net, estimate in estimates.items():
        name = flat(net)
        if not on(in_macro, name):
            raise ValueError(f"net {net} ({name}) not found in {macro_path}")
        coupling = {supply: on(in_macro, name, supply) - on(in_blocks, name, supply)
                    for supply in supplies}
        rows.append((net, estimate, on(in_macro, name), on(in_blocks, name),
                     on(in_macro, name) - on(in_blocks, name), coupling))
    return rows


def main(*paths):
    rows = wires(*paths)
    supplies = list(rows[0][5])
    print(f"{'net':12} {'estimate':>9} {'macro':>8} {'blocks':>8} {'wire':>8} "
          + " ".join(f"{'to ' + supply:>9}" for supply in supplies) + "   (fF)")
    for net, estimate, total, own, wire, coupling in rows:
        print(f"{net:12} {estimate * 1e15:9.1f} {total * 1e15:8.1f} {own * 1e15:8.1f} "
              f"{wire * 1e15:8.1f} " + " ".join(f"{coupling[supply] * 1e15:9.1f}" for supply in supplies))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
