"""Resolution of one 4096-cycle conversion: .noise of the blocks, then the loop with that noise."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from accuracy import front_end_sweep  # noqa: E402
from mastif_model.accuracy import accuracy  # noqa: E402
from mastif_model.noise import resolution  # noqa: E402
from noise import noise_figures  # noqa: E402

TEMPERATURES_C = (-40.0, 30.0, 100.0)
REPEATS = 400


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The noise of a cycle is taken at the corner's own temperature and used across the range.
    noise = noise_figures(header, netlist, work, vdd)
    cycle_rms = max(noise["total_dvbe_cycle_rms"], noise["total_vbe_cycle_rms"])
    for name in ("total_dvbe_cycle_rms", "total_vbe_cycle_rms", "ota_rms", "frontend_dvbe_cycle_rms",
                 "top_switch_rms"):
        print(f"{name.replace('_rms', '_uv')} = {noise[name] * 1e6:.1f}")
    for kind in ("poly_bias", "switch", "pnp", "other"):
        print(f"frontend_{kind}_pct = {noise[f'frontend_dvbe_cycle_{kind}_pct']:.2f}")

    front_end = front_end_sweep(header, netlist, work, vdd)
    quiet = resolution(front_end, 0.0, TEMPERATURES_C, repeats=REPEATS)
    noisy = resolution(front_end, cycle_rms, TEMPERATURES_C, repeats=REPEATS)
    print(f"quantization_rms_c = {quiet['worst_c']:.4f}")
    print(f"worst_temperature_c = {noisy['worst_temperature_c']:.0f}")
    print(f"rms_c = {noisy['worst_c']:.4f}")

    # this corner's front end alone, with an ideal integrator, trimmed and read as every part is
    alone = accuracy(front_end)
    print(f"frontend_trim_code = {alone['code']}")
    print(f"frontend_error_c = {abs(alone['peak_c']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"resolution: {error}", file=sys.stderr)
        sys.exit(1)
