"""Running ngspice and reading what it writes."""

import re
import subprocess

import numpy as np


def run_ngspice(deck_path, log_path, timeout_s):
    """Runs one batch deck. Raises on a non-zero exit, an error line or a time-out."""
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout_s)
    text = open(log_path).read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}; see {log_path}")
    for line in text.splitlines():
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
    """Reads an ngspice wrdata file of `columns` vectors into (time, [vector, ...])."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    time = data[:, 0]
    for column in range(1, columns):
        if not np.array_equal(data[:, 2 * column], time):
            raise ValueError(f"{path}: vectors on different time bases")
    return time, [data[:, 2 * column + 1] for column in range(columns)]
