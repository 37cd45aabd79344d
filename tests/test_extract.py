import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import extract  # noqa: E402
from model.extract import ExtractionError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extract"
NS = 1e-9
SIGNALS = ["v(launch)", "v(out)"]


def good():
    return extract.read_table(CASES / "good.txt", SIGNALS)


def line_of_delays(bump_code=None, bump_lsb=0.0):
    lsb = 1.86 * NS
    delays = 6.4 * NS + lsb * np.arange(64)
    if bump_code is not None:
        delays[bump_code] += bump_lsb * lsb
    return delays


# known answer from a wrdata file

def test_known_delay():
    table = good()
    assert set(table) == {"time", *SIGNALS}
    assert table["time"].size == 33
    value = extract.delay(table["time"], table["v(launch)"], table["v(out)"], 0.6, 1.65)
    assert value == pytest.approx(5.3 * NS, abs=1e-15)


def test_edges_are_not_swapped():
    table = good()
    time = table["time"]
    assert extract.crossings(time, table["v(launch)"], 0.6, "rise") == pytest.approx([20.0 * NS], abs=1e-15)
    assert extract.crossings(time, table["v(launch)"], 0.6, "fall") == pytest.approx([10.0 * NS], abs=1e-15)
    assert extract.crossings(time, table["v(out)"], 1.65, "rise") == pytest.approx([5.0 * NS, 25.3 * NS], abs=1e-15)
    assert extract.crossings(time, table["v(out)"], 1.65, "fall") == pytest.approx([15.0 * NS], abs=1e-15)


def test_each_signal_keeps_its_own_threshold():
    table = good()
    time = table["time"]
    assert extract.delay(time, table["v(launch)"], table["v(out)"], 0.6, 0.6) == pytest.approx(4.95 * NS, abs=1e-15)
    with pytest.raises(ExtractionError, match="launch never rises"):
        extract.delay(time, table["v(launch)"], table["v(out)"], 1.65, 1.65)


def test_names_match_without_case():
    table = extract.read_table(CASES / "good.txt", ["V(OUT)"])
    assert set(table) == {"time", "V(OUT)"}
    assert table["V(OUT)"][-1] == 3.3


# crossings on synthetic samples

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.2, 1.0, 1.2])
    assert extract.crossings(time, values, 0.6, "rise") == pytest.approx([1.5 * NS], abs=1e-18)
    assert extract.crossings(time, -values, -0.6, "fall") == pytest.approx([1.5 * NS], abs=1e-18)
    assert extract.crossings(time, values, 0.6, "fall").size == 0


def test_sample_on_threshold_counts_once():
    time = np.arange(7) * NS
    values = np.array([0.0, 0.6, 1.2, 0.6, 0.6, 0.0, 0.6])
    assert extract.crossings(time, values, 0.6, "rise") == pytest.approx([1.0 * NS], abs=1e-18)
    assert extract.crossings(time, values, 0.6, "fall") == pytest.approx([3.0 * NS], abs=1e-18)


def test_unknown_edge_fails():
    with pytest.raises(ValueError, match="edge"):
        extract.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


@pytest.mark.parametrize(
    "time, values",
    [
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
        ([0.0, 1.0], [0.0, 1.0, 0.0]),
    ],
    ids=["repeated time", "time backwards", "nan sample", "lengths differ"],
)
def test_bad_waveform_fails(time, values):
    with pytest.raises(ExtractionError):
        extract.crossings(time, values, 0.5, "rise")


# delay

def test_out_must_rise_after_launch():
    table = good()
    early = table["time"] < 24 * NS
    with pytest.raises(ExtractionError, match="out never rises"):
        extract.delay(table["time"][early], table["v(launch)"][early], table["v(out)"][early], 0.6, 1.65)


def test_delay_sign():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    launch = np.array([0.0, 1.2, 1.2, 1.2])
    out = np.array([0.0, 0.0, 0.0, 3.3])
    assert extract.delay(time, launch, out, 0.6, 1.65) == pytest.approx(2.0 * NS, abs=1e-18)
    with pytest.raises(ExtractionError, match="out never rises"):
        extract.delay(time, out / 3.3 * 1.2, launch / 1.2 * 3.3, 0.6, 1.65)


# endpoint line, INL and DNL

def test_endpoint_line():
    offset, slope = extract.endpoint_line(line_of_delays(bump_code=32, bump_lsb=0.4))
    assert offset == pytest.approx(6.4 * NS, abs=1e-18)
    assert slope == pytest.approx(1.86 * NS, abs=1e-18)


def test_inl_of_one_bumped_code():
    values = extract.inl(line_of_delays(bump_code=32, bump_lsb=0.4))
    expected = np.zeros(64)
    expected[32] = 0.4
    assert values == pytest.approx(expected, abs=1e-9)


def test_dnl_around_one_bumped_code():
    values = extract.dnl(line_of_delays(bump_code=32, bump_lsb=0.4))
    expected = np.zeros(63)
    expected[31] = 0.4
    expected[32] = -0.4
    assert values == pytest.approx(expected, abs=1e-9)


def test_linearity_is_in_units_of_the_endpoint_slope():
    delays = 2.0 * NS * np.arange(64) * 0.5
    delays[10] += 0.25 * NS
    assert extract.inl(delays)[10] == pytest.approx(0.25, abs=1e-9)
    assert extract.dnl(delays)[9] == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("measure", [extract.inl, extract.dnl])
@pytest.mark.parametrize(
    "delays",
    [
        [1.0 * NS, 2.0 * NS],
        [1.0 * NS, np.nan, 3.0 * NS],
        [1.0 * NS, np.inf, 3.0 * NS],
        [2.0 * NS, 2.5 * NS, 2.0 * NS],
        [3.0 * NS, 2.0 * NS, 1.0 * NS],
    ],
    ids=["two codes", "nan", "inf", "zero slope", "negative slope"],
)
def test_bad_delays_fail(measure, delays):
    with pytest.raises(ExtractionError):
        measure(delays)


# worst of several

@pytest.mark.parametrize(
    "values, expected",
    [
        ([0.3, -0.5], -0.5),
        ([-0.5, 0.3], -0.5),
        ([-0.3, 0.5], 0.5),
        ([0.5, -0.3], 0.5),
        ([0.1, -0.2, 0.7, -0.4], 0.7),
        ([-0.4, 0.7, -0.2, 0.1], 0.7),
    ],
)
def test_worst_keeps_sign(values, expected):
    assert extract.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ExtractionError):
        extract.worst([])
    with pytest.raises(ExtractionError):
        extract.worst([0.1, np.nan])


# bad files

def test_extraction_error_is_a_value_error():
    assert issubclass(ExtractionError, ValueError)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("empty.txt", "empty"),
        ("truncated.txt", "2 fields, header has 3"),
        ("garbled.txt", "not a number: 1.2000000Oe"),
        ("not_a_number.txt", "not a number: nan"),
        ("infinite.txt", "not a number: inf"),
        ("out_of_range.txt", "out of range"),
        ("missing_column.txt", r"no column v\(out\)"),
        ("no_header.txt", "no column time"),
        ("one_row.txt", "1 rows"),
        ("time_backwards.txt", "row 12: time does not increase"),
        ("time_repeated.txt", "row 12: time does not increase"),
    ],
)
def test_bad_file_fails(name, message):
    assert (CASES / name).exists() == (name != "absent.txt")
    with pytest.raises(ExtractionError, match=message):
        extract.read_table(CASES / name, SIGNALS)


def test_directory_is_not_a_table():
    with pytest.raises(ExtractionError):
        extract.read_table(CASES, SIGNALS)
