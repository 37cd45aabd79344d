import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "flow")]

import active  # noqa: E402
import active_spice as spice  # noqa: E402
import active_trace as trace_  # noqa: E402

CASES = ROOT / "tests/cases/active"
SUPPLY_CHARGE = 14.95e-12


# charge

def test_charge_of_a_constant_current():
    time = np.array([0.0, 1e-9, 4e-9, 10e-9])
    current = np.full(4, -2e-3)
    assert spice.charge(time, current, 2e-9, 7e-9) == pytest.approx(10e-12)


def test_charge_interpolates_both_ends():
    time = np.array([0.0, 10e-9])
    current = np.array([0.0, -10e-3])
    # -i rises linearly from 0 to 10 mA; from 2.5 to 7.5 ns its mean is 5 mA
    assert spice.charge(time, current, 2.5e-9, 7.5e-9) == pytest.approx(25e-12)


def test_charge_sign_follows_the_source():
    time = np.array([0.0, 10e-9])
    assert spice.charge(time, np.array([1e-3, 1e-3]), 0, 10e-9) == pytest.approx(-10e-12)


def test_charge_outside_the_run_or_empty_fails():
    time = np.array([0.0, 10e-9])
    current = np.array([-1e-3, -1e-3])
    with pytest.raises(spice.SpiceError):
        spice.charge(time, current, 0, 11e-9)
    with pytest.raises(spice.SpiceError):
        spice.charge(time, current, 5e-9, 5e-9)


# raw files written by ngspice from tests/cases/active/supply.sp, binary and ascii

@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    deck = (CASES / "supply.sp").read_text().splitlines()
    (folder / "supply.sp").write_text("\n".join(deck) + "\n")
    (folder / "supply_ascii.sp").write_text("\n".join(deck[:-1] + [".options filetype=ascii", ".end"]) + "\n")
    for name in ("supply", "supply_ascii"):
        subprocess.run(["ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"], cwd=folder,
                       check=True, capture_output=True)
    return folder


@pytest.mark.parametrize("name", ["supply.raw", "supply_ascii.raw"])
def test_raw_file_gives_the_supply_charge(raw, name):
    vectors = spice.read_raw(raw / name)
    assert spice.charge(vectors["time"], vectors["i(vsupply)"], 0, 10e-9) == pytest.approx(SUPPLY_CHARGE, rel=1e-3)
    assert spice.at(vectors["time"], vectors["supply"], 8e-9) == pytest.approx(2.0)


def test_truncated_raw_file_fails(raw, tmp_path):
    data = (raw / "supply.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-40])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "short.raw")


def test_garbled_raw_file_fails(raw, tmp_path):
    text = (raw / "supply_ascii.raw").read_text()
    (tmp_path / "garbled.raw").write_text(text.replace("-1.000000000000000e-03", "-1.0x0e-03", 1))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "garbled.raw")
    (tmp_path / "header.raw").write_text(text.split("Variables:")[0])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "header.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_raw(tmp_path / "absent.raw")


# storage nodes

def test_flop_storage_with_the_master_open():
    nodes = spice.flop_storage({"CLK": 0, "D": 1, "Q": 0, "RESET_B": 1})
    assert nodes == {"net4": 1, "net6": 0, "net5": 0, "net2": 1}


def test_flop_storage_with_the_master_closed_holds_q():
    nodes = spice.flop_storage({"CLK": 1, "D": 0, "Q": 1, "RESET_B": 1})
    assert nodes == {"net4": 1, "net6": 0, "net5": 1, "net2": 0}


def test_flop_storage_in_reset():
    nodes = spice.flop_storage({"CLK": 0, "D": 1, "Q": 0, "RESET_B": 0})
    assert nodes == {"net4": 0, "net6": 1, "net5": 0, "net2": 1}


def test_gate_latch_follows_gate_with_clock_low_and_gclk_with_clock_high():
    assert spice.gate_latch_storage({"CLK": 0, "GATE": 1, "GCLK": 0}) == {"int_gate": 1, "net1": 0}
    assert spice.gate_latch_storage({"CLK": 1, "GATE": 1, "GCLK": 0}) == {"int_gate": 0, "net1": 1}


def test_compare_state_finds_one_wrong_node():
    expected = {"xa.net5": 1, "xb.net5": 0}
    vectors = {"xctrl.xa.net5": np.array([0.0, 1.19]), "xctrl.xb.net5": np.array([0.0, 1.18])}
    wrong = spice.compare_state(expected, vectors, 1.2)
    assert len(wrong) == 1 and wrong[0].startswith("xb.net5")
    vectors["xctrl.xb.net5"] = np.array([1.2, 0.01])
    assert spice.compare_state(expected, vectors, 1.2) == []


def test_compare_state_node_between_levels_or_unsaved():
    expected = {"xa.net5": 1}
    assert spice.compare_state(expected, {"xctrl.xa.net5": np.array([0.6])}, 1.2)
    with pytest.raises(spice.SpiceError):
        spice.compare_state(expected, {}, 1.2)


