#!/usr/bin/env python3
"""Write a yosys gate-level Verilog netlist as a SPICE subcircuit of kit cells.

Each instance gets its pins in the order of the kit's own .subckt line, and the
subcircuit takes its port order from a reference .subckt (the co-simulated
controller), so that either one can be included under the same instance line.
Every net except the supplies can be given an estimated wire load to vss, a
fixed capacitance for each cell pin on it, so that a net of high fanout such as
the clock carries the most.
"""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def read_kit_ports(text):
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError("the kit netlist holds no .subckt line")
    return ports


def read_reference_ports(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no .subckt {name} in the reference netlist")


def spice_name(name):
    """Escaped Verilog names such as \\k[4] become k4; yosys's _12_ stays as it is."""
    name = name.strip().lstrip("\\")
    bit = re.fullmatch(r"([A-Za-z_]\w*)\[(\d+)\]", name)
    if bit:
        return bit[1] + bit[2]
    if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
        raise NetlistError(f"net name {name!r} has no SPICE form")
    return name.replace(".", "_")


IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
MODULE = re.compile(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(rf"\s*\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)\s*")
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b")


def convert(verilog, kit_ports, port_order, supplies=("vdd", "vss"), wire_ff_per_pin=0.0):
    modules = MODULE.findall(verilog)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module, header, body = modules[0]
    declared = [spice_name(word) for word in header.replace("\n", " ").split(",") if word.strip()]
    missing = [port for port in port_order if port not in declared and port not in supplies]
    extra = [port for port in declared if port not in port_order]
    if missing or extra:
        raise NetlistError(f"ports differ from the reference: missing {missing}, extra {extra}")

    lines = [f".subckt {spice_name(module)} {' '.join(port_order)}"]
    statements = [part.strip() for part in re.split(r";", body) if part.strip()]
    spare, seen, pins_on = 0, {}, {}
    for statement in statements:
        if DECLARATION.match(statement):
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assign left in the netlist (insert buffers first): {statement[:60]}")
        match = INSTANCE.match(statement + ";")
        if not match:
            raise NetlistError(f"cannot read the statement: {statement[:60]}")
        cell, instance, pins = match[1].strip(), spice_name(match[2]), match[3]
        if cell not in kit_ports:
            raise NetlistError(f"{instance}: {cell} is not a kit cell")
        connected = {}
        items = [CONNECTION.fullmatch(item) for item in pins.split(",")] if pins.strip() else []
        if not all(items):
            raise NetlistError(f"{instance}: cannot read the pin list: {pins.strip()[:60]}")
        for pin, net in (item.groups() for item in items):
            connected[pin] = spice_name(net) if net else None
            if net and seen.setdefault(connected[pin], net.strip()) != net.strip():
                raise NetlistError(f"nets {seen[connected[pin]]} and {net.strip()} both become {connected[pin]}")
        unknown = [pin for pin in connected if pin not in kit_ports[cell]]
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in kit_ports[cell]:
            if pin in ("VDD", "VSS"):
                nodes.append(supplies[pin == "VSS"])
            elif connected.get(pin):
                nodes.append(connected[pin])
            elif pin in ("Q_N", "Q", "X", "Y", "GCLK", "L_HI", "L_LO"):
                spare += 1
                nodes.append(f"open_{spare}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
        for node in nodes:
            if node not in supplies and not node.startswith("open_"):
                pins_on[node] = pins_on.get(node, 0) + 1
    if len(lines) == 1:
        raise NetlistError("the module holds no cell")
    if wire_ff_per_pin < 0:
        raise NetlistError("the wire load per pin cannot be negative")
    if wire_ff_per_pin > 0:
        for node, count in pins_on.items():
            lines.append(f"cwire_{node} {node} {supplies[1]} {wire_ff_per_pin * count:g}f")
    lines.append(f".ends {spice_name(module)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("verilog")
    parser.add_argument("--kit", required=True, help="the kit's SPICE netlist of its cells")
    parser.add_argument("--like", required=True, help="a netlist whose .subckt of the same name gives the port order")
    parser.add_argument("--name", default="phonoramp_ctrl")
    parser.add_argument("--wire-ff-per-pin", type=float, default=0.0,
                        help="estimated wire load to vss for each cell pin on a net, in fF")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        verilog = Path(args.verilog).read_text()
        kit = read_kit_ports(Path(args.kit).read_text())
        order = read_reference_ports(Path(args.like).read_text(), args.name)
        text = convert(verilog, kit, order, wire_ff_per_pin=args.wire_ff_per_pin)
    except (OSError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(f"* generated by flow/netlist_spice.py from {args.verilog}; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
