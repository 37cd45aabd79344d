import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import netlist_spice

# flip-flop outputs change 0.1 ns after their clock, so that no flop sees the new state of
# another across the zero-delay clock tree, as it can within one time step
CLOCK_TO_OUTPUT_NS = 0.1
INPUT_DELAY_NS = 0.2


class TraceError(Exception):
    pass


@dataclass
class Netlist:
    module: str
    inputs: list
    outputs: list
    nets: list
    instances: list


def read_netlist(verilog):
    """Ports, nets and cells of a flat gate-level module, by their Verilog names."""
    modules = netlist_spice.MODULE.findall(verilog)
    if len(modules) != 1:
        raise TraceError(f"expected one module, found {len(modules)}")
    module, _, body = modules[0]
    inputs, outputs, nets, instances = [], [], [], []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        declaration = netlist_spice.DECLARATION.match(statement)
        if declaration:
            names = [name.strip() for name in statement[len(declaration[1]):].split(",") if name.strip()]
            if any(name.startswith("[") for name in names):
                raise TraceError(f"vector declaration left in the netlist: {statement[:60]}")
            {"input": inputs, "output": outputs}.get(declaration[1], []).extend(names)
            nets.extend(name for name in names if name not in nets)
            continue
        match = netlist_spice.INSTANCE.match(statement + ";")
        if not match:
            raise TraceError(f"cannot read the statement: {statement[:60]}")
        pins = {}
        for item in (part for part in match[3].split(",") if part.strip()):
            connection = netlist_spice.CONNECTION.fullmatch(item)
            if not connection:
                raise TraceError(f"{match[2].strip()}: cannot read the pin list")
            if connection[2]:
                pins[connection[1]] = connection[2].strip()
        instances.append((match[1].strip(), match[2].strip(), pins))
    return Netlist(module.strip(), inputs, outputs, nets, instances)


def without_comments(verilog):
    return re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog, flags=re.S)


def sequential_cells(models):
    """Kit cells whose Verilog model holds a flip-flop or latch primitive."""
    found = set()
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", without_comments(models), re.S):
        if re.search(r"\bihp_(dff|latch)\w*\s*\(", body):
            found.add(name)
    return found


def prepare_models(models):
    """The kit's cell models for Icarus: timing checks removed, their delayed copies of the
    inputs replaced by the inputs themselves, and a clock-to-output delay on each flop."""
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", without_comments(models), flags=re.S)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)

    def delay_outputs(match):
        body = match[0]
        if not re.search(r"\bihp_dff\w*\s*\(", body):
            return body
        return re.sub(r"^(\s*)(buf|not)\s*\(\s*(Q|Q_N)\s*,", rf"\1\2 #({CLOCK_TO_OUTPUT_NS}) (\3,", body, flags=re.M)

    return re.sub(r"\bmodule\b.*?\bendmodule\b", delay_outputs, text, flags=re.S)


def bus(name):
    """\\code[3] -> ("code", 3); clk -> ("clk", None)."""
    plain = name.lstrip("\\").strip()
    match = re.fullmatch(r"(\w+)\[(\d+)\]", plain)
    return (match[1], int(match[2])) if match else (plain, None)


def reference(name):
    """A hierarchical reference to a net of the gate-level instance."""
    return f"gates.{name} " if name.startswith("\\") else f"gates.{name}"


def port_groups(names):
    groups = {}
    for name in names:
        base, index = bus(name)
        groups.setdefault(base, []).append(index)
    return {base: (None if indexes == [None] else max(indexes) + 1) for base, indexes in groups.items()}


def declare(kind, base, width):
    return f"  {kind} {'' if width is None else f'[{width - 1}:0] '}{base};"


