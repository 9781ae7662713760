#!/usr/bin/env python3
"""Whole-circuit conversion against the model at one corner."""

import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, HERE)

from frontend_op import PDK_ROOT, ROOT, frontend_states  # noqa: E402
from integrator import integrator_figures, print_figures  # noqa: E402
from mastif_model import (dem_rule_violations, edge_timing, read_cycles, residue_corrected_mu,  # noqa: E402
                          temperature)
from mastif_model.loop import LoopFigures, run_loop, steps_of_run  # noqa: E402
from mastif_model.residue import decisions_against_output  # noqa: E402
from mastif_model.spice import printed_values, read_wrdata, run_ngspice, shim_reversals  # noqa: E402

CYCLES = 128
# the first integrating cycle starts near 12.05 us at every corner; 14 us leaves two cycles after
# the last of the 128, and a later wake-up fails the bench with too few cycles
WAKE_US = 14
# the bench's own integrator run; 32 cycles hold at least three of each kind of step
INTEGRATOR_CYCLES = 32
DECISION_MARGIN_V = 5e-3
DEM_NODES = " ".join([f"v(xdut.sel{unit})" for unit in range(6)] + ["v(xdut.swap)"])
# the macro's pins, loaded as on chip; count and ready move once, as the run's conversion ends
PIN_NODES = " ".join(["v(clk)", "v(bs)", "v(ready)"] + [f"v(count{bit})" for bit in range(13)])
NODES = f"v(xdut.gck) v(xdut.bs_ctrl) v(xdut.int_rst) diff v(xdut.xmod.strobe) {DEM_NODES} {PIN_NODES}"
COLUMNS = 28


def testbench_text():
    with open(os.path.join(ROOT, "benches", "mastif_tb.spice")) as handle:
        return handle.read().replace("$PDK_ROOT", PDK_ROOT).replace("$ROOT", ROOT)


def conversion_deck(header, netlist, stop_us, max_step_ns, data_path):
    return f"""* Mastif whole circuit: {CYCLES} integrating cycles with the controller co-simulated
.include {header}
.include {netlist}
.include {ROOT}/build/ctrl/mastif_ctrl_cosim.spice
.param ten=1u en_level={{vdd}} toff=1
{testbench_text()}
.save v(xdut.gck) v(xdut.bs_ctrl) v(xdut.int_rst) v(xdut.xmod.outp) v(xdut.xmod.outn) v(xdut.xmod.strobe)
.save {DEM_NODES} {PIN_NODES}
* the comparator's regeneration and the phase edges need the tight truncation-error tolerance
.options trtol=1
* KLU takes an eighth less time than the default sparse solver here
.options klu

.control
set num_threads=1
tran {max_step_ns}n {stop_us}u 0 {max_step_ns}n
let diff = v(xdut.xmod.outp) - v(xdut.xmod.outn)
wrdata {data_path} {NODES}
echo "conversion_done = 1"
.endc
.end
"""


def measure(time, gck, bs, int_rst, output, strobe, dem, vdd):
    """Bits, held outputs, DEM check and decisions over the first CYCLES integrating cycles."""
    bits, outputs, resets, selects, ends = read_cycles(time, gck, bs, int_rst, output, vdd, logic=dem,
                                                       edges=True)
    starts = [i for i in range(1, len(resets)) if resets[i - 1] == 1 and resets[i] == 0]
    if not starts:
        raise ValueError("no integrating cycle after a reset cycle in the run")
    first = starts[0]
    if first + CYCLES > len(bits) or any(resets[first:first + CYCLES]):
        raise ValueError(f"fewer than {CYCLES} integrating cycles after the reset")
    window_bits = bits[first:first + CYCLES]
    window_outputs = outputs[first - 1:first + CYCLES]
    if window_bits[0] != 0:
        raise ValueError("the first integrating cycle did not integrate dVBE")
    window = slice(first - 1, first + CYCLES)
    decisions = decisions_against_output(time, strobe, output, ends, bits, vdd,
                                         range(first + 1, first + CYCLES), DECISION_MARGIN_V)
    return dict(bits=window_bits, outputs=window_outputs, decisions=decisions, start=ends[first - 1],
                dem_violations=dem_rule_violations(bits[window], resets[window], selects[window]))


