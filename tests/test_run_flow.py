import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_flow", Path(__file__).parent.parent / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_flow)

REPORT = """\
[INFO] reading
setup_slack_ns = 3.201
hold_slack_ns = 0.310
fire_q_hold_slack_ns = 4.558
route_violations = 0
area_um2 = 18752.6
cell_count = 326
"""


def corner(**changes):
    text = REPORT
    for name, value in changes.items():
        text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                         for line in text.splitlines())
    return run_flow.read_figures(text, "report")


def test_figures_read():
    figures = corner()
    assert figures["setup_slack_ns"] == pytest.approx(3.201)
    assert figures["hold_slack_ns"] == pytest.approx(0.310)
    assert figures["route_violations"] == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_and_most_violations_either_order(order):
    values = {"slow": corner(setup_slack_ns=3.2, hold_slack_ns=0.31, route_violations=2),
              "fast": corner(setup_slack_ns=3.9, hold_slack_ns=0.13, route_violations=0)}
    lines = run_flow.worst({name: values[name] for name in order})
    assert "setup_slack_ns = 3.200" in lines
    assert "hold_slack_ns = 0.130" in lines
    assert "route_violations = 2" in lines


def test_negative_slack_kept_with_sign():
    lines = run_flow.worst({"slow": corner(setup_slack_ns=-0.4), "fast": corner(setup_slack_ns=0.2)})
    assert "setup_slack_ns = -0.400" in lines


@pytest.mark.parametrize("text", [
    REPORT.replace("hold_slack_ns = 0.310\n", ""),
    REPORT.replace("0.310", "nan"),
    REPORT.replace("0.310", "inf"),
    REPORT.replace("0.310", "slack"),
    "",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(text, "report")
