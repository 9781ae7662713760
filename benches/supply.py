#!/usr/bin/env python3
"""Supply run: the reading at 1.7 and 1.9 V, at this corner's process and temperature.

The front end's VBE and dVBE in the twelve DEM states are taken at each supply from its operating
point (trim code 8), and the model turns each set into the reading of a 4096-cycle conversion
through the fixed read-out line. The change of the reading per volt is the figure.

In CI the integrator is ideal in both readings, so the figure is the front end's share alone.
With --integrator the bench also fits the integrator at each supply (a forced-bit run of the
transistors, trtol = 1) and feeds those figures to the model; that run is too long for CI and
is made by `make supply-integrator`.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from frontend_op import frontend_states  # noqa: E402
from integrator import integrator_figures  # noqa: E402
from mastif_model import residue_corrected_mu, temperature  # noqa: E402
from mastif_model.loop import LoopFigures, run_loop, steps_of_run  # noqa: E402

SUPPLIES_V = (1.7, 1.9)
CYCLES = 4096
INTEGRATOR_CYCLES = 32


def reading_c(figures, cycles=CYCLES):
    """Temperature read from one conversion of the model: residue-corrected mu, fixed line."""
    bits, outputs = run_loop(figures, cycles)
    dvbe_step, vbe_step = steps_of_run(bits, outputs)
    return temperature(residue_corrected_mu(bits, outputs[0], outputs[-1], dvbe_step + vbe_step))


def slope_c_per_v(readings):
    """Change of the reading per volt between the two supplies of {supply: reading}, signed."""
    if len(readings) != 2:
        raise ValueError(f"two supplies are needed, got {len(readings)}")
    (low, reading_low), (high, reading_high) = sorted(readings.items())
    if not all(np.isfinite([low, high, reading_low, reading_high])):
        raise ValueError("supplies and readings must be finite")
    if high - low < 0.01:
        raise ValueError(f"supplies {low} and {high} V are too close to take a slope")
    return (reading_high - reading_low) / (high - low)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--integrator", action="store_true",
                        help="fit the integrator at each supply too (outside CI)")
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]

    readings, readings_ideal = {}, {}
    for supply in SUPPLIES_V:
        tag = f"{supply:.1f}".replace(".", "v")
        vbe, dvbe = frontend_states(header, netlist, work, supply=supply, name=f"frontend_op_{tag}")
        print(f"vbe_mean_{tag} = {np.mean(vbe):.6f}")
        print(f"dvbe_mean_{tag} = {np.mean(dvbe):.7f}")
        readings_ideal[supply] = reading_c(LoopFigures(vbe=tuple(vbe), dvbe=tuple(dvbe)))
        print(f"reading_frontend_{tag}_c = {readings_ideal[supply]:.4f}")
        if arguments.integrator:
            gains, summary = integrator_figures(header, netlist, work, supply, vbe, dvbe,
                                                cycles=INTEGRATOR_CYCLES, name=f"integrator_{tag}",
                                                set_vdd=True)
            for name, value in gains.items():
                print(f"{name}_{tag} = {value:.6f}")
            print(f"fit_residual_uv_{tag} = {summary['residual'] * 1e6:.2f}")
            readings[supply] = reading_c(LoopFigures(vbe=tuple(vbe), dvbe=tuple(dvbe), **gains))
            print(f"reading_{tag}_c = {readings[supply]:.4f}")
    print(f"frontend_slope_c_per_v = {slope_c_per_v(readings_ideal):.4f}")
    slope = slope_c_per_v(readings if arguments.integrator else readings_ideal)
    print(f"slope_c_per_v = {slope:.4f}")
    print(f"sensitivity_c_per_v = {abs(slope):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
