import dataclasses
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import extract, fit, noise, steering
from model.channel import dac_current

DECKS = Path("benches/model")
COMPARATOR_SLOPES = (1.0e6, 2.0e6, 4.0e6)
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(RuntimeError):
    pass


class Runner:
    """Runs the model's block decks at the corner that sign-off gives, in its run folder."""

    def __init__(self, environment):
        self.root = Path.cwd()
        self.directory = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.pdk_root = environment.get("PDK_ROOT", "/opt/pdk")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vddhv = float(environment["SIGNOFF_VDDHV"])
        self.directory.mkdir(parents=True, exist_ok=True)
        kit_init = Path(self.pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (self.directory / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")

    def deck(self, name, parameters=None):
        lines = (self.root / DECKS / f"{name}.sp").read_text().splitlines()
        body = "\n".join(lines[1:]).replace("$ROOT", str(self.root))
        for key, value in (parameters or {}).items():
            body, count = re.subn(rf"(^\.param .*\b{key}=)\S+", rf"\g<1>{value:.9g}", body, count=1,
                                  flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{name}: no parameter {key}")
        includes = [f".include {self.header}", f".include {self.netlist}",
                    f".include {Path(self.pdk_root) / KIT_CELLS}"]
        return "\n".join([lines[0], *includes, body, ""])

    def run(self, name, parameters=None):
        path = self.directory / f"{name}.sp"
        path.write_text(self.deck(name, parameters))
        environment = dict(os.environ, PDK_ROOT=self.pdk_root, PDK="ihp-sg13g2",
                           SPICE_USERINIT_DIR=str(self.directory))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.directory, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.directory / f"{name}.log").write_text(log)
        # a search trial whose fire misses its window leaves trial_fire unmeasured, by design
        failed = [line for line in log.splitlines()
                  if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE)
                  and not re.search(r"measure\s+trial_fire\s", line)]
        if result.returncode != 0 or failed:
            raise BenchError(f"{name}: ngspice failed: " + "; ".join(failed[:3]))
        return log

    def table(self, file_name, names):
        return extract.read_table(self.directory / file_name, names)


def block_model(runner):
    dc = fit.blocks_dc(fit.read_figures(runner.run("blocks_dc"), fit.dc_names()))

    reference = dac_current(dc["dac_base"], dc["dac_bits"], fit.REFERENCE_TRIM)
    runner.run("launch_ramp", {"trim": fit.REFERENCE_TRIM})
    ramp = fit.launch_ramp(runner.table("launch_ramp.txt", ["v(launch)", "v(release)", "v(ramp)"]),
                           runner.vdd, reference)

    levels = dc["offset_levels"]
    runner.run("comparator_latency", {"slope1": COMPARATOR_SLOPES[0], "slope2": COMPARATOR_SLOPES[1],
                                      "slope3": COMPARATOR_SLOPES[2], "level0": levels[0],
                                      "level63": levels[1]})
    columns = ["v(x1_0.inp)", "v(x2_0.inp)", "v(x3_0.inp)", "v(x1_63.inp)", "v(inp2_63)", "v(x3_63.inp)",
               "v(comp1_0)", "v(comp2_0)", "v(comp3_0)", "v(comp1_63)", "v(comp2_63)", "v(comp3_63)",
               "v(out)", "v(fire_raw)"]
    comparator = fit.comparator(runner.table("comparator_latency.txt", columns), COMPARATOR_SLOPES,
                                levels, dc["offsets"], runner.vdd, runner.vddhv)
    return fit.channel(dc, ramp, comparator), dc["dac_superposition"]


def noise_estimate(runner, channel, trim):
    """Jitter of the code-63 crossing from the blocks' .noise, each part named."""
    level = channel.taps[-1]
    log = runner.run("noise", {"trim": trim, "level63": level})
    figures = fit.read_figures(log, ["dac_current", "ramp_reset_v", "tap_v", "tap_string_v", "comparator_v"])
    spectrum = extract.read_table(runner.directory / "dac_noise.txt", ["onoise_spectrum"], scale="frequency")
    ramp_time = channel.ramp_time(level + channel.offset(level), trim)
    slope = channel.slope(level, trim)
    capacitance = channel.ramp_capacitance(level)
    dac_charge = noise.integrated_current_noise(spectrum["frequency"], spectrum["onoise_spectrum"] / 1e3, ramp_time)
    parts = {
        "ramp_reset": figures["ramp_reset_v"],
        "tap_string": figures["tap_string_v"],
        "tap_source": float(np.sqrt(max(figures["tap_v"] ** 2 - figures["tap_string_v"] ** 2, 0.0))),
        "dac": dac_charge / capacitance,
        "comparator": figures["comparator_v"],
    }
    return parts, noise.jitter(parts, slope), slope


def transistor_span(runner, k):
    log = runner.run("path", {"k": k})
    trim = fit.read_figures(log, ["trim_code"])["trim_code"]
    delays = []
    for code in (0, 63):
        table = runner.table(f"path_code{code}.txt", ["v(launch)", "v(out)"])
        delays.append(extract.delay(table["time"], table["v(launch)"], table["v(out)"],
                                    runner.vdd / 2, runner.vddhv / 2))
    return int(trim), delays


def linearity(channel, k):
    trim = channel.calibrate(k)
    delays = channel.delays(trim)
    angles, errors = steering.steering_error(delays)
    return {
        "trim": trim,
        "delays": delays,
        "inl": extract.inl(delays),
        "dnl": extract.dnl(delays),
        "angles": angles,
        "angle_errors": errors,
    }


def main():
    runner = Runner(os.environ)
    channel, superposition = block_model(runner)
    results = {k: linearity(channel, k) for k in (10, 20)}
    parts, rms, slope = noise_estimate(runner, channel, results[10]["trim"])
    path_trim, path_delays = transistor_span(runner, 10)

    model_span = results[10]["delays"][-1] - results[10]["delays"][0]
    path_span = path_delays[1] - path_delays[0]
    figures = {
        "inl_max_lsb": abs(extract.worst(results[10]["inl"])),
        "dnl_max_lsb": abs(extract.worst(results[10]["dnl"])),
        "inl_max_lsb_k20": abs(extract.worst(results[20]["inl"])),
        "dnl_max_lsb_k20": abs(extract.worst(results[20]["dnl"])),
        "span_error_pct": 100 * (model_span - path_span) / path_span,
        "model_span_ns": 1e9 * model_span,
        "model_span_ns_k20": 1e9 * (results[20]["delays"][-1] - results[20]["delays"][0]),
        "path_span_ns": 1e9 * path_span,
        "model_trim": results[10]["trim"],
        "path_trim": path_trim,
        "model_trim_k20": results[20]["trim"],
        "model_delay0_ns": 1e9 * results[10]["delays"][0],
        "path_delay0_ns": 1e9 * path_delays[0],
        "model_lsb_ns": 1e9 * extract.endpoint_line(results[10]["delays"])[1],
        "model_lsb_ns_k20": 1e9 * extract.endpoint_line(results[20]["delays"])[1],
        "steering_error_max_deg": float(np.max(np.abs(results[10]["angle_errors"]))),
        "steering_error_max_deg_k20": float(np.max(np.abs(results[20]["angle_errors"]))),
        "steering_angle_max_deg": float(results[10]["angles"][-1]),
        "steering_angle_max_deg_k20": float(results[20]["angles"][-1]),
        "jitter_estimate_ps": 1e12 * rms,
        "dac_superposition_pct": 100 * superposition / channel.dac_current(255),
    }
    figures.update({f"noise_{name}_uv": 1e6 * value for name, value in parts.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": runner.vdd,
        "vddhv": runner.vddhv,
        "figures": figures,
        "channel": {field.name: np.asarray(getattr(channel, field.name)).tolist()
                    for field in dataclasses.fields(channel)},
        "slope_k10_code63": slope,
        "path_delays": path_delays,
        "by_k": {str(k): {key: np.asarray(value).tolist() for key, value in result.items()}
                 for k, result in results.items()},
    }
    (runner.directory / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, extract.ExtractionError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
