import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
EDGES = ("rise", "fall")


class ExtractionError(ValueError):
    pass


def read_table(path, names, scale="time"):
    if isinstance(names, str):
        names = [names]
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ExtractionError(f"{path}: empty")

    # column lookup
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in [scale, *names]:
        count = header.count(name.lower())
        if count == 0:
            raise ExtractionError(f"{path}: no column {name}")
        if count > 1:
            raise ExtractionError(f"{path}: column {name} appears {count} times")
        columns[name] = header.index(name.lower())

    # rows
    rows = []
    for row, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise ExtractionError(f"{path}: row {row} has {len(fields)} fields, header has {len(header)}")
        for token in fields:
            if not NUMBER.fullmatch(token):
                raise ExtractionError(f"{path}: row {row}: not a number: {token}")
        rows.append([float(token) for token in fields])
    if len(rows) < 2:
        raise ExtractionError(f"{path}: {len(rows)} rows, at least 2 needed")

    # overflow such as 1e999 parses to inf, so finiteness is checked after conversion
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path}: a value is out of range")
    time = table[:, columns[scale]]
    if np.any(np.diff(time) <= 0):
        row = int(np.flatnonzero(np.diff(time) <= 0)[0]) + 2
        raise ExtractionError(f"{path}: row {row}: {scale} does not increase")
    return {name: table[:, index].copy() for name, index in columns.items()}


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ExtractionError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ExtractionError("waveform has a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ExtractionError("time does not increase")
    return time, values


def crossings(time, values, threshold, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time, values = _waveform(time, values)

    # samples that sit exactly on the threshold are skipped when pairing, so a touch that
    # returns to the same side is no crossing, and a pass through one lands on that sample
    offset = values - threshold
    off_threshold = np.flatnonzero(offset != 0)
    sign = np.sign(offset[off_threshold])
    change = np.flatnonzero(sign[1:] != sign[:-1])
    wanted = sign[change + 1] > 0 if edge == "rise" else sign[change + 1] < 0
    before = off_threshold[change[wanted]]
    after = before + 1

    fraction = (threshold - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def delay(time, launch, out, launch_threshold, out_threshold):
    launch_rises = crossings(time, launch, launch_threshold, "rise")
    if launch_rises.size == 0:
        raise ExtractionError(f"launch never rises through {launch_threshold} V")
    start = launch_rises[0]

    out_rises = crossings(time, out, out_threshold, "rise")
    out_rises = out_rises[out_rises > start]
    if out_rises.size == 0:
        raise ExtractionError(f"out never rises through {out_threshold} V after launch at {start:.4g} s")
    return float(out_rises[0] - start)


def _codes(delays, least):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < least:
        raise ExtractionError(f"{delays.size} codes, at least {least} needed")
    if not np.all(np.isfinite(delays)):
        raise ExtractionError("a delay is not finite")
    return delays


def endpoint_line(delays):
    delays = _codes(delays, 2)
    offset = float(delays[0])
    slope = float((delays[-1] - delays[0]) / (delays.size - 1))
    return offset, slope


def _linearity_line(delays):
    delays = _codes(delays, 3)
    offset, slope = endpoint_line(delays)
    if not slope > 0:
        raise ExtractionError(f"endpoint slope is {slope:.4g} s per code, delay must grow with code")
    return delays, offset, slope


def inl(delays):
    delays, offset, slope = _linearity_line(delays)
    line = offset + slope * np.arange(delays.size)
    return (delays - line) / slope


def dnl(delays):
    delays, _, slope = _linearity_line(delays)
    return np.diff(delays) / slope - 1


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ExtractionError("no values")
    if not np.all(np.isfinite(values)):
        raise ExtractionError("a value is not finite")
    return float(values[np.argmax(np.abs(values))])
