#!/usr/bin/env python3
"""Write doc/model_records.rst from the runs of make model-records."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from avertbitloss.model_params import ModelError, numbers, read_figures  # noqa: E402

PROCESSES = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
COLUMNS = (("model_code", "stored code"), ("model_vrail_mv", "held rail (mV)"),
           ("vfail_code9_mv", "code 9 failure (mV)"), ("canary_slope_mv", "slope (mV)"),
           ("rail_step_min_mv", "rail step min (mV)"), ("rail_step_max_mv", "rail step max (mV)"))


def point(folder):
    text = (folder / "params.txt").read_text()
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("vdd", "temp"):
            values[fields[0]] = float(fields[1])
    if set(values) != {"vdd", "temp"}:
        raise ModelError(f"{folder / 'params.txt'} names no vdd or temp")
    figures = read_figures((folder / "command.log").read_text())
    for name, _ in COLUMNS:
        values[name] = numbers(figures, name)
    return values


def table(rows, key):
    header = [key] + [label for _, label in COLUMNS]
    cells = [[f"{row[key]:g}"] + [f"{row[name]:g}" for name, _ in COLUMNS] for row in rows]
    widths = [max(len(line[i]) for line in [header] + cells) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    out += [" ".join(text.ljust(width) for text, width in zip(line, widths)) for line in cells]
    return out + [rule, ""]


def main(root, target):
    lines = [".. made by scripts/model_records.py from the runs of make model-records", ""]
    for process in PROCESSES:
        for sweep, key in (("temp", "temp"), ("vdd", "vdd")):
            logs = sorted((root / process / sweep).rglob("command.log"))
            if not logs:
                raise ModelError(f"no runs under {root / process / sweep}")
            rows = sorted((point(log.parent) for log in logs), key=lambda row: row[key])
            title = f"{process}, {'temperature' if key == 'temp' else 'supply'}"
            lines += [title, "~" * len(title), ""] + table(rows, key)
    Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]), sys.argv[2])
    except (ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
