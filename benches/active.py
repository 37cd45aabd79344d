"""Mean core supply current while calibrating and launching, at one corner.

The analog part runs the whole channel with the controller co-simulated, so that it counts
every cell on vdd but the controller. The controller's part runs the routed controller at
transistor level on its own supply, in one short window for each phase of the trace, and
multiplies each window's charge per cycle by the phase's cycles.
"""

import concurrent.futures
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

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
# at the default reltol the routed controller gave the same charge within 0.6 % as at 1e-4,
# in half the time
WINDOW_RELTOL = "1e-3"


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
            kit_init = self.pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            (self.directory / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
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
        models = (self.pdk / KIT / "verilog/sg13g2_stdcell.v").read_text()
        self.cells = spice.storage_cells(netlist.instances, trace_.sequential_cells(models))
        self.pin_caps = netlist_spice.read_liberty_pin_caps((self.pdk / LIBERTY).read_text())
        vectors = {base for base, width in trace_.port_groups(netlist.inputs + netlist.outputs).items() if width}
        self.bits = {}
        for port in self.ports:
            match = re.fullmatch(r"(\w*?)(\d+)", port)
            self.bits[port] = (match[1], int(match[2])) if match and match[1] in vectors else (port, None)
        channel_ports, _ = spice.subckt(self.channel, "phonoramp")
        core = [line for line in continued_lines(CORE.read_text()) if line.lower().startswith("xchan ")]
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
        times = [rest_time for rest_time, _, _ in self.rest]
        return trace_.simulate(f"{ROUTED}.v", rtl, models, primitives, rows, times, DRIVEN, folder)

    # windows

    def windows(self, trace, names):
        cycles, phases, groups = trace_.find_phases(trace, last_row=len(self.rest))
        found = []
        for name in names:
            phase = phases[name]
            if not phase.cycles:
                continue
            if name == "reset":
                counted = phase.cycles
                start = counted[0] - 2
            else:
                counted = trace_.choose_window(trace, phase.cycles, COUNTED.get(name), groups.get(name))
                start = counted[0] - 2
            end = counted[-1] + 2
            found.append(self.window(trace, name, start, end, counted))
        return cycles, phases, found

    def window(self, trace, name, start, end, counted):
        t0 = trace.times[start]
        measure_from = 0.0 if name == "reset" else trace.times[start + 2] - t0
        measure_to = trace.times[end] - t0
        expected = spice.state(self.cells, lambda net: trace.net(end, net))
        initial = [] if name == "reset" else spice.initial_conditions(
            spice.state(self.cells, lambda net: trace.net(start, net)), self.vdd)
        deck = self.window_deck(trace, name, start, end, initial, expected, measure_to)
        return Window(name, name, start, end, counted, measure_from, measure_to, deck, expected)

    def window_deck(self, trace, name, start, end, initial, expected, stop):
        t0 = trace.times[start]
        vdd = self.vdd
        lines = [f"phonoramp controller window: {name}, rows {start} to {end} of the trace",
                 f".include {self.header}", f".include {self.kit_spice}", f".include {ROUTED}.spice", ""]
        lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", "vctrl vctrl 0 {vdd}"]

        lines += ["", "* ENABLE, header and clock root as in the channel"]
        enable = [(0.0, vdd)] if self.t_enable < t0 else spice.step_points([(self.t_enable - t0, 1)], 0, vdd, 200e-12)
        lines.append(f"venable enable_source 0 {spice.pwl(enable)}")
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
            if index is None:
                lines.append(f"xdrive_{node} {node} {node}_source vdd vss sg13g2_buf_1")
            else:
                lines.append(f"r{node} {node}_source {node} 1k")

        lines += ["", "* routed controller, its outputs loaded as in the channel"]
        lines.append(self.controller_line)
        outputs = [self.nodes[port] for port in self.ports if port not in self.driven_ports() + ["vdd", "vss"]]
        lines += spice.loads_on(self.channel, outputs, self.controller_line)

        lines += [""] + initial
        lines.append(f".option reltol={WINDOW_RELTOL}")
        saved = " ".join(f"v(xctrl.{node})" for node in sorted(expected))
        lines.append(f".save i(vctrl) {saved}")
        lines.append(f".tran 1n {stop:.6g}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def driven_ports(self):
        return [port for port in self.ports if self.bits[port][0] in DRIVEN]

    # runs

    def run(self, name, deck, label=None):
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

    def analog_deck(self):
        cosim = COSIM.read_text().replace("$ROOT", str(ROOT))
        cosim = re.sub(r"(?m)^(\.subckt|\.ends)\s+phonoramp_ctrl\b", r"\1 phonoramp_ctrl_rtl", cosim)
        routed = Path(f"{ROUTED}.spice").read_text()
        load = re.search(r"(?ms)^\.subckt phonoramp_ctrl_load .*?^\.ends phonoramp_ctrl_load$", routed)
        if not load:
            raise BenchError("the routed netlist has no phonoramp_ctrl_load")
        ports = " ".join(self.ports)
        controller = [cosim, "* input load of the routed controller: pins and extracted wiring", load[0],
                      f".subckt phonoramp_ctrl {ports}", f"xrtl {ports} phonoramp_ctrl_rtl",
                      f"xload {ports} phonoramp_ctrl_load", ".ends phonoramp_ctrl", ""]
        (self.directory / "controller.spice").write_text("\n".join(controller))

        text = ANALOG.read_text().replace("$ROOT", str(ROOT))
        title, body = text.split("\n", 1)
        saved = {self.top[node] for port, node in self.nodes.items() if port not in ("vdd", "vss")}
        saved |= {"ready", "trim_limit", "out", "launch"} | {f"xchan.trim{bit}_c" for bit in range(8)}
        save = ".save i(vdd) " + " ".join(f"v({node})" for node in sorted(saved))
        body = body.replace(".end\n", save + "\n.end\n") if body.endswith(".end\n") else body + save + "\n"
        return "\n".join([title, f".include {self.header}", f".include {self.netlist}",
                          f".include {self.kit_spice}", body])


    def run_window(self, window, tag=""):
        vectors = self.run(f"window_{window.name}{tag}", window.deck)
        wrong = spice.compare_state(window.expected, vectors, self.vdd)
        if wrong:
            raise BenchError(f"window {window.name}: {len(wrong)} storage nodes differ from the trace at its end: "
                             + "; ".join(wrong[:4]))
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
    """Start and end time of each run of consecutive cycles, for a whole run's own charges."""
    spans, run = [], []
    for row in phase.cycles:
        if run and row != run[-1] + period_rows:
            spans.append((trace.times[run[0]], trace.times[run[-1] + period_rows]))
            run = []
        run.append(row)
    if run:
        spans.append((trace.times[run[0]], trace.times[run[-1] + period_rows]))
    return spans


def main():
    started = time.perf_counter()
    bench = Bench(os.environ)
    names = ["reset", "wake", "trial", "hold", "idle", "launch"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        analog = pool.submit(bench.run, "analog", bench.analog_deck())

        # the reset and the wake count do not depend on the channel's answers, so they run
        # from a trace of the predicted inputs while the analog part runs, and are kept when
        # the analog part's own trace gives the same decks
        predicted = bench.trace(bench.predicted_rows(), bench.directory / "trace_predicted")
        _, _, early = bench.windows(predicted, names[:2])
        early = {window.name: (window, pool.submit(bench.run_window, window, "_predicted")) for window in early}

        vectors = analog.result()
        figures = bench.analog_figures(vectors)
        rows, outputs = bench.sampled_rows(vectors)
        trace = bench.trace(rows, bench.directory / "trace")
        for row, (rtl, cosim) in enumerate(zip(trace.rtl, outputs)):
            if rtl != cosim:
                raise BenchError(f"the trace's RTL and the co-simulated controller differ at "
                                 f"{trace.times[row] * 1e9:.2f} ns")
        cycles, phases, windows = bench.windows(trace, names)
        futures = {}
        for window in sorted(windows, key=lambda window: -len(window.counted)):
            reuse = early.get(window.name)
            if reuse and reuse[0].deck == window.deck:
                futures[window.name] = reuse[1]
            else:
                futures[window.name] = pool.submit(bench.run_window, window, "")
        results = {name: future.result() for name, future in futures.items()}

    duration = bench.t_end - bench.t_enable
    controller = {name: len(phase.cycles) * results[name]["per_cycle"] for name, phase in phases.items()
                  if phase.cycles}
    total = figures["charge"] + sum(controller.values())
    printed = {
        "analog_ma": figures["charge"] / duration * 1e3,
        "ctrl_ma": sum(controller.values()) / duration * 1e3,
        "ctrl_share_pct": 100 * sum(controller.values()) / total,
        "cycles_to_ready": len(phases["reset"].cycles) + len(phases["wake"].cycles)
        + len(phases["trial"].cycles) + len(phases["hold"].cycles),
        "cycles_total": len(cycles),
    }
    for name in names:
        printed[f"cycles_{name}"] = len(phases[name].cycles)
        if name in results:
            printed[f"q_{name}_pc"] = results[name]["per_cycle"] * 1e12
    printed.update({key: value for key, value in figures.items() if key != "charge"})
    good = figures["ready_high"] and not figures["trim_limit_high"] and figures["trim_margin"] >= 10 \
        and figures["out_fired"] >= 1
    if good:
        printed["idd_ma"] = total / duration * 1e3
    for name, run in bench.runs.items():
        printed[f"cpu_{name}_s"] = run["cpu_s"]
    printed["cpu_total_s"] = sum(run["cpu_s"] for run in bench.runs.values())
    printed["wall_s"] = time.perf_counter() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    record = {
        "routed_netlist_sha256": hashlib.sha256(Path(f"{ROUTED}.spice").read_bytes()).hexdigest(),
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
    if not good:
        print("active: no idd_ma, since READY, TRIM_LIMIT, the trim margin or OUT is wrong", file=sys.stderr)
        return 1
    return 0


def continued_lines(text):
    """Netlist lines with their + continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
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
