#!/usr/bin/env python3
"""Whole-circuit conversion against the model at one corner.

The front end's operating point gives VBE and dVBE, and the integrator bench its gain for each kind
of cycle, which the model turns into mu. Then the whole macro runs 128 integrating cycles with the
controller co-simulated in Icarus, and the residue-corrected density of its bitstream is compared
with the model.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from mastif_model import (BlockFigures, charge_balance_mu, dem_rule_violations, read_cycles,  # noqa: E402
                          residue_corrected_mu, temperature)
from mastif_model.spice import printed_values, read_wrdata, run_ngspice, shim_reversals  # noqa: E402

CYCLES = 128
DEM_NODES = " ".join([f"v(xdut.sel{unit})" for unit in range(6)] + ["v(xdut.swap)"])
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LOGIC = """
* logic levels and loads through kit resistors
xrtrim0 0 trim0 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim1 0 trim1 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim2 0 trim2 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
xrtrim3 vdd trim3 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
"""


def frontend_deck(header, netlist):
    lines = [
        "* Mastif front end operating point in the twelve DEM states",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/frontend.spice",
        ".param ptr=0 role=0",
        "vsup vdd 0 {vdd}",
        "xfe vdd 0 vdd t0 t1 t2 t3 s0 s1 s2 s3 s4 s5 sw ea eb ibota vcm bias_ok frontend",
        "xdiode ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1",
        "+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'",
        "* logic levels through kit resistors",
        "vt0 t0_source 0 0", "vt1 t1_source 0 0", "vt2 t2_source 0 0", "vt3 t3_source 0 {vdd}",
    ]
    for unit in range(6):
        lines.append(f"vs{unit} s{unit}_source 0 {{ptr == {unit} ? vdd : 0}}")
    lines.append("vsw sw_source 0 {role * vdd}")
    for node in ["t0", "t1", "t2", "t3", "sw"] + [f"s{unit}" for unit in range(6)]:
        lines.append(f"xr{node} {node}_source {node} 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1")
    lines += [
        ".control",
        "set num_threads=1",
        "let vbesum = 0",
        "let dvbesum = 0",
        "foreach r 0 1",
        "  foreach p 0 1 2 3 4 5",
        "    alterparam role = $r",
        "    alterparam ptr = $p",
        "    reset",
        "    op",
        "    if $r = 0",
        "      let vbesum = vbesum + v(ea)",
        "      let dvbesum = dvbesum + v(eb) - v(ea)",
        "    else",
        "      let vbesum = vbesum + v(eb)",
        "      let dvbesum = dvbesum + v(ea) - v(eb)",
        "    end",
        "  end",
        "end",
        "let vbe_small = vbesum / 12",
        "let dvbe = dvbesum / 12",
        'echo "vbe_small = $&vbe_small"',
        'echo "dvbe = $&dvbe"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def integrator_deck(header, netlist):
    """benches/integrator.sp with this run's models and cells."""
    with open(os.path.join(ROOT, "benches", "integrator.sp")) as handle:
        lines = handle.read().replace("$PDK_ROOT", PDK_ROOT).replace("$ROOT", ROOT).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def conversion_deck(header, netlist, stop_us, data_path):
    output_nodes = " ".join(f"count{i}" for i in range(13))
    return f"""* Mastif whole circuit: {CYCLES} integrating cycles with the controller co-simulated
.include {header}
.include {netlist}
.include {STDCELLS}
.include {ROOT}/spice/frontend.spice
.include {ROOT}/spice/modulator.spice
.include {ROOT}/build/ctrl/mastif_ctrl_cosim.spice
.include {ROOT}/spice/mastif.spice

vsup vdd 0 {{vdd}}
xdut vdd 0 clk en trim0 trim1 trim2 trim3 bs {output_nodes} ready mastif

* 1 MHz clock and enable with real edges through a source impedance
vclk clk_source 0 pulse(0 {{vdd}} 0 2n 2n 498n 1u)
xrclk clk_source clk 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
ven en_source 0 pwl(0 0 1u 0 1.005u {{vdd}})
xren en_source en 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1
{LOGIC}
* next stage on the outputs
xloadbs bs 0 0 vdd vdd bs_load sky130_fd_sc_hd__inv_1
xloadready ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1

.save v(xdut.gck) v(bs) v(xdut.int_rst) v(xdut.xmod.outp) v(xdut.xmod.outn) {DEM_NODES}
* the co-simulated controller would otherwise pull trtol down to 1 and double the time points
.options xtrtol=7

.control
set num_threads=1
tran 2n {stop_us}u
let diff = v(xdut.xmod.outp) - v(xdut.xmod.outn)
wrdata {data_path} v(xdut.gck) v(bs) v(xdut.int_rst) diff {DEM_NODES}
echo "conversion_done = 1"
.endc
.end
"""


