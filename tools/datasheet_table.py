#!/usr/bin/env python3
"""Writes the table of specification rows into the datasheet and the README from the values.csv of signoff runs."""

import argparse
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sweep_table import VALUES_HEADER, grid, limit_text, margin, read_rows, worst  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
HEADER = ["Row", "Limit", "typical", "slow_cold", "fast_hot", "Margin", "Source", "Run"]

# where each bench's figures come from
SOURCES = {
    "accuracy": "model fed by the blocks' schematics and the extracted core",
    "resolution": "model with .noise of the schematics and the extracted core",
    "supply": "model fed by the front end's schematic and extracted core, ideal integrator",
    "flow": "routed controller (OpenROAD)",
    "logic": "RTL and kit cell models in Icarus",
}
DEFAULT_SOURCE = "schematic with the extracted core"
# rows whose bench serves more than one kind of figure
ROW_SOURCES = {
    "frontend_inaccuracy": "model fed by the front end's schematic and extracted core",
}

README_BEGIN = "<!-- results: written by tools/datasheet_table.py from the runs named in its last column -->"
README_END = "<!-- end of results -->"


def digits_of(figures, least):
    """Significant digits for a row's figures: none for counts, three, and up to five where the least
    margin is small against the figures, so that a ratio of 5.0002 against 5.0025 does not read as 5."""
    if all(float(figure).is_integer() for figure in [*figures, least]):
        return None
    largest = max(abs(figure) for figure in figures)
    if largest == 0 or least == 0:
        return 3
    return min(5, 3 + max(0, math.floor(math.log10(largest / abs(least)))))


def rounded(value, digits=3):
    """The one rounding of both tables, so the README and the datasheet show the same digits."""
    if digits is None:
        return f"{value:.0f}"
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    # whole numbers in place of 4.14e+03
    if exponent >= digits - 1:
        return f"{round(value, digits - 1 - exponent):.0f}"
    return f"{value:#.{digits}g}"


def statistic(values, row):
    """The figure of one corner: the value nearest a bound. For a row judged at 3 sigma, signoff
    writes mean - 3 sigma and mean + 3 sigma over the samples, so this is the one that counts."""
    if not values:
        raise ValueError(f"row {row['name']}: no values")
    return worst(values, row)


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value), with its quoting."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}:1: expected the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields: {fields!r}")
        row, where, value = fields[:3]
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: value is not a number: {fields!r}") from None
        if not row or not where or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: empty row, empty place or non-finite value")
        rows.append((row, where, value))
    return rows


def corner_of(where):
    corner = where.replace(",", " ").split()[0]
    if corner not in CORNERS:
        raise ValueError(f"place {where!r} is not at a corner of the table")
    return corner


def collect(runs, rows):
    """Values by row and corner, and the run that gave each row, from (run name, values.csv) pairs.
    A row given by two runs is an error, since the table must name one run for it."""
    values, named = {}, {}
    for run, path in runs:
        for row, where, value in read_values(path):
            if row not in rows:
                raise ValueError(f"{path}: row {row!r} is not in the configuration")
            if named.setdefault(row, run) != run:
                raise ValueError(f"row {row!r} comes from both {named[row]!r} and {run!r}")
            values.setdefault(row, {}).setdefault(corner_of(where), []).append(value)
    return values, named


def table_lines(rows, values, named):
    lines = []
    for name, row in rows.items():
        bench = row["figure"].split(".", 1)[0]
        label = name + (" (stretch)" if row.get("stretch") else "")
        if name not in values:
            lines.append([label, limit_text(row), "", "", "", "", "not measured", ""])
            continue
        figures = {corner: statistic(found, row) for corner, found in values[name].items()}
        least = min(margin(figure, row) for figure in figures.values())
        digits = digits_of(figures.values(), least)
        cells = [rounded(figures[corner], digits) if corner in figures else "" for corner in CORNERS]
        lines.append([label, limit_text(row), *cells, rounded(least, digits and 3),
                      ROW_SOURCES.get(name, SOURCES.get(bench, DEFAULT_SOURCE)), named[name]])
    return lines


def markdown(header, lines):
    def text(line):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |"

    return [text(header), "|" + "---|" * len(header)] + [text(line) for line in lines]


def with_results(readme, table):
    """The README's text with the table put between its markers, and nothing else changed."""
    lines = readme.split("\n")
    begins = [index for index, line in enumerate(lines) if line.strip() == README_BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == README_END]
    if len(begins) != 1 or len(ends) != 1:
        raise ValueError(f"the README needs the line {README_BEGIN} once and the line {README_END} once, "
                         f"found {len(begins)} and {len(ends)}")
    if ends[0] < begins[0]:
        raise ValueError("the README's end of results marker comes before its start")
    return "\n".join(lines[:begins[0] + 1] + [""] + table + [""] + lines[ends[0]:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", action="append", required=True,
                        help="RUN NAME=path of a values.csv (spec/values.csv of a signoff run)")
    parser.add_argument("--output", required=True)
    parser.add_argument("--readme", help="Markdown file whose results markers take the table too")
    arguments = parser.parse_args(argv)

    rows = read_rows(arguments.config)
    runs = []
    for item in arguments.run:
        run, separator, path = item.rpartition("=")
        if not separator or not run or not path:
            raise ValueError(f"expected RUN NAME=PATH, got {item!r}")
        runs.append((run, path))
    values, named = collect(runs, rows)
    lines = table_lines(rows, values, named)
    text = ["..", "   Generated by tools/datasheet_table.py from the runs named in the last column.",
            "   Do not edit, run the tool again.", ""]
    text += grid(HEADER, lines)

    # both texts first, so that a bad README leaves the datasheet table alone too
    if arguments.readme:
        with open(arguments.readme, newline="", encoding="utf-8") as handle:
            readme = with_results(handle.read(), markdown(HEADER, lines))
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    if arguments.readme:
        with open(arguments.readme, "w", newline="", encoding="utf-8") as handle:
            handle.write(readme)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
