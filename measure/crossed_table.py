#!/usr/bin/env python3
"""Crossed-corner results as one table"""

import argparse
import csv
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNER_NAMES = {
    "typical": "tt, typical R and C",
    "slow_hot": "ss, high R and C",
    "slow_cold": "ss, high R and C",
    "fast_cold": "ff, low R and C",
    "fast_wcs": "ff, high R and C",
    "slow_bcs": "ss, low R and C",
}


class TableError(Exception):
    pass


def read_values(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"no values at {path} ({error.strerror})") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames[:len(COLUMNS)]) != COLUMNS:
            raise TableError(f"{path}: header {reader.fieldnames} is not {','.join(COLUMNS)}")
        records = []
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            records.append((record["row"], record["where"], value, record["unit"], record["netlist"]))
    if not records:
        raise TableError(f"{path}: no values")
    return records


def parse_where(where):
    """Corner name and the swept settings of one crossing, as 'fast_wcs temp=0.0 vdd=1.32'."""
    corner, *settings = where.split()
    values = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if not value:
            raise TableError(f"crossing '{where}' has a setting without a value")
        values[name] = float(value)
    if "vdd" not in values or "temp" not in values:
        raise TableError(f"crossing '{where}' does not name both vdd and temp")
    return corner, values["vdd"], values["temp"]


def build_table(records):
    rows = []
    units = {}
    for row, _, _, unit, _ in records:
        if row not in units:
            rows.append(row)
            units[row] = unit
    crossings = {}
    netlists = set()
    for row, where, value, _, netlist in records:
        key = parse_where(where)
        if row in crossings.setdefault(key, {}):
            raise TableError(f"row {row} appears twice at '{where}'")
        crossings[key][row] = value
        netlists.add(netlist)
    return rows, units, crossings, netlists


def render(rows, units, crossings, netlists):
    header = ["Process", "Supply (V)", "Temperature (C)"] + [f"{row} ({units[row]})" for row in rows]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for (corner, vdd, temp) in sorted(crossings, key=lambda key: (key[0], key[1], key[2])):
        figures = crossings[(corner, vdd, temp)]
        cells = [CORNER_NAMES.get(corner, corner), f"{vdd:.2f}", f"{temp:.0f}"]
        cells += [f"{figures[row]:.4g}" if row in figures else "not run" for row in rows]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"Netlists: {', '.join(sorted(netlists))}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff sim run")
    options = parser.parse_args(argv)
    try:
        print(render(*build_table(read_values(options.values))), end="")
    except TableError as error:
        print(f"crossed_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
