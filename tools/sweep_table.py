#!/usr/bin/env python3
"""Tables of the crossing-corner and mismatch runs of signoff sim, written to doc/crossings.rst."""

import argparse
import math
import os
import re
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")


# signoff's files

def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist). Raises on anything unexpected."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADER:
        raise ValueError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields: {line!r}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: value is not a number: {line!r}") from None
        if not row or not where or not math.isfinite(number_value):
            raise ValueError(f"{path}:{number}: empty row, empty place or non-finite value: {line!r}")
        rows.append((row, where, number_value, unit, netlist))
    return rows


def read_table(path):
    """Rows of spec/table.md keyed by their Row cell, each a dict of the other columns."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    # a cell may hold an escaped bar, \|, as in |mu - model mu|
    cells = [[cell.strip().replace("\0", "|") for cell in
              line.replace("\\|", "\0").strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        raise ValueError(f"{path}: expected a table with the columns {', '.join(TABLE_HEADER)}")
    table = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise ValueError(f"{path}:{number}: expected {len(TABLE_HEADER)} columns")
        table[row[0]] = dict(zip(TABLE_HEADER[1:], row[1:]))
    return table


def read_status(path):
    status = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            key, separator, value = line.partition(" = ")
            if not separator:
                raise ValueError(f"{path}:{number}: expected KEY = VALUE: {line.rstrip()!r}")
            status[key.strip()] = value.strip()
    for key in ("exit", "wall_s", "cpu_s", "commit"):
        if key not in status:
            raise ValueError(f"{path}: no {key}")
    status["exit"] = int(status["exit"])
    status["wall_s"] = float(status["wall_s"])
    status["cpu_s"] = float(status["cpu_s"])
    return status


def printed_figures(path):
    """Every NAME = NUMBER line of a run's log, the last one winning."""
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_rows(config):
    """Specification rows of a configuration and the files it includes, by name."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            included = data["include"]
            pending += [included] if isinstance(included, str) else list(included)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


# one run of signoff sim

class Run:
    def __init__(self, folder, bench, rows):
        self.bench = bench
        self.status = None
        self.error = None
        self.values = []
        self.verdicts = {}
        self.figures = {}
        self.extracted = set()
        if not os.path.exists(folder + ".status"):
            return
        self.status = read_status(folder + ".status")
        spec = os.path.join(folder, "spec")
        values_path = os.path.join(spec, "values.csv")
        if not os.path.exists(values_path):
            if self.status["exit"] == 0:
                raise FileNotFoundError(f"{values_path}: missing after a run that exited 0")
            self.error = last_line(folder + ".log")
            return
        self.values = read_values(values_path)
        labels = {row.get("about", name): name for name, row in rows.items()}
        for label, entry in read_table(os.path.join(spec, "table.md")).items():
            self.verdicts[labels.get(label, label)] = entry["Status"]
        bench_folder = os.path.join(spec, bench)
        for where in sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []:
            for log in ("run.log", "command.log"):
                path = os.path.join(bench_folder, where, log)
                if os.path.exists(path):
                    self.figures[where] = printed_figures(path)
            self.extracted |= extracted_cells(os.path.join(bench_folder, where))
        if self.status["exit"] != 0:
            self.error = last_line(folder + ".log")

    @property
    def ran(self):
        return self.status is not None

    def samples(self):
        """Printed figures of each mismatch sample, by sample number."""
        found = {}
        for where, figures in self.figures.items():
            match = SAMPLE.match(where)
            if match:
                found[int(match.group(2))] = figures
        return dict(sorted(found.items()))

    def nominal(self):
        plain = [where for where in self.figures if not SAMPLE.match(where)]
        return self.figures[plain[0]] if len(plain) == 1 else None


def last_line(path):
    if not os.path.exists(path):
        return "no log"
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else "empty log"


def extracted_cells(folder):
    cells = set()
    for name in os.listdir(folder):
        if name.endswith(".spice"):
            with open(os.path.join(folder, name), errors="replace") as handle:
                for line in handle:
                    match = re.match(r"^\* (\w+), extracted by", line)
                    if match:
                        cells.add(match.group(1))
    return cells


# figures

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return ""


def margin(value, row):
    """Distance inside the nearer bound of a row; negative when the value is outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(values, row):
    """The value with the least margin to the row's bounds, the first one on a tie."""
    if not values:
        raise ValueError("no values to pick a worst from")
    if "min" not in row and "max" not in row:
        raise ValueError(f"row {row.get('name')} has no bound to judge a worst by")
    return min(values, key=lambda value: margin(value, row))


def number(value):
    return f"{value:.5g}"


def missed(verdict):
    return verdict is not None and not verdict.startswith("met")


# tables

