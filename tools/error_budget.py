#!/usr/bin/env python3
"""Error budget of the inaccuracy row, from the parts that make accuracy stored."""

import argparse
import glob
import os
import sys
from multiprocessing import Pool

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, "..", "model"), HERE]

from accuracy_parts import figures_of, load_part, mean_3sigma  # noqa: E402
from mastif_model.accuracy import (FIXED_READOUT, TRIM_TEMPERATURE_C, accuracy,  # noqa: E402
                                   conversion_mu, error_curve, reading)
from mastif_model.figures import TRIM_CODES, FrontEndFigures  # noqa: E402

QUANTIZATION = "quantization"
INTEGRATOR = "integrator"
TRIM_RESIDUE = "trim residue"
MISMATCH = "mismatch tilt"
CURVATURE = "curvature"
SPREAD = "integrator spread"
# Taken off in this order, the running figure after the first three is the curvature that the
# fixed cubic leaves on each part, and after the fourth the curvature of the nominal part.
TERMS = (QUANTIZATION, INTEGRATOR, TRIM_RESIDUE, MISMATCH, CURVATURE)
NOMINAL = frozenset((QUANTIZATION, INTEGRATOR, TRIM_RESIDUE, MISMATCH))


def read_corner(run):
    """Parts (front end, integrator table, weights) of one run folder."""
    paths = sorted(glob.glob(os.path.join(run, "spec", "accuracy", "*", "part.json")))
    if not paths:
        raise ValueError(f"{run}: no part files")
    return [load_part(path) for path in paths]


def mean_front_end(front_ends):
    """The parts' VBE and dVBE averaged code by code, temperature by temperature and state by
    state, which stands for the corner's part without mismatch."""
    if not front_ends:
        raise ValueError("no front ends to average")
    temperatures = front_ends[0].temperatures_c
    for front_end in front_ends:
        if not np.array_equal(front_end.temperatures_c, temperatures):
            raise ValueError("the front ends differ in their temperatures")
    return FrontEndFigures(temperatures, np.mean([f.vbe for f in front_ends], axis=0),
                           np.mean([f.dvbe for f in front_ends], axis=0))


def mean_integrator(tables, weights):
    """The parts' integrator figures and capacitor weights averaged, the corner's own integrator
    without mismatch."""
    if not tables or len(weights) != len(tables):
        raise ValueError("one integrator table and one set of weights a part are needed")
    temperatures = list(tables[0]["temperatures_c"])
    for table in tables:
        if list(table["temperatures_c"]) != temperatures or sorted(table) != sorted(tables[0]):
            raise ValueError("the integrator tables differ in their temperatures or figures")
    names = [name for name in tables[0] if name != "temperatures_c"]
    table = dict(temperatures_c=temperatures,
                 **{name: list(np.mean([table[name] for table in tables], axis=0))
                    for name in names})
    figures_of(table)
    return table, np.mean(np.asarray(weights, dtype=float), axis=0)


def scaled_integrator(table, weights, mean_table, mean_weights, scale):
    """A part's integrator table and weights with their distance from the corner's mean ones
    scaled."""
    if not (np.isfinite(scale) and scale >= 0):
        raise ValueError(f"scale {scale} must be finite and not negative")
    if sorted(table) != sorted(mean_table) or list(table["temperatures_c"]) != list(
            mean_table["temperatures_c"]):
        raise ValueError("the integrator table differs from the mean one in its figures")
    scaled = dict(temperatures_c=list(table["temperatures_c"]))
    for name in table:
        if name != "temperatures_c":
            own, mean = np.asarray(table[name], dtype=float), np.asarray(mean_table[name], dtype=float)
            scaled[name] = list(mean + scale * (own - mean))
    weights = np.asarray(weights, dtype=float)
    return scaled, mean_weights + scale * (weights - mean_weights)


