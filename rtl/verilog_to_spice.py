#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of kit cells as one SPICE subcircuit.

With --cosim, one instance of a module that is not a kit cell is written as
an Icarus run in d_cosim between bridges, and the kit cells around it stay
transistors.
"""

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
    if not header:
        sys.exit(f"{path}: no module")
    module = header.group(1)
    port_order = [p.strip() for p in header.group(2).split(",") if p.strip()]
    body = text[header.end():text.index("endmodule", header.end())]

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


def bits_of(expression, ranges):
    """Nets of a connection, most significant bit first, as Verilog pairs them with a port."""
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        return [net for part in expression[1:-1].split(",") for net in bits_of(part, ranges)]
    part = re.match(r"(" + IDENT + r")\s*\[(\d+):(\d+)\]$", expression)
    if part:
        name, first, last = part.group(1), int(part.group(2)), int(part.group(3))
        step = -1 if first > last else 1
        return [bit_name(name, index) for index in range(first, last + step, step)]
    if expression in ranges and ranges[expression] is not None:
        msb, lsb = ranges[expression]
        step = -1 if msb > lsb else 1
        return [bit_name(expression, index) for index in range(msb, lsb + step, step)]
    return [net_of(expression, ranges)]


def port_width(bounds):
    return 1 if bounds is None else abs(bounds[0] - bounds[1]) + 1


def vector(nets, per_line=12):
    rows = [" ".join(nets[start:start + per_line]) for start in range(0, len(nets), per_line)]
    return "[" + "\n+ ".join(rows) + "]"


def cosim(instance, pins, core, ranges, merged, vvp):
    """An instance of the core as d_cosim between an ADC and a DAC bridge.

    d_cosim takes each port's bits most significant first, inputs and then
    outputs in the order of the module's ports. The Icarus shim keeps a port in
    one 32-bit word, so a wider port would land on the wrong bits.
    """
    module, port_order, core_ranges, core_directions, _, _ = core
    inputs, outputs = [], []
    for port in port_order:
        width = port_width(core_ranges[port])
        if width > 32:
            sys.exit(f"{module}.{port} is {width} bits wide, split it into ports of 32 bits or fewer")
        if core_directions.get(port) not in ("input", "output"):
            sys.exit(f"{module}.{port} must be an input or an output")
        if not pins.get(port):
            sys.exit(f"{instance}.{port} is not connected")
        nets = [merged.get(net, net) for net in bits_of(pins[port], ranges)]
        if len(nets) != width:
            sys.exit(f"{instance}.{port} takes {width} bits and is given {len(nets)}")
        (inputs if core_directions[port] == "input" else outputs).extend(nets)

    model = spice_name(module)
    digital_in = ["cosim_" + net for net in inputs]
    digital_out = ["cosim_" + net for net in outputs]
    lines = [
        f"a{instance}_in {vector(inputs)}\n+ {vector(digital_in)} {model}_in",
        f"a{instance} {vector(digital_in)}\n+ {vector(digital_out)} {model}",
        f"a{instance}_out {vector(digital_out)}\n+ {vector(outputs)} {model}_out",
        f'.model {model} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p',
        f".model {model}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
        f".model {model}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p",
    ]
    return lines, set(inputs) | set(outputs)


def main():
    arguments = sys.argv[1:]
    core_file = vvp = None
    if len(arguments) == 6 and arguments[3] == "--cosim":
        core_file, vvp = arguments[4:]
        arguments = arguments[:3]
    if len(arguments) != 3:
        sys.exit("usage: verilog_to_spice.py NETLIST.v KIT_CELLS.spice OUT.spice [--cosim CORE.v VVP]")
    netlist, kit, output = arguments

    kit_pins = read_kit_pins(kit)
    module, port_order, ranges, directions, cells, aliases = parse_netlist(netlist)
    core = parse_netlist(core_file) if core_file else None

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
        if core and cell_type == core[0]:
            core_lines, core_nodes = cosim(spice_name(cell_name), pins, core, ranges, merged, vvp)
            lines += core_lines
            nodes.update(core_nodes)
            continue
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
        icarus = f" around {core[0]} in Icarus" if core else ""
        deck.write(f"* {module} on sg13g2_stdcell{icarus}, written from {netlist.split('/')[-1]}\n")
        deck.write(f"* pins, buses from bit 0: {' '.join(pin_summary)} vddd vss\n")
        deck.write("\n".join(subckt) + "\n")
        deck.write("\n".join(lines) + "\n")
        deck.write(f".ends {module}\n")

    print(f"{output}: {len(lines)} cells, {len(ports)} signal pins")


if __name__ == "__main__":
    main()
