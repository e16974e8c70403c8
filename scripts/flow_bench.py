#!/usr/bin/env python3
"""Stock ORFS flow of keyram_seq on ihp-sg13g2, then worst slack at the slow and fast corners and routing violations."""

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.realpath(__file__)))
CORNERS = ("slow", "fast")
CORES = 2
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def slacks(report):
    """Setup (max) and hold (min) worst slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for side, text in SLACK.findall(report):
        if side in found:
            raise FlowError(f"report: worst slack {side} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"report: garbled worst slack {side}: {text!r}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"report: no constrained path for worst slack {side} ({text})")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"report: no 'worst slack {side}' line")
    return found["max"], found["min"]


def worst(by_corner):
    """The lowest setup and the lowest hold slack over the corners."""
    if set(by_corner) != set(CORNERS):
        raise FlowError(f"corners timed: {sorted(by_corner)}, expected {list(CORNERS)}")
    return (min(setup for setup, _ in by_corner.values()),
            min(hold for _, hold in by_corner.values()))


def route_violations(metrics, drc_report):
    """Violations left by the last detailed routing run, from its metrics, checked against its DRC report."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, TypeError):
        raise FlowError("route metrics: not JSON") from None
    except KeyError:
        raise FlowError("route metrics: no detailedroute__route__drc_errors") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: garbled violation count {count!r}")
    listed = len(re.findall(r"^violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise FlowError(f"route: {count} violations in the metrics, {listed} in the DRC report")
    return count


def design_size(metrics):
    """Standard cell count and area of the finished design, fill left out."""
    try:
        values = json.loads(metrics)
        cells = values["finish__design__instance__count__stdcell"]
        area = float(values["finish__design__instance__area__stdcell"])
    except (ValueError, TypeError, KeyError):
        raise FlowError("final metrics: no standard cell count and area") from None
    return cells, area


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"missing {path}: {error.strerror}") from None


def inside(path, parent):
    return os.path.commonpath([path, parent]) == parent


def run_folder(path, flow_home):
    """An empty ORFS work area: outside the flow and the repository, or under the repository's build/."""
    folder = os.path.realpath(path)
    if inside(folder, os.path.realpath(flow_home)):
        raise FlowError(f"run folder {folder} is inside FLOW_HOME")
    if inside(folder, ROOT) and not inside(folder, os.path.join(ROOT, "build")):
        raise FlowError(f"run folder {folder} is inside the repository but not under build/")
    # make would otherwise take an earlier run's results as up to date
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, stage), ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    return folder


def run(command, step, log, folder, environment, deadline):
    """Run one make call in its own process group; a failure or the deadline stops the bench."""
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise FlowError(f"time limit reached before {step}")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=remaining)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"time limit reached in {step}, see {log}") from None
    if code != 0:
        raise FlowError(f"{step} failed with exit code {code}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "keyram_seq.sv"))
    parser.add_argument("--minutes", type=float, default=25)
    arguments = parser.parse_args()
    start = time.monotonic()
    deadline = start + 60 * arguments.minutes

    try:
        if not arguments.out:
            raise FlowError("no run folder: pass --out or set SIGNOFF_DIR")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the ORFS flow")
        rtl = os.path.abspath(arguments.rtl)
        if not os.path.isfile(rtl):
            raise FlowError(f"missing {rtl}")
        folder = run_folder(arguments.out, flow_home)

        # yosys's abc can hang under a long TMPDIR
        environment = dict(os.environ, TMPDIR="/tmp", KEYRAM_ROOT=ROOT, KEYRAM_RTL=rtl)
        make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                f"WORK_HOME={folder}", f"NUM_CORES={CORES}"]
        run(make + ["finish"], "flow", os.path.join(folder, "flow.log"), folder, environment, deadline)

        by_corner = {}
        for corner in CORNERS:
            log = os.path.join(folder, f"timing_{corner}.log")
            run(make + [f"KEYRAM_CORNER={corner}", f"RUN_SCRIPT={ROOT}/flow/timing.tcl",
                        f"RUN_LOG_NAME_STEM=timing_{corner}", "run"], f"timing at {corner}", log, folder,
                environment, deadline)
            by_corner[corner] = slacks(read(log))
        setup, hold = worst(by_corner)

        design = os.path.join("ihp-sg13g2", "keyram_seq", "base")
        violations = route_violations(read(os.path.join(folder, "logs", design, "5_2_route.json")),
                                      read(os.path.join(folder, "reports", design, "5_route_drc.rpt")))
        cells, area = design_size(read(os.path.join(folder, "logs", design, "6_report.json")))
    except FlowError as error:
        sys.exit(f"flow_bench: {error}")

    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