def testbench(netlist, rows, order):
    """Verilog of the testbench: the RTL and the gate netlist on the same inputs, one row of
    stimulus per half clock period, and every output and net printed at each rest point."""
    inputs, outputs = port_groups(netlist.inputs), port_groups(netlist.outputs)
    for base in order:
        if base not in inputs:
            raise TraceError(f"the netlist has no input {base}")
    width = sum(inputs[base] or 1 for base in order)
    lines = ["`timescale 1ns/10ps", "module tb;"]
    lines += [declare("reg", base, inputs[base]) for base in order]
    lines += [declare("wire", f"rtl_{base}", width_) for base, width_ in outputs.items()]
    lines += [declare("wire", f"gate_{base}", width_) for base, width_ in outputs.items()]
    lines.append(f"  reg [{width - 1}:0] stimulus [0:{len(rows) - 1}];")
    lines.append("  integer row, out;")
    rtl = [f".{base}({base})" for base in inputs] + [f".{base}(rtl_{base})" for base in outputs]
    lines.append(f"  phonoramp_ctrl rtl ({', '.join(rtl)});")
    gate = []
    for name in netlist.inputs + netlist.outputs:
        base, index = bus(name)
        target = (base if name in netlist.inputs else f"gate_{base}") + ("" if index is None else f"[{index}]")
        gate.append(f".{name}{' ' if name.startswith(chr(92)) else ''}({target})")
    lines.append(f"  {netlist.module}_gates gates ({', '.join(gate)});")
    lines.append("  initial begin")
    lines.append('    $readmemb("stimulus.mem", stimulus);')
    lines.append('    out = $fopen("trace.txt");')
    lines.append(f"    for (row = 0; row < {len(rows)}; row = row + 1) begin")
    clock, rest = order[0], order[1:]
    lines.append(f"      {clock} = stimulus[row][{width - 1}];")
    lines.append(f"      #({INPUT_DELAY_NS}) {{{', '.join(rest)}}} = stimulus[row][{width - 2}:0];")
    lines.append(f"      #({2.5 - INPUT_DELAY_NS});")
    outs = list(outputs)
    lines.append(f'      $fwrite(out, "%0d %b %b ", row, {{{", ".join(f"rtl_{base}" for base in outs)}}}, '
                 f'{{{", ".join(f"gate_{base}" for base in outs)}}});')
    for start in range(0, len(netlist.nets), 40):
        chunk = netlist.nets[start:start + 40]
        lines.append(f'      $fwrite(out, "{"%b" * len(chunk)}", {", ".join(reference(net) for net in chunk)});')
    lines.append('      $fwrite(out, "\\n");')
    lines.append("      #2.5;")
    lines.append("    end")
    lines.append("    $fclose(out);")
    lines.append("    $finish;")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stimulus_bits(row, order, widths):
    bits = ""
    for base in order:
        value = row[base]
        width = widths[base] or 1
        if not 0 <= value < 2 ** width:
            raise TraceError(f"{base} = {value} does not fit {width} bits")
        bits += format(value, f"0{width}b")
    return bits


@dataclass
class Trace:
    netlist: Netlist
    times: list
    inputs: list
    rtl: list
    gates: list
    nets: list
    index: dict = field(default_factory=dict)

    def __post_init__(self):
        self.index = {name: number for number, name in enumerate(self.netlist.nets)}

    def net(self, row, name):
        return self.nets[row][self.index[name]]


def split_outputs(bits, outputs):
    values, position = {}, 0
    for base, width in outputs.items():
        size = width or 1
        field_ = bits[position:position + size]
        values[base] = int(field_, 2) if set(field_) <= {"0", "1"} else None
        position += size
    if position != len(bits):
        raise TraceError("output field of the wrong length")
    return values


def read_trace(text, netlist, rows, times):
    """The rows that the testbench printed; the RTL and the gates must agree on every output."""
    outputs = port_groups(netlist.outputs)
    size = sum(width or 1 for width in outputs.values())
    rtl, gates, nets = [], [], []
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != len(rows):
        raise TraceError(f"the trace holds {len(lines)} rows, not {len(rows)}")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 4 or words[0] != str(number) or len(words[1]) != size or len(words[2]) != size:
            raise TraceError(f"trace row {number} cannot be read")
        if len(words[3]) != len(netlist.nets):
            raise TraceError(f"trace row {number} holds {len(words[3])} nets, not {len(netlist.nets)}")
        rtl.append(split_outputs(words[1], outputs))
        gates.append(split_outputs(words[2], outputs))
        nets.append(words[3])
        if rtl[-1] != gates[-1] or None in rtl[-1].values():
            differ = [base for base in outputs if rtl[-1][base] != gates[-1][base] or rtl[-1][base] is None]
            raise TraceError(f"RTL and gates differ at row {number} ({times[number] * 1e9:.2f} ns) on {', '.join(differ)}")
    return Trace(netlist, list(times), [dict(row) for row in rows], rtl, gates, nets)


def simulate(netlist_path, rtl_files, models_path, primitives_path, rows, times, order, folder):
    """Runs the RTL and the routed gates in Icarus on the same rows of stimulus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = Path(netlist_path).read_text()
    netlist = read_netlist(verilog)
    widths = port_groups(netlist.inputs)
    gates = re.sub(rf"\bmodule\s+{re.escape(netlist.module)}\b", f"module {netlist.module}_gates", verilog, count=1)
    (folder / "gates.v").write_text(gates)
    (folder / "cells.v").write_text(prepare_models(Path(models_path).read_text()))
    (folder / "tb.v").write_text(testbench(netlist, rows, order))
    (folder / "stimulus.mem").write_text("".join(stimulus_bits(row, order, widths) + "\n" for row in rows))
    sources = ["tb.v", "gates.v", "cells.v", str(primitives_path), *map(str, rtl_files)]
    for command in (["iverilog", "-g2012", "-s", "tb", "-o", "tb.vvp", *sources], ["vvp", "-n", "tb.vvp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise TraceError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()[:300]}")
    return read_trace((folder / "trace.txt").read_text(), netlist, rows, times)


# phases

@dataclass
class Phase:
    name: str
    cycles: list
    windows: list = field(default_factory=list)


def clock_cycles(trace, clock="clk"):
    """Rows at rest with the clock low just before each rising edge of the controller's clock."""
    rows = trace.inputs
    return [row for row in range(len(rows) - 2) if rows[row][clock] == 0 and rows[row + 1][clock] == 1]


