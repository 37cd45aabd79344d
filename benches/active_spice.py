import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import netlist_spice

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# clock and rest points

@dataclass
class Clock:
    delay: float
    rise: float
    fall: float
    width: float
    period: float

    def rest_rows(self, end):
        """Times halfway between the clock's edges up to end, with the level there and the
        time of the edge before each."""
        rows, cycle = [], 0
        while True:
            start = self.delay + cycle * self.period
            rising = start + self.rise / 2
            falling = start + self.rise + self.width + self.fall / 2
            following = start + self.period + self.rise / 2
            for time, level, edge in (((rising + falling) / 2, 1, rising), ((falling + following) / 2, 0, falling)):
                if time > end:
                    return rows
                rows.append((time, level, edge))
            cycle += 1


def read_clock(text, source="clk_source"):
    """The PULSE of the source that drives the given node."""
    match = re.search(rf"(?im)^v\w*\s+{source}\s+0\s+pulse\s*\(([^)]*)\)", text)
    if not match:
        raise SpiceError(f"no PULSE source on {source}")
    words = match[1].split()
    if len(words) < 7:
        raise SpiceError(f"the PULSE on {source} gives {len(words)} values, not 7")
    delay, rise, fall, width, period = (number(word) for word in words[2:7])
    if min(rise, fall, width) <= 0 or period <= rise + fall + width or delay < 0:
        raise SpiceError(f"the PULSE on {source} is not a clock")
    return Clock(delay, rise, fall, width, period)


# results

