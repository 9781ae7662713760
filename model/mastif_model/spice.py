"""Running ngspice and reading what it writes."""

import re
import subprocess

import numpy as np


# The Icarus shim of d_cosim reports it when ngspice rejects a time point after the Verilog
# simulation has already moved past it. The digital events then land up to that much late.
SHIM_REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
SHIM_REVERSAL_LIMIT_S = 1e-9


def shim_reversals(text):
    """Count and largest step back (s) of the shim's time reversals in a log."""
    steps = [float(a) - float(b) for a, b in SHIM_REVERSAL.findall(text)]
    return len(steps), max(steps, default=0.0)


def run_ngspice(deck_path, log_path, timeout_s):
    """Runs one batch deck. Raises on a non-zero exit, an error line or a time-out.

    A time reversal of the co-simulation shim is not an error up to SHIM_REVERSAL_LIMIT_S.
    """
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout_s)
    text = open(log_path).read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log_path}")
    for line in text.splitlines():
        # stderr of the shim can land inside a line of ngspice's own output
        match = SHIM_REVERSAL.search(line)
        if match:
            step = float(match.group(1)) - float(match.group(2))
            if not 0 <= step <= SHIM_REVERSAL_LIMIT_S:
                raise RuntimeError(f"co-simulation stepped back {step:.3g} s; see {log_path}")
            continue
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise RuntimeError(f"ngspice reported '{line.strip()}'; see {log_path}")
    return text


def printed_values(text, names):
    """Values printed as 'name = number'. Every name must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: expected one printed value, found {len(found)}")
        values[name] = float(found[0])
    return values


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors into (time, [vector, ...]).

    wrdata prints nine significant digits, so two time points closer than that (a breakpoint
    and the step after it) print as one instant; the later of such rows is kept. Time that
    goes back is an error.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    time = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise ValueError(f"{path}: vectors on different time bases")
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError(f"{path}: time goes back after {time[np.flatnonzero(step < 0)[0]]:.9e} s")
    keep = np.append(step > 0, True)
    return time[keep], [data[keep, 2 * column + 1] for column in range(columns)]
