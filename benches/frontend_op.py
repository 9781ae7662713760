"""Front end at its operating point in each of the twelve DEM states."""

import os

from mastif_model.loop import DEM_STATES
from mastif_model.spice import printed_values, run_ngspice

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def kit_resistor(name, a, b):
    return f"xr{name} {a} {b} 0 sky130_fd_pr__res_high_po W=1 L=2 mult=1 m=1"


def frontend_circuit(title, header, netlist):
    """Deck lines up to the logic levels: the front end enabled, on its supply, with the OTA's bias
    input loaded as the OTA loads it. The caller drives t0..t3, s0..s5 and sw."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/frontend.spice",
        "vsup vdd 0 {vdd}",
        "xfe vdd 0 vdd t0 t1 t2 t3 s0 s1 s2 s3 s4 s5 sw ea eb ibota vcm bias_ok frontend",
        "* the OTA's bias input as the OTA loads it",
        "xdiode ibota ibota vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1",
        "+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'",
        "* logic levels through kit resistors",
    ]


def frontend_deck(header, netlist, trim=8, supply=None):
    """With supply, the deck sets vdd to it in place of the corner's."""
    lines = frontend_circuit("* Mastif front end operating point in the twelve DEM states", header, netlist)
    lines.append(".param ptr=0 role=0")
    if supply is not None:
        lines.append(f".param vdd={supply}")
    for bit in range(4):
        level = "{vdd}" if (trim >> bit) & 1 else "0"
        lines.append(f"vt{bit} t{bit}_source 0 {level}")
    for unit in range(6):
        lines.append(f"vs{unit} s{unit}_source 0 {{ptr == {unit} ? vdd : 0}}")
    lines.append("vsw sw_source 0 {role * vdd}")
    for node in ["t0", "t1", "t2", "t3", "sw"] + [f"s{unit}" for unit in range(6)]:
        lines.append(kit_resistor(node, f"{node}_source", node))
    lines += [".control", "set num_threads=1"]
    for state in range(DEM_STATES):
        role, pointer = divmod(state, 6)
        small, large = ("eb", "ea") if role else ("ea", "eb")
        lines += [
            f"alterparam role = {role}",
            f"alterparam ptr = {pointer}",
            "reset",
            "op",
            f"let vbe_s{state} = v({small})",
            f"let dvbe_s{state} = v({large}) - v({small})",
            f'echo "vbe_s{state} = $&vbe_s{state}"',
            f'echo "dvbe_s{state} = $&dvbe_s{state}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frontend_states(header, netlist, work, trim=8, supply=None, name="frontend_op"):
    """VBE and dVBE of the twelve DEM states, as two lists, at the corner's supply unless given."""
    deck = os.path.join(work, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(frontend_deck(header, netlist, trim, supply))
    text = run_ngspice(deck, os.path.join(work, f"{name}.log"), timeout_s=600)
    names = [f"{kind}_s{state}" for kind in ("vbe", "dvbe") for state in range(DEM_STATES)]
    values = printed_values(text, names)
    return ([values[f"vbe_s{state}"] for state in range(DEM_STATES)],
            [values[f"dvbe_s{state}"] for state in range(DEM_STATES)])
