import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402
from model.channel import CALIBRATION_CODE, CLOCK_PERIOD, TRIM_BITS  # noqa: E402

CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def figure(width=6.0, height=3.6):
    return plt.subplots(figsize=(width, height), dpi=100, constrained_layout=True)


def delay_against_code(records, output):
    fig, axis = figure()
    for corner, record in records.items():
        for k, style in (("10", "-"), ("20", "--")):
            delays = np.array(record["by_k"][k]["delays"]) * 1e9
            axis.plot(range(len(delays)), delays, style, color=COLOURS[corner], label=f"{corner}, K = {k}")
    axis.set_xlabel("code")
    axis.set_ylabel("delay LAUNCH to OUT (ns)")
    axis.set_title("Delay against code (model)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.savefig(output)


def linearity(records, output):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.8), dpi=100, sharex=True, constrained_layout=True)
    for corner, record in records.items():
        inl = record["by_k"]["10"]["inl"]
        dnl = record["by_k"]["10"]["dnl"]
        top.plot(range(len(inl)), inl, color=COLOURS[corner], label=corner)
        bottom.plot(np.arange(len(dnl)) + 0.5, dnl, color=COLOURS[corner], label=corner)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("INL and DNL at K = 10 (model)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    fig.savefig(output)


def calibration_trace(record, output, k=10):
    """The eight trials of the search on the model: ramp, code-50 tap, fire and trim code."""
    channel = fit.channel_from_record(record)
    tap = channel.taps[CALIBRATION_CODE] + channel.offset(channel.taps[CALIBRATION_CODE])
    edge = k * CLOCK_PERIOD
    trial_length = (k + 6) * CLOCK_PERIOD
    fig, (ramp_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                               constrained_layout=True)
    result = 0
    codes = []
    for index, bit in enumerate(reversed(range(TRIM_BITS))):
        trial = result | (1 << bit)
        start = index * trial_length
        levels = np.linspace(0, channel.ramp_level[-1], 200)
        times = np.array([channel.launch + channel.ramp_time(level, trial) for level in levels])
        shown = times < edge + 2 * CLOCK_PERIOD
        ramp_axis.plot((start + times[shown]) * 1e6, levels[shown], color="tab:blue")
        fire = channel.fire_delay(CALIBRATION_CODE, trial)
        ramp_axis.axvline((start + edge) * 1e6, color="grey", lw=0.6)
        ramp_axis.plot([(start + fire) * 1e6], [tap], "o", color="tab:red" if fire < edge else "tab:green",
                       ms=4)
        if fire > edge:
            result = trial
        codes.append((start, trial, result))
    ramp_axis.axhline(tap, color="tab:orange", lw=0.8, label="code-50 tap")
    ramp_axis.set_ylabel("ramp (V)")
    ramp_axis.set_title(f"Calibration search at K = {k}, {record['corner']} (model)")
    ramp_axis.legend(fontsize=8, loc="upper right")
    starts = [start * 1e6 for start, _, _ in codes] + [TRIM_BITS * trial_length * 1e6]
    code_axis.step(starts, [trial for _, trial, _ in codes] + [result], where="post", label="trial code")
    code_axis.step(starts, [kept for _, _, kept in codes] + [result], where="post", label="code kept")
    code_axis.set_ylabel("trim code")
    code_axis.set_xlabel("time from the first trial's launch (us)")
    code_axis.legend(fontsize=8)
    for axis in (ramp_axis, code_axis):
        axis.grid(alpha=0.3)
    fig.savefig(output)


def corner_figures(values, output):
    rows = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            rows[(row["row"], row["where"])] = float(row["value"])
    fig, (error_axis, delay_axis) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, constrained_layout=True)
    positions = np.arange(len(CORNERS))
    for offset, k in ((-0.15, 10), (0.15, 20)):
        error_axis.bar(positions + offset, [rows[(f"cal_error_k{k}", corner)] for corner in CORNERS], 0.3,
                       label=f"K = {k}")
    delay_axis.bar(positions, [rows[("code0_delay", corner)] for corner in CORNERS], 0.5)
    error_axis.set_ylabel("code-50 error (% of K periods)")
    delay_axis.set_ylabel("code-0 delay (ns)")
    for axis in (error_axis, delay_axis):
        axis.set_xticks(positions, CORNERS)
        axis.grid(alpha=0.3, axis="y")
    error_axis.legend(fontsize=8)
    fig.suptitle("Transistor channel with the extracted trim DAC")
    fig.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, required=True, help="folder with a model bench run for each corner")
    parser.add_argument("--values", type=Path, required=True, help="values.csv of a whole sign-off run")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    records = {corner: json.loads((arguments.model / corner / "model.json").read_text()) for corner in CORNERS}
    delay_against_code(records, arguments.output / "delay_code.png")
    linearity(records, arguments.output / "inl_dnl.png")
    calibration_trace(records["typical"], arguments.output / "calibration.png")
    corner_figures(arguments.values, arguments.output / "corners.png")


if __name__ == "__main__":
    main()
