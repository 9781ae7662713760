#!/usr/bin/env python3
"""Plots mu against temperature at trim code 8 for the nominal part of each corner."""

import argparse
import os
import sys
import textwrap

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from mastif_model.accuracy import FIXED_READOUT, conversion_mu, reading, temperature_grid  # noqa: E402
from mastif_model.figures import NOMINAL_CODE  # noqa: E402
from readout_line import read_part  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="+", help="CORNER=part.json, as the accuracy bench writes it")
    parser.add_argument("--title", required=True, help="the runs, named in the title")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()

    temperatures = temperature_grid(1.0)
    figure, (axis, below) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for item in arguments.parts:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise SystemExit(f"plot_mu: expected CORNER=part.json, got {item!r}")
        front_end, integrator = read_part(path)
        mu = conversion_mu(front_end, temperatures, NOMINAL_CODE, integrator, residue=True)
        axis.plot(temperatures, mu, label=corner)
        below.plot(temperatures, reading(mu, FIXED_READOUT) - temperatures, label=corner)
    axis.set_ylabel("mu at trim code 8")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    below.set_xlabel("temperature (C)")
    below.set_ylabel("reading - T,\nuntrimmed (C)")
    below.grid(alpha=0.3)
    figure.suptitle(textwrap.fill(arguments.title, 70), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
