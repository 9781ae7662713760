#!/usr/bin/env python3
"""Checks the behavioural model's Icarus run against the Python model fed with the same figures."""

import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))

from behavioural_table import OUTPUT as TABLE, evaluate, read_table  # noqa: E402
from mastif_model.batch import CYCLES, run_conversions  # noqa: E402
from mastif_model.loop import DEM_STATES  # noqa: E402

TEMPERATURES_C = (-40.0, 30.0, 100.0)
CODES = (0, 8, 15)
COUNT_TOLERANCE = 1
# The log prints VBE and dVBE to 13 digits, and the model computes the spline in double precision.
FIGURE_TOLERANCE_V = 1e-9
EDGE_TOLERANCE_NS = 1e-3

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^case temperature_c ({NUMBER}) trim (\d+) count (\S+) vbe ({NUMBER}) "
                  rf"dvbe ({NUMBER}) wake_us ({NUMBER})$")
TIMING_NAMES = ("p1_rise_ns", "p1_fall_ns", "ready_ns", "count_ns", "bs_min_ns", "bs_max_ns",
                "bs_edges")
TIMING = re.compile("^timing " + " ".join(f"{name} ({NUMBER})" for name in TIMING_NAMES) + "$")


def parse_log(text):
    """Cases and edge timing of the testbench's output. Raises on anything missing or garbled."""
    cases, timing, done = [], None, False
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise ValueError(f"garbled case line: {line!r}")
            if not match.group(3).isdigit():
                raise ValueError(f"count is not a number: {line!r}")
            cases.append(dict(temperature_c=float(match.group(1)), code=int(match.group(2)),
                              count=int(match.group(3)), vbe=float(match.group(4)),
                              dvbe=float(match.group(5)), wake_us=float(match.group(6))))
        elif line.startswith("timing "):
            match = TIMING.match(line)
            if not match or timing is not None:
                raise ValueError(f"garbled or repeated timing line: {line!r}")
            timing = {name: float(value) for name, value in zip(TIMING_NAMES, match.groups())}
        elif line.strip() == "done":
            done = True
        elif line.startswith(("timeout", "FATAL", "ERROR")):
            raise ValueError(f"the testbench failed: {line!r}")
    if not cases or timing is None or not done:
        raise ValueError("the log holds no cases, no timing line or no done line")
    wanted = {(temperature, code) for temperature in TEMPERATURES_C for code in CODES}
    seen = [(case["temperature_c"], case["code"]) for case in cases]
    if len(seen) != len(set(seen)) or set(seen) != wanted:
        raise ValueError(f"the cases are not -40, 30 and 100 C at codes 0, 8 and 15 once each: {seen}")
    return cases, timing


def python_count(arrays, temperature_c, code):
    """Count of one conversion in the Python model, from the table's figures."""
    vbe, dvbe, integrator = evaluate(arrays, temperature_c, code)
    counts, _ = run_conversions(np.full((1, DEM_STATES), vbe), np.full((1, DEM_STATES), dvbe),
                                CYCLES, integrator)
    return int(counts[0]), vbe, dvbe


def check(cases, timing, arrays):
    """Failures (text) of the cases and the edges, and the rows of the comparison."""
    failures, rows = [], []
    for case in cases:
        expected, vbe, dvbe = python_count(arrays, case["temperature_c"], case["code"])
        rows.append((case["temperature_c"], case["code"], case["count"], expected))
        name = f"{case['temperature_c']:g} C, code {case['code']}"
        if abs(case["vbe"] - vbe) > FIGURE_TOLERANCE_V or abs(case["dvbe"] - dvbe) > FIGURE_TOLERANCE_V:
            failures.append(f"{name}: the model took vbe {case['vbe']}, dvbe {case['dvbe']} against "
                            f"the table's {vbe}, {dvbe}")
        if abs(case["count"] - expected) > COUNT_TOLERANCE:
            failures.append(f"{name}: count {case['count']} against {expected} from the Python model")

    rise, fall = timing["p1_rise_ns"], timing["p1_fall_ns"]
    for name, value, wanted in (("ready", timing["ready_ns"], rise), ("count", timing["count_ns"], rise),
                                ("first bs", timing["bs_min_ns"], fall),
                                ("last bs", timing["bs_max_ns"], fall)):
        if abs(value - wanted) > EDGE_TOLERANCE_NS:
            failures.append(f"{name} edge {value} ns after the clk edge, not {wanted} ns")
    if timing["bs_edges"] < 1:
        failures.append("bs never moved")
    return failures, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", required=True, help="output of the testbench tb_mastif")
    parser.add_argument("--table", default=TABLE, help="figures include of the model")
    arguments = parser.parse_args()

    with open(arguments.log) as handle:
        cases, timing = parse_log(handle.read())
    failures, rows = check(cases, timing, read_table(arguments.table))
    for temperature, code, count, expected in rows:
        print(f"{temperature:7.1f} C  code {code:2d}  count {count:5d}  python {expected:5d}")
    print(f"edges: count and ready {timing['ready_ns']:.3f} ns after clk rises, "
          f"bs {timing['bs_min_ns']:.3f} ns after clk falls")
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"behavioural_check: {error}", file=sys.stderr)
        sys.exit(1)
