import re

import numpy as np

from model import extract
from model.channel import CODES, TRIM_BITS, Channel

FIGURE = re.compile(r"^\s*([A-Za-z][\w.\[\]]*)\s*=\s*(\S+)\s*$")
REFERENCE_TRIM = 128


class FitError(ValueError):
    pass


def read_figures(text, names):
    """The 'name = number' lines that a deck echoed; every name asked for must be there."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError("deck printed no " + ", ".join(missing))
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise FitError("deck printed a non-finite " + ", ".join(bad))
    return figures


def tap_names():
    """The string's node for each code's tap: tap n lies on n[2n+2], tap 63 on its top."""
    return [f"xstring.n[{2 * code + 2}]" for code in range(CODES - 1)] + ["istr"]


def dc_names():
    names = tap_names()
    names += [f"dac_{trim}" for trim in [0] + [1 << bit for bit in range(TRIM_BITS)] + [255]]
    names += ["trip_0", "trip_63"]
    return names


def blocks_dc(figures):
    """DAC base and bit currents, tap levels and trip points from the dc deck."""
    base = figures["dac_0"]
    bits = np.array([figures[f"dac_{1 << bit}"] - base for bit in range(TRIM_BITS)])
    if base <= 0 or np.any(bits <= 0):
        raise FitError("a trim DAC bit gave no current")
    taps = np.array([figures[name] for name in tap_names()])
    if np.any(np.diff(taps) <= 0):
        raise FitError("string taps do not rise with code")
    return {
        "dac_base": base,
        "dac_bits": bits,
        "taps": taps,
        "offset_levels": np.array([taps[0], taps[-1]]),
        "offsets": np.array([figures["trip_0"], figures["trip_63"]]),
        "dac_superposition": figures["dac_255"] - base - bits.sum(),
    }


def launch_ramp(table, vdd, reference_current):
    """LAUNCH-to-release time and the ramp's charge curve, from one ramp at REFERENCE_TRIM."""
    time = table["time"]
    launched = extract.crossings(time, table["v(launch)"], vdd / 2, "rise")
    if len(launched) == 0:
        raise extract.ExtractionError("LAUNCH never rises in the ramp run")
    released = extract.crossings(time, table["v(release)"], vdd / 2, "rise")
    released = released[released > launched[0]]
    if len(released) == 0:
        raise extract.ExtractionError("the ramp is never released")

    after = time >= released[0]
    level = np.maximum.accumulate(table["v(ramp)"][after])
    elapsed = time[after] - released[0]
    keep = np.concatenate(([True], np.diff(level) > 0))
    level, elapsed = level[keep], elapsed[keep]
    if len(level) < 10:
        raise extract.ExtractionError("the ramp does not rise after release")
    return {
        "launch": released[0] - launched[0],
        "ramp_level": level,
        "ramp_charge": reference_current * elapsed,
    }


def comparator(table, slopes, levels, offsets, vdd, vddhv):
    """Latency (offset taken out) at each slope and level, and the output stage's delays."""
    time = table["time"]
    inputs = {(1, 0): "v(x1_0.inp)", (2, 0): "v(x2_0.inp)", (3, 0): "v(x3_0.inp)",
              (1, 63): "v(x1_63.inp)", (2, 63): "v(inp2_63)", (3, 63): "v(x3_63.inp)"}
    latency = np.zeros((2, 3))
    for row, code in enumerate((0, 63)):
        for column in range(3):
            number = column + 1
            level = levels[row]
            crossed = extract.crossings(time, table[inputs[(number, code)]], level, "rise")
            fired = extract.crossings(time, table[f"v(comp{number}_{code})"], vdd / 2, "rise")
            if len(crossed) == 0 or len(fired) == 0:
                raise extract.ExtractionError(f"no comparator edge at slope {number}, code {code}")
            fired = fired[fired > crossed[0] - 5e-9]
            if len(fired) == 0:
                raise extract.ExtractionError(f"comparator fired early at slope {number}, code {code}")
            latency[row, column] = fired[0] - crossed[0] - offsets[row] / slopes[column]

    driver = extract.crossings(time, table["v(comp2_63)"], vdd / 2, "rise")
    out = extract.crossings(time, table["v(out)"], vddhv / 2, "rise")
    fire = extract.crossings(time, table["v(fire_raw)"], vdd / 2, "rise")
    if len(driver) == 0 or len(out) == 0 or len(fire) == 0:
        raise extract.ExtractionError("no edge through the output stage")
    return {
        "latency_slopes": np.asarray(slopes, dtype=float),
        "latency": latency,
        "out_stage": out[0] - driver[0],
        "fire_stage": fire[0] - driver[0],
    }


def channel(dc, ramp, comparator_fit):
    parts = {key: value for key, value in dc.items() if key != "dac_superposition"}
    parts.update(ramp)
    parts.update(comparator_fit)
    return Channel(**parts)


def channel_from_record(record):
    """The channel that a model bench run wrote to its model.json."""
    return Channel(**{name: np.asarray(value) if isinstance(value, list) else value
                      for name, value in record["channel"].items()})