def exact_trim(front_end, integrator=None, weights=None, readout=FIXED_READOUT):
    """The front end at the continuous code whose reading at 30 C is the trim reading, the
    unrounded offset that takes out what is left, and that code.

    VBE and dVBE are interpolated linearly between the two codes around it. A part whose
    readings do not reach the trim reading keeps the end code, and the offset takes the rest.
    """
    codes = np.arange(TRIM_CODES)
    mu = conversion_mu(front_end, np.full(TRIM_CODES, TRIM_TEMPERATURE_C), codes, integrator,
                       weights, residue=True)
    readings = reading(mu, readout)
    steps = np.diff(readings)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise ValueError("the readings at 30 C do not move one way with the code")
    if steps[0] < 0:
        position = float(np.interp(readout.trim_reading_c, readings[::-1], codes[::-1]))
    else:
        position = float(np.interp(readout.trim_reading_c, readings, codes))

    lower = min(int(np.floor(position)), TRIM_CODES - 2)
    fraction = position - lower
    vbe = front_end.vbe[lower] + fraction * (front_end.vbe[lower + 1] - front_end.vbe[lower])
    dvbe = front_end.dvbe[lower] + fraction * (front_end.dvbe[lower + 1] - front_end.dvbe[lower])
    shape = front_end.vbe.shape
    trimmed = FrontEndFigures(front_end.temperatures_c, np.broadcast_to(vbe, shape),
                              np.broadcast_to(dvbe, shape))

    mu = conversion_mu(trimmed, TRIM_TEMPERATURE_C, 0, integrator, weights, residue=True)
    offset = readout.trim_reading_c - float(reading(mu[0], readout))
    return trimmed, offset, position


def trimmed_errors(front_end, integrator=None, weights=None, exact=False, residue=False,
                   readout=FIXED_READOUT, temperatures_c=None):
    """Error after trim over the grid, with the model's trim (code, then a rounded offset) or the
    exact one."""
    if not exact:
        return accuracy(front_end, integrator, readout, weights, temperatures_c, residue)["errors_c"]
    trimmed, offset, _ = exact_trim(front_end, integrator, weights, readout)
    return error_curve(trimmed, 0, integrator, readout, weights, temperatures_c, residue,
                       offset)[1]


def configuration_errors(job):
    """Errors of one part with the terms in removed switched off (curvature excepted).

    corner holds the corner's mean front end, integrator table and weights.
    """
    front_end, table, weights, corner, removed, readout, temperatures = job
    if CURVATURE in removed:
        raise ValueError("curvature is taken off by subtracting the nominal curve")
    if MISMATCH in removed:
        front_end = corner[0]
    if SPREAD in removed:
        table, weights = corner[1], corner[2]
    integrator = figures_of(table)
    if INTEGRATOR in removed:
        integrator, weights = None, None
    return trimmed_errors(front_end, integrator, weights, TRIM_RESIDUE in removed,
                          QUANTIZATION in removed, readout, temperatures)


def removed_sets():
    """Every set of terms that the table needs, alone and in order."""
    sets = [frozenset()]
    sets += [frozenset((term,)) for term in TERMS]
    sets += [frozenset(TERMS[:count]) for count in range(2, len(TERMS) + 1)]
    sets += [frozenset((SPREAD,))]
    return list(dict.fromkeys(sets))


def part_errors(curves, nominal, removed):
    """A part's errors with the terms removed, from its curves without curvature."""
    if CURVATURE in removed:
        return curves[removed - {CURVATURE}] - nominal
    return curves[removed]