def edges(values, rising=True):
    return [number for number in range(len(values) - 1)
            if (values[number], values[number + 1]) == ((0, 1) if rising else (1, 0))]


def find_phases(trace, last_row=None, clock="clk", partial=False):
    """Each cycle's phase, from the controller's ports: the reset, the wake count, the search
    trials (one period of cal_arm each), the hold to READY or TRIM_LIMIT, and after READY
    each launch, from the first sample of fire to the arm's return, and idle cycles. A
    partial trace, of a run still going, may end before READY; its phases are those that
    have ended."""
    cycles = [row for row in clock_cycles(trace, clock) if last_row is None or row < last_row]
    if not cycles:
        raise TraceError("the controller's clock never runs")
    def value(row, port):
        return trace.rtl[row][port] if port in trace.rtl[row] else trace.inputs[row][port]

    def changes(port, rising):
        wanted = (0, 1) if rising else (1, 0)
        return [n for n, row in enumerate(cycles) if (value(row, port), value(row + 1, port)) == wanted]

    reset = [n for n in range(len(cycles)) if not value(cycles[n], "rst_n")]
    if reset != list(range(len(reset))):
        raise TraceError("the reset is not one run of cycles at the start")
    ended = sorted(changes("ready", True) + changes("trim_limit", True))
    if not ended and not partial:
        raise TraceError("neither READY nor TRIM_LIMIT rises in the trace")
    end = ended[0] if ended else len(cycles)
    rises = [n for n in changes("cal_arm", True) if n < end]
    falls = [n for n in changes("cal_arm", False) if n < end]
    if partial and not ended:
        rises = rises[:len(falls)]
    if len(rises) < 2 or len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise TraceError(f"cal_arm gives {len(rises)} rises and {len(falls)} falls before the search ends")
    periods = {b - a for a, b in zip(rises, rises[1:])}
    highs = {fall - rise for rise, fall in zip(rises, falls)}
    if len(periods) != 1 or len(highs) != 1:
        raise TraceError(f"search trials of unequal length: periods {sorted(periods)}, ramps {sorted(highs)}")
    period, high = periods.pop(), highs.pop()
    settle = period - high
    first = rises[0] - settle + 1
    if first <= len(reset):
        raise TraceError("the first trial starts inside the reset")

    phases = {"reset": reset, "wake": list(range(len(reset), first))}
    trials = [list(range(rise - settle + 1, fall + 1)) for rise, fall in zip(rises, falls)]
    phases["trial"] = [n for trial in trials for n in trial]
    phases["hold"] = list(range(falls[-1] + 1, end + 1)) if ended else []

    fire = [any(value(row + step, port) for step in (0, 1) for port in ("fire_q", "fire_fall_q")) for row in cycles]
    armed = [value(row, "arm") for row in cycles]
    arm_rises = changes("arm", True)
    launches, n = [], end + 1
    while n < len(cycles):
        if fire[n]:
            back = [rise for rise in arm_rises if rise >= n and not all(armed[n:rise + 1])]
            if not back and partial:
                break
            if not back:
                raise TraceError(f"the launch at cycle {n} has not ended when the trace does")
            launches.append(list(range(n, back[0] + 1)))
            n = back[0] + 1
        else:
            n += 1
    phases["launch"] = [n for launch in launches for n in launch]
    phases["idle"] = [n for n in range(end + 1, len(cycles)) if n not in set(phases["launch"])]

    counted = sorted(n for numbers in phases.values() for n in numbers)
    if counted != list(range(len(cycles))) and not partial:
        raise TraceError("phases do not cover every cycle once")
    groups = {"trial": trials, "launch": launches}
    return cycles, {name: Phase(name, [cycles[n] for n in numbers]) for name, numbers in phases.items()}, \
        {name: [[cycles[n] for n in group] for group in runs] for name, runs in groups.items()}


def activity(trace, row):
    """Nets that change over the cycle that starts at this row, counted at each half period."""
    count = 0
    for step in (row, row + 1):
        count += sum(a != b for a, b in zip(trace.nets[step], trace.nets[step + 1]))
    return count


def choose_window(trace, cycles, length, groups=None):
    """The run of cycles, or whole group, whose activity is nearest the phase's mean; the
    earliest wins a tie. A window needs a cycle before it to settle in."""
    if groups:
        candidates = [group for group in groups]
    else:
        runs, run = [], []
        for row in cycles:
            if run and row != run[-1] + 2:
                runs.append(run)
                run = []
            run.append(row)
        runs.append(run)
        candidates = [run[start:start + length] for run in runs for start in range(len(run) - length + 1)]
    candidates = [candidate for candidate in candidates if candidate[0] >= 2]
    if not candidates:
        raise TraceError("no window fits in the phase")
    mean = sum(activity(trace, row) for row in cycles) / len(cycles)
    score = lambda candidate: abs(sum(activity(trace, row) for row in candidate) / len(candidate) - mean)
    return min(candidates, key=score)
