"""Accuracy of one part: its front end and integrator on transistors, then trim and read-out in the model."""

import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frontend_op import ROOT, frontend_circuit, kit_resistor  # noqa: E402
from integrator import STDCELLS, Clock, balanced_bits, control_waves, fit_run, printed_weights  # noqa: E402
from mastif_model.accuracy import FIXED_READOUT, accuracy  # noqa: E402
from mastif_model.figures import NOMINAL_CODE, TRIM_CODES, FrontEndFigures, IntegratorFigures  # noqa: E402
from mastif_model.loop import DEM_STATES  # noqa: E402
from mastif_model.spice import printed_values, run_ngspice  # noqa: E402

SWEEP_C = (-40, 100, 35)
TEMPERATURES_C = tuple(range(SWEEP_C[0], SWEEP_C[1] + 1, SWEEP_C[2]))
INTEGRATOR_TEMPERATURES_C = (-40, 30, 100)

# Short integrator runs of sixteen cycles, with the first seed from this one that holds every kind
# of cycle after every kind at least three times. The first integrating cycle follows the reset
# cycle and is a few tenths of a millivolt off, so the fit leaves it out, which still leaves two of
# each kind (doc/accuracy.rst). trtol = 7 and 10 ns steps, and the clock starts at 0.5 us with one
# reset cycle.
INTEGRATOR_CYCLES = 16
INTEGRATOR_SEED = 20261222
INTEGRATOR_SKIP = 1
INTEGRATOR_LEAST = 2
INTEGRATOR_STEP_NS = 10
INTEGRATOR_TRTOL = 7
INTEGRATOR_START_US = 0.5
INTEGRATOR_RESET_CYCLES = 1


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


def pwl_vector(wave):
    """A PWL wave of (ns, level) pairs as the vector that alter takes."""
    return " ".join(f"{time * 1e-9:.6e} {level}" for time, level in wave)


def integrator_runs_deck(header, netlist, runs, vdd):
    """One deck for the forced-sequence runs of runs, (temperature, bits, data path) each.

    ngspice re-evaluates every device at a new option temp between two analyses, and alter loads
    each temperature's control waves, so the netlist is read and expanded once.
    """
    clock = Clock(start_us=INTEGRATOR_START_US, reset_cycles=INTEGRATOR_RESET_CYCLES)
    waves = [control_waves(bits, vdd, clock)[0] for _, bits, _ in runs]
    vsel = " ".join(f"vsel{index}" for index in range(16))
    lines = [
        "* Mastif integrator at several temperatures, bit sequence and DEM rotations from the bench",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT}/spice/frontend.spice",
        f".include {ROOT}/spice/modulator.spice",
        "vsup vdd 0 {vdd}",
        "xfront vdd 0 en trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 swap ea eb ibota vcm"
        " bias_ok frontend",
        f"xmod vdd 0 ea eb swap bs int_rst gck {vsel} ibota vcm cmp p1 modulator",
        "* next stage on cmp and p1, as in the macro",
        "xloadcmp cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1",
        "xloadp1 p1 0 0 vdd vdd p1_load sky130_fd_sc_hd__clkbuf_16",
        "* enable and trim code 8",
        kit_resistor("en", "vdd", "en"),
        kit_resistor("trim0", "0", "trim0"), kit_resistor("trim1", "0", "trim1"),
        kit_resistor("trim2", "0", "trim2"), kit_resistor("trim3", "vdd", "trim3"),
        "* 1 MHz clock through a kit buffer",
        f"vclk clk_source 0 pulse(0 {{vdd}} {INTEGRATOR_START_US}u 2n 2n 498n 1u)",
        kit_resistor("clk", "clk_source", "clk_in"),
        "xbclk clk_in 0 0 vdd vdd gck sky130_fd_sc_hd__buf_2",
        "* controller outputs, each through a kit resistor and a kit buffer as in the controller",
    ]
    for name, wave in waves[0].items():
        lines.append(f"v{name} {name}_source 0 pwl({pwl_vector(wave)})")
        lines.append(kit_resistor(name, f"{name}_source", f"{name}_in"))
        lines.append(f"xb{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        ".save v(gck) v(bs) v(int_rst) v(xmod.outp) v(xmod.outn)",
        f".options trtol={INTEGRATOR_TRTOL}",
        ".options klu",
        ".control",
        "set num_threads=1",
    ]
    loaded = waves[0]
    for (temperature, bits, data_path), wave in zip(runs, waves):
        stop_us = INTEGRATOR_START_US + INTEGRATOR_RESET_CYCLES + len(bits) + 0.1
        for name, points in wave.items():
            if points != loaded[name]:
                lines.append(f"alter @v{name}[pwl] = [ {pwl_vector(points)} ]")
        loaded = wave
        lines += [
            f"option temp={temperature}",
            f"tran 2n {stop_us:.3f}u 0 {INTEGRATOR_STEP_NS}n",
            "let diff = v(xmod.outp) - v(xmod.outn)",
            f"wrdata {data_path} v(gck) v(bs) v(int_rst) diff",
            f'echo "integrator_{temperature}_done = 1"'.replace("_-", "_m"),
        ]
    # sampling capacitors of each slice, p and n side, as this sample drew them
    for unit in range(16):
        for side, name in (("p", "xc1"), ("n", "xc2")):
            lines += [f"let cap_{side}{unit} = @c.xmod.xscnet.x{unit}.{name}.c1[capacitance]",
                      f'echo "cap_{side}{unit} = $&cap_{side}{unit}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def integrator_over_temperature(header, netlist, work, vdd, front_end):
    """Integrator figures at -40, 30 and 100 C, each normalised to the front end at that temperature,
    and the sampling capacitors' weights."""
    runs, steps = [], []
    for temperature in INTEGRATOR_TEMPERATURES_C:
        index = TEMPERATURES_C.index(temperature)
        vbe = front_end.vbe[NOMINAL_CODE, index]
        dvbe = front_end.dvbe[NOMINAL_CODE, index]
        bits = balanced_bits(vbe, dvbe, INTEGRATOR_CYCLES, INTEGRATOR_SEED)
        data = os.path.join(work, f"integrator_{temperature}.data")
        if os.path.exists(data):
            os.remove(data)
        runs.append((temperature, bits, data))
        steps.append((vbe, dvbe))
    deck = os.path.join(work, "integrator.sp")
    with open(deck, "w") as handle:
        handle.write(integrator_runs_deck(header, netlist, runs, vdd))
    text = run_ngspice(deck, os.path.join(work, "integrator.log"), timeout_s=1800)
    printed_values(text, [f"integrator_{temperature}_done".replace("_-", "_m")
                          for temperature in INTEGRATOR_TEMPERATURES_C])
    weights = printed_weights(text)

    figures = {}
    for (_, bits, data), (vbe, dvbe) in zip(runs, steps):
        fitted, _ = fit_run(data, bits, vdd, vbe, dvbe, weights, INTEGRATOR_SKIP, INTEGRATOR_LEAST)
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

    result = accuracy(front_end, integrator, FIXED_READOUT, weights)
    errors = result["errors_c"]
    print(f"trim_code = {result['code']}")
    print(f"trim_offset_c = {result['offset_c']:.2f}")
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