def peak_magnitude(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty row of finite values")
    return float(np.max(np.abs(errors)))


def budget(curves, nominal):
    """Mean + 3 sigma of the peak |error| over the parts for each set of removed terms.

    curves holds, for each part, its errors for each set of removed terms without curvature, and
    nominal is the nominal part's curve, which curvature is taken as.
    """
    if len(curves) < 2:
        raise ValueError("mean + 3 sigma needs at least two parts")
    figures = {}
    for removed in removed_sets():
        peaks = [peak_magnitude(part_errors(part, nominal, removed)) for part in curves]
        figures[removed] = mean_3sigma(peaks)
    return figures


def table_rows(figures):
    """Term, figure with it removed alone, its fall, figure with it and those above removed, fall."""
    full = figures[frozenset()]
    rows = [("none", full, 0.0, full, 0.0)]
    running = full
    for count, term in enumerate(TERMS, start=1):
        alone = figures[frozenset((term,))]
        cumulative = figures[frozenset(TERMS[:count])]
        rows.append((term, alone, full - alone, cumulative, running - cumulative))
        running = cumulative
    return rows


def corner_jobs(parts, readout, temperatures, scales=()):
    """Jobs of every part and set of removed terms, keyed by part and set, of every part and
    scale of the integrator spread, and of the nominal part, with an ideal integrator and with
    the corner's mean one."""
    front_ends, tables, weights = zip(*parts)
    corner = (mean_front_end(front_ends),) + mean_integrator(tables, weights)
    needed = [removed for removed in removed_sets() if CURVATURE not in removed and removed != NOMINAL]
    jobs = {(part, removed): (configuration_errors,
                              (front_end, table, own, corner, removed, readout, temperatures))
            for part, (front_end, table, own) in enumerate(parts) for removed in needed}
    jobs.update({(part, ("spread", scale)):
                 (scaled_errors, (front_end, table, own, corner, scale, readout, temperatures))
                 for part, (front_end, table, own) in enumerate(parts) for scale in scales})
    jobs["nominal"] = (nominal_errors, (corner[0], None, None, True, True, readout, temperatures))
    jobs["nominal with integrator"] = (nominal_errors, (corner[0], figures_of(corner[1]), corner[2],
                                                        True, True, readout, temperatures))
    return needed, jobs


def scaled_errors(job):
    """Errors of one part, as the model trims it, with its integrator spread scaled."""
    front_end, table, weights, corner, scale, readout, temperatures = job
    table, weights = scaled_integrator(table, weights, corner[1], corner[2], scale)
    return trimmed_errors(front_end, figures_of(table), weights, readout=readout,
                          temperatures_c=temperatures)


def nominal_errors(job):
    front_end, integrator, weights, exact, residue, readout, temperatures = job
    return trimmed_errors(front_end, integrator, weights, exact, residue, readout, temperatures)


def run_job(job):
    function, arguments = job
    return function(arguments)


def span(errors):
    return f"{errors.min():+.3f} to {errors.max():+.3f} C"


def report(run, count, figures, nominal, with_integrator, scaled):
    print(f"{run}: {count} parts, mean + 3 sigma of the peak |error| after trim (C)")
    print(f"  {'term':<14} {'removed alone':>14} {'fall':>7} {'removed in order':>17} {'fall':>7}")
    for term, alone, fall, cumulative, running_fall in table_rows(figures):
        print(f"  {term:<14} {alone:>14.3f} {fall:>7.3f} {cumulative:>17.3f} {running_fall:>7.3f}")
    spread = figures[frozenset((SPREAD,))]
    print(f"  {SPREAD} (each part's integrator against the corner's mean one) removed alone: "
          f"{spread:.3f}, fall {figures[frozenset()] - spread:.3f}")
    for scale, figure in scaled.items():
        print(f"  {SPREAD} scaled by {scale:g}: {figure:.3f}")
    on_parts = figures[frozenset((QUANTIZATION, INTEGRATOR, TRIM_RESIDUE))]
    print(f"  curvature on the parts (own front end, everything else ideal): {on_parts:.3f}")
    print(f"  nominal-part curvature (mean of the front ends, exact trim, residue-corrected): "
          f"{span(nominal)} with an ideal integrator, {span(with_integrator)} with the corner's "
          "mean integrator")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="make accuracy run folders, one a corner")
    parser.add_argument("--nominal", help="part.json of a part without mismatch, whose "
                        "curvature is printed too")
    parser.add_argument("--spread-scale", type=float, nargs="*", default=[],
                        help="also print the whole figure with every part's integrator figures "
                        "and weights moved from the corner's mean ones by these fractions of "
                        "their own distance")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()

    jobs = {}
    corners = []
    for run in args.runs:
        parts = read_corner(run)
        needed, corner = corner_jobs(parts, FIXED_READOUT, None, args.spread_scale)
        corners.append((run, len(parts), needed))
        jobs.update({(run, key): job for key, job in corner.items()})
    if args.nominal:
        front_end, table, weights = load_part(args.nominal)
        jobs["ideal"] = (nominal_errors, (front_end, None, None, True, True, FIXED_READOUT, None))
        jobs["own"] = (nominal_errors, (front_end, figures_of(table), weights, False, True,
                                        FIXED_READOUT, None))
    with Pool(args.j) as pool:
        results = dict(zip(jobs, pool.map(run_job, jobs.values())))

    for run, count, needed in corners:
        nominal = results[run, "nominal"]
        curves = []
        for part in range(count):
            curves.append({removed: results[run, (part, removed)] for removed in needed})
            curves[-1][NOMINAL] = nominal
        scaled = {scale: mean_3sigma([peak_magnitude(results[run, (part, ("spread", scale))])
                                      for part in range(count)])
                  for scale in args.spread_scale}
        report(run, count, budget(curves, nominal), nominal, results[run, "nominal with integrator"],
               scaled)
    print("The terms do not add linearly. The fall with a term removed alone differs from its "
          "fall in order, and neither column sums to the whole figure.")
    if args.nominal:
        print(f"{args.nominal}: curvature {span(results['ideal'])} with an ideal integrator and an "
              f"exact trim, {span(results['own'])} with its own integrator and the model's trim "
              "(residue-corrected)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error_budget: {error}", file=sys.stderr)
        sys.exit(1)
