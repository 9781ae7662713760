#!/usr/bin/env python3
"""Stock OpenROAD flow of the controller on sky130hd, timed routed at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "flow")
SOURCES = ["flow/config.mk", "flow/mastif_ctrl.sdc", "flow/keep_cells.tcl", "flow/timing.tcl",
           "rtl/mastif_ctrl.sv"]
STAGE = os.path.join("sky130hd", "mastif_ctrl", "base")
CORNERS = ("slow", "fast")
TIMEOUT_S = 1200

HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (\S.*)$")
PATH_ROW = re.compile(r"^\s*-?\d+\.\d+\s")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
VIOLATION = re.compile(r"^violation type: \S")
SOURCES_ROW = re.compile(r"^\s+srcs:")
BOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
TOOL_COMPLAINT = re.compile(r"\[(WARNING|ERROR) |^(Warning|Error): ")


# reports

def read_paths(path):
    """Slack of every path in a report_checks report, as (corner, path type, slack)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    paths = []
    block = None
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        header = HEADER.match(line)
        if header and header.group(1) == "Startpoint":
            if block is not None:
                paths.append(finish_path(block, where))
            block = {"where": where}
        elif not line.strip():
            continue
        elif block is None:
            raise ValueError(f"{where}: expected a path report: {line!r}")
        elif header:
            key = header.group(1)
            if key in block:
                raise ValueError(f"{where}: second {key} in one path")
            block[key] = header.group(2).strip()
        elif SLACK.match(line):
            if "slack" in block:
                raise ValueError(f"{where}: second slack in one path")
            value, state = SLACK.match(line).groups()
            if (state == "MET" and float(value) < 0) or (state == "VIOLATED" and float(value) > 0):
                raise ValueError(f"{where}: slack {value} marked {state}")
            block["slack"] = float(value)
        elif PATH_ROW.match(line) or re.fullmatch(r"-+", line) or re.fullmatch(r"\s*Delay\s+Time\s+Description", line):
            continue
        else:
            raise ValueError(f"{where}: line not understood: {line!r}")
    if block is not None:
        paths.append(finish_path(block, f"{path}:end"))
    if not paths:
        raise ValueError(f"{path}: no timing paths")
    return paths


def finish_path(block, where):
    missing = [key for key in ("Endpoint", "Path Type", "Corner", "slack") if key not in block]
    if missing:
        raise ValueError(f"{block['where']}: path without {', '.join(missing)} (ends at {where})")
    if block["Path Type"] not in ("max", "min"):
        raise ValueError(f"{block['where']}: path type {block['Path Type']!r}")
    return block["Corner"], block["Path Type"], block["slack"]


def worst_slacks(path, corners=CORNERS):
    """Worst setup (max) and hold (min) slack in ns over the corners, each of which must be there."""
    paths = read_paths(path)
    worst = {}
    for corner, kind, slack in paths:
        if corner not in corners:
            raise ValueError(f"{path}: unexpected corner {corner!r}")
        worst[corner, kind] = min(slack, worst.get((corner, kind), slack))
    missing = [f"{kind} at {corner}" for corner in corners for kind in ("max", "min")
               if (corner, kind) not in worst]
    if missing:
        raise ValueError(f"{path}: no paths for {', '.join(missing)}")
    setup = min(worst[corner, "max"] for corner in corners)
    hold = min(worst[corner, "min"] for corner in corners)
    return setup, hold


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must match its last count in the log."""
    with open(report) as handle:
        lines = handle.read().splitlines()
    count = boxes = 0
    for number, line in enumerate(lines, start=1):
        if VIOLATION.match(line):
            count += 1
        elif BOX.match(line):
            boxes += 1
        elif not SOURCES_ROW.match(line) and line.strip():
            raise ValueError(f"{report}:{number}: line not understood: {line!r}")
    if boxes != count:
        raise ValueError(f"{report}: {count} violations but {boxes} boxes")
    with open(log) as handle:
        counts = ROUTER_COUNT.findall(handle.read())
    if not counts:
        raise ValueError(f"{log}: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise ValueError(f"{report} lists {count} violations, {log} ends with {counts[-1]}")
    return count


def tool_complaints(log):
    with open(log) as handle:
        return [line for line in handle.read().splitlines() if TOOL_COMPLAINT.search(line)]


# flow

def make(target, log, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool}")
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={RUN}/config.mk", f"WORK_HOME={RUN}",
               f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", *extra, target]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=RUN, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if result.returncode:
        with open(log) as handle:
            tail = handle.read().splitlines()[-20:]
        raise RuntimeError(f"make {target} failed ({log}):\n" + "\n".join(tail))


def main():
    shutil.rmtree(RUN, ignore_errors=True)
    os.makedirs(RUN)
    for source in SOURCES:
        shutil.copy(os.path.join(ROOT, source), RUN)

    make("finish", os.path.join(RUN, "flow.log"))
    results = os.path.join(RUN, "results", STAGE)
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise RuntimeError(f"the flow left no {name}")

    timing_log = os.path.join(RUN, "timing.log")
    make("run", timing_log, [f"RUN_SCRIPT={RUN}/timing.tcl", "RUN_LOG_NAME_STEM=6_timing"])
    complaints = tool_complaints(timing_log)
    if complaints:
        raise RuntimeError("the timing run complained:\n" + "\n".join(complaints))

    setup, hold = worst_slacks(os.path.join(RUN, "reports", STAGE, "6_timing.rpt"))
    violations = route_violations(os.path.join(RUN, "reports", STAGE, "5_route_drc.rpt"),
                                  os.path.join(RUN, "logs", STAGE, "5_2_route.log"))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
