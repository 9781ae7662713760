"""Trim code of one part at 30 C, from its front end alone, and mu at 30 C in every code."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frontend_op import frontend_circuit, kit_resistor  # noqa: E402
from mastif_model.accuracy import TRIM_TEMPERATURE_C  # noqa: E402
from mastif_model.batch import CYCLES, corrected_mu, run_conversions  # noqa: E402
from mastif_model.figures import TRIM_CODES  # noqa: E402
from mastif_model.loop import DEM_STATES  # noqa: E402
from mastif_model.spice import run_ngspice  # noqa: E402

# mu is residue-corrected with an ideal integrator, which stands for the mean of the trim
# conversions at each code (doc/trim.rst).


def operating_deck(header, netlist, vdd, output):
    """The front end at 30 C in every trim code and DEM state."""
    lines = frontend_circuit("* Mastif front end at 30 C over trim code and DEM state", header, netlist)
    nodes = [f"t{bit}" for bit in range(4)] + [f"s{unit}" for unit in range(6)] + ["sw"]
    for node in nodes:
        lines.append(f"v{node} {node}_source 0 0")
        lines.append(kit_resistor(node, f"{node}_source", node))
    lines += [".control", "set num_threads=1", f"option temp={TRIM_TEMPERATURE_C}"]
    for code in range(TRIM_CODES):
        for bit in range(4):
            lines.append(f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        for state in range(DEM_STATES):
            role, pointer = divmod(state, 6)
            small, large = ("eb", "ea") if role else ("ea", "eb")
            lines.append(f"alter vsw dc = {vdd * role}")
            for unit in range(6):
                lines.append(f"alter vs{unit} dc = {vdd if unit == pointer else 0}")
            lines += [
                "op",
                f"let vbe = v({small})",
                f"let dvbe = v({large}) - v({small})",
                f'echo "point {code} {state} $&vbe $&dvbe" >> {output}',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text):
    """vbe and dvbe as (codes, states) arrays from the deck's printout."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "point":
            raise ValueError(f"line not understood: {line!r}")
        code, state = int(words[1]), int(words[2])
        if (code, state) in values:
            raise ValueError(f"code {code}, state {state} printed twice")
        values[code, state] = float(words[3]), float(words[4])
    missing = [(code, state) for code in range(TRIM_CODES) for state in range(DEM_STATES)
               if (code, state) not in values]
    if missing:
        raise ValueError(f"{len(missing)} code and state pairs not printed")
    points = np.array([[values[code, state] for state in range(DEM_STATES)] for code in range(TRIM_CODES)])
    return points[..., 0], points[..., 1]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck = os.path.join(work, "trim_range.sp")
    output = os.path.join(work, "trim_range.txt")
    if os.path.exists(output):
        os.remove(output)
    with open(deck, "w") as handle:
        handle.write(operating_deck(header, netlist, vdd, output))
    run_ngspice(deck, os.path.join(work, "trim_range.log"), timeout_s=600)
    with open(output) as handle:
        vbe, dvbe = read_points(handle.read())

    counts, outputs = run_conversions(vbe, dvbe, CYCLES)
    mu = corrected_mu(counts, outputs, vbe, dvbe, CYCLES)
    if np.any(np.diff(mu) >= 0):
        raise ValueError(f"mu at 30 C does not fall from code to code: {np.round(mu, 6).tolist()}")
    for code, value in enumerate(mu):
        print(f"mu30_code{code} = {value:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        sys.exit(1)
