#!/usr/bin/env python3
"""Off-switch leakage of the steering switches on the extracted core, in all twelve DEM states."""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "tools")]

from mastif_model.spice import run_ngspice  # noqa: E402
from switch_leakage import UNITS, probe_name, read_currents, add_probes, worst_leakage  # noqa: E402


def deck(header, netlist, output):
    """The currents go to a file of their own, because ngspice's notes (gmin stepping at fast_hot)
    can land in the middle of a line of its stdout."""
    lines = [
        "* Mastif core: currents of the steering switches in the twelve DEM states",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/build/xschem/bias.spice",
        ".param ptr=0 role=0",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd t0 t1 t2 t3 vpb vpc ibota vcm bias_ok bias",
        "xunits vdd 0 vpb vpc s0 s1 s2 s3 s4 s5 sw ea eb units",
        "xpnp ea eb 0 pnp_pair",
        "xdiode ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1",
        "+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'",
        "xca ea 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1",
        "xcb eb 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1",
        "* logic levels through kit resistors, trim code 8",
        "vt0 t0_source 0 0", "vt1 t1_source 0 0", "vt2 t2_source 0 0", "vt3 t3_source 0 {vdd}",
    ]
    for unit in range(UNITS):
        lines.append(f"vs{unit} s{unit}_source 0 {{ptr == {unit} ? vdd : 0}}")
    lines.append("vsw sw_source 0 {role * vdd}")
    for node in ["t0", "t1", "t2", "t3", "sw"] + [f"s{unit}" for unit in range(UNITS)]:
        lines.append(f"xr{node} {node}_source {node} 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1")
    lines += [
        ".control",
        "set num_threads=1",
        "foreach r 0 1",
        "  foreach p 0 1 2 3 4 5",
        "    alterparam role = $r",
        "    alterparam ptr = $p",
        "    reset",
        "    op",
    ]
    for side in "ab":
        for unit in range(UNITS):
            name = probe_name(side, unit)
            lines.append(f"    let i_{side}{unit} = i(v.xunits.{name})")
            lines.append(f'    echo "current $r $p {side}{unit} = $&i_{side}{unit}" >> {output}')
    lines += ["  end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    work = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        probed = add_probes(source.read())
    netlist = os.path.join(work, "probed.spice")
    with open(netlist, "w") as target:
        target.write(probed)
    path = os.path.join(work, "leakage.sp")
    output = os.path.join(work, "currents.txt")
    if os.path.exists(output):
        os.remove(output)
    with open(path, "w") as target:
        target.write(deck(os.environ["SIGNOFF_HEADER"], netlist, output))

    run_ngspice(path, os.path.join(work, "leakage.log"), timeout_s=600)
    with open(output) as handle:
        percent, leak, unit = worst_leakage(read_currents(handle.read()))
    print(f"off_leakage_pct = {percent:.6g}")
    print(f"off_leakage_pa = {leak * 1e12:.6g}")
    print(f"unit_current_ua = {unit * 1e6:.6g}")


if __name__ == "__main__":
    main()
