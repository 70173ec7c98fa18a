"""Figures of the routed control logic."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .errors import MeasurementError

DESIGN = "ihp-sg13g2/lna_ctrl/base"

# Design files relative to the project's root, where the bench starts
TIMING_SCRIPT = Path("flow/lna_ctrl/timing.tcl")
SDC = Path("flow/lna_ctrl/constraint.sdc")
SLOW_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
LOOP_EDGE = re.compile(r"^(\S+ \S+ \S+) loop\s*$", re.M)
DRC_METRIC = "detailedroute__route__drc_errors"


def timing_slacks(text):
    """Return the worst setup and hold slack in ns from report_worst_slack."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise MeasurementError(f"timing report gives the worst {side} slack twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise MeasurementError(f"timing report: worst {side} slack '{value}' is not a number") from None
        if not math.isfinite(found[side]):
            raise MeasurementError(f"timing report: worst {side} slack is {value}, so no path is timed")
    for side in ("max", "min"):
        if side not in found:
            raise MeasurementError(f"timing report gives no worst {side} slack")
    return {"setup_slack_ns": found["max"], "hold_slack_ns": found["min"]}


def check_loops(text):
    """Fail when OpenSTA broke a timing loop, which leaves paths through it untimed."""
    edges = LOOP_EDGE.findall(text)
    if edges:
        raise MeasurementError("timing report: OpenSTA broke a loop at " + ", ".join(edges)
                               + ", so paths through it are not timed")


def route_violations(metrics_text, drc_text):
    """Return the violations left after detailed routing.

    The count in the router's metrics must agree with the entries of its
    DRC report, which is empty on a clean route.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise MeasurementError(f"route metrics hold no {DRC_METRIC}")
    count = metrics[DRC_METRIC]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"route metrics: {DRC_METRIC} is {count!r}, not a count")
    entries = len(DRC_ENTRY.findall(drc_text))
    if entries != count:
        raise MeasurementError(f"route metrics give {count} violations, the DRC report lists {entries}")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def run_timing(work, log, flow_home):
    """Time the routed design in openroad and return its output."""
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasurementError(f"{results / name}: not found, run make flow first")

    for path in (TIMING_SCRIPT, SDC):
        if not path.is_file():
            raise MeasurementError(f"{path}: not found, run from the project's root")

    environment = dict(os.environ,
                       FLOW_RESULTS=str(results.resolve()),
                       FLOW_SDC=str(SDC.resolve()),
                       SLOW_LIB=str(flow_home / SLOW_LIB),
                       FAST_LIB=str(flow_home / FAST_LIB))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(TIMING_SCRIPT.resolve())]
    print(f"flow: timing {results / '6_final.odb'}", file=sys.stderr)
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"openroad did not run: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"openroad exited with {result.returncode}, see {log}")
    return result.stdout


def measure(work, log, flow_home):
    report = run_timing(work, log, flow_home)
    check_loops(report)
    figures = timing_slacks(report)
    metrics = work / "logs" / DESIGN / "5_2_route.json"
    drc = work / "reports" / DESIGN / "5_route_drc.rpt"
    figures["route_violations"] = route_violations(read(metrics), read(drc))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rostra_lna.flow",
        description="Print the slack and route figures of the routed lna_ctrl, one 'name = number' a line.",
    )
    parser.add_argument("work", type=Path, help="WORK_HOME of the flow run")
    parser.add_argument("--log", type=Path, help="file for openroad's output (default: timing.log in the run folder)")
    arguments = parser.parse_args(argv)

    run_dir = Path(os.environ.get("SIGNOFF_DIR", arguments.work))
    log = arguments.log or run_dir / "timing.log"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        figures = measure(arguments.work, log, flow_home)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
