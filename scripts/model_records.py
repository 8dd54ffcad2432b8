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


def failed_point(folder, key):
    """A run that ended without a parameter file, with its error line, placed by its folder's name."""
    try:
        value = float(folder.name.rsplit("_", 1)[1])
    except (IndexError, ValueError):
        raise ModelError(f"{folder} names no {key}")
    text = (folder / "command.log").read_text()
    lines = [line for line in text.splitlines() if line.startswith("model: ")]
    if lines:
        return {key: value, "failed": lines[-1][len("model: "):]}
    # signoff stops a run at the bench's time limit, which leaves its log empty
    if not text.strip():
        return {key: value, "failed": "stopped at the bench's 10-minute limit with nothing printed"}
    raise ModelError(f"{folder} has no parameter file and no error line")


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
    cells = [[f"{row[key]:g}"] + ([f"{row[name]:g}" for name, _ in COLUMNS] if "failed" not in row else
                                   ["failed"] + [""] * (len(COLUMNS) - 1)) for row in rows]
    notes = [f"At {key} = {row[key]:g} the bench failed: {row['failed']}." for row in rows if "failed" in row]
    return simple_table(header, cells) + ([" ".join(notes), ""] if notes else [])


def transfers(folder):
    """{"rail": [(VSET, VRAIL)], "trim": [(VCTRL, failure)]} of one run, from its transfers.txt."""
    result = {"rail": [], "trim": []}
    for line in (folder / "transfers.txt").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] not in result or len(fields) != 4:
            raise ModelError(f"{folder / 'transfers.txt'}: {line!r}")
        result[fields[0]].append((float(fields[2]), float(fields[3])))
    if len(result["rail"]) != 64 or len(result["trim"]) != 16:
        raise ModelError(f"{folder / 'transfers.txt'} does not hold 64 rail and 16 trim codes")
    return result


def simple_table(header, rows):
    widths = [max(len(line[i]) for line in [header] + rows) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    row = lambda line: " ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
    return [rule, row(header), rule] + [row(line) for line in rows] + [rule, ""]


def main(root, target, processes, partial=False):
    lines = [".. made by scripts/model_records.py from the runs of make model-records", ""]
    corner_runs = {}
    missing = []
    for process in processes:
        for sweep, key in (("temp", "temp"), ("vdd", "vdd")):
            logs = sorted((root / process / sweep).rglob("command.log"))
            if not logs and partial:
                missing.append(f"{process} {'temperature' if key == 'temp' else 'supply'}")
                continue
            if not logs:
                raise ModelError(f"no runs under {root / process / sweep}")
            rows = sorted((point(log.parent) if (log.parent / "params.txt").is_file()
                           else failed_point(log.parent, key) for log in logs), key=lambda row: row[key])
            title = f"{process}, {'temperature' if key == 'temp' else 'supply'}"
            lines += [title, "~" * len(title), ""] + table(rows, key)
            if sweep == "vdd":
                # the point at the process corner's own supply
                supply = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "sf_hot": 1.62, "fs_hot": 1.98}[process]
                folder = next((log.parent for log in logs if (log.parent / "params.txt").is_file()
                               and abs(point(log.parent)["vdd"] - supply) < 1e-6), None)
                if folder is None:
                    raise ModelError(f"no {process} run at {supply} V")
                corner_runs[process] = transfers(folder)

    if missing:
        lines += ["Not run: " + ", ".join(missing) + ".", ""]
    processes = [process for process in processes if process in corner_runs]
    title = "Rail DAC and static rail (mV) at each corner"
    header = ["code"] + [f"{process} VSET" for process in processes] + [f"{process} VRAIL" for process in processes]
    rows = [[str(code)] + [f"{corner_runs[p]['rail'][code][0] * 1e3:.2f}" for p in processes]
            + [f"{corner_runs[p]['rail'][code][1] * 1e3:.2f}" for p in processes] for code in range(64)]
    lines += [title, "~" * len(title), ""] + simple_table(header, rows)
    title = "VCTRL DAC and canary failure (mV) at each corner"
    header = ["trim"] + [f"{process} VCTRL" for process in processes] + [f"{process} failure" for process in processes]
    rows = [[str(code)] + [f"{corner_runs[p]['trim'][code][0] * 1e3:.1f}" for p in processes]
            + [f"{corner_runs[p]['trim'][code][1] * 1e3:.1f}" for p in processes] for code in range(16)]
    lines += [title, "~" * len(title), ""] + simple_table(header, rows)
    Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        arguments = sys.argv[1:]
        partial = "--partial" in arguments
        arguments = [item for item in arguments if item != "--partial"]
        main(Path(arguments[0]), arguments[1], arguments[2:] or PROCESSES, partial)
    except (ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
