#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of kit cells as one SPICE subcircuit."""

import re
import sys

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def spice_name(name):
    if name.startswith("\\"):
        name = re.sub(r"[^A-Za-z0-9]+", "_", name[1:]).strip("_")
    return name


def node_name(name):
    name = spice_name(name)
    return name if name[:1].isalpha() else "n" + name


def bit_name(name, index):
    base = node_name(name)
    return base if index is None else f"{base}_{index}"


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def parse_netlist(path):
    with open(path) as source:
        text = source.read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    header = re.search(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;", text, re.S)
    module = header.group(1)
    port_order = [p.strip() for p in header.group(2).split(",") if p.strip()]
    body = text[header.end():text.index("endmodule")]

    ranges, directions, cells, aliases = {}, {}, [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue

        declaration = re.match(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(" + IDENT + r")$", statement)
        if declaration:
            kind, msb, lsb, name = declaration.groups()
            ranges[name] = None if msb is None else (int(msb), int(lsb))
            if kind != "wire":
                directions[name] = kind
            continue

        alias = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement)
        if alias:
            aliases.append(alias.groups())
            continue

        instance = re.match(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", statement)
        if not instance:
            sys.exit(f"cannot read: {statement}")
        cell_type, cell_name, pin_text = instance.groups()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pin_text))
        cells.append((cell_type, cell_name, pins))

    return module, port_order, ranges, directions, cells, aliases


def expand(name, ranges):
    bounds = ranges[name]
    if bounds is None:
        return [bit_name(name, None)]
    low, high = sorted(bounds)
    return [bit_name(name, index) for index in range(low, high + 1)]


def net_of(expression, ranges):
    bit = re.match(r"(" + IDENT + r")\s*\[(\d+)\]$", expression)
    if bit:
        return bit_name(bit.group(1), int(bit.group(2)))
    if expression in ranges and ranges[expression] is None:
        return bit_name(expression, None)
    sys.exit(f"not a single net: {expression} (constants need tie cells)")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: verilog_to_spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    netlist, kit, output = sys.argv[1:]

    kit_pins = read_kit_pins(kit)
    module, port_order, ranges, directions, cells, aliases = parse_netlist(netlist)

    ports = [bit for name in port_order for bit in expand(name, ranges)]

    # Wire aliases are merged into one node. Two ports on one node would need
    # an ideal element, so that is refused.
    merged = {}
    for left, right in aliases:
        left_bits, right_bits = [net_of(e.strip(), ranges) for e in (left, right)]
        target, source = (left_bits, right_bits) if left_bits in ports else (right_bits, left_bits)
        if source in ports:
            sys.exit(f"ports {left} and {right} share one net, insert a buffer")
        merged[source] = target

    nodes = set(ports)
    lines = []
    for cell_type, cell_name, pins in cells:
        if cell_type not in kit_pins:
            sys.exit(f"{cell_type} is not a kit cell")
        instance = "x" + spice_name(cell_name)
        connections = []
        for pin in kit_pins[cell_type]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins and pins[pin]:
                net = net_of(pins[pin], ranges)
                connections.append(merged.get(net, net))
            else:
                connections.append(f"{instance}_{pin.lower()}_open")
        nodes.update(connections)
        lines.append(" ".join([instance] + connections + [cell_type]))

    lowered = {}
    for node in nodes:
        if lowered.setdefault(node.lower(), node) != node:
            sys.exit(f"nodes {node} and {lowered[node.lower()]} collide in SPICE")

    pin_summary = []
    for name in port_order:
        bounds = ranges[name]
        pin_summary.append(name if bounds is None else f"{name}[{min(bounds)}:{max(bounds)}]")

    subckt = [f".subckt {module}"]
    for terminal in ports + ["vddd", "vss"]:
        if len(subckt[-1]) + len(terminal) > 100:
            subckt.append("+")
        subckt[-1] += " " + terminal

    with open(output, "w") as deck:
        deck.write(f"* {module} on sg13g2_stdcell, written from {netlist.split('/')[-1]}\n")
        deck.write(f"* pins, buses from bit 0: {' '.join(pin_summary)} vddd vss\n")
        deck.write("\n".join(subckt) + "\n")
        deck.write("\n".join(lines) + "\n")
        deck.write(f".ends {module}\n")

    print(f"{output}: {len(lines)} cells, {len(ports)} signal pins")


if __name__ == "__main__":
    main()