def grid(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def text(line):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"

    out = [rule, text(header), rule.replace("-", "=")]
    for line in lines:
        out += [text(line), rule]
    return out


def figure_rows(bench, rows):
    return {row["figure"].split(".", 1)[1]: row for row in rows.values() if row["figure"].startswith(bench + ".")}


def crossing_cell(run, figure, bench_rows):
    if not run.ran:
        return "not run"
    row_names = [name for name, row in bench_rows.items() if row["figure"].split(".", 1)[1] == figure]
    verdicts = [run.verdicts.get(name) for name in row_names if name in run.verdicts]
    nominal = run.nominal()
    samples = run.samples()
    if nominal is not None and figure in nominal:
        text = number(nominal[figure])
    elif samples and all(figure in figures for figures in samples.values()):
        values = [figures[figure] for figures in samples.values()]
        judged = [bench_rows[name] for name in row_names if "min" in bench_rows[name] or "max" in bench_rows[name]]
        if judged:
            text = f"{number(worst(values, judged[0]))} worst of {len(values)}"
        else:
            text = f"{number(min(values))} to {number(max(values))} over {len(values)}"
    elif run.error:
        return f"crashed (exit {run.status['exit']})"
    else:
        return "no value"
    if any(missed(verdict) for verdict in verdicts):
        text += " MISSED"
    if run.error and not any(missed(verdict) for verdict in run.verdicts.values()):
        text += f" (exit {run.status['exit']})"
    return text


def crossings_table(runs, corners, benches, rows):
    lines = []
    for bench in benches:
        bench_rows = {name: row for name, row in rows.items() if row["figure"].startswith(bench + ".")}
        figures = []
        for corner in corners:
            for where in runs[bench, corner].figures.values():
                figures += [name for name in where if name not in figures]
        figures += [name for name in figure_rows(bench, bench_rows) if name not in figures]
        judged = {name for corner in corners for name in runs[bench, corner].verdicts}
        if not judged:
            judged = {name for name, row in bench_rows.items() if not row.get("samples")}
        for figure in figures or ["(none)"]:
            limits = sorted({limit_text(row) for name, row in bench_rows.items()
                             if name in judged and row["figure"] == f"{bench}.{figure}" and limit_text(row)})
            cells = [crossing_cell(runs[bench, corner], figure, bench_rows) for corner in corners]
            lines.append([bench, figure] + cells + ["; ".join(limits)])
    return grid(["Bench", "Figure"] + corners + ["Limit"], lines)


def mismatch_table(runs, benches, rows):
    width = max([len(runs[bench].samples()) for bench in benches if runs[bench].ran] + [1])
    header = ["Bench", "Figure", "Nominal"] + [f"Sample {n}" for n in range(1, width + 1)] + ["Worst", "Limit"]
    lines = []
    for bench in benches:
        run = runs[bench]
        sampled = {name: row for name, row in rows.items()
                   if row["figure"].startswith(bench + ".") and row.get("samples")}
        if not run.ran or run.error and not run.figures:
            state = "not run" if not run.ran else f"crashed (exit {run.status['exit']})"
            lines.append([bench, "(all)", state] + [""] * width + ["", ""])
            continue
        samples = run.samples()
        nominal = run.nominal() or {}
        figures = [row["figure"].split(".", 1)[1] for row in sampled.values()]
        if bench == "integrator":
            for figures_of_sample in samples.values():
                figures += [name for name in figures_of_sample if name.startswith("gain_") and name not in figures]
        for figure in dict.fromkeys(figures):
            bounded = [row for row in sampled.values() if row["figure"] == f"{bench}.{figure}"]
            values = [sample.get(figure) for sample in samples.values()]
            cells = ["no value" if value is None else number(value) for value in values]
            cells += [""] * (width - len(cells))
            present = [value for value in values if value is not None]
            if not present:
                summary = "no value"
            elif bounded:
                summary = number(worst(present, bounded[0]))
            else:
                summary = f"{number(min(present))} to {number(max(present))}"
            verdicts = [run.verdicts.get(row["name"]) for row in bounded]
            if any(missed(verdict) or verdict is None for verdict in verdicts):
                summary += " MISSED" if any(missed(verdict) for verdict in verdicts) else " not judged"
            nominal_cell = number(nominal[figure]) if figure in nominal else ""
            limits = "; ".join(sorted({limit_text(row) for row in bounded}))
            lines.append([bench, figure, nominal_cell] + cells + [summary, limits])
    return grid(header, lines)


def times_table(named_runs):
    lines = []
    for name, run in named_runs:
        if run.ran:
            lines.append([name, run.status["exit"], f"{run.status['wall_s']:.0f}", f"{run.status['cpu_s']:.0f}"])
    return grid(["Run", "Exit", "Wall (s)", "CPU (s)"], lines) if lines else ["No run has been made yet."]


# document

def document(args):
    rows = read_rows(args.config)
    for name, row in rows.items():
        row.setdefault("name", name)
    corners = args.corners.split()
    crossing_benches = args.crossing_benches.split()
    mismatch_benches = args.mismatch_benches.split()
    crossing_runs = {(bench, corner): Run(os.path.join(args.crossings, f"{bench}.{corner}"), bench, rows)
                     for bench in crossing_benches for corner in corners}
    mismatch_runs = {bench: Run(os.path.join(args.mismatch, f"{bench}.typical"), bench, rows)
                     for bench in mismatch_benches}
    named = [(f"{bench} at {corner}", run) for (bench, corner), run in crossing_runs.items()]
    named += [(f"{bench} mismatch", run) for bench, run in mismatch_runs.items()]
    made = [run for _, run in named if run.ran]
    commits = sorted({run.status["commit"] for run in made})
    extracted = sorted(set().union(*[run.extracted for run in made])) if made else []

    crossings_made = []
    for bench in crossing_benches:
        made_at = [corner for corner in corners if crossing_runs[bench, corner].ran]
        if made_at:
            crossings_made.append(f"{bench} at " + ("every crossing corner" if made_at == corners
                                                    else ", ".join(made_at)))
    mismatch_made = []
    for bench, run in mismatch_runs.items():
        if run.ran:
            asked = max([row.get("samples", 0) for row in rows.values() if row["figure"].startswith(bench + ".")])
            mismatch_made.append(f"{bench} under mismatch with {len(run.samples())} samples"
                                 + (f" of the {asked} that its rows ask for" if asked != len(run.samples()) else ""))
    partial = len(made) < len(named)

    out = ["Crossing corners and mismatch", "=============================", ""]
    if partial:
        out += ["**Partial run.** Only these runs were made, and every other cell reads \"not run\": "
                + ("; ".join(crossings_made + mismatch_made) or "none") + ".", ""]
    out += [
        "The sign-off corners pair the slow process with the cold end and the low supply, and the fast "
        "process with the hot end and the high supply. Two of the crossing corners below keep process and "
        "temperature and swap the supply, and two set the resistors and capacitors against the transistors. "
        "Each block is simulated with its shortest "
        "testbench at these corners, and the whole circuit, the comparator and the integrator are simulated "
        "under mismatch at the typical corner.",
        "",
    ]
    out += corner_table(args.config, corners)
    out += [
        "",
        "The figures come from ``signoff sim`` on the configuration ``sweeps/crossings.toml``, which CI does not "
        "run, and are made with ``make crossings`` and ``make mismatch``. They come from the schematic for every "
        "block except " + (" and ".join(extracted) if extracted else "none") + ", which "
        + ("is" if len(extracted) == 1 else "are") + " simulated as extracted layout (capacitance only).",
        "",
        ("Runs made at commits " if len(commits) > 1 else "Runs made at commit ") + (", ".join(f"``{commit}``" for commit in commits) if commits else "(none)")
        + (" (with uncommitted changes)" if any(commit.endswith("-dirty") for commit in commits) else "") + ".",
        "",
        "A cell that shows MISSED is outside its limit. A testbench that crashed, or printed no value for a "
        "figure, shows as such, and so does a run that was not made.",
        "",
        "Crossing corners",
        "----------------",
        "",
        "Each cell is the nominal value at that corner. The ratio row is drawn under mismatch at every corner "
        "it is run at, so its cells give the worst of its samples. The mismatch rows of the integrator and the "
        "comparator are left out here with ``--samples 0``.",
        "",
    ]
    out += crossings_table(crossing_runs, corners, crossing_benches, rows)
    out += [
        "",
        "Mismatch at the typical corner",
        "------------------------------",
        "",
        "Samples use signoff's fixed mismatch seeds. The worst sample is the one nearest to, or furthest "
        "outside, its limit. The integrator's gains have no limit, so their range is given.",
        "",
    ]
    out += mismatch_table(mismatch_runs, mismatch_benches, rows)
    out += ["", "Run times", "---------", "",
            "Wall and CPU time of each ``signoff sim`` call, one core each, two at a time.", ""]
    out += times_table(named)
    out += ["", f"This file is generated by ``tools/sweep_table.py`` (``make sweep-table``).", ""]
    return "\n".join(out)


def corner_table(config, corners):
    found = {}
    pending = [config]
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(data["include"])
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
    lines = []
    for name in corners:
        if name not in found:
            raise ValueError(f"{config}: no corner {name}")
        corner = found[name]
        lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                      corner.get("res", ""), corner.get("cap", "")])
    return grid(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--mismatch", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--crossing-benches", required=True)
    parser.add_argument("--mismatch-benches", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = document(args)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
