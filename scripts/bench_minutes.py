#!/usr/bin/env python3
"""Minutes of each bench in a sign-off run folder, from the time span of every run's files.

Every run is one single-threaded ngspice (or Icarus, or a flow script) process with a core
of its own, so a run's span is close to its processor time.
"""

import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


def runs(root):
    folders = sorted({log.parent for log in root.rglob("*") if log.name in LOGS and log.is_file()})
    # a fault's folder holds its own runs below it; count those, not the fault's whole span
    for folder in folders:
        if not any(other != folder and folder in other.parents for other in folders):
            yield folder


def main(folders):
    if not folders:
        print("usage: bench_minutes.py FOLDER ...", file=sys.stderr)
        return 2
    for folder in map(Path, folders):
        if not folder.is_dir():
            print(f"bench_minutes: {folder} is missing", file=sys.stderr)
            return 1
        minutes = defaultdict(float)
        counts = defaultdict(int)
        for run in runs(folder):
            stamps = [f.stat().st_mtime for f in run.iterdir() if f.is_file()]
            parts = run.relative_to(folder).parts
            bench = "/".join(parts[:-1]) or run.name
            minutes[bench] += (max(stamps) - min(stamps)) / 60
            counts[bench] += 1
        if not minutes:
            print(f"bench_minutes: no runs under {folder}", file=sys.stderr)
            return 1
        for bench in sorted(minutes):
            print(f"{folder.name}: {bench:<40} {counts[bench]:3d} runs {minutes[bench]:8.1f} minutes")
        print(f"{folder.name}: {'all benches':<40} {sum(counts.values()):3d} runs {sum(minutes.values()):8.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
