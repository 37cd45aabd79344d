import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "flow")]

import active_spice as spice  # noqa: E402
import active_trace as trace_  # noqa: E402
import netlist_spice  # noqa: E402

ROUTED = ROOT / "build/flow/phonoramp_ctrl_routed"
CHANNEL = ROOT / "netlist/phonoramp.spice"
COSIM = ROOT / "netlist/ctrl_cosim.spice"
CORE = ROOT / "benches/channel_core.inc"
ANALOG = ROOT / "benches/active/analog.sp"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# controller ports that the testbench drives, clock first
DRIVEN = ["clk", "rst_n", "fire_q", "fire_fall_q", "k", "code"]
# cycles counted in the windows of the phases that repeat one kind of cycle; a trial and a
# launch are simulated whole, and the reset from power-down to its end
COUNTED = {"wake": 4, "hold": 4, "idle": 3}
# ENABLE reaches the controller's reset after this many rising edges of its clock (the
# channel's two-flop synchroniser); the analog part's own trace replaces this guess
SYNCHRONISER_EDGES = 2
INPUT_DELAY = 0.15e-9
# at the default reltol the wake and launch windows gave their charge within 0.43 and 0.14 %
# of reltol=1e-4, in about half the time
WINDOW_RELTOL = "1e-3"
POLL_S = 20
# the routed controller over the whole window stops on 'timestep too small' above 1e-4
FULL_RELTOL = "1e-4"
SENSE_SAVE = "v.xchan.xctrl.vsense#branch"
SENSE = "i(v.xchan.xctrl.vsense)"


class BenchError(Exception):
    pass


@dataclass
class Window:
    name: str
    phase: str
    start: int
    end: int
    counted: list
    measure_from: float
    measure_to: float
    deck: str
    expected: dict
    starting: dict = field(default_factory=dict)
    first_edge: float = 0.0
    result: dict = field(default_factory=dict)