class FakeBench:
    vdd = 1.2

    def __init__(self, end_volts):
        self.end_volts = end_volts

    def run(self, name, deck):
        time = np.array([0.0, 10e-9, 20e-9, 30e-9])
        vectors = {"time": time, "i(vctrl)": np.full(4, -1e-4)}
        for node, volts in self.end_volts.items():
            vectors[f"xctrl.{node}"] = np.full(4, volts)
        return vectors


def window(expected):
    return active.Window("hold", "hold", 0, 6, [2, 4], 10e-9, 30e-9, "", expected)


def test_window_charge_per_cycle():
    expected = {"xa.net5": 1, "xb.net5": 0}
    result = active.Bench.run_window(FakeBench({"xa.net5": 1.2, "xb.net5": 0.0}), window(expected))
    assert result["charge"] == pytest.approx(2e-12)
    assert result["per_cycle"] == pytest.approx(1e-12)


def test_window_fails_when_one_flop_ends_wrong():
    expected = {"xa.net5": 1, "xb.net5": 0}
    with pytest.raises(active.BenchError, match="xb.net5"):
        active.Bench.run_window(FakeBench({"xa.net5": 1.2, "xb.net5": 1.2}), window(expected))


# phases from a trace

class FakeTrace:
    def __init__(self, inputs, rtl):
        self.inputs, self.rtl = inputs, rtl
        self.times = [row * 5e-9 for row in range(len(inputs))]


def synthetic_trace(trial_highs=(3, 3, 3)):
    """Reset 2 cycles, wake 5, three trials of 5, hold 4 to READY, a launch of 5 and 5 idle."""
    cycles = 36
    after = []
    cal_arm_rises = [8, 13, 18]
    for edge in range(cycles + 1):
        high = any(rise <= edge < rise + length for rise, length in zip(cal_arm_rises, trial_highs))
        armed = edge >= 25 and not 30 <= edge < 32
        after.append({"cal_arm": int(high), "ready": int(edge >= 25), "trim_limit": 0, "arm": int(armed)})
    inputs, rtl = [], []
    for row in range(2 * cycles + 2):
        cycle = row // 2
        clock = row % 2
        state = after[cycle] if clock else (after[cycle - 1] if cycle else after[0] | {"ready": 0, "arm": 0})
        inputs.append({"clk": clock, "rst_n": int(cycle >= 2), "fire_q": int(cycle == 28), "fire_fall_q": 0})
        rtl.append(dict(state))
    return FakeTrace(inputs, rtl)


def test_phases_count_every_cycle_once():
    cycles, phases, groups = trace_.find_phases(synthetic_trace())
    counts = {name: len(phase.cycles) for name, phase in phases.items()}
    assert counts == {"reset": 2, "wake": 5, "trial": 15, "hold": 4, "launch": 5, "idle": 5}
    assert len(cycles) == 36
    assert [len(group) for group in groups["trial"]] == [5, 5, 5]


def test_phases_fail_on_trials_of_unequal_length():
    with pytest.raises(trace_.TraceError):
        trace_.find_phases(synthetic_trace((3, 4, 3)))


def test_phase_spans_join_consecutive_cycles():
    trace = synthetic_trace()
    phase = trace_.Phase("idle", [52, 54, 66, 68, 70])
    assert active.phase_spans(trace, phase) == [(trace.times[52], trace.times[56]), (trace.times[66], trace.times[72])]


def test_outputs_must_agree_after_the_reset():
    trace = synthetic_trace()
    outputs = [dict(row) for row in trace.rtl]
    active.check_outputs(trace, outputs)
    outputs[1]["ready"] = 1
    active.check_outputs(trace, outputs)
    outputs[20]["cal_arm"] ^= 1
    with pytest.raises(active.BenchError, match="cal_arm"):
        active.check_outputs(trace, outputs)


# guard and figures

GOOD = {"charge": 1e-9, "ready_high": 1, "trim_limit_high": 0, "trim_code": 186, "trim_margin": 69, "out_fired": 1}


def test_guard_passes_a_good_run():
    assert active.guard(GOOD) == []
    assert active.current(GOOD, 1e-10, 2e-6, []) == {"idd_ma": pytest.approx(0.55)}


@pytest.mark.parametrize("change, words", [
    ({"ready_high": 0}, "READY"),
    ({"trim_limit_high": 1}, "TRIM_LIMIT"),
    ({"trim_code": 250, "trim_margin": 5}, "250"),
    ({"trim_code": 9, "trim_margin": 9}, "9"),
    ({"out_fired": 0}, "OUT"),
])
def test_guard_withholds_the_figure(change, words):
    reasons = active.guard(GOOD | change)
    assert len(reasons) == 1 and words in reasons[0]
    assert active.current(GOOD | change, 1e-10, 2e-6, reasons) == {}


# the whole run's record

