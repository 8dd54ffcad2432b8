import math

import pytest

from avertbitloss.trim import MARGIN_V, TrimError, choose_trim


def table(start=0.20, step=0.018):
    return [start + code * step for code in range(16)]


def test_lowest_code_at_margin():
    # 0.200 + 6 x 0.018 = 0.308 is the first level at least 0.300 V
    trim = choose_trim(table(), 0.240)
    assert trim.code == 6
    assert trim.reached
    assert math.isclose(trim.margin, 0.068, abs_tol=1e-9)


def test_margin_is_above_the_cell_not_below():
    # a swapped sign would accept code 0, 40 mV below the cell
    trim = choose_trim(table(), 0.240)
    assert trim.margin >= MARGIN_V


def test_margin_in_volts():
    # the margin of 60 mV must not be read as 0.6 V or 6 mV
    assert choose_trim(table(), 0.150).code == 1
    assert choose_trim(table(), 0.100, margin=0.060).code == 0


def test_exact_margin_counts():
    levels = table()
    trim = choose_trim(levels, levels[4] - MARGIN_V)
    assert trim.code == 4


def test_unreached_gives_highest_code():
    trim = choose_trim(table(), 0.600)
    assert trim.code == 15
    assert not trim.reached
    assert trim.margin < 0


def test_no_failure_in_sweep_is_below():
    levels = [-1.0] * 3 + table()[3:]
    assert choose_trim(levels, 0.20).code == 4


def test_wrong_length_fails():
    with pytest.raises(TrimError):
        choose_trim(table()[:15], 0.2)


def test_garbled_values_fail():
    levels = table()
    levels[5] = float("nan")
    with pytest.raises(TrimError):
        choose_trim(levels, 0.2)
    with pytest.raises(TrimError):
        choose_trim(table(), "0.2")
    with pytest.raises(TrimError):
        choose_trim(table(), 0.0)
