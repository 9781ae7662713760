#!/usr/bin/env python3
"""Plots the integrator output and the bitstream of a conversion bench run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from mastif_model import read_cycles  # noqa: E402
from mastif_model.spice import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the conversion bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", required=True, help="the run, named in the title")
    args = parser.parse_args()

    # columns as benches/conversion.py writes them: gck, bs_ctrl, int_rst, output, strobe, sel0..5,
    # swap, then clk and the output pins
    time, (gck, bs, int_rst, output, _strobe, *rest) = read_wrdata(os.path.join(args.run, "conversion.data"), 28)
    dem = rest[:7]
    bits, outputs, resets, selects = read_cycles(time, gck, bs, int_rst, output, args.vdd, logic=dem)
    first = next(i for i in range(1, len(resets)) if resets[i - 1] and not resets[i])
    cycles = range(len(bits) - first)
    state = [6 * row[6] + int(row[:6].argmax()) for row in selects[first:]]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1, 1.5]})
    top.step(cycles, 1e3 * outputs[first:], where="post", color="tab:blue")
    top.set_ylabel("outp - outn (mV)")
    top.grid(alpha=0.3)
    middle.step(cycles, bits[first:], where="post", color="tab:red")
    middle.set_ylabel("bs")
    middle.set_yticks([0, 1])
    bottom.step(cycles, state, where="post", color="tab:green")
    bottom.set_ylabel("DEM state")
    bottom.set_yticks([0, 6, 11])
    bottom.set_xlabel("integrating cycle")
    figure.suptitle(f"{args.title}: whole circuit, extracted core, {len(bits) - first} cycles, "
                    f"density {bits[first:].mean():.3f}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