def pin_figures(time, clock, bs, ready, counts, vdd, start):
    """Edge delays, setup and hold (ns) of the pins after start, and the count that the pins read
    at the end of the run. count and ready move on the rising edge of p1, which follows that of
    clk, and bs on the falling one, which follows that of clk."""
    figures = {}
    for name, clock_edge, waves in (("bs", "fall", [bs]), ("ready", "rise", [ready]),
                                    ("count", "rise", counts)):
        timing = edge_timing(time, clock, waves, vdd, clock_edge=clock_edge, start=start)
        for direction in ("rise", "fall"):
            delays = timing[direction] * 1e9
            figures[f"{name}_{direction}_edges"] = delays.size
            if delays.size:
                figures[f"{name}_{direction}_delay_min_ns"] = delays.min()
                figures[f"{name}_{direction}_delay_max_ns"] = delays.max()
        figures[f"{name}_setup_ns"] = timing["setup"] * 1e9
        figures[f"{name}_hold_ns"] = timing["hold"] * 1e9
    figures["count_read"] = sum(int(wave[-1] > vdd / 2) << bit for bit, wave in enumerate(counts))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step-ns", type=float, default=5.0,
                        help="largest time step of the whole-circuit run")
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block figures of this corner; the integrator's own run goes on beside the whole-circuit run,
    # which does not depend on it, so that the bench takes the time of the longer of the two
    vbe, dvbe = frontend_states(header, netlist, work)
    data = os.path.join(work, "conversion.data")
    deck = os.path.join(work, "conversion.sp")
    with open(deck, "w") as handle:
        handle.write(conversion_deck(header, netlist, CYCLES + WAKE_US, arguments.max_step_ns, data))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fit = pool.submit(integrator_figures, header, netlist, work, vdd, vbe, dvbe, cycles=INTEGRATOR_CYCLES)
        whole = pool.submit(run_ngspice, deck, os.path.join(work, "conversion.log"), timeout_s=3600)
        gains, summary = fit.result()
        text = whole.result()
    figures = LoopFigures(vbe=tuple(vbe), dvbe=tuple(dvbe), **gains)

    # model of the same run
    model_bits, model_outputs = run_loop(figures, CYCLES)
    model_dvbe, model_vbe = steps_of_run(model_bits, model_outputs)
    mu_model = residue_corrected_mu(model_bits, model_outputs[0], model_outputs[-1],
                                    model_dvbe + model_vbe)
    long_bits, long_outputs = run_loop(figures, 4096)
    long_dvbe, long_vbe = steps_of_run(long_bits, long_outputs)
    mu_model_4096 = residue_corrected_mu(long_bits, long_outputs[0], long_outputs[-1],
                                         long_dvbe + long_vbe)

    # whole circuit
    printed_values(text, ["conversion_done"])
    reversals, reversal_max = shim_reversals(text)
    time, (gck, bs, int_rst, output, strobe, *rest) = read_wrdata(data, COLUMNS)
    dem, (clock, bs_pin, ready_pin, *count_pins) = rest[:7], rest[7:]
    run = measure(time, gck, bs, int_rst, output, strobe, dem, vdd)
    pins = pin_figures(time, clock, bs_pin, ready_pin, count_pins, vdd, run["start"])
    step_dvbe, step_vbe = steps_of_run(run["bits"], run["outputs"])
    mu_rc = residue_corrected_mu(run["bits"], run["outputs"][0], run["outputs"][-1],
                                 step_dvbe + step_vbe)
    differ = np.flatnonzero(run["bits"] != model_bits)
    decisions = run["decisions"]

    print(f"vbe_mean = {np.mean(vbe):.6f}")
    print(f"dvbe_mean = {np.mean(dvbe):.6f}")
    print_figures(gains, summary)
    print(f"mu_model = {mu_model:.6f}")
    print(f"mu_model_4096 = {mu_model_4096:.6f}")
    print(f"mu_rc = {mu_rc:.6f}")
    print(f"mu_count = {run['bits'].mean():.6f}")
    print(f"step_dvbe = {step_dvbe:.6f}")
    print(f"step_vbe = {step_vbe:.6f}")
    print(f"model_step_dvbe = {model_dvbe:.6f}")
    print(f"model_step_vbe = {model_vbe:.6f}")
    print(f"first_bit_unlike_model = {differ[0] if differ.size else -1}")
    print(f"output_min_v = {run['outputs'].min():.4f}")
    print(f"output_max_v = {run['outputs'].max():.4f}")
    print(f"decisions = {decisions['count']}")
    print(f"decisions_against_sign = {decisions['against']}")
    print(f"wrong_decisions = {decisions['wrong']}")
    print(f"worst_wrong_decision_mv = {decisions['worst'] * 1e3:.3f}")
    print(f"temperature_c = {temperature(mu_rc):.2f}")
    print(f"dem_violations = {run['dem_violations']}")
    print(f"shim_reversals = {reversals}")
    print(f"shim_reversal_max_ps = {reversal_max * 1e12:.1f}")
    print(f"mu_error = {abs(mu_rc - mu_model):.6g}")
    for name, value in pins.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"count_error = {pins['count_read'] - int(run['bits'].sum())}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
