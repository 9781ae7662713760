"""Accuracy of one part: its front end and integrator on transistors, then trim and read-out in the model."""

import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frontend_op import frontend_circuit, kit_resistor  # noqa: E402
from integrator import integrator_figures  # noqa: E402
from mastif_model.accuracy import FIXED_LINE, accuracy  # noqa: E402
from mastif_model.figures import NOMINAL_CODE, TRIM_CODES, FrontEndFigures, IntegratorFigures  # noqa: E402
from mastif_model.loop import DEM_STATES  # noqa: E402
from mastif_model.spice import run_ngspice  # noqa: E402

SWEEP_C = (-40, 100, 35)
TEMPERATURES_C = tuple(range(SWEEP_C[0], SWEEP_C[1] + 1, SWEEP_C[2]))
INTEGRATOR_TEMPERATURES_C = (-40, 30, 100)

# Short integrator runs of sixteen cycles, with the first seed from this one that holds every kind
# of cycle after every kind at least three times. trtol = 7 and 10 ns steps move the gains by up to
# 0.015 % at slow_cold, 0.035 % at typical and 0.054 % at fast_hot against trtol = 1 and 2 ns steps,
# for 40 % of the time (doc/accuracy.rst).
INTEGRATOR_CYCLES = 16
INTEGRATOR_SEED = 20261222
INTEGRATOR_STEP_NS = 10
INTEGRATOR_TRTOL = 7


def sweep_deck(header, netlist, vdd, output):
    """The front end at its operating point in every trim code and DEM state, swept over temperature.

    The figures go to a file of their own, because ngspice's notes on stderr can land in the middle
    of a line of its stdout.
    """
    lines = frontend_circuit("* Mastif front end over temperature, trim code and DEM state", header, netlist)
    nodes = [f"t{bit}" for bit in range(4)] + [f"s{unit}" for unit in range(6)] + ["sw"]
    for node in nodes:
        lines.append(f"v{node} {node}_source 0 0")
        lines.append(kit_resistor(node, f"{node}_source", node))
    lines += [".control", "set num_threads=1"]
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
                f"dc temp {SWEEP_C[0]} {SWEEP_C[1]} {SWEEP_C[2]}",
                f"let vbe = v({small})",
                f"let dvbe = v({large}) - v({small})",
                f'echo "sweep {code} {state} vbe $&vbe" >> {output}',
                f'echo "sweep {code} {state} dvbe $&dvbe" >> {output}',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text):
    """vbe and dvbe, each (codes, temperatures, states), from the sweep deck's printout."""
    values = {}
    for quoted in re.findall(r'"(sweep\b[^"\n]*)"', text):
        line = quoted
        words = quoted.split()
        if len(words) != 4 + len(TEMPERATURES_C):
            raise ValueError(f"sweep line not understood: {line!r}")
        code, state, kind = int(words[1]), int(words[2]), words[3]
        if kind not in ("vbe", "dvbe") or not (0 <= code < TRIM_CODES and 0 <= state < DEM_STATES):
            raise ValueError(f"sweep line not understood: {line!r}")
        if (kind, code, state) in values:
            raise ValueError(f"sweep printed {kind} of code {code}, state {state} twice")
        values[kind, code, state] = [float(word) for word in words[4:]]
    arrays = {}
    for kind in ("vbe", "dvbe"):
        missing = [(code, state) for code in range(TRIM_CODES) for state in range(DEM_STATES)
                   if (kind, code, state) not in values]
        if missing:
            raise ValueError(f"sweep printed no {kind} for {len(missing)} code and state pairs")
        array = np.array([[values[kind, code, state] for state in range(DEM_STATES)]
                          for code in range(TRIM_CODES)])
        arrays[kind] = array.transpose(0, 2, 1)
    return arrays["vbe"], arrays["dvbe"]


def front_end_sweep(header, netlist, work, vdd):
    deck = os.path.join(work, "sweep.sp")
    output = os.path.join(work, "sweep.txt")
    if os.path.exists(output):
        os.remove(output)
    with open(deck, "w") as handle:
        handle.write(sweep_deck(header, netlist, vdd, output))
    run_ngspice(deck, os.path.join(work, "sweep.log"), timeout_s=600)
    with open(output) as handle:
        vbe, dvbe = read_sweep(handle.read())
    return FrontEndFigures(TEMPERATURES_C, vbe, dvbe)


def integrator_over_temperature(header, netlist, work, vdd, front_end):
    """Integrator figures at -40, 30 and 100 C, each normalised to the front end at that temperature,
    and the sampling capacitors' weights."""
    figures, weights = {}, None
    for temperature in INTEGRATOR_TEMPERATURES_C:
        index = TEMPERATURES_C.index(temperature)
        vbe = front_end.vbe[NOMINAL_CODE, index]
        dvbe = front_end.dvbe[NOMINAL_CODE, index]
        fitted, summary = integrator_figures(
            header, netlist, work, vdd, vbe, dvbe, cycles=INTEGRATOR_CYCLES, seed=INTEGRATOR_SEED,
            name=f"integrator_{temperature}", temperature_c=temperature,
            max_step_ns=INTEGRATOR_STEP_NS, trtol=INTEGRATOR_TRTOL, capacitors=True)
        if weights is not None and not np.allclose(weights, summary["weights"], rtol=0, atol=1e-9):
            raise ValueError("the sampling capacitors differ between the integrator runs")
        weights = summary["weights"]
        for name, value in fitted.items():
            figures.setdefault(name, []).append(value)
    return IntegratorFigures(INTEGRATOR_TEMPERATURES_C, **figures), figures, weights


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    front_end = front_end_sweep(header, netlist, work, vdd)
    integrator, table, weights = integrator_over_temperature(header, netlist, work, vdd, front_end)
    for name, values in table.items():
        for temperature, value in zip(INTEGRATOR_TEMPERATURES_C, values):
            print(f"{name}_{temperature}c = {value:.6f}".replace("_-", "_m"))
    print(f"capacitor_weight_spread = {np.ptp(weights):.6f}")

    part = dict(temperatures_c=list(TEMPERATURES_C), vbe=front_end.vbe.tolist(), dvbe=front_end.dvbe.tolist(),
                integrator=dict(temperatures_c=list(INTEGRATOR_TEMPERATURES_C), **table),
                weights=weights.tolist())
    with open(os.path.join(work, "part.json"), "w") as handle:
        json.dump(part, handle)

    result = accuracy(front_end, integrator, FIXED_LINE, weights)
    errors = result["errors_c"]
    print(f"trim_code = {result['code']}")
    print(f"error_min_c = {errors.min():.4f}")
    print(f"error_max_c = {errors.max():.4f}")
    np.savetxt(os.path.join(work, "error_curve.txt"),
               np.column_stack([result["temperatures_c"], errors]), fmt="%.4f",
               header="temperature_c error_c")
    print(f"error_c = {abs(result['peak_c']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
