#!/usr/bin/env python3
"""Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells.

Each instance gets its pins in the order of the kit's own .subckt line, and the
subcircuit takes its port order from a reference .subckt (the co-simulated
controller), so that either one can be included under the same instance line.
Every net except the supplies can be given an estimated wire load to vss, a
fixed capacitance for each cell pin on it, so that a net of high fanout such as
the clock carries the most. A routed netlist takes each net's capacitance from
the flow's SPEF instead, and can have a second subcircuit of the same ports that
holds only the pin and wire load of each input, for a deck that simulates the
controller in some other form.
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


def read_kit_empty(text):
    """Kit cells whose subcircuit holds no device, such as fillers."""
    empty, cell = set(), None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            cell = words[1]
            empty.add(cell)
        elif keyword == ".ends":
            cell = None
        elif cell is not None and not keyword.startswith("+"):
            empty.discard(cell)
    return empty


def read_spef(text):
    """Total capacitance of each net in farads, keyed by its Verilog name."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
    scale, names, caps = None, {}, {}
    in_map = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in units:
                raise NetlistError(f"SPEF line {number}: cannot read the capacitance unit")
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0].startswith("*") and words[0] != "*D_NET":
            in_map = False
        if words[0] == "*D_NET":
            in_map = False
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: cannot read {line.strip()[:60]}")
            name = names.get(words[1], words[1])
            if name.startswith("*"):
                raise NetlistError(f"SPEF line {number}: {name} is not in the name map")
            try:
                value = float(words[2])
            except ValueError:
                raise NetlistError(f"SPEF line {number}: capacitance {words[2]!r} is not a number") from None
            if scale is None:
                raise NetlistError(f"SPEF line {number}: no *C_UNIT before the first net")
            if value < 0:
                raise NetlistError(f"SPEF line {number}: negative capacitance on {name}")
            caps[re.sub(r"\\(.)", r"\1", name)] = value * scale
    if not caps:
        raise NetlistError("the SPEF holds no *D_NET")
    return caps


def read_liberty_pin_caps(text):
    """Input pin capacitance of each cell in farads, as {cell: {pin: value}}."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not unit:
        raise NetlistError("the Liberty gives no capacitive_load_unit")
    scale = float(unit[1]) * {"ff": 1e-15, "pf": 1e-12}[unit[2].lower()]
    caps, stack = {}, []
    for match in re.finditer(r"(\w+)\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{|\}|\bcapacitance\s*:\s*([\d.eE+-]+)", text):
        if match[0] == "}":
            if stack:
                stack.pop()
        elif match[1]:
            stack.append((match[1], match[2]))
        elif len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
            caps.setdefault(stack[-2][1], {}).setdefault(stack[-1][1], float(match[3]) * scale)
    if not caps:
        raise NetlistError("the Liberty holds no pin capacitance")
    return caps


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


def convert(verilog, kit_ports, port_order, supplies=("vdd", "vss"), wire_ff_per_pin=0.0,
            wire_caps=None, drop=(), pin_caps=None):
    """The subcircuit as text. wire_caps (farads by Verilog net name) replaces the estimate,
    cells named in drop are left out with a count, and pin_caps (from the Liberty) adds a
    second subcircuit, <module>_load, with the pin and wire load of each input port."""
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
    inputs, dropped, input_load = [], {}, {}
    for statement in statements:
        if DECLARATION.match(statement):
            if statement.startswith("input"):
                inputs += [spice_name(word) for word in statement[5:].split(",") if word.strip()]
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"assign left in the netlist (insert buffers first): {statement[:60]}")
        match = INSTANCE.match(statement + ";")
        if not match:
            raise NetlistError(f"cannot read the statement: {statement[:60]}")
        cell, instance, pins = match[1].strip(), spice_name(match[2]), match[3]
        if cell in drop:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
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
        if pin_caps is not None:
            for pin, node in connected.items():
                if node in port_order and pin in pin_caps.get(cell, {}):
                    input_load[node] = input_load.get(node, 0.0) + pin_caps[cell][pin]
    if len(lines) == 1:
        raise NetlistError("the module holds no cell")
    if wire_ff_per_pin < 0:
        raise NetlistError("the wire load per pin cannot be negative")
    if wire_caps is not None and wire_ff_per_pin > 0:
        raise NetlistError("give either the extracted wiring or an estimate per pin, not both")
    if wire_ff_per_pin > 0:
        for node, count in pins_on.items():
            lines.append(f"cwire_{node} {node} {supplies[1]} {wire_ff_per_pin * count:g}f")
    wire = {}
    if wire_caps is not None:
        for name, value in wire_caps.items():
            node = spice_name(name)
            if node in wire and wire[node] != value:
                raise NetlistError(f"two SPEF nets become {node}")
            wire[node] = value
        unknown = sorted(set(wire) - set(pins_on) - set(supplies))
        missing = sorted(set(pins_on) - set(wire))
        if unknown or missing:
            raise NetlistError(f"SPEF and netlist differ: nets only in the SPEF {unknown[:5]}, "
                               f"nets without extraction {missing[:5]}")
        for node in pins_on:
            if wire[node] > 0:
                lines.append(f"cwire_{node} {node} {supplies[1]} {wire[node] * 1e15:.6g}f")
    lines.append(f".ends {spice_name(module)}")
    if dropped:
        counts = ", ".join(f"{cell} {count}" for cell, count in sorted(dropped.items()))
        lines.insert(0, f"* {sum(dropped.values())} cells without devices left out: {counts}")
    if pin_caps is not None:
        lines.append(f".subckt {spice_name(module)}_load {' '.join(port_order)}")
        for node in inputs:
            load = input_load.get(node, 0.0) + wire.get(node, 0.0)
            if load > 0:
                lines.append(f"cload_{node} {node} {supplies[1]} {load * 1e15:.6g}f")
        lines.append(f".ends {spice_name(module)}_load")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("verilog")
    parser.add_argument("--kit", required=True, help="the kit's SPICE netlist of its cells")
    parser.add_argument("--like", required=True, help="a netlist whose .subckt of the same name gives the port order")
    parser.add_argument("--name", default="phonoramp_ctrl")
    parser.add_argument("--wire-ff-per-pin", type=float, default=0.0,
                        help="estimated wire load to vss for each cell pin on a net, in fF")
    parser.add_argument("--spef", help="the flow's extraction: each net's total capacitance to vss")
    parser.add_argument("--liberty", help="writes <name>_load, each input's pin and wire load, from this Liberty")
    parser.add_argument("--drop-empty", action="store_true", help="leave out kit cells without devices")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        verilog = Path(args.verilog).read_text()
        kit_text = Path(args.kit).read_text()
        kit = read_kit_ports(kit_text)
        drop = read_kit_empty(kit_text) if args.drop_empty else set()
        order = read_reference_ports(Path(args.like).read_text(), args.name)
        wire = read_spef(Path(args.spef).read_text()) if args.spef else None
        pins = read_liberty_pin_caps(Path(args.liberty).read_text()) if args.liberty else None
        text = convert(verilog, kit, order, wire_ff_per_pin=args.wire_ff_per_pin, wire_caps=wire,
                       drop=drop, pin_caps=pins)
    except (OSError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    sources = args.verilog + (f" and {args.spef}" if args.spef else "")
    Path(args.output).write_text(f"* generated by flow/netlist_spice.py from {sources}; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
