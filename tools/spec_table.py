#!/usr/bin/env python3
# ------------------------------------------------------------------
# spec_table.py  electrical characteristics table from signoff values
# ------------------------------------------------------------------
"""Usage: python3 tools/spec_table.py VALUES.csv CONFIG.toml OUT.rst

Reads the values.csv that `signoff run` leaves in spec/, and the rows of
the configuration (with its included limits), and writes one RST table
with the minimum, the worst typical-corner value and the maximum of every
row, its limit and what it was measured on. SPICE rows name the blocks
that the configuration simulates from their layout.
"""
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

SOURCES = {
    "model": "model, from block runs at the corner",
    "logic": "RTL in Icarus",
    "flow": "routed controller (OpenROAD)",
}
NETLISTS = ("schematic", "configured", "layout")

# benches that hold only some blocks; every other SPICE bench is the whole circuit
BENCH_BLOCKS = {
    "ratio":      ("cancel_array",),
    "leak":       ("tia_feedback", "test_mux"),
    "search_cmp": ("search_cmp",),
}


class TableError(ValueError):
    """The values or the configuration cannot be read as a table."""


def load(config):
    """(rows, drawn cells) of a configuration and of every file it includes."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from error
    rows, drawn = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_rows, included_drawn = load(include)
        rows += included_rows
        drawn += included_drawn
    drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    return rows + list(data.get("spec", [])), drawn


def rows_of(config):
    return load(config)[0]


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns row, where, value, unit and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: row {line['row']} at {line['where']}: value {line['value']!r}") from error
            if not math.isfinite(value):
                raise TableError(f"{path}: row {line['row']} at {line['where']}: value is not finite")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def typical(row, entries):
    """Value at tt without mismatch, the one nearest the limit if there are several.

    A row run only with mismatch takes the median of its tt samples.
    """
    at_tt = [(where, value) for where, value, _ in entries if where.split()[0] == "tt"]
    nominal = [value for where, value in at_tt if "sample" not in where]
    if not nominal:
        return float(np.median([value for _, value in at_tt])) if at_tt else None
    if "max" in row and "min" not in row:
        return max(nominal)
    if "min" in row and "max" not in row:
        return min(nominal)
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    return min(nominal, key=lambda value: min(value - low, high - value))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def source_text(row, entries, drawn):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    unknown = {netlist for _, _, netlist in entries} - set(NETLISTS)
    if unknown:
        raise TableError(f"row {row['name']}: netlist {sorted(unknown)} not understood")
    if bench in BENCH_BLOCKS:
        drawn = [cell for cell in drawn if cell in BENCH_BLOCKS[bench]]
    if not drawn:
        return "transistors, schematic"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"transistors, {names} extracted"


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values, drawn=()):
    lines = []
    for row in rows:
        entries = values.get(row["name"])
        kind = " (stretch)" if row.get("stretch") else ""
        if not entries:
            lines.append((row["name"] + kind, "", "", "", limit_text(row), row.get("unit", ""), "not measured"))
            continue
        measured = [value for _, value, _ in entries]
        lines.append((row["name"] + kind, number(min(measured)), number(typical(row, entries)),
                      number(max(measured)), limit_text(row), row.get("unit", ""), source_text(row, entries, drawn)))
    return lines


def render(lines, values_path):
    header = ("row", "min", "typ", "max", "limit", "unit", "measured on")
    text = [f".. Generated by tools/spec_table.py from {values_path}. Do not edit.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append("   * - " + line[0])
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows, drawn = load(argv[1])
        text = render(table(rows, read_values(argv[0]), drawn), argv[0])
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
