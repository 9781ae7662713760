"""Reads the parts that make accuracy stored and runs their trim and read-out again in the model,
with the present read-out and, with --shape-from-mean, some of their figures replaced.

--shape-from-mean: each part keeps its own integrator figures at 30 C only, and takes its figures
at the other temperatures from the corner's mean temperature shape (the mean over the parts of
each figure, less that mean at 30 C). This is what an accuracy run with one integrator
temperature a part would give; the error_c of each part is printed against its own.
"""

import argparse
import glob
import json
import os
import sys
from multiprocessing import Pool

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from mastif_model.accuracy import FIXED_READOUT, accuracy  # noqa: E402
from mastif_model.batch import INTEGRATOR_NAMES  # noqa: E402
from mastif_model.figures import FrontEndFigures, IntegratorFigures  # noqa: E402

REFERENCE_C = 30.0


def load_part(path):
    """front end, integrator table (dict of lists, with temperatures_c) and weights of one part."""
    with open(path) as handle:
        try:
            part = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a part file ({error})") from None
    try:
        front_end = FrontEndFigures(part["temperatures_c"], part["vbe"], part["dvbe"])
        table = part["integrator"]
        names = [name for name in table if name != "temperatures_c"]
        IntegratorFigures(table["temperatures_c"], **{name: table[name] for name in names})
        weights = np.asarray(part["weights"], dtype=float)
    except KeyError as error:
        raise ValueError(f"{path}: no {error} in the part file") from None
    return front_end, table, weights


def figures_of(table):
    names = [name for name in table if name != "temperatures_c"]
    return IntegratorFigures(table["temperatures_c"], **{name: table[name] for name in names})


def shape_from_mean(tables):
    """Each table's 30 C values carried to the other temperatures by the mean shape of all tables."""
    if not tables:
        raise ValueError("no integrator tables")
    temperatures = list(tables[0]["temperatures_c"])
    if REFERENCE_C not in temperatures:
        raise ValueError(f"the integrator tables have no figures at {REFERENCE_C} C")
    reference = temperatures.index(REFERENCE_C)
    names = [name for name in tables[0] if name != "temperatures_c"]
    for table in tables:
        if list(table["temperatures_c"]) != temperatures or sorted(table) != sorted(tables[0]):
            raise ValueError("the integrator tables differ in their temperatures or figures")
        unknown = set(names) - set(INTEGRATOR_NAMES)
        if unknown:
            raise ValueError(f"unknown integrator figures: {', '.join(sorted(unknown))}")
    mean = {name: np.mean([table[name] for table in tables], axis=0) for name in names}
    return [dict(temperatures_c=temperatures,
                 **{name: list(table[name][reference] + mean[name] - mean[name][reference])
                    for name in names})
            for table in tables]


def error_c(args):
    front_end, table, weights = args
    return abs(accuracy(front_end, figures_of(table), FIXED_READOUT, weights)["peak_c"])


def mean_3sigma(values):
    values = np.asarray(values, dtype=float)
    return values.mean() + 3 * values.std(ddof=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="make accuracy run folders, one a corner")
    parser.add_argument("--shape-from-mean", action="store_true")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    for run in args.runs:
        paths = sorted(glob.glob(os.path.join(run, "spec", "accuracy", "*", "part.json")))
        if not paths:
            raise ValueError(f"{run}: no part files")
        parts = [load_part(path) for path in paths]
        if not args.shape_from_mean:
            with Pool(args.j) as pool:
                own = np.array(pool.map(error_c, parts))
            for path, value in zip(paths, own):
                print(f"{os.path.basename(os.path.dirname(path))} error_c {value:.4f}")
            print(f"{run}: {len(parts)} parts, mean {own.mean():.3f} C, sigma {own.std(ddof=1):.3f} C, "
                  f"mean + 3 sigma {mean_3sigma(own):.3f} C, largest {own.max():.3f} C")
            continue
        own_tables = [table for _, table, _ in parts]
        shaped = shape_from_mean(own_tables)
        jobs = [(f, t, w) for f, t, w in parts] + [(f, t, w) for (f, _, w), t in zip(parts, shaped)]
        with Pool(args.j) as pool:
            errors = pool.map(error_c, jobs)
        own, cut = np.array(errors[:len(parts)]), np.array(errors[len(parts):])
        for path, a, b in zip(paths, own, cut):
            print(f"{os.path.basename(os.path.dirname(path))} own {a:.4f} cut {b:.4f} moved {b - a:+.4f}")
        print(f"{run}: {len(parts)} parts, mean + 3 sigma own {mean_3sigma(own):.3f} C, cut "
              f"{mean_3sigma(cut):.3f} C, largest move {np.max(np.abs(cut - own)):.3f} C")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"accuracy_parts: {error}", file=sys.stderr)
        sys.exit(1)
