#!/usr/bin/env python3
"""Plots the error after trim of every sample of accuracy runs, one panel a corner."""

import argparse
import glob
import os
import textwrap

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_C = 1.5


def read_curve(path):
    """Temperatures and errors (C) of an error_curve.txt that benches/accuracy.py writes."""
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns, temperature and error")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: temperatures must rise and every value be finite")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of signoff sim, one a corner "
                        "(their spec/accuracy/CORNER_sample_N/error_curve.txt are read)")
    parser.add_argument("--title", required=True, help="the run, named in the title")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.runs), figsize=(3.2 * len(arguments.runs), 3.2),
                                sharey=True, squeeze=False)
    for axis, run in zip(axes[0], arguments.runs):
        paths = sorted(glob.glob(os.path.join(run, "spec", "accuracy", "*_sample_*", "error_curve.txt")))
        if not paths:
            raise SystemExit(f"plot_accuracy: no error curves under {run}")
        corner = os.path.basename(os.path.dirname(paths[0])).rsplit("_sample_", 1)[0]
        for path in paths:
            temperatures, errors = read_curve(path)
            axis.plot(temperatures, errors, linewidth=0.4, alpha=0.6)
        for limit in (-LIMIT_C, LIMIT_C):
            axis.axhline(limit, color="black", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, {len(paths)} samples", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("error after trim at 30 C (C)")
    figure.suptitle(textwrap.fill(arguments.title, 45 * len(arguments.runs)), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