class Bench:
    def __init__(self, environment):
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.directory.mkdir(parents=True, exist_ok=True)
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.pdk = Path(environment.get("PDK_ROOT", "/opt/pdk"))
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vddhv = float(environment["SIGNOFF_VDDHV"])
        self.environment = dict(os.environ, PDK_ROOT=str(self.pdk), PDK="ihp-sg13g2")
        if "SPICE_USERINIT_DIR" not in environment:
            osdi = sorted((self.pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
            lines = [f"osdi {path}" for path in osdi] + project_init() + ["set num_threads=1", ""]
            (self.directory / ".spiceinit").write_text("\n".join(lines))
            self.environment["SPICE_USERINIT_DIR"] = str(self.directory)
        self.kit_spice = self.pdk / KIT / "spice/sg13g2_stdcell.spice"
        self.kit_ports = netlist_spice.read_kit_ports(self.kit_spice.read_text())
        self.channel = CHANNEL.read_text()
        self.ports, _ = spice.subckt(COSIM.read_text(), "phonoramp_ctrl")
        self.ports = [port for port in self.ports if "=" not in port]
        self.nodes, self.controller_line = spice.controller_nodes(self.channel, self.ports)
        self.clock = spice.read_clock(CORE.read_text())
        self.parameters = read_parameters(ANALOG.read_text())
        self.t_enable = self.parameters["t_enable"]
        self.t_end = self.parameters["t_end"]
        self.rest = self.clock.rest_rows(self.t_end)
        netlist = trace_.read_netlist(Path(f"{ROUTED}.v").read_text())
        self.subckts = spice.subckts(self.kit_spice.read_text()) | spice.subckts(Path(f"{ROUTED}.spice").read_text())
        models = (self.pdk / KIT / "verilog/sg13g2_stdcell.v").read_text()
        self.cells = spice.storage_cells(netlist.instances, trace_.sequential_cells(models))
        self.pin_caps = netlist_spice.read_liberty_pin_caps((self.pdk / LIBERTY).read_text())
        vectors = {base for base, width in trace_.port_groups(netlist.inputs + netlist.outputs).items() if width}
        self.bits = {}
        for port in self.ports:
            match = re.fullmatch(r"(\w*?)(\d+)", port)
            self.bits[port] = (match[1], int(match[2])) if match and match[1] in vectors else (port, None)
        channel_ports, _ = spice.subckt(self.channel, "phonoramp")
        core = [line for line in spice.joined(CORE.read_text()) if line.lower().startswith("xchan ")]
        if len(core) != 1:
            raise BenchError(f"{CORE.name} holds {len(core)} instances of the channel, not one")
        top = dict(zip(channel_ports, spice.instance_nodes(core[0])[1]))
        self.top = {node: (top.get(node) or f"xchan.{node}").lower() for node in self.nodes.values()}
        self.runs = {}

    # stimulus

    def predicted_rows(self):
        """The controller's inputs before the analog part has run: the clock from ENABLE on, the
        reset released by the synchroniser, and fire low."""
        rows, clock_edges = [], []
        k = sum(int(self.parameters[f"kbit{bit}"]) << bit for bit in range(5))
        for _, level, edge in self.rest:
            running = level == 1 and edge > self.t_enable + 200e-12
            if running:
                clock_edges.append(edge)
            released = len(clock_edges) >= SYNCHRONISER_EDGES
            rows.append({"clk": int(running), "rst_n": int(released), "fire_q": 0, "fire_fall_q": 0,
                         "k": k, "code": int(self.parameters["code"])})
        return rows

    def sampled_rows(self, vectors):
        """The controller's inputs in the analog part at each rest point, and its outputs."""
        rows, outputs = [], []
        time_ = vectors["time"]
        for rest_time, _, _ in self.rest:
            if rest_time > time_[-1]:
                break
            row, out = {}, {}
            for port, node in self.nodes.items():
                if port in ("vdd", "vss"):
                    continue
                volts = spice.at(time_, vectors[self.top[node]], rest_time)
                bit = spice.level(volts, self.vdd)
                if bit is None:
                    raise BenchError(f"{port} is at {volts:.3f} V at {rest_time * 1e9:.2f} ns, between levels")
                base, index = self.bits[port]
                target = row if base in DRIVEN else out
                target[base] = target.get(base, 0) | (bit << (index or 0))
            rows.append(row)
            outputs.append(out)
        return rows, outputs

    def trace(self, rows, folder):
        rtl = sorted((ROOT / "rtl").glob("*.sv"))
        models = self.pdk / KIT / "verilog/sg13g2_stdcell.v"
        primitives = self.pdk / KIT / "verilog/sg13g2_udp.v"
        times = [rest_time for rest_time, _, _ in self.rest[:len(rows)]]
        return trace_.simulate(f"{ROUTED}.v", rtl, models, primitives, rows, times, DRIVEN, folder)

    # windows

    def windows(self, trace, names, partial=False):
        cycles, phases, groups = trace_.find_phases(trace, last_row=len(self.rest), partial=partial)
        found = []
        for name in names:
            phase = phases[name]
            if not phase.cycles:
                continue
            if name == "reset":
                counted = phase.cycles
            elif name == "trial":
                # the first trial, so that its window can start while the analog part runs
                counted = groups["trial"][0]
            else:
                counted = trace_.choose_window(trace, phase.cycles, COUNTED.get(name), groups.get(name))
            start, end = counted[0] - 2, counted[-1] + 2
            if end >= len(trace.times):
                raise trace_.TraceError(f"the {name} window ends after the trace")
            found.append(self.window(trace, name, start, end, counted))
        return cycles, phases, found

    def window(self, trace, name, start, end, counted):
        t0 = trace.times[start]
        measure_from = trace.times[start + 2] - t0
        measure_to = trace.times[end] - t0
        expected = spice.state(self.cells, lambda net: trace.net(end, net))
        starting = spice.state(self.cells, lambda net: trace.net(start, net))
        lines, sources = self.window_deck(trace, name, start, end)
        initial = self.initial_levels(trace, start, lines, sources, starting)
        lines += [""] + [f".ic v({node})={self.vdd if bit else 0:g}" for node, bit in sorted(initial.items())]
        lines.append(f".option reltol={WINDOW_RELTOL}")
        saved = " ".join(f"v(xctrl.{node})" for node in sorted(expected))
        lines.append(f".save i(vctrl) {saved}")
        lines.append(f".tran 1n {measure_to:.6g} uic")
        lines.append(".end")
        deck = "\n".join(lines) + "\n"
        first_edge = self.rest[start + 1][2] - t0
        return Window(name, name, start, end, counted, measure_from, measure_to, deck, expected, starting, first_edge)

    def initial_levels(self, trace, start, lines, sources, starting):
        """The level of every node at the window's start, from its sources and the trace's
        storage nodes; each net of the controller must come out as the trace has it."""
        known = {"0": 0} | {node: bit for node, bit in sources.items()}
        known |= {f"xctrl.{node}": bit for node, bit in starting.items()}
        transistors, shorts = spice.flatten(lines, self.subckts)
        levels = spice.settle(transistors, shorts, known)
        ports = dict(zip(self.subckts["phonoramp_ctrl"][0], spice.instance_nodes(self.controller_line)[1]))
        wrong, missing = [], []
        for net in trace.netlist.nets:
            bit = trace.net(start, net)
            name = netlist_spice.spice_name(net).lower()
            node = ports.get(name, f"xctrl.{name}")
            if bit not in ("0", "1") or name in ("vdd", "vss"):
                continue
            if node not in levels:
                missing.append(name)
            elif levels[node] != int(bit):
                wrong.append(name)
        if wrong or missing:
            raise BenchError(f"the preload at row {start} gives {len(wrong)} nets other than the trace's "
                             f"({', '.join(wrong[:4])}) and leaves {len(missing)} unset ({', '.join(missing[:4])})")
        return {node: bit for node, bit in levels.items() if node != "0" and node not in sources}

    def window_deck(self, trace, name, start, end):
        """The window's deck up to its options, and each source's level at its start."""
        t0 = trace.times[start]
        vdd = self.vdd
        lines = [f"phonoramp controller window: {name}, rows {start} to {end} of the trace",
                 f".include {self.header}", f".include {self.kit_spice}", f".include {ROUTED}.spice", ""]
        lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vctrl vctrl 0 {vdd}"]
        sources = {"vdd": 1, "vss": 0, "vctrl": 1, "clk_source": 0}

        lines += ["", "* ENABLE, header and clock root as in the channel"]
        enable = [(0.0, vdd)] if self.t_enable < t0 else spice.step_points([(self.t_enable - t0, 1)], 0, vdd, 200e-12)
        lines.append(f"venable enable_source 0 {spice.pwl(enable)}")
        sources["enable_source"] = int(enable[0][1] > 0)
        lines.append("renable enable_source enable 1k")
        lines.append("xbuf_enable enable_b enable vdd vss sg13g2_buf_1")
        supply = self.nodes["vdd"]
        headers = spice.loads_on(self.channel, [supply], self.controller_line)
        if not headers:
            raise BenchError(f"nothing in the channel feeds {supply}")
        for line in headers:
            words = line.split()
            lines.append(" ".join("vctrl" if word == "vdd" else word for word in words))
            lines.append(f"{words[0].lower()}_gate {words[2]} enable_b vdd vss sg13g2_inv_1")
        clock = self.clock
        delay = (clock.delay - t0) % clock.period
        lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {delay:.6g} {clock.rise:g} {clock.fall:g} "
                     f"{clock.width:g} {clock.period:g})")
        lines.append("rclk clk_source clk 50")
        lines.append("xroot gclk_root clk enable_b vdd vss sg13g2_and2_1")
        lines.append(f"xclock {self.nodes['clk']} gclk_root vdd vss sg13g2_buf_8")
        other = spice.pin_load(self.channel, self.nodes["clk"], self.kit_ports, self.pin_caps,
                               self.controller_line)
        lines.append(f"cclock_loads {self.nodes['clk']} vss {other * 1e15:.4g}f")

        lines += ["", "* reset and samplers through kit buffers, K and CODE through 1k"]
        for port in self.driven_ports():
            base, index = self.bits[port]
            if base == DRIVEN[0]:
                continue
            node = self.nodes[port]
            bit = lambda row: (trace.inputs[row][base] >> (index or 0)) & 1
            changes = [(self.rest[row][2] - t0 + INPUT_DELAY, bit(row)) for row in range(start + 1, end + 1)]
            lines.append(f"v{node}_source {node}_source 0 {spice.pwl(spice.step_points(changes, bit(start), vdd))}")
            sources[f"{node}_source"] = bit(start)
            if index is None:
                lines.append(f"xdrive_{node} {node} {node}_source vdd vss sg13g2_buf_1")
            else:
                lines.append(f"r{node} {node}_source {node} 1k")

        lines += ["", "* routed controller, its outputs loaded as in the channel"]
        lines.append(self.controller_line)
        outputs = [self.nodes[port] for port in self.ports if port not in self.driven_ports() + ["vdd", "vss"]]
        lines += spice.loads_on(self.channel, outputs, self.controller_line)
        return lines, sources

    def driven_ports(self):
        return [port for port in self.ports if self.bits[port][0] in DRIVEN]

    # runs

    def run(self, name, deck):
        path = self.directory / f"{name}.sp"
        path.write_text(deck)
        started = time.perf_counter()
        with open(self.directory / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "-r", f"{name}.raw", path.name], cwd=self.directory,
                                       env=self.environment, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        text = (self.directory / f"{name}.log").read_text()
        failed = [line.strip() for line in text.splitlines()
                  if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
        if process.returncode or failed:
            raise BenchError(f"{name}: ngspice failed: " + "; ".join(failed[:3] or [f"exit {process.returncode}"]))
        self.runs[name] = {"wall_s": time.perf_counter() - started, "cpu_s": usage.ru_utime + usage.ru_stime}
        return spice.read_raw(self.directory / f"{name}.raw")

    def cosim_controller(self):
        """The co-simulated controller under the routed one's input load (pins and wiring)."""
        cosim = COSIM.read_text().replace("$ROOT", str(ROOT))
        cosim = re.sub(r"(?m)^(\.subckt|\.ends)\s+phonoramp_ctrl\b", r"\1 phonoramp_ctrl_rtl", cosim)
        routed = Path(f"{ROUTED}.spice").read_text()
        load = re.search(r"(?ms)^\.subckt phonoramp_ctrl_load .*?^\.ends phonoramp_ctrl_load$", routed)
        if not load:
            raise BenchError("the routed netlist has no phonoramp_ctrl_load")
        ports = " ".join(self.ports)
        return [cosim, load[0], f".subckt phonoramp_ctrl {ports}", f"xrtl {ports} phonoramp_ctrl_rtl",
                f"xload {ports} phonoramp_ctrl_load", ".ends phonoramp_ctrl", ""]

    def routed_controller(self):
        """The routed controller at transistor level, with a sense source in its supply."""
        routed = Path(f"{ROUTED}.spice").read_text()
        routed = re.sub(r"(?ms)^\.subckt phonoramp_ctrl_load .*?^\.ends phonoramp_ctrl_load\n?", "", routed)
        routed = re.sub(r"(?m)^(\.subckt|\.ends)\s+phonoramp_ctrl\b", r"\1 phonoramp_ctrl_routed", routed)
        ports = " ".join(self.ports)
        inner = " ".join("vdd_sense" if port == "vdd" else port for port in self.ports)
        return [routed, f".subckt phonoramp_ctrl {ports}", "vsense vdd vdd_sense 0",
                f"xrouted {inner} phonoramp_ctrl_routed", ".ends phonoramp_ctrl", ""]

    def analog_deck(self, controller=None, reltol=None, saved=()):
        (self.directory / "controller.spice").write_text("\n".join(controller or self.cosim_controller()))
        text = ANALOG.read_text().replace("$ROOT", str(ROOT))
        if reltol:
            text, count = re.subn(r"(?m)^\.option reltol=\S+$", f".option reltol={reltol}", text)
            if count != 1:
                raise BenchError(f"{ANALOG.name} sets reltol {count} times, not once")
        title, body = text.split("\n", 1)
        nodes = {self.top[node] for port, node in self.nodes.items() if port not in ("vdd", "vss")}
        nodes |= {"ready", "trim_limit", "out", "launch"} | {f"xchan.trim{bit}_c" for bit in range(8)}
        save = ".save i(vdd) " + " ".join([f"v({node})" for node in sorted(nodes)] + list(saved))
        if not body.endswith(".end\n"):
            raise BenchError(f"{ANALOG.name} does not end in .end")
        body = body[:-len(".end\n")] + save + "\n.end\n"
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                          f".include {self.kit_spice}", body])

    def full_deck(self):
        deck = self.analog_deck(self.routed_controller(), FULL_RELTOL, [SENSE_SAVE])
        title = "phonoramp core current: the channel with the routed controller at transistor level"
        return title + deck[deck.index("\n"):]

    def run_window(self, window, tag=""):
        vectors = self.run(f"window_{window.name}{tag}", window.deck)
        # with uic the start is checked just before the first clock edge, once every node has
        # settled from its preset level
        first = int(np.searchsorted(vectors["time"], window.first_edge - 0.3e-9))
        for moment, state, point in (("start", window.starting, first), ("end", window.expected, -1)):
            wrong = spice.compare_state(state, vectors, self.vdd, point=point)
            if wrong:
                raise BenchError(f"window {window.name}: {len(wrong)} storage nodes differ from the trace at its "
                                 f"{moment}: " + "; ".join(wrong[:4]))
        charge = spice.charge(vectors["time"], vectors["i(vctrl)"], window.measure_from, window.measure_to)
        return {"charge": charge, "per_cycle": charge / len(window.counted)}

    def analog_figures(self, vectors):
        time_ = vectors["time"]
        inside = (time_ >= self.t_enable) & (time_ <= self.t_end)
        code = sum(spice.level(spice.at(time_, vectors[f"xchan.trim{bit}_c"], self.t_end - 2e-9), self.vdd, 0.0) << bit
                   for bit in range(8))
        fired = [t for t in spice.crossings(time_, vectors["out"], self.vddhv / 2) if t > self.parameters["t_first"]]
        return {
            "charge": spice.charge(time_, vectors["i(vdd)"], self.t_enable, self.t_end),
            "ready_high": int(vectors["ready"][inside].max() > self.vdd / 2),
            "trim_limit_high": int(vectors["trim_limit"][inside].max() > self.vdd / 2),
            "trim_code": code,
            "trim_margin": min(code, 255 - code),
            "out_fired": len(fired),
        }


