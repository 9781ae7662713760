#!/usr/bin/env python3
"""Trim codes that the parts of make trim-range pick, by corner, and how near each comes to an end.

Each part's mu at 30 C in every code (benches/trim_range.py) is compared with the target mu that
reads 30.00 C, given as --target or as the nominal part's mu at code 8 (--nominal, a command.log
of the same bench). The fractional code is where the part's mu crosses the target, interpolated
linearly between codes; the picked code is the nearest whole code.
"""

import argparse
import glob
import os
import re
import sys

import numpy as np

CODES = 16
NOMINAL_CODE = 8
ENDS_MARGIN = 2
LINE = re.compile(r"^mu30_code(\d+) = ([-+0-9.eE]+)$")


def read_mu(path):
    """mu at 30 C of codes 0 to 15 from one command.log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                code = int(match.group(1))
                if code in values or not 0 <= code < CODES:
                    raise ValueError(f"{path}: code {code} printed twice or out of range")
                values[code] = float(match.group(2))
    if sorted(values) != list(range(CODES)):
        raise ValueError(f"{path}: {CODES - len(values)} codes missing")
    mu = np.array([values[code] for code in range(CODES)])
    if not np.all(np.isfinite(mu)) or np.any(np.diff(mu) >= 0):
        raise ValueError(f"{path}: mu must fall from code to code")
    return mu


def fractional_code(mu, target):
    """Where mu, falling with the code, crosses target; beyond the ends by the end step's slope."""
    mu = np.asarray(mu, dtype=float)
    if target >= mu[0]:
        return (mu[0] - target) / (mu[0] - mu[1])
    if target <= mu[-1]:
        return CODES - 1 + (mu[-1] - target) / (mu[-2] - mu[-1])
    above = int(np.nonzero(mu > target)[0][-1])
    return above + (mu[above] - target) / (mu[above] - mu[above + 1])


def picked_code(mu, target):
    """The code whose mu is nearest target, the lower of two equally near."""
    return int(np.argmin(np.abs(np.asarray(mu) - target)))


def corner_rows(run, target):
    paths = sorted(glob.glob(os.path.join(run, "spec", "trim_range", "*", "command.log")))
    if not paths:
        raise ValueError(f"{run}: no parts")
    picks = [(os.path.basename(os.path.dirname(path)), picked_code(read_mu(path), target),
              fractional_code(read_mu(path), target)) for path in paths]
    return picks


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="make trim-range run folders, one a corner")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--target", type=float, help="mu that reads 30.00 C")
    source.add_argument("--nominal", help="command.log of the nominal part at the typical corner")
    args = parser.parse_args()
    target = args.target if args.target is not None else read_mu(args.nominal)[NOMINAL_CODE]

    print(f"target mu {target:.6f}")
    print("| Corner | Parts | Codes picked | Fractional codes | Within two codes of an end |")
    print("|---|---|---|---|---|")
    for run in args.runs:
        picks = corner_rows(run, target)
        codes = [code for _, code, _ in picks]
        fractions = [fraction for _, _, fraction in picks]
        near = [name for name, code, _ in picks if code < ENDS_MARGIN or code > CODES - 1 - ENDS_MARGIN]
        print(f"| {os.path.basename(run.rstrip('/'))} | {len(picks)} | {min(codes)} to {max(codes)} | "
              f"{min(fractions):.2f} to {max(fractions):.2f} | {', '.join(near) if near else 'none'} |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"trim_range_table: {error}", file=sys.stderr)
        sys.exit(1)
