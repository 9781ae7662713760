#!/usr/bin/env python3
"""Figures of the clock runs by corner and clock, with the reading's shift before and after trim."""

import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "..", "model"), HERE]

from mastif_model.sensitivity import FIGURES, reading_shift, trimmed_shift  # noqa: E402
from readout_line import equations_front_end  # noqa: E402

REFERENCE = "f1000k_d50"
POINT = re.compile(r"^gain_dvbe_after_dvbe_(f[\dp]+k_d[\dp]+) = ", re.M)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def read_log(text):
    """{clock: figures} of one run's command.log: the gains, eps, phase widths and gaps."""
    points = {}
    for name in POINT.findall(text):
        keys = {f"{figure}": f"{figure}_{name}" for figure in FIGURES[:-1]}
        keys.update(eps=f"eps_{name}_per_v", p1_width_ns=f"p1_width_{name}_ns",
                    p2_width_ns=f"p2_width_{name}_ns", gap_p1_p2_ns=f"gap_p1_p2_{name}_ns",
                    gap_p2_p1_ns=f"gap_p2_p1_{name}_ns", overlap_v=f"overlap_{name}_v")
        figures = {}
        for key, printed in keys.items():
            found = re.findall(rf"^{re.escape(printed)} = {NUMBER}\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{printed}: expected one value, found {len(found)}")
            figures[key] = float(found[0])
        points[name] = figures
    if not points:
        raise ValueError("no clock point in the log")
    if REFERENCE not in points:
        raise ValueError(f"the log has no {REFERENCE} run to compare with")
    return points


def shifts(points, front_end):
    """Largest |shift| of the reading (C) of each clock against the reference, before and after
    a trim at the same clock."""
    reference = points[REFERENCE]
    result = {}
    for name, figures in points.items():
        changes = {figure: figures[figure] - reference[figure] for figure in FIGURES}
        result[name] = (float(np.max(np.abs(reading_shift(front_end, changes)))),
                        float(np.max(np.abs(trimmed_shift(front_end, changes)))))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="command.log of clock runs (corner from its folder)")
    arguments = parser.parse_args()
    front_end, _, _ = equations_front_end()
    for path in arguments.logs:
        corner = os.path.basename(os.path.dirname(path))
        with open(path) as handle:
            points = read_log(handle.read())
        for name, (before, after) in sorted(shifts(points, front_end).items()):
            figures = points[name]
            gains = " ".join(f"{figures[figure]:.5f}" for figure in FIGURES[:-1])
            print(f"{corner} {name} gains {gains} eps {figures['eps']:+.5f} "
                  f"p1 {figures['p1_width_ns']:.0f} p2 {figures['p2_width_ns']:.0f} "
                  f"gaps {figures['gap_p1_p2_ns']:.1f} {figures['gap_p2_p1_ns']:.1f} "
                  f"shift {before:.3f} trimmed {after:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"clock_table: {error}", file=sys.stderr)
        sys.exit(1)
