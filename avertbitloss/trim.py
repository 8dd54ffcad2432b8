"""Trim code of the canary set, from its failure-voltage table and the array's worst cell."""

import math
from dataclasses import dataclass

CODES = 16
MARGIN_V = 0.060


class TrimError(Exception):
    """A canary table that cannot give a trim code."""


@dataclass
class Trim:
    code: int
    margin: float
    reached: bool


def choose_trim(failure, vret_max, margin=MARGIN_V):
    """Lowest code whose canary failure voltage lies at least `margin` above the worst cell.

    A table entry below zero means that the canaries did not fail within the sweep.
    When no code reaches the margin, the highest code is returned with reached False.
    """
    if len(failure) != CODES:
        raise TrimError(f"the canary table has {len(failure)} codes, not {CODES}")
    for level in list(failure) + [vret_max]:
        if not isinstance(level, (int, float)) or math.isnan(level) or math.isinf(level):
            raise TrimError(f"not a voltage: {level!r}")
    if vret_max <= 0:
        raise TrimError(f"worst-cell retention voltage {vret_max} V is not positive")

    for code, level in enumerate(failure):
        if level >= vret_max + margin:
            return Trim(code, level - vret_max, True)
    return Trim(CODES - 1, failure[-1] - vret_max, False)
