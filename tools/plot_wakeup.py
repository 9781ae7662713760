#!/usr/bin/env python3
"""Plots the wake-up of a wakeup bench run: en, the bias gate vpb, bias_ok, the reset and gck."""

import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from mastif_model.spice import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the wakeup bench (holds wakeup.data)")
    parser.add_argument("--title", required=True, help="the run, named in the title")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args()

    # columns as benches/wakeup.sp writes them
    time, (enable, vpb, bias_ok, reset, gck) = read_wrdata(os.path.join(arguments.run, "wakeup.data"), 5)
    microseconds = time * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 2]})
    top.plot(microseconds, vpb, color="tab:blue")
    top.set_ylabel("vpb (V)")
    top.grid(alpha=0.3)
    for offset, (name, wave) in enumerate([("en", enable), ("bias_ok", bias_ok), ("int_rst", reset),
                                           ("gck", gck)]):
        bottom.plot(microseconds, wave / max(wave.max(), 1e-9) * 0.8 + 1.1 * (3 - offset),
                    linewidth=0.7, label=name)
    bottom.set_yticks([1.1 * (3 - offset) + 0.4 for offset in range(4)])
    bottom.set_yticklabels(["en", "bias_ok", "int_rst", "gck"])
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(textwrap.fill(arguments.title, 80), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
