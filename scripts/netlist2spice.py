#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit."""

import argparse
import re
import sys

SUPPLY_NETS = {"VPWR": "VCTL", "VPB": "VCTL", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NETS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VCTL", "1'h1": "VCTL"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REFERENCE = rf"(?:{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?|1'[bh][01])"


class NetlistError(Exception):
    pass


def read_cell_ports(library_text):
    """Port order of every subcircuit in a SPICE library."""
    ports = {}
    logical = []
    for line in library_text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError("the cell library holds no .subckt")
    return ports


def spice_name(net):
    """A Verilog net reference as a SPICE node name."""
    net = net.strip()
    if net in CONSTANT_NETS:
        return CONSTANT_NETS[net]
    match = re.fullmatch(rf"({IDENTIFIER})\s*\[\s*(\d+)\s*\]", net)
    if match:
        base, index = match.groups()
        return f"{spice_name(base)}_{index}"
    if net.startswith("\\"):
        net = net[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if not name:
        raise NetlistError(f"empty net name from {net!r}")
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse_module(text):
    """Ports, aliases and cell instances of the single module in a netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    name, port_list, body = modules[0]
    port_names = [port.strip() for port in port_list.split(",") if port.strip()]

    # declarations and widths
    widths = {}
    directions = {}
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    instances = []
    aliases = []
    for statement in statements:
        declaration = re.fullmatch(rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement, flags=re.S)
        if declaration:
            kind, high, low, names = declaration.groups()
            for net in names.split(","):
                net = net.strip()
                if not re.fullmatch(IDENTIFIER, net):
                    raise NetlistError(f"cannot read declaration {statement!r}")
                if high is not None:
                    widths[net] = (int(high), int(low))
                if kind != "wire":
                    directions[net] = kind
            continue
        assignment = re.fullmatch(rf"assign\s+({NET_REFERENCE})\s*=\s*({NET_REFERENCE})", statement, flags=re.S)
        if assignment:
            aliases.append(assignment.groups())
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
        if instance:
            cell, instance_name, connection_text = instance.groups()
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connection_text):
                if not net:
                    continue
                if not re.fullmatch(NET_REFERENCE, net):
                    raise NetlistError(f"cannot read connection .{pin}({net}) of {instance_name}")
                connections[pin] = net
            leftover = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", connection_text).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"cannot read connections of {instance_name}: {leftover!r}")
            instances.append((cell, instance_name, connections))
            continue
        raise NetlistError(f"cannot read statement {statement!r}")

    # expand bus ports from bit 0 upward
    ports = []
    for port in port_names:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if port in widths:
            high, low = widths[port]
            for index in range(min(high, low), max(high, low) + 1):
                ports.append(f"{port}[{index}]")
        else:
            ports.append(port)
    return name, ports, aliases, instances


def convert(verilog_text, library_text, subckt_name=None):
    """SPICE text of the module, supplies last as VCTL and VSS."""
    cell_ports = read_cell_ports(library_text)
    name, ports, aliases, instances = parse_module(verilog_text)
    if not instances:
        raise NetlistError("the module holds no cell instance")

    # merge assigned nets into one node
    node_of = {}

    def node(net):
        key = spice_name(net)
        while key in node_of:
            key = node_of[key]
        return key

    port_nodes = {spice_name(port) for port in ports}
    for left, right in aliases:
        left_node, right_node = node(left), node(right)
        if left_node == right_node:
            continue
        if right_node in port_nodes and left_node in port_nodes:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        if right_node in port_nodes or right_node in ("VCTL", "VSS"):
            node_of[left_node] = right_node
        else:
            node_of[right_node] = left_node

    lines = [
        f"* {subckt_name or name}: generated by scripts/netlist2spice.py from a Yosys netlist; do not edit",
        f".subckt {subckt_name or name} " + " ".join(spice_name(port) for port in ports) + " VCTL VSS",
    ]
    for cell, instance_name, connections in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} of {instance_name} is not in the library")
        nodes = []
        for pin in cell_ports[cell]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            elif pin in connections:
                nodes.append(node(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {instance_name} ({cell}) is not connected")
        unknown = set(connections) - set(cell_ports[cell])
        if unknown:
            raise NetlistError(f"{instance_name} connects pins {sorted(unknown)} that {cell} lacks")
        lines.append(f"X{spice_name(instance_name)} " + " ".join(nodes) + f" {cell}")
    lines.append(f".ends {subckt_name or name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist written by Yosys")
    parser.add_argument("library", help="SPICE netlists of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.verilog) as handle:
            verilog_text = handle.read()
        with open(arguments.library) as handle:
            library_text = handle.read()
        text = convert(verilog_text, library_text, arguments.name)
    except (OSError, NetlistError) as error:
        print(f"netlist2spice: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"netlist2spice: wrote {arguments.output} ({text.count(chr(10)) - 3} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
