#!/usr/bin/env python3
"""Production trim of one corner in the model: conversions a code, a code change, the tester's temperature."""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from accuracy import front_end_sweep  # noqa: E402
from mastif_model.accuracy import FIXED_READOUT, TRIM_TEMPERATURE_C  # noqa: E402
from mastif_model.batch import CYCLES  # noqa: E402
from mastif_model.figures import NOMINAL_CODE  # noqa: E402
from mastif_model.trim import (changed_code_count, part_states, pick_rates, right_codes,  # noqa: E402
                               target_count, temperature_error_cost)
from noise import noise_figures  # noqa: E402

CONVERSIONS = (1, 2, 4, 8, 16, 32, 64, 128)
# stands for the long-run mean count of each code
REFERENCE_CONVERSIONS = 512
PARTS = 400
# parts spread evenly over four code steps of VBE, so that every position of the target between
# two codes and within a count is met
SPREAD_CODES = 4
REQUIRED_SHARE = 0.99
TESTER_ERRORS_C = (-0.5, -0.2, -0.1, 0.1, 0.2, 0.5)
COST_PARTS = 40
CHANGE_CYCLES = (0, 1024, 2048, 3072, 4096)


def code_step_v(front_end):
    """Mean change of VBE from one code to the next at 30 C (V), positive when VBE rises with code."""
    codes = np.arange(16)
    vbe, _ = front_end.at(np.full(codes.size, TRIM_TEMPERATURE_C), codes)
    return float(np.mean(np.diff(vbe.mean(axis=1))))


def fewest_conversions(rates, share=REQUIRED_SHARE, key="exact"):
    """The least number of conversions from which on every larger one keeps the code of `key` in
    at least `share` of parts, or None."""
    found = None
    for rate in sorted(rates, key=lambda rate: rate["conversions"], reverse=True):
        if rate[key] < share:
            break
        found = rate["conversions"]
    return found


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # noise of a cycle as the resolution row takes it, at the corner's own temperature
    noise = noise_figures(header, netlist, work, vdd)
    cycle_rms = max(noise["total_dvbe_cycle_rms"], noise["total_vbe_cycle_rms"])
    front_end = front_end_sweep(header, netlist, work, vdd)
    lsb_c = FIXED_READOUT.slope_c / CYCLES
    print(f"cycle_noise_uv = {cycle_rms * 1e6:.1f}")
    print(f"target_count = {target_count():.3f}")

    step = code_step_v(front_end)
    vbe, dvbe = part_states(front_end, TRIM_TEMPERATURE_C, [0.0])
    _, nominal_code, counts, exact = right_codes(vbe, dvbe)
    print(f"code_step_uv = {step * 1e6:.1f}")
    print(f"code_step_counts = {-np.mean(np.diff(counts[0])):.3f}")
    print(f"nominal_trim_code = {nominal_code[0]}")
    for code in range(len(counts[0])):
        print(f"nominal_code{code}_count = {counts[0, code]}")
        print(f"nominal_code{code}_exact_count = {exact[0, code]:.3f}")

    # parts around the nominal one
    offsets = (np.arange(PARTS) / PARTS - 0.5) * SPREAD_CODES * abs(step)
    vbe, dvbe = part_states(front_end, TRIM_TEMPERATURE_C, offsets)
    rates = pick_rates(vbe, dvbe, CONVERSIONS, cycle_rms, reference_conversions=REFERENCE_CONVERSIONS)
    for rate in rates:
        count = rate["conversions"]
        print(f"right_code_n{count}_pct = {100 * rate['exact']:.2f}")
        print(f"noiseless_count_code_n{count}_pct = {100 * rate['count']:.2f}")
        print(f"mean_count_code_n{count}_pct = {100 * rate['mean']:.2f}")
        print(f"extra_error_n{count}_max_c = {rate['extra_max'] * lsb_c:.4f}")
        print(f"extra_error_n{count}_p99_c = {rate['extra_p99'] * lsb_c:.4f}")
    for key, name in (("exact", "right_code"), ("count", "noiseless_count_code"), ("mean", "mean_count_code")):
        fewest = fewest_conversions(rates, key=key)
        print(f"conversions_99_pct_{name} = {fewest if fewest is not None else -1}")

    # a code change in the middle of a conversion
    vbe, dvbe = part_states(front_end, TRIM_TEMPERATURE_C, [0.0], [NOMINAL_CODE - 1, NOMINAL_CODE])
    for cycle in CHANGE_CYCLES:
        count = changed_code_count(vbe[0, 0], dvbe[0, 0], vbe[0, 1], dvbe[0, 1], cycle)
        print(f"count_code_change_at_{cycle} = {count}")

    # die temperature off 30 C during trim
    cost_offsets = (np.arange(COST_PARTS) / COST_PARTS - 0.5) * SPREAD_CODES * abs(step)
    mean, largest, smallest = temperature_error_cost(front_end, TESTER_ERRORS_C, cost_offsets)
    for error, average, high, low in zip(TESTER_ERRORS_C, mean, largest, smallest):
        name = f"{error:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p")
        print(f"tester_{name}_mean_change_c = {average:.4f}")
        print(f"tester_{name}_least_change_c = {low:.4f}")
        print(f"tester_{name}_most_change_c = {high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
