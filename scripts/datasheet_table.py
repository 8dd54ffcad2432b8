#!/usr/bin/env python3
"""Datasheet row table from the spec tables of signoff run folders."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/avertbitloss.toml", "signoff/canary_set.toml"]
PENDING = "signoff/pending"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NOT_RUN = "not run"
# signoff names a sample's place as "tt sample 1"
TT_SAMPLE = re.compile(r"tt sample \d+")


class TableError(Exception):
    pass


# configuration rows

def config_rows(path, config=None, seen=None):
    """Rows of a configuration and of the files it includes, in file order."""
    seen = set() if seen is None else seen
    path = Path(path)
    config = config or path.stem
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}")
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(include, config, seen)
    for spec in data.get("spec", []):
        if "name" not in spec:
            raise TableError(f"{path}: a [[spec]] without a name")
        rows.append({
            "name": spec["name"],
            "config": config,
            "about": spec.get("about", spec["name"]),
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch", False)),
        })
    return rows


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high == 0:
        return "0"
    if high is not None:
        return f"at most {high:g}"
    raise TableError(f"row {row['name']} has no limit")


def pending_rows(path):
    """Keys NAME:spec:ROW of the pending list, as (configuration, row)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}")
    keys = set()
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[1] == "spec":
            keys.add((parts[0], parts[2]))
    return keys


# run folder tables

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"{path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TableError(f"{path}:{index}: {len(line)} fields where {len(VALUES_HEADER)} belong")
        name, where, text, unit, netlist = line
        if not name or not where:
            raise TableError(f"{path}:{index}: a row or place is empty")
        values.setdefault(name, []).append((where, number(text, f"{path}:{index}"), unit, netlist))
    return values


def read_table(path):
    """Lines of table.md as {about: {column: text}}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}")
    cells = [split_line(line, path, index) for index, line in enumerate(lines, start=1) if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-") for cell in cells[1]):
        raise TableError(f"{path}: not a table with the columns {' | '.join(TABLE_HEADER)}")
    table = {}
    for index, line in enumerate(cells[2:], start=3):
        if len(line) != len(TABLE_HEADER):
            raise TableError(f"{path}:{index}: {len(line)} columns where {len(TABLE_HEADER)} belong")
        table[line[0]] = dict(zip(TABLE_HEADER, line))
    return table


def split_line(line, path, index):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"{path}:{index}: not a table line")
    # signoff escapes a bar inside a cell as \|
    cells, current, escaped = [], "", False
    for char in line[1:-1]:
        if escaped:
            current += char
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "|":
            cells.append(current.strip())
            current = ""
        else:
            current += char
    cells.append(current.strip())
    return cells


def read_run(folder):
    """One run folder: its values, and the status of each row it judged."""
    spec = Path(folder) / "spec"
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    return values, table


# row table

def typical(figures):
    """The nominal tt die's figure, else the median of the tt samples, else none."""
    nominal = [value for where, value in figures if where == "tt"]
    if len(nominal) > 1:
        raise TableError("two figures for the nominal tt die")
    if nominal:
        return nominal[0]
    samples = sorted(value for where, value in figures if TT_SAMPLE.fullmatch(where))
    if not samples:
        return None
    middle = len(samples) // 2
    return samples[middle] if len(samples) % 2 else (samples[middle - 1] + samples[middle]) / 2


def collect(rows, runs, pending):
    """Merge the runs into one line a row."""
    for folder, (values, table) in runs:
        if unknown := set(values) - {row["name"] for row in rows}:
            raise TableError(f"{folder}: values.csv has rows that no configuration holds: {', '.join(sorted(unknown))}")
        if unknown := set(table) - {row["about"] for row in rows}:
            raise TableError(f"{folder}: table.md has rows that no configuration holds: {', '.join(sorted(unknown))}")
    lines = []
    for row in rows:
        figures, units, netlists, statuses = [], set(), [], []
        places = set()
        for folder, (values, table) in runs:
            found = values.get(row["name"], [])
            line = table.get(row["about"])
            if found and line is None:
                raise TableError(f"{folder}: {row['name']} has values but no line in table.md")
            for where, value, unit, netlist in found:
                if where in places:
                    raise TableError(f"{folder}: a second figure of {row['name']} at {where}")
                places.add(where)
                figures.append((where, value))
                units.add(unit)
                if netlist not in netlists:
                    netlists.append(netlist)
            if line is not None and found:
                check_line(folder, row, line, [item[1] for item in found])
                if line["Status"] not in statuses:
                    statuses.append(line["Status"])
        if len(units) > 1:
            raise TableError(f"{row['name']} has figures in {', '.join(sorted(units))}")
        numbers = [value for _, value in figures]
        lines.append({
            "name": row["name"],
            "limit": limit_text(row),
            "unit": units.pop() if units else row["unit"],
            "min": min(numbers) if numbers else None,
            "typ": typical(figures),
            "max": max(numbers) if numbers else None,
            "count": len(numbers),
            "netlist": ", ".join(netlists),
            "status": "; ".join(statuses) if statuses else NOT_RUN,
            "pending": (row["config"], row["name"]) in pending,
            "stretch": row["stretch"],
        })
    return lines


def check_line(folder, row, line, numbers):
    """table.md's least and greatest must be the values' own, to five digits as signoff prints them."""
    for column, value in (("Least", min(numbers)), ("Greatest", max(numbers))):
        printed = number(line[column], f"{folder}: {column} of {row['name']}")
        if f"{printed:.5g}" != f"{value:.5g}":
            raise TableError(f"{folder}: {column} of {row['name']} is {line[column]} in table.md, "
                             f"{value:.5g} in values.csv")


def shown(value):
    return "" if value is None else f"{value:.4g}"


def render(lines, sources):
    out = [f".. Made by scripts/datasheet_table.py from {', '.join(sources)}; do not edit.", "",
           f"Runs: {', '.join(f'``{source}``' for source in sources)}.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 16 10 6 8 8 8 6 10 28", ""]
    header = ["row", "limit", "unit", "min", "typ", "max", "figures", "netlist", "status"]
    out.append(f"   * - {header[0]}")
    out += [f"     - {cell}" for cell in header[1:]]
    for line in lines:
        status = line["status"]
        if line["pending"]:
            status += ", in signoff/pending"
        if line["stretch"] and "stretch" not in status:
            status += " (stretch)"
        cells = [line["name"].replace("_", r"\_"), line["limit"], line["unit"], shown(line["min"]),
                 shown(line["typ"]), shown(line["max"]), str(line["count"]), line["netlist"], status]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def source_name(folder):
    path = os.path.relpath(Path(folder).resolve(), Path.cwd().resolve())
    if path.startswith(".."):
        raise TableError(f"{folder} lies outside the project; copy its spec folder under build/")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff run folders, each holding spec/values.csv and spec/table.md")
    parser.add_argument("--config", action="append", help=f"configurations whose rows are listed (default {' and '.join(CONFIGS)})")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default="doc/datasheet_table.rst")
    args = parser.parse_args(argv)
    try:
        rows = [row for config in (args.config or CONFIGS) for row in config_rows(config)]
        if not rows:
            raise TableError("the configurations hold no rows")
        names = [row["name"] for row in rows]
        if len(set(names)) != len(names):
            raise TableError("a row name appears in two configurations")
        runs = [(folder, read_run(folder)) for folder in args.runs]
        lines = collect(rows, runs, pending_rows(args.pending))
        text = render(lines, [source_name(folder) for folder in args.runs])
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