def phase_spans(trace, phase, period_rows=2):
    """Start and end time of each run of consecutive cycles."""
    spans, run = [], []
    for row in phase.cycles:
        if run and row != run[-1] + period_rows:
            spans.append((trace.times[run[0]], trace.times[run[-1] + period_rows]))
            run = []
        run.append(row)
    if run:
        spans.append((trace.times[run[0]], trace.times[run[-1] + period_rows]))
    return spans


def guard(figures):
    """Why the run cannot give idd_ma; empty when it can."""
    reasons = []
    if not figures["ready_high"]:
        reasons.append("READY never rose")
    if figures["trim_limit_high"]:
        reasons.append("TRIM_LIMIT rose")
    if figures["trim_margin"] < 10:
        reasons.append(f"trim code {figures['trim_code']} lies within 10 of a limit")
    if figures["out_fired"] < 1:
        reasons.append("OUT never fired")
    return reasons


def current(figures, controller_charge, duration, reasons):
    """idd_ma, the mean core current in mA, unless the guard gives a reason against it."""
    if reasons:
        return {}
    return {"idd_ma": (figures["charge"] + controller_charge) / duration * 1e3}


# record of the whole run

RECORD = ROOT / "benches/active/full_run.txt"


def netlist_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_record(path, digest, phases, reltol):
    lines = ["# written by benches/active.py --full; do not edit",
             f"# the routed controller at transistor level over the whole window, reltol {reltol}",
             f"routed_sha256 {digest}"]
    for name, (cycles, charge) in phases.items():
        lines.append(f"phase {name} {cycles} {charge:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """(netlist hash, {phase: (cycles, charge in C)}); a line that cannot be read is an error."""
    digest, phases = None, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "routed_sha256" and len(words) == 2 and re.fullmatch(r"[0-9a-f]{64}", words[1]):
            digest = words[1]
        elif words[0] == "phase" and len(words) == 4:
            try:
                phases[words[1]] = (int(words[2]), float(words[3]))
            except ValueError:
                raise BenchError(f"{path}: line {number} cannot be read") from None
        else:
            raise BenchError(f"{path}: line {number} cannot be read")
    if digest is None or not phases:
        raise BenchError(f"{path}: no netlist hash or no phase")
    return digest, phases


def agreement(split, full):
    """Worst difference over the phases of the split's controller charge from the whole run's,
    in percent of the whole run's; every phase must be in both, with the same cycles."""
    if set(split) != set(full):
        raise BenchError(f"phases differ: split {sorted(split)}, whole run {sorted(full)}")
    worst = 0.0
    for name, (cycles, charge) in split.items():
        full_cycles, full_charge = full[name]
        if cycles != full_cycles:
            raise BenchError(f"phase {name}: {cycles} cycles in the split, {full_cycles} in the whole run")
        if full_charge <= 0:
            raise BenchError(f"phase {name}: the whole run gives no charge")
        worst = max(worst, abs(charge - full_charge) / full_charge * 100)
    return worst


NAMES = ["reset", "wake", "trial", "hold", "idle", "launch"]


def check_outputs(trace, outputs):
    """The controller in the run and the RTL in the trace must agree on every output once the
    reset is released (the co-simulated model is undefined until its first clocked reset)."""
    for row, (rtl, seen) in enumerate(zip(trace.rtl, outputs)):
        if not trace.inputs[row]["rst_n"]:
            continue
        if rtl != seen:
            differ = sorted(port for port in rtl if rtl[port] != seen.get(port))
            raise BenchError(f"the RTL and the simulated controller differ at {trace.times[row] * 1e9:.2f} ns "
                             f"on {', '.join(differ)}")


def split_run(bench):
    early = {}

    def start_windows(pool, trace, names, tag):
        try:
            _, _, found = bench.windows(trace, names, partial=True)
        except trace_.TraceError:
            return
        for window in found:
            if window.name not in early:
                early[window.name] = (window, pool.submit(bench.run_window, window, tag))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        analog = pool.submit(bench.run, "analog", bench.analog_deck())

        # The reset and the wake count do not depend on the channel's answers, so they run
        # from a trace of the predicted inputs. The first trial and the hold start from the
        # analog part's raw file as it grows. Each is kept when the finished run's trace
        # gives the same deck.
        predicted = bench.trace(bench.predicted_rows(), bench.directory / "trace_predicted")
        start_windows(pool, predicted, NAMES[:2], "_predicted")
        raw = bench.directory / "analog.raw"
        while not analog.done():
            time.sleep(POLL_S)
            if "hold" in early or not raw.exists():
                continue
            try:
                partial = spice.read_raw(raw, partial=True)
                rows, _ = bench.sampled_rows(partial)
                trace = bench.trace(rows, bench.directory / "trace_partial")
            except (spice.SpiceError, BenchError, trace_.TraceError):
                continue
            start_windows(pool, trace, ["trial", "hold"], "_early")

        vectors = analog.result()
        figures = bench.analog_figures(vectors)
        rows, outputs = bench.sampled_rows(vectors)
        trace = bench.trace(rows, bench.directory / "trace")
        check_outputs(trace, outputs)
        cycles, phases, windows = bench.windows(trace, NAMES)
        futures = {}
        for window in sorted(windows, key=lambda window: -len(window.counted)):
            reuse = early.get(window.name)
            if reuse and reuse[0].deck == window.deck:
                futures[window.name] = reuse[1]
            else:
                futures[window.name] = pool.submit(bench.run_window, window, "")
        results = {name: future.result() for name, future in futures.items()}
    return figures, trace, cycles, phases, windows, results


def main_split():
    started = time.perf_counter()
    bench = Bench(os.environ)
    figures, trace, cycles, phases, windows, results = split_run(bench)

    duration = bench.t_end - bench.t_enable
    controller = {name: (len(phase.cycles), len(phase.cycles) * results[name]["per_cycle"])
                  for name, phase in phases.items() if phase.cycles}
    controller_charge = sum(charge for _, charge in controller.values())
    total = figures["charge"] + controller_charge
    printed = {
        "analog_ma": figures["charge"] / duration * 1e3,
        "ctrl_ma": controller_charge / duration * 1e3,
        "ctrl_share_pct": 100 * controller_charge / total,
        "cycles_to_ready": sum(len(phases[name].cycles) for name in ("reset", "wake", "trial", "hold")),
        "cycles_total": len(cycles),
    }
    for name in NAMES:
        printed[f"cycles_{name}"] = len(phases[name].cycles)
        if name in results:
            printed[f"q_{name}_pc_per_cycle"] = results[name]["per_cycle"] * 1e12
            printed[f"q_{name}_pc"] = controller[name][1] * 1e12
    printed.update({key: value for key, value in figures.items() if key != "charge"})

    digest, recorded = read_record(RECORD) if RECORD.exists() else (None, None)
    if recorded is None:
        print(f"active: no record of a whole run ({RECORD.relative_to(ROOT)}), so no full-run figures",
              file=sys.stderr)
    else:
        printed["full_run_hash_match"] = int(digest == netlist_hash(f"{ROUTED}.spice"))
        printed["full_split_agreement_pct"] = agreement(controller, recorded)

    reasons = guard(figures)
    printed.update(current(figures, controller_charge, duration, reasons))
    for name, run in bench.runs.items():
        printed[f"cpu_{name}_s"] = run["cpu_s"]
    printed["cpu_total_s"] = sum(run["cpu_s"] for run in bench.runs.values())
    printed["wall_s"] = time.perf_counter() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    record = {
        "routed_netlist_sha256": netlist_hash(f"{ROUTED}.spice"),
        "window_s": [bench.t_enable, bench.t_end],
        "analog_charge_c": figures["charge"],
        "phases": {name: {"cycles": len(phase.cycles), "spans_s": phase_spans(trace, phase),
                          "charge_per_cycle_c": results.get(name, {}).get("per_cycle")}
                   for name, phase in phases.items()},
        "windows": {window.name: {"rows": [window.start, window.end],
                                  "span_s": [trace.times[window.start], trace.times[window.end]],
                                  "counted_cycles": len(window.counted), **results[window.name]}
                    for window in windows},
        "runs": bench.runs,
    }
    (bench.directory / "active.json").write_text(json.dumps(record, indent=1))
    if reasons:
        print("active: no idd_ma, because " + ", ".join(reasons), file=sys.stderr)
        return 1
    return 0


def main_full(source, folder, again):
    """The whole window with the routed controller at transistor level, and its record."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if again or not (folder / name).exists():
            shutil.copyfile(source / name, folder / name)
    header = (folder / "header.spice").read_text()
    parameters = dict(re.findall(r"(?m)^\.param\s+(vdd|vddhv)\s*=\s*(\S+)", header))
    if set(parameters) != {"vdd", "vddhv"}:
        raise BenchError(f"{source}/header.spice sets no vdd or vddhv")
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": parameters["vdd"],
                   "SIGNOFF_VDDHV": parameters["vddhv"]}
    bench = Bench(environment)
    digest = netlist_hash(f"{ROUTED}.spice")
    if again:
        vectors = bench.run("full", bench.full_deck())
    else:
        vectors = spice.read_raw(folder / "full.raw")
    figures = bench.analog_figures(vectors)
    rows, outputs = bench.sampled_rows(vectors)
    trace = bench.trace(rows, folder / "trace")
    check_outputs(trace, outputs)
    _, phases, _ = trace_.find_phases(trace, last_row=len(bench.rest))
    charges = {}
    for name in NAMES:
        phase = phases[name]
        if phase.cycles:
            charge = -sum(spice.charge(vectors["time"], vectors[SENSE], start, stop)
                          for start, stop in phase_spans(trace, phase))
            charges[name] = (len(phase.cycles), charge)
    write_record(RECORD, digest, charges, FULL_RELTOL)

    duration = bench.t_end - bench.t_enable
    for name, (cycles, charge) in charges.items():
        print(f"{name}: {cycles} cycles, {charge * 1e12:.4g} pC")
    print(f"idd_ma = {figures['charge'] / duration * 1e3:.6g} (controller included)")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for name, run in bench.runs.items():
        print(f"cpu_{name}_s = {run['cpu_s']:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="core supply current while calibrating and launching")
    parser.add_argument("--full", type=Path, metavar="RUN",
                        help="run the whole window with the routed controller, taking the header and cells "
                             "of a finished active run in this folder, and write the record")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/active_full")
    parser.add_argument("--no-run", action="store_true", help="read the whole run's raw file again")
    args = parser.parse_args(argv)
    if args.full:
        return main_full(args.full, args.folder, not args.no_run)
    return main_split()


def project_init():
    """The [spice] init lines of the project's configuration, its [vars] filled in."""
    configuration = tomllib.loads((ROOT / "signoff/phonoramp.toml").read_text())
    lines = configuration.get("spice", {}).get("init", [])
    for name, value in configuration.get("vars", {}).items():
        lines = [line.replace(f"${name}", str(value)) for line in lines]
    return lines


def read_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                try:
                    values[name] = spice.number(value)
                except spice.SpiceError:
                    pass
    return values


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, trace_.TraceError, netlist_spice.NetlistError, KeyError, OSError) as error:
        print(f"active bench failed: {error}", file=sys.stderr)
        sys.exit(1)
