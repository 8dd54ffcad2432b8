#!/usr/bin/env python3
"""Tables of the canary bench over the range of rule 3, from the runs of make canary-grid."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
TEMPS = (0.0, 27.0, 70.0)
VDDS = (1.62, 1.98)
CODES = range(16)

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
POINT = re.compile(r"^(?P<corner>.+?)_(?P<first>temp|vdd)_(?P<a>-?[0-9.]+)_(?P<second>temp|vdd)_(?P<b>-?[0-9.]+)$")
FINISHED = "Note: Simulation executed from .control section"
TIMED_OUT = "had not finished after"


class GridError(Exception):
    pass


def read_point(folder, signoff_log=""):
    """{figure: float or a reason} of one run folder, and the run's status."""
    log = folder / "run.log"
    if not log.is_file():
        return {}, "not run"
    text = log.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = "missing"
    if FINISHED in text:
        return figures, "finished"

    # signoff names the run's log when it stops a run at the bench's limit
    stopped = [line for line in signoff_log.splitlines() if TIMED_OUT in line and folder.name in line]
    return figures, "timed out" if stopped else "stopped"


def figure(point, name):
    """A figure, or why there is none: missing, timed out, stopped or not run."""
    value = point["figures"].get(name)
    if value is not None:
        return value
    return "missing" if point["status"] == "finished" else point["status"]


def points_of(base, corner):
    """{(temp, vdd): run folder} of one corner's runs of a bench."""
    found = {}
    if base.is_dir():
        for folder in base.iterdir():
            match = POINT.match(folder.name)
            if not folder.is_dir() or not match or match["corner"] != corner:
                continue
            values = {match["first"]: float(match["a"]), match["second"]: float(match["b"])}
            if set(values) != {"temp", "vdd"}:
                raise GridError(f"{folder} names no temp and vdd")
            found[(values["temp"], values["vdd"])] = folder
    return found


def collect(root, corners=CORNERS, temps=TEMPS, vdds=VDDS):
    """Every point of the grid, with its figures or the reason it has none.

    The static sweeps come from the canary bench (root/CORNER) and the decision trials from the
    canary_trial bench (root/CORNER_trial), whose figures take precedence where both print one.
    A point without a trial run keeps its static figures and reads its decisions as missing.
    """
    points = []
    for corner in corners:
        runs = []
        for folder_name, bench in ((corner, "canary"), (f"{corner}_trial", "canary_trial")):
            log = root / f"{folder_name}.log"
            runs.append((points_of(root / folder_name / "spec" / bench, corner),
                         log.read_text(errors="replace") if log.is_file() else ""))
        for temp in temps:
            for vdd in vdds:
                figures, status, first = {}, None, None
                for found, signoff_log in runs:
                    folder = next((path for (t, v), path in found.items()
                                   if abs(t - temp) < 1e-6 and abs(v - vdd) < 1e-6), None)
                    values, run_status = read_point(folder, signoff_log) if folder else ({}, "not run")
                    figures.update(values)
                    # the static run sets the status, and a trial run that exists but did not finish overrides it
                    if status is None or (folder and run_status != "finished"):
                        status = run_status
                    first = first or folder
                points.append({"corner": corner, "process": corner.split("_")[0], "temp": temp, "vdd": vdd,
                               "folder": first, "figures": figures, "status": status})
    return points


def late(point, flag_by):
    """Whether no flag two LSB below failure comes within flag_by us of HOLD, or None when unknown."""
    value = figure(point, "decision_2lsb_us")
    if isinstance(value, float):
        return value > flag_by
    if value == "missing" and isinstance(figure(point, "vfail_mv_code8"), float):
        return True
    return None


def shown(value, digits):
    return f"{value:.{digits}f}" if isinstance(value, float) else value


def decision(point, name):
    """A decision time, or no flag where the bench found code 8's failure but no flag within HOLD."""
    value = figure(point, name)
    if value == "missing" and isinstance(figure(point, "vfail_mv_code8"), float):
        return "no flag"
    return shown(value, 2)


def simple_table(header, rows):
    widths = [max(len(line[i]) for line in header + rows) for i in range(len(header[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule] + [text(line) for line in header] + [rule] + [text(line) for line in rows] + [rule, ""]


def summary_table(points, flag_by):
    header = [["process", "temp", "VDD", "code 0", "code 8", "code 15", "steps", "decision", "decision", "late"],
              ["", "(C)", "(V)", "(mV)", "(mV)", "(mV)", "(mV)", "1 LSB (us)", "2 LSB (us)", ""]]
    rows = []
    for point in points:
        low, high = figure(point, "step_min_mv"), figure(point, "step_max_mv")
        steps = f"{low:.0f} to {high:.0f}" if isinstance(low, float) and isinstance(high, float) else \
            (low if not isinstance(low, float) else high)
        verdict = late(point, flag_by)
        rows.append([point["process"], f"{point['temp']:g}", f"{point['vdd']:g}",
                     shown(figure(point, "vfail_mv_code0"), 0), shown(figure(point, "vfail_mv_code8"), 0),
                     shown(figure(point, "vfail_mv_code15"), 0), steps,
                     decision(point, "decision_us"), decision(point, "decision_2lsb_us"),
                     {True: "late", False: "no", None: "unknown"}[verdict]])
    return simple_table(header, rows)


def code_table(points):
    header = [["process", "temp", "VDD"] + [str(code) for code in CODES]]
    rows = [[point["process"], f"{point['temp']:g}", f"{point['vdd']:g}"]
            + [shown(figure(point, f"vfail_mv_code{code}"), 0) for code in CODES] for point in points]
    return simple_table(header, rows)


def report(points, flag_by):
    lines = ["Static failure and decision time at code 8, one and two LSB below its failure. A point is late",
             f"when no flag comes within {flag_by:g} us of HOLD two LSB below failure.", ""]
    lines += summary_table(points, flag_by)
    lines += ["Static failure voltage (mV) of every trim code", ""]
    lines += code_table(points)
    late_points = [point for point in points if late(point, flag_by)]
    unknown = [point for point in points if late(point, flag_by) is None]
    name = lambda point: f"{point['process']} {point['temp']:g} C {point['vdd']:g} V"
    lines.append("Late: " + (", ".join(name(point) for point in late_points) or "none") + ".")
    if unknown:
        lines.append("Without a decision figure: " + ", ".join(
            f"{name(point)} ({figure(point, 'decision_2lsb_us')})" for point in unknown) + ".")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", type=Path, help="folder of make canary-grid, one subfolder a corner")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--flag-by", type=float, default=8.0,
                        help="latest flag in HOLD that FLIP still reads through its synchronizer (us)")
    args = parser.parse_args()
    text = report(collect(args.root), args.flag_by)
    if args.out:
        args.out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (GridError, OSError) as error:
        print(f"canary_grid: {error}", file=sys.stderr)
        sys.exit(1)