def measure(time, gck, bs, int_rst, output, vdd, dem=None):
    """mu_rc and the per-kind steps from the transient, over the first CYCLES integrating cycles,
    and with the unit selects and swap, the cycles that break the DEM pointer rule."""
    if dem is None:
        bits, outputs, resets = read_cycles(time, gck, bs, int_rst, output, vdd)
    else:
        bits, outputs, resets, selects = read_cycles(time, gck, bs, int_rst, output, vdd, logic=dem)
    starts = [i for i in range(1, len(resets)) if resets[i - 1] == 1 and resets[i] == 0]
    if not starts:
        raise ValueError("no integrating cycle after a reset cycle in the run")
    first = starts[0]
    if first + CYCLES > len(bits) or any(resets[first:first + CYCLES]):
        raise ValueError(f"fewer than {CYCLES} integrating cycles after the reset")
    window_bits = bits[first:first + CYCLES]
    window_outputs = outputs[first - 1:first + CYCLES]
    steps = np.diff(window_outputs)
    if window_bits[0] != 0:
        raise ValueError("the first integrating cycle did not integrate dVBE")
    if not (np.any(window_bits == 0) and np.any(window_bits == 1)):
        raise ValueError("the bitstream never changes, so the loop is not closed")
    step_dvbe = steps[window_bits == 0].mean()
    step_vbe = -steps[window_bits == 1].mean()
    v_step = step_dvbe + step_vbe
    mu_rc = residue_corrected_mu(window_bits, window_outputs[0], window_outputs[-1], v_step)
    result = dict(mu_rc=mu_rc, mu_count=window_bits.mean(), step_dvbe=step_dvbe, step_vbe=step_vbe,
                  v_step=v_step)
    if dem is not None:
        window = slice(first - 1, first + CYCLES)
        result["dem_violations"] = dem_rule_violations(bits[window], resets[window], selects[window])
    return result


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    deck = os.path.join(work, "frontend_op.sp")
    with open(deck, "w") as handle:
        handle.write(frontend_deck(header, netlist))
    text = run_ngspice(deck, os.path.join(work, "frontend_op.log"), timeout_s=600)
    front = printed_values(text, ["vbe_small", "dvbe"])

    deck = os.path.join(work, "integrator.sp")
    with open(deck, "w") as handle:
        handle.write(integrator_deck(header, netlist))
    text = run_ngspice(deck, os.path.join(work, "integrator.log"), timeout_s=900)
    gains = printed_values(text, ["ratio_dvbe", "ratio_vbe"])
    figures = BlockFigures(vbe=front["vbe_small"], dvbe=front["dvbe"],
                           gain_dvbe=gains["ratio_dvbe"], gain_vbe=gains["ratio_vbe"])
    mu_model = charge_balance_mu(figures)

    data = os.path.join(work, "conversion.data")
    deck = os.path.join(work, "conversion.sp")
    with open(deck, "w") as handle:
        handle.write(conversion_deck(header, netlist, stop_us=CYCLES + 22, data_path=data))
    text = run_ngspice(deck, os.path.join(work, "conversion.log"), timeout_s=1800)
    printed_values(text, ["conversion_done"])
    reversals, reversal_max = shim_reversals(text)
    time, (gck, bs, int_rst, output, *dem) = read_wrdata(data, 11)
    result = measure(time, gck, bs, int_rst, output, vdd, dem)

    print(f"vbe_small = {front['vbe_small']:.6f}")
    print(f"dvbe = {front['dvbe']:.6f}")
    print(f"gain_dvbe = {figures.gain_dvbe:.6f}")
    print(f"gain_vbe = {figures.gain_vbe:.6f}")
    print(f"mu_model = {mu_model:.6f}")
    for name in ("mu_rc", "mu_count", "step_dvbe", "step_vbe"):
        print(f"{name} = {result[name]:.6f}")
    print(f"temperature_c = {temperature(result['mu_rc']):.2f}")
    print(f"dem_violations = {result['dem_violations']}")
    print(f"shim_reversals = {reversals}")
    print(f"shim_reversal_max_ps = {reversal_max * 1e12:.1f}")
    print(f"mu_error = {abs(result['mu_rc'] - mu_model):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
