"""Off-switch leakage of the unit steering switches, from an extracted units netlist."""

import math
import re

UNITS = 6
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
EMITTER = {"a": "ea", "b": "eb"}


def joined_lines(text):
    """Netlist lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_name(side, unit):
    return f"vleak_{side}{unit}"


def add_probes(text):
    """Puts a 0 V probe between each steering switch and its emitter net.

    The switches are found by their nets (ea or eb against c0..c5), since extraction renames
    devices. Every one of the twelve must be there exactly once.
    """
    lines = joined_lines(text)
    found = {}
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "units"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or SWITCH_MODEL not in words:
            continue
        drain, source = words[1], words[3]
        for side, emitter in EMITTER.items():
            for emitter_pin, other in ((1, source), (3, drain)):
                match = re.fullmatch(r"c([0-5])", other)
                if words[emitter_pin] == emitter and match:
                    key = (side, int(match.group(1)))
                    if key in found:
                        raise ValueError(f"two switches from c{key[1]} to {emitter}")
                    found[key] = (index, emitter_pin)
    missing = [f"{side}{unit}" for side in EMITTER for unit in range(UNITS) if (side, unit) not in found]
    if missing:
        raise ValueError("steering switches not found: " + " ".join(missing))

    probes = []
    for (side, unit), (index, pin) in sorted(found.items()):
        words = lines[index].split()
        node = f"leak_{side}{unit}"
        words[pin] = node
        lines[index] = " ".join(words)
        probes.append(f"{probe_name(side, unit)} {node} {EMITTER[side]} 0")

    # the probes go inside the units subcircuit, just before its end
    for index, line in enumerate(lines):
        if line.split()[:1] == [".subckt"] and line.split()[1] == "units":
            end = next(i for i in range(index, len(lines)) if lines[i].split()[:1] in ([".ends"], [".ENDS"]))
            lines[end:end] = probes
            break
    return "\n".join(lines) + "\n"


def on_switches(role, pointer):
    """The six switches that conduct in one DEM state: the pointed unit to the small emitter."""
    small, large = ("a", "b") if role == 0 else ("b", "a")
    return {(small if unit == pointer else large, unit) for unit in range(UNITS)}


LINE = re.compile(r"^current (\d) (\d) ([ab])(\d) = (\S+)$")


def read_currents(text):
    """Probe currents printed as 'current ROLE POINTER SWITCH = amps', for all twelve states."""
    currents = {}
    for line in text.splitlines():
        if not line.startswith("current "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        role, pointer, side, unit, value = match.groups()
        if not math.isfinite(float(value)):
            raise ValueError(f"not a current: {line!r}")
        currents.setdefault((int(role), int(pointer)), {})[(side, int(unit))] = float(value)
    for role in (0, 1):
        for pointer in range(UNITS):
            state = currents.get((role, pointer), {})
            if len(state) != 2 * UNITS:
                raise ValueError(f"state role {role} pointer {pointer}: {len(state)} of {2 * UNITS} currents")
    if len(currents) != 2 * UNITS:
        raise ValueError(f"{len(currents)} states, expected {2 * UNITS}")
    return currents


def worst_leakage(currents):
    """Largest off-switch current over all states, as a percentage of that state's mean unit current.

    Returns (percent, worst off current in A, mean unit current in A of that state).
    """
    worst = None
    for (role, pointer), state in sorted(currents.items()):
        on = on_switches(role, pointer)
        unit_currents = [state[key] for key in on]
        if min(unit_currents) <= 0:
            raise ValueError(f"state role {role} pointer {pointer}: an on switch carries no current")
        unit = sum(unit_currents) / len(unit_currents)
        leak = max(abs(value) for key, value in state.items() if key not in on)
        share = 100 * leak / unit
        if worst is None or share > worst[0]:
            worst = (share, leak, unit)
    return worst
