"""The sequencer through the kit's stock OpenROAD flow, printing its route and slack figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "sequencer" / "config.mk"
SDC = FLOW_DIR / "sequencer" / "constraint.sdc"
STA_SCRIPT = FLOW_DIR / "sta.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "ringstore"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
STA_TROUBLE = ("Warning", "[WARNING", "Error", "[ERROR")


class FlowError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def route_violations(path):
    """DRC error count of the detailed route, from the stage's metrics file."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    count = metrics[key]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {key} is {count!r}")
    return count


def worst_slacks(text, source="STA"):
    """(setup, hold) worst slack in ns from one report_worst_slack session.

    Any warning or error in the session fails, because check_setup reports unconstrained ports and
    endpoints, and a constraint naming a missing port, only as warnings.
    """
    found = {}
    trouble = []
    for line in text.splitlines():
        stripped = line.strip()
        match = SLACK_LINE.fullmatch(stripped)
        if match:
            side, value = match.groups()
            if side in found:
                raise FlowError(f"{source}: worst slack {side} printed twice")
            found[side] = number(value, f"{source}: worst slack {side}")
        elif stripped.startswith(STA_TROUBLE):
            trouble.append(stripped)
    if trouble:
        raise FlowError(f"{source}: " + " | ".join(trouble[:5]))
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{source}: no worst slack {side}")
    return found["max"], found["min"]


def worst_of(slacks):
    """The worst setup and hold slack over corners, given {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return slacks[setup_corner][0], setup_corner, slacks[hold_corner][1], hold_corner


def design_figures(path):
    """Die area, core area and standard-cell count from the final report's metrics."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    keys = {
        "die_area_um2": "finish__design__die__area",
        "core_area_um2": "finish__design__core__area",
        "std_cells": "finish__design__instance__count__stdcell",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: {key} is {value!r}")
        figures[name] = value
    return figures


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def run_flow(work, cores, log):

    # stale stages would be reused by make, so the variant starts empty
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"FLOW_VARIANT={VARIANT}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"ORFS failed with status {status}, see {log}:\n" + "\n".join(tail))


def run_sta(corner, odb, spef, work):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    liberty = Path(flow_home(), "platforms", PLATFORM, "lib", LIBERTY[corner])
    for path in (liberty, odb, spef, SDC):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ,
                       FLOW_STA_LIBERTY=str(liberty), FLOW_STA_ODB=str(odb), FLOW_STA_SDC=str(SDC),
                       FLOW_STA_SPEF=str(spef), FLOW_STA_REPORT=str(work / f"sta_{corner}.rpt"))
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)],
                            env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"STA at {corner} failed with status {result.returncode}: {text.strip()[-500:]}")
    return worst_slacks(text, f"STA at {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="ORFS WORK_HOME")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--no-flow", action="store_true", help="time an existing run again")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    started = time.monotonic()
    try:
        if not args.no_flow:
            run_flow(work, args.cores, work / "orfs.log")
        print(f"route_violations = {route_violations(logs / '5_2_route.json')}", flush=True)

        slacks = {}
        for corner in LIBERTY:
            setup, hold = run_sta(corner, results / "6_final.odb", results / "6_final.spef", work)
            slacks[corner] = (setup, hold)
            print(f"setup_slack_{corner}_ns = {setup:.4f}")
            print(f"hold_slack_{corner}_ns = {hold:.4f}", flush=True)
        setup, setup_corner, hold, hold_corner = worst_of(slacks)
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")

        for name, value in design_figures(logs / "6_report.json").items():
            print(f"{name} = {value:g}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow_seconds = {time.monotonic() - started:.0f}")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}; paths in {work}/sta_*.rpt",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
