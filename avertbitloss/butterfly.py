"""Cell retention voltages from the butterfly curves of the retention bench."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 5
SPAN_TOLERANCE_V = 5e-3
CLOSED_TOLERANCE_V = 1e-4
SQRT2 = math.sqrt(2.0)

FILE_PATTERN = re.compile(r"^(q|qb)_(\d+)\.dat$")
CELL_PATTERN = re.compile(r"^v\(xarr\.xr(\d+)c(\d+)\.(q|qb)\)$", re.IGNORECASE)


class ButterflyError(Exception):
    """Butterfly data that cannot be measured."""


@dataclass
class Butterfly:
    """Both halves of one cell's butterfly at one array supply (volts)."""

    supply: float
    q_forced: np.ndarray
    qb_response: np.ndarray
    qb_forced: np.ndarray
    q_response: np.ndarray


@dataclass
class Retention:
    """Retention voltage of one cell.

    When the smaller lobe is open at every supply in the data, below_range is
    set and vret holds the lowest supply, which is then an upper bound.
    """

    cell: str
    vret: float
    below_range: bool


# Reading

def _read_table(path, kind, supply):
    if not path.is_file():
        raise ButterflyError(f"{path}: missing file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise ButterflyError(f"{path}: header names no cell column")
    response = "qb" if kind == "q" else "q"
    cells = []
    for name in names[1:]:
        match = CELL_PATTERN.match(name)
        if not match or match.group(3).lower() != response:
            raise ButterflyError(f"{path}: column '{name}' is not v(xarr.xr<r>c<c>.{response})")
        cells.append(f"xr{int(match.group(1))}c{int(match.group(2))}")
    if len(set(cells)) != len(cells):
        raise ButterflyError(f"{path}: a cell column appears twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ButterflyError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ButterflyError(f"{path}:{number}: non-numeric value") from None
    if len(rows) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: NaN or infinite value")

    sweep = data[:, 0]
    steps = np.diff(sweep)
    if np.all(steps < 0):
        data = data[::-1]
        sweep = data[:, 0]
    elif not np.all(steps > 0):
        raise ButterflyError(f"{path}: sweep is not monotonic")
    if abs(sweep[0]) > SPAN_TOLERANCE_V or abs(sweep[-1] - supply) > SPAN_TOLERANCE_V:
        raise ButterflyError(
            f"{path}: sweep spans {sweep[0]:.4f} to {sweep[-1]:.4f} V, expected 0 to {supply:.3f} V"
        )

    return sweep, {cell: data[:, index + 1] for index, cell in enumerate(cells)}


def read_butterflies(directory):
    """Read every q_<mV>.dat and qb_<mV>.dat pair in directory.

    Returns {cell: [Butterfly, ...]} with the supplies in ascending order.
    """
    directory = Path(directory)
    if not directory.is_dir():
        raise ButterflyError(f"{directory}: not a directory")

    found = {"q": set(), "qb": set()}
    for path in directory.iterdir():
        match = FILE_PATTERN.match(path.name)
        if match:
            found[match.group(1)].add(int(match.group(2)))
    supplies_mv = sorted(found["q"] | found["qb"])
    if not supplies_mv:
        raise ButterflyError(f"{directory}: no q_<mV>.dat or qb_<mV>.dat files")
    if len(supplies_mv) < 2:
        raise ButterflyError(f"{directory}: one supply only, a retention voltage needs two")

    butterflies = {}
    cell_set = None
    for millivolts in supplies_mv:
        supply = millivolts / 1000.0
        q_sweep, qb_columns = _read_table(directory / f"q_{millivolts:04d}.dat", "q", supply)
        qb_sweep, q_columns = _read_table(directory / f"qb_{millivolts:04d}.dat", "qb", supply)
        if set(qb_columns) != set(q_columns):
            raise ButterflyError(f"{directory}: q_{millivolts:04d}.dat and qb_{millivolts:04d}.dat name different cells")
        if cell_set is None:
            cell_set = set(qb_columns)
        elif set(qb_columns) != cell_set:
            raise ButterflyError(f"{directory}: cells at {millivolts} mV differ from the lowest supply")
        for cell in qb_columns:
            butterflies.setdefault(cell, []).append(
                Butterfly(supply, q_sweep, qb_columns[cell], qb_sweep, q_columns[cell])
            )
    return butterflies


def split_sweep(rows, supplies, points):
    """Butterfly tables of one sweep that steps every cell through several supplies.

    Each row holds the forced voltage, the supply, the QB of every cell and then the Q of
    every cell. Each supply takes 2 * points + 2 rows: Q forced from 0 to the supply,
    then QB forced the same way. Returns {millivolts: (q_rows, qb_rows)}, each row the
    forced voltage followed by the other node of every cell, as in q_<mV>.dat and
    qb_<mV>.dat.
    """
    length = 2 * points + 2
    if len(rows) != len(supplies) * length:
        raise ButterflyError(f"sweep has {len(rows)} points, {len(supplies) * length} expected")
    width = len(rows[0]) if rows else 0
    if width < 4 or (width - 2) % 2:
        raise ButterflyError(f"sweep rows of {width} values hold no cell pairs")
    cells = (width - 2) // 2
    tables = {}
    for index, supply in enumerate(supplies):
        block = rows[index * length:(index + 1) * length]
        for row in block:
            if abs(row[1] - supply) > 1e-4:
                raise ButterflyError(f"sweep row at {row[1]:.4f} V where {supply:.4f} V was expected")
        q_rows = [[row[0]] + list(row[2:2 + cells]) for row in block[:points + 1]]
        qb_rows = [[row[0]] + list(row[2 + cells:]) for row in block[points + 1:]]
        tables[int(round(supply * 1000))] = (q_rows, qb_rows)
    return tables


# Lobe sizes

def lobe_sizes(butterfly):
    """Side of the largest square in each lobe, in volts: (q_low, q_high).

    The q_low lobe holds Q low and QB high. We rotate both curves by 45
    degrees, so that for each u = (Q - QB) / sqrt(2) the distance between them
    along v = (Q + QB) / sqrt(2) is the diagonal of a square whose side is
    that distance over sqrt(2). The lobes are split on the diagonal Q = QB.
    A closed lobe has the curves in the wrong order on its side and gives a
    negative or zero size.
    """
    # curve A: QB driven by forced Q; curve B: Q driven by forced QB
    order_a = np.argsort(butterfly.q_forced)
    q_a, qb_a = butterfly.q_forced[order_a], butterfly.qb_response[order_a]
    order_b = np.argsort(butterfly.qb_forced)[::-1]
    q_b, qb_b = butterfly.q_response[order_b], butterfly.qb_forced[order_b]
    ua, va = (q_a - qb_a) / SQRT2, (q_a + qb_a) / SQRT2
    ub, vb = (q_b - qb_b) / SQRT2, (q_b + qb_b) / SQRT2
    if not (np.all(np.diff(ua) > 0) and np.all(np.diff(ub) > 0)):
        raise ButterflyError(f"curve at {butterfly.supply:.3f} V rises faster than unity gain")

    low = max(ua[0], ub[0])
    high = min(ua[-1], ub[-1])
    if not low <= 0.0 <= high:
        raise ButterflyError(f"curves at {butterfly.supply:.3f} V do not both cross the diagonal")

    # both curves are piecewise linear, so the extremes sit on their joint breakpoints
    grid = np.unique(np.concatenate([ua, ub, [0.0]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, ua, va) - np.interp(grid, ub, vb)

    q_low = np.max(gap[grid <= 0.0]) / SQRT2
    q_high = np.max(-gap[grid >= 0.0]) / SQRT2
    return float(q_low), float(q_high)


# Retention voltage

def retention_voltage(supplies, sizes, tolerance=CLOSED_TOLERANCE_V):
    """Supply at which the smaller lobe closes, and whether it lies below range.

    supplies and sizes are the supply steps and the smaller lobe size at each.
    The lobe counts as closed at or below tolerance. Between the highest
    closed step and the open step above it the size is interpolated linearly.
    A symmetric cell below retention has its curves crossing on the diagonal,
    so its closed size is zero rather than negative. When the closed size is
    within tolerance of zero we therefore extrapolate the two open steps above
    to zero instead, kept between the two steps.
    """
    supplies = np.asarray(supplies, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    order = np.argsort(supplies)
    supplies, sizes = supplies[order], sizes[order]
    if len(supplies) < 2:
        raise ButterflyError("a retention voltage needs two supplies")

    closed = np.nonzero(sizes <= tolerance)[0]
    if len(closed) == len(sizes):
        raise ButterflyError(f"lobe closed at every supply up to {supplies[-1] * 1e3:.0f} mV")
    if len(closed) == 0:
        return float(supplies[0]), True

    below = closed[-1]
    above = below + 1
    if above >= len(sizes):
        raise ButterflyError(f"lobe closed at the highest supply, {supplies[-1] * 1e3:.0f} mV")

    if sizes[below] < -tolerance or above + 1 >= len(sizes):
        v0, s0, v1, s1 = supplies[below], sizes[below], supplies[above], sizes[above]
    else:
        v0, s0, v1, s1 = supplies[above], sizes[above], supplies[above + 1], sizes[above + 1]
    if s1 == s0:
        crossing = supplies[below]
    else:
        crossing = v0 - s0 * (v1 - v0) / (s1 - s0)
    return float(np.clip(crossing, supplies[below], supplies[above])), False


def cell_retention(cell, butterflies):
    supplies = [butterfly.supply for butterfly in butterflies]
    sizes = [min(lobe_sizes(butterfly)) for butterfly in butterflies]
    try:
        vret, below_range = retention_voltage(supplies, sizes)
    except ButterflyError as error:
        raise ButterflyError(f"{cell}: {error}") from None
    return Retention(cell, vret, below_range)


def _cell_key(cell):
    row, column = re.match(r"xr(\d+)c(\d+)", cell).groups()
    return int(row), int(column)


def worst_cell(retentions):
    """Cell with the highest retention voltage, ties going to the lowest row and column."""
    if not retentions:
        raise ButterflyError("no cells")
    return min(retentions, key=lambda item: (-item.vret, _cell_key(item.cell)))


def measure(directory):
    butterflies = read_butterflies(directory)
    return sorted(
        (cell_retention(cell, curves) for cell, curves in butterflies.items()),
        key=lambda item: _cell_key(item.cell),
    )


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory", help="folder holding q_<mV>.dat and qb_<mV>.dat")
    args = parser.parse_args(argv)

    try:
        retentions = measure(args.directory)
    except ButterflyError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    with open(Path(args.directory) / "retention.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "vret_mv", "below_range"])
        for item in retentions:
            writer.writerow([item.cell, f"{item.vret * 1e3:.2f}", int(item.below_range)])

    worst = worst_cell(retentions)
    lowest = min(retentions, key=lambda item: (item.vret, _cell_key(item.cell)))
    below_count = sum(item.below_range for item in retentions)
    print(f"vret_max_mv = {worst.vret * 1e3:.2f}")
    print(f"vret_min_mv = {lowest.vret * 1e3:.2f}")
    print(f"worst_cell = {worst.cell}")
    print(f"cells_below_range = {below_count}")

    # A bound on the worst cell is no retention voltage, so the caller must sweep lower.
    if worst.below_range:
        print("butterfly: every cell holds at the lowest supply, sweep lower", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
