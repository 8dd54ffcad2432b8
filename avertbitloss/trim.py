"""Trim code of the canary set at test, from its flags at the target rail."""

CODES = 16
MARGIN_V = 0.070


class TrimError(Exception):
    """Canary flags that cannot give a trim code."""


def target_rail(vret_max, margin=MARGIN_V):
    """Rail at which the trimmed canary set must already fail."""
    if not isinstance(vret_max, (int, float)) or not 0 < vret_max < 1.8:
        raise TrimError(f"worst-cell retention voltage {vret_max!r} is not a supply voltage")
    return vret_max + margin


def choose_trim(fails):
    """Lowest code at which the canary set fails at the target rail.

    A code that fails there has its failure voltage at or above the target, so the
    canaries give way at least `MARGIN_V` above the array's worst cell. Returns the
    code and whether the target was reached; when no code fails, the highest code
    is the nearest and is returned with False.
    """
    if len(fails) != CODES:
        raise TrimError(f"{len(fails)} canary flags, not {CODES}")
    for code, failed in enumerate(fails):
        if not isinstance(failed, bool):
            raise TrimError(f"flag of code {code} is {failed!r}, not a boolean")
    for code, failed in enumerate(fails):
        if failed:
            return code, True
    return CODES - 1, False


def search_trim(fails_at):
    """Lowest failing code by bisection, asking fails_at(code) four or five times.

    The failure voltage rises with the code, so the flags at the target rail are
    False up to some code and True from there on. Returns the same pair as
    choose_trim, and the codes tried in order.
    """
    low, high = 0, CODES
    tried = []
    while low < high:
        code = (low + high) // 2
        failed = fails_at(code)
        if not isinstance(failed, bool):
            raise TrimError(f"flag of code {code} is {failed!r}, not a boolean")
        tried.append(code)
        if failed:
            high = code
        else:
            low = code + 1
    if low == CODES:
        return (CODES - 1, False), tried
    return (low, True), tried
