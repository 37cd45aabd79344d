#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "phonoramp_ctrl" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty are the nearest it has to the
# specification's corners (1.08 to 1.32 V, 0 to 85 C).
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# figure, worst of the corners, format
FIGURES = [
    ("setup_slack_ns", min, "{:.3f}"),
    ("hold_slack_ns", min, "{:.3f}"),
    ("fire_q_hold_slack_ns", min, "{:.3f}"),
    ("route_violations", max, "{:.0f}"),
    ("area_um2", max, "{:.1f}"),
    ("cell_count", max, "{:.0f}"),
]


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run([str(word) for word in command], stdout=out,
                                stderr=subprocess.STDOUT, env=env, cwd=WORK)
    if result.returncode:
        raise FlowError(f"{Path(str(command[0])).name} failed (exit {result.returncode}), see {log}")


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FlowError(f"{source}: {line.strip()} is not a number")
            figures[match.group(1)] = value
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source} gives no {', '.join(missing)}")
    return figures


def worst(per_corner):
    lines = []
    for name, pick, style in FIGURES:
        lines.append(f"{name} = " + style.format(pick(figures[name] for figures in per_corner.values())))
    return lines


def main():
    for folder in ("results", "logs", "reports", "objects", "corners"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={SOURCES / 'config.mk'}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", f"CORNERS={' '.join(CORNERS)}",
         f"SLOW_LIB_FILES={CORNERS['slow']}", f"FAST_LIB_FILES={CORNERS['fast']}", "finish"],
        WORK / "orfs.log")

    per_corner = {}
    for corner, liberty in CORNERS.items():
        reports = WORK / "corners" / corner
        reports.mkdir(parents=True)
        env = dict(os.environ, CORNER_LIBERTY=str(liberty), CORNER_REPORTS=str(reports),
                   FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(SOURCES / "phonoramp_ctrl.sdc"))
        log = reports / "openroad.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
             SOURCES / "corner_report.tcl"], log, env)
        per_corner[corner] = read_figures(log.read_text(), log)
        print(f"{corner}: " + ", ".join(f"{name} {value:g}" for name, value in per_corner[corner].items()),
              file=sys.stderr)

    print("\n".join(worst(per_corner)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