def test_agreement_takes_the_worst_phase_in_either_order():
    full = {"wake": (140, 1.0e-12), "trial": (128, 2.0e-12)}
    first = {"wake": (140, 1.02e-12), "trial": (128, 2.1e-12)}
    second = {"wake": (140, 1.05e-12), "trial": (128, 2.02e-12)}
    assert active.agreement(first, full) == pytest.approx(5.0)
    assert active.agreement(second, full) == pytest.approx(5.0)
    assert active.agreement({"trial": (128, 1.9e-12), "wake": (140, 1.0e-12)}, full) == pytest.approx(5.0)


def test_agreement_needs_the_same_phases_and_cycles():
    full = {"wake": (140, 1.0e-12), "trial": (128, 2.0e-12)}
    with pytest.raises(active.BenchError):
        active.agreement({"wake": (140, 1.0e-12)}, full)
    with pytest.raises(active.BenchError):
        active.agreement({"wake": (141, 1.0e-12), "trial": (128, 2.0e-12)}, full)


def test_record_round_trip(tmp_path):
    phases = {"reset": (2, 1.5e-13), "wake": (140, 2.25e-11)}
    active.write_record(tmp_path / "record.txt", "ab" * 32, phases, "1e-4")
    digest, read = active.read_record(tmp_path / "record.txt")
    assert digest == "ab" * 32
    assert read == {"reset": (2, pytest.approx(1.5e-13)), "wake": (140, pytest.approx(2.25e-11))}


@pytest.mark.parametrize("text", [
    "routed_sha256 " + "ab" * 32 + "\nphase wake 140 1.0e-x\n",
    "routed_sha256 " + "ab" * 32 + "\nphase wake 140\n",
    "routed_sha256 abc\nphase wake 140 1e-12\n",
    "phase wake 140 1e-12\n",
    "routed_sha256 " + "ab" * 32 + "\n",
    "",
])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(active.BenchError):
        active.read_record(tmp_path / "record.txt")


def test_partial_raw_file_gives_the_points_so_far(raw, tmp_path):
    data = (raw / "supply.raw").read_bytes()
    (tmp_path / "growing.raw").write_bytes(data[:-100])
    vectors = spice.read_raw(tmp_path / "growing.raw", partial=True)
    whole = spice.read_raw(raw / "supply.raw")
    assert 0 < len(vectors["time"]) < len(whole["time"])
    assert np.array_equal(vectors["i(vsupply)"], whole["i(vsupply)"][:len(vectors["time"])])


def test_partial_trace_gives_the_trials_that_have_ended():
    trace = synthetic_trace()
    cut = FakeTrace(trace.inputs[:40], trace.rtl[:40])
    _, phases, groups = trace_.find_phases(cut, partial=True)
    assert [len(group) for group in groups["trial"]] == [5, 5]
    assert phases["hold"].cycles == [] and phases["launch"].cycles == []
    with pytest.raises(trace_.TraceError):
        trace_.find_phases(cut)


CELLS = """
.subckt inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt nand2 y a b vdd vss
xp0 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn0 y a stack vss sg13_lv_nmos w=1u l=0.13u
xn1 stack b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_settle_gives_cell_outputs_and_inner_nodes():
    cells = spice.subckts(CELLS)
    lines = ["xgate y a b vdd vss nand2", "xinv z y vdd vss inv", "rin a a_source 1k"]
    transistors, shorts = spice.flatten(lines, cells)
    levels = spice.settle(transistors, shorts, {"vdd": 1, "vss": 0, "a_source": 1, "b": 1})
    assert (levels["a"], levels["y"], levels["z"], levels["xgate.stack"]) == (1, 0, 1, 0)
    levels = spice.settle(transistors, shorts, {"vdd": 1, "vss": 0, "a_source": 0, "b": 1})
    assert (levels["y"], levels["z"]) == (1, 0)


def test_settle_keeps_a_preset_latch_and_leaves_a_fight_out():
    cells = spice.subckts(CELLS)
    lines = ["xfirst q qb vdd vss inv", "xsecond qb q vdd vss inv"]
    transistors, shorts = spice.flatten(lines, cells)
    assert spice.settle(transistors, shorts, {"vdd": 1, "vss": 0, "q": 0})["qb"] == 1
    assert spice.settle(transistors, shorts, {"vdd": 1, "vss": 0, "qb": 0})["q"] == 1
    fight = spice.flatten(["xp n a vdd vdd sg13_lv_pmos", "xn n b vss vss sg13_lv_nmos"], cells)
    assert "n" not in spice.settle(*fight, {"vdd": 1, "vss": 0, "a": 0, "b": 1})
    assert spice.settle(*fight, {"vdd": 1, "vss": 0, "a": 1, "b": 1})["n"] == 0


def test_flatten_fails_on_an_unknown_cell():
    with pytest.raises(spice.SpiceError):
        spice.flatten(["xgate y a b vdd vss nor9"], spice.subckts(CELLS))
