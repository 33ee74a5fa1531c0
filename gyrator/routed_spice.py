# Routed netlist to SPICE

import argparse
import re
from pathlib import Path

from gyrator import script

DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(.+)", re.S)
INSTANCE = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
BIT = re.compile(r"(\\\S+|\w+)\s*(?:\[(\d+)\])?")


class NetlistError(ValueError):
    """The netlist holds something that this converter does not read."""


def read_cells(path):
    """Each subcircuit of the cell library, as its pin list and its text."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            end = next(stop for stop in range(index, len(lines)) if lines[stop].lower().startswith(".ends"))
            cells[words[1]] = (words[2:], "\n".join(lines[index:end + 1]))
    return cells


def read_outputs(path):
    """The output pins of each cell in a LEF library, as (cell, pin)."""
    outputs, cell, pin = set(), None, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell = words[1]
        elif words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "OUTPUT"]:
            outputs.add((cell, pin))
    return outputs


def statements(text):
    """The statements of the one module in a netlist, comments removed."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, _, body = modules[0]
    return name, [statement.strip() for statement in body.split(";") if statement.strip()]


def parse(text):
    """Ports as bit names, and instances as (cell, name, {pin: net})."""
    module, body = statements(text)
    ports, buses, instances = [], {}, []
    for statement in body:
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            kind, high, low, names = declaration.groups()
            for name in (word.strip() for word in names.split(",")):
                if high is not None:
                    buses[name] = (int(high), int(low))
                if kind != "wire":
                    ports.append(name)
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise NetlistError(f"cannot read statement: {statement[:80]}")
        cell, name, body_text = instance.groups()
        pins = dict(CONNECTION.findall(body_text))
        if CONNECTION.sub("", body_text).strip(" ,\n\t"):
            raise NetlistError(f"cannot read the connections of {name}")
        instances.append((cell, name, pins))
    return module, ports, buses, instances


def net_name(net, buses):
    """A SPICE node for a Verilog net: a port bus bit as name and index, others with _ for symbols."""
    bit = BIT.fullmatch(net)
    if not bit:
        raise NetlistError(f"cannot read net {net!r}")
    name, index = bit.groups()
    if index is not None and name in buses:
        return f"{name}{index}"
    if index is not None:
        raise NetlistError(f"net {net!r} indexes an undeclared bus")
    return re.sub(r"\W", "_", name.lstrip("\\")).lower()


def port_bits(ports, buses, order):
    """The port bits in the order asked for, each bus from its lowest bit."""
    if sorted(order) != sorted(ports):
        raise NetlistError(f"ports {' '.join(order)} do not match the netlist's {' '.join(ports)}")
    bits = []
    for port in order:
        if port in buses:
            high, low = buses[port]
            bits += [f"{port}{index}" for index in range(min(high, low), max(high, low) + 1)]
        else:
            bits.append(port.lower())
    return bits


def convert(verilog_text, cells, outputs, order, power="vdd", ground="vss"):
    module, ports, buses, instances = parse(verilog_text)
    pins = port_bits(ports, buses, order)
    lines, used, names = [], {}, set()
    nodes = {power: "the supply", ground: "the ground"}

    # Write one line for each instance, in netlist order
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{name} is a {cell}, which the cell library lacks")
        cell_pins, text = cells[cell]
        used[cell] = text
        instance = "x" + net_name(name, {})
        if instance in names:
            raise NetlistError(f"two instances map to {instance}")
        names.add(instance)
        row = []
        for pin in cell_pins:
            if pin in ("VDD", "VSS"):
                row.append(power if pin == "VDD" else ground)
                continue
            net = connections.get(pin)
            if not net and (cell, pin) not in outputs:
                raise NetlistError(f"input {pin} of {name} is not connected")

            # Give an open output a node of its own, as the clock tree's load cells have
            node = net_name(net, buses) if net else f"{instance}_{pin.lower()}_open"
            if nodes.setdefault(node, net or node) != (net or node):
                raise NetlistError(f"nets {nodes[node]} and {net or node} both map to {node}")
            row.append(node)
        extra = set(connections) - set(cell_pins)
        if extra:
            raise NetlistError(f"{name} connects pins that {cell} lacks: {' '.join(sorted(extra))}")
        lines.append(f"{instance} {' '.join(row)} {cell}")

    # Check that every port reaches a cell
    missing = [pin for pin in pins if pin not in nodes]
    if missing:
        raise NetlistError(f"ports reach no cell: {' '.join(missing)}")

    head = [f"* {module}, routed, at transistor level", f".subckt {module} {' '.join(pins)} {power} {ground}"]
    return "\n".join(head + lines + [f".ends {module}", ""] + list(used.values()) + [""]), len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed Verilog netlist as a SPICE subcircuit")
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("cells", help="cell library SPICE")
    parser.add_argument("lef", help="cell library LEF, for the pin directions")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="port order, each bus from its lowest bit")
    args = parser.parse_args(argv)

    text, count = convert(Path(args.netlist).read_text(), read_cells(args.cells),
                          read_outputs(args.lef), args.ports.split())
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"routed_spice: wrote {count} instances to {args.output}")
    return 0


if __name__ == "__main__":
    script.run_main("routed_spice", main, (NetlistError, OSError, StopIteration))