def read_raw(path, partial=False):
    """Vectors of an ngspice raw file, binary or ASCII, real data only, by lower-case name.
    partial reads the points that a binary file holds so far, while ngspice still writes it."""
    data = Path(path).read_bytes()
    names, points, count, position = [], None, None, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SpiceError(f"{path}: the raw file ends in its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SpiceError(f"{path}: complex data")
        if key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None or len(names) != count:
        raise SpiceError(f"{path}: the raw header cannot be read")
    if key == "binary":
        available = (len(data) - position) // 8
        if partial:
            points = available // count
            if points < 2:
                raise SpiceError(f"{path}: fewer than two points so far")
        if available < points * count:
            raise SpiceError(f"{path}: {available // count} points, not {points}")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        table = values.reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        if len(words) != points * (count + 1):
            raise SpiceError(f"{path}: {len(words)} values, not {points * (count + 1)}")
        try:
            table = np.array([float(word) for index, word in enumerate(words) if index % (count + 1)])
        except ValueError:
            raise SpiceError(f"{path}: a value is not a number") from None
        table = table.reshape(points, count)
    vectors = {}
    for number_, name in enumerate(names):
        plain = re.sub(r"^v\((.*)\)$", r"\1", name)
        vectors[plain] = table[:, number_].copy()
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise SpiceError(f"{path}: no rising time vector")
    return vectors


def at(time, values, when):
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= when <= time[-1] + slack:
        raise SpiceError(f"{when * 1e9:.3f} ns is outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(when, time, values))


def charge(time, current, start, stop):
    """Charge that flows out of a source from start to stop: the trapezoids of -i(source), with
    both ends interpolated."""
    if stop <= start:
        raise SpiceError("the charge window is empty")
    at(time, current, start)
    at(time, current, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(-np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def level(volts, supply, margin=0.25):
    """1 or 0 for a node at a rail; None for one within margin * supply of the half-way point."""
    if abs(volts - supply / 2) < margin * supply:
        return None
    return int(volts > supply / 2)


def crossings(time, values, threshold, rising=True):
    above = values > threshold
    found = np.nonzero(above[1:] != above[:-1])[0]
    found = [index for index in found if above[index + 1] == rising]
    return [float(np.interp(threshold, values[[index, index + 1]] if rising else values[[index + 1, index]],
                            time[[index, index + 1]] if rising else time[[index + 1, index]])) for index in found]


# storage nodes of the kit's sequential cells, read from their SPICE netlists
# flip-flops: net6 is the master's node behind its input gate and net4 its inverse; net5 is the
# slave's node behind its transfer gate and net2 the NAND of it with RESET_B; CLK low makes
# the master transparent
# latch clock gate: int_GATE is the latch node and net1 its inverse; CLK low makes it transparent

def flop_storage(pins):
    clock, data, out, reset = pins["CLK"], pins["D"], pins["Q"], pins["RESET_B"]
    master = (data & reset) if clock == 0 else out
    return {"net4": master, "net6": 1 - master, "net5": out, "net2": 1 - (out & reset)}


def gate_latch_storage(pins):
    latch = pins["GATE"] if pins["CLK"] == 0 else pins["GCLK"]
    return {"int_gate": latch, "net1": 1 - latch}


STORAGE = {
    "sg13g2_dfrbp_1": flop_storage,
    "sg13g2_dfrbp_2": flop_storage,
    "sg13g2_dfrbpq_1": flop_storage,
    "sg13g2_dfrbpq_2": flop_storage,
    "sg13g2_lgcp_1": gate_latch_storage,
}


def storage_cells(instances, sequential):
    """The sequential instances as (SPICE instance name, cell, pins); a sequential cell of the
    kit whose storage nodes are not known here is an error."""
    cells = []
    for cell, name, pins in instances:
        if cell not in sequential:
            continue
        if cell not in STORAGE:
            raise SpiceError(f"{name.strip()}: the storage nodes of {cell} are not known")
        cells.append((f"x{netlist_spice.spice_name(name)}".lower(), cell, pins))
    if not cells:
        raise SpiceError("the netlist holds no sequential cell")
    return cells


def state(cells, value):
    """Logic value of every storage node, {node path: 0 or 1}; value(net) gives a net's bit."""
    nodes = {}
    for instance, cell, pins in cells:
        given = {pin: value(net) for pin, net in pins.items()}
        # Before the first clock edge the latch of the gate on the inverted clock has never
        # been open, so the trace leaves it unknown; it is taken as open at power-up. A flop
        # held in reset stores 0 whatever its clock is.
        if STORAGE[cell] is gate_latch_storage and given["GCLK"] not in ("0", "1") and given["CLK"] == "1":
            given["GCLK"] = given["GATE"]
        if STORAGE[cell] is flop_storage and given["RESET_B"] == "0" and given["CLK"] not in ("0", "1"):
            given["CLK"] = "0"
        bits = {}
        for pin, bit in given.items():
            if bit not in ("0", "1"):
                raise SpiceError(f"{instance} pin {pin} is {bit!r} in the trace")
            bits[pin] = int(bit)
        for node, bit in STORAGE[cell](bits).items():
            nodes[f"{instance}.{node}"] = bit
    return nodes


def compare_state(expected, vectors, supply, prefix="xctrl", point=-1):
    """Storage nodes at one point of the run (the last by default) that do not hold the
    expected value, as text."""
    wrong = []
    for node, bit in sorted(expected.items()):
        name = f"{prefix}.{node}"
        if name not in vectors:
            raise SpiceError(f"the run did not save {name}")
        volts = float(vectors[name][point])
        if level(volts, supply) != bit:
            wrong.append(f"{node} {volts:.3f} V, expected {bit}")
    return wrong


# netlist text

def subckt(text, name):
    """The lines of one .subckt, continuation lines joined, as (ports, body lines)."""
    body, ports = None, None
    for line in joined(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None and not words[0].startswith("*"):
            body.append(line.strip())
    raise SpiceError(f"no .subckt {name}")


def instance_nodes(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    return words[0], nodes[:-1], nodes[-1]


def controller_nodes(channel, ports, controller="phonoramp_ctrl", top="phonoramp"):
    """The channel's instance of the controller: {port: node in the channel}, and its line."""
    _, body = subckt(channel, top)
    found = [line for line in body if instance_nodes(line)[2] == controller]
    if len(found) != 1:
        raise SpiceError(f"{top} holds {len(found)} instances of {controller}")
    _, nodes, _ = instance_nodes(found[0])
    if len(nodes) != len(ports):
        raise SpiceError(f"the instance of {controller} has {len(nodes)} nodes for {len(ports)} ports")
    return dict(zip(ports, nodes)), found[0]


def loads_on(channel, nodes, skip, top="phonoramp"):
    """Every instance line of the channel, other than skip, that connects to one of the nodes."""
    _, body = subckt(channel, top)
    return [line for line in body if line != skip and set(instance_nodes(line)[1]) & set(nodes)]


def pin_load(channel, node, kit_ports, pin_caps, skip, top="phonoramp"):
    """Liberty capacitance of the cell inputs on a node of the channel, other than skip's."""
    total = 0.0
    for line in loads_on(channel, [node], skip, top):
        _, nodes, cell = instance_nodes(line)
        for pin, connected in zip(kit_ports.get(cell, []), nodes):
            if connected == node:
                total += pin_caps.get(cell, {}).get(pin, 0.0)
    return total


def pwl(points):
    """PWL text from (time, volts) pairs; times must rise."""
    times = [time for time, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SpiceError("PWL times do not rise")
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def step_points(changes, start_value, supply, edge=100e-12):
    """PWL points for a logic signal: start_value, then each (time, bit) change with a ramp."""
    points, value = [(0.0, start_value * supply)], start_value
    for time, bit in changes:
        if bit == value:
            continue
        points += [(time, value * supply), (time + edge, bit * supply)]
        value = bit
    return points


# logic levels of every node at a rest point, for a run that skips its operating point (uic)

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, in lower case."""
    found, name = {}, None
    for line in joined(text.lower()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def flatten(lines, cells, prefix="", ports=None):
    """Transistors (kind, drain, gate, source) and resistors (node, node) of netlist lines, with
    subcircuits from cells expanded and their inner nodes named as ngspice names them."""
    ports = ports or {}
    node = lambda name: ports.get(name, name if name == "0" or not prefix else prefix + name)
    transistors, shorts = [], []
    for line in lines:
        words = [word for word in line.lower().split() if "=" not in word]
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("x"):
            model = words[-1]
            if model in MOS:
                drain, gate, source = (node(word) for word in words[1:4])
                transistors.append((MOS[model], drain, gate, source))
            elif model in cells:
                inner_ports, body = cells[model]
                if len(inner_ports) != len(words) - 2:
                    raise SpiceError(f"{words[0]} gives {len(words) - 2} nodes to {model}, which has {len(inner_ports)}")
                mapping = dict(zip(inner_ports, (node(word) for word in words[1:-1])))
                inner = flatten(body, cells, f"{prefix}{words[0]}.", mapping)
                transistors += inner[0]
                shorts += inner[1]
            else:
                raise SpiceError(f"{words[0]}: no subcircuit {model}")
        elif words[0].startswith("r"):
            shorts.append((node(words[1]), node(words[2])))
    return transistors, shorts


def settle(transistors, shorts, known):
    """Switch-level levels, {node: 0 or 1}: every group of nodes joined by resistors and by
    conducting transistors takes the level of its known nodes; a group whose known nodes
    disagree, or that has none, is left out."""
    values = dict(known)
    while True:
        links = {}
        for first, second in shorts:
            links.setdefault(first, []).append(second)
            links.setdefault(second, []).append(first)
        for kind, drain, gate, source in transistors:
            if gate in values and values[gate] == (kind == "n"):
                links.setdefault(drain, []).append(source)
                links.setdefault(source, []).append(drain)
        seen, added = set(), {}
        for start in links:
            if start in seen:
                continue
            group, stack = [], [start]
            seen.add(start)
            while stack:
                current = stack.pop()
                group.append(current)
                for other in links[current]:
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
            levels = {values[member] for member in group if member in known or member in values}
            if len(levels) == 1:
                level_ = levels.pop()
                added.update({member: level_ for member in group if member not in values})
        if not added:
            return values
        values.update(added)
