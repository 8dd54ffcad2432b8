import pytest

from avertbitloss.trim import CODES, TrimError, choose_trim, search_trim, target_rail


def flags(first_failing):
    return [code >= first_failing for code in range(16)]


def test_lowest_failing_code():
    assert choose_trim(flags(6)) == (6, True)


def test_first_and_last_codes():
    assert choose_trim(flags(0)) == (0, True)
    assert choose_trim(flags(15)) == (15, True)


def test_no_failure_gives_highest_code_unreached():
    assert choose_trim([False] * 16) == (15, False)


def test_lowest_not_highest():
    # a non-monotonic canary set still takes the lowest failing code
    fails = [False] * 16
    fails[9] = True
    fails[4] = True
    assert choose_trim(fails) == (4, True)


def test_target_above_the_cell():
    # 70 mV above, not below, and in volts
    assert target_rail(0.290) == pytest.approx(0.360)
    assert target_rail(0.100, margin=0.025) == pytest.approx(0.125)


def test_garbled_input_fails():
    with pytest.raises(TrimError):
        choose_trim(flags(3)[:15])
    with pytest.raises(TrimError):
        choose_trim([0] * 16)
    with pytest.raises(TrimError):
        target_rail(float("nan"))
    with pytest.raises(TrimError):
        target_rail(0.0)
    with pytest.raises(TrimError):
        target_rail("0.2")


# Bisection

@pytest.mark.parametrize("first_failing", range(CODES + 1))
def test_search_agrees_with_the_sweep(first_failing):
    table = flags(first_failing)
    result, tried = search_trim(lambda code: table[code])
    assert result == choose_trim(table)
    assert len(tried) in (4, 5)
    assert len(set(tried)) == len(tried)


def test_search_starts_in_the_middle():
    _, tried = search_trim(lambda code: code >= 6)
    assert tried == [8, 4, 6, 5]


def test_search_without_failure_reports_unreached():
    result, tried = search_trim(lambda code: False)
    assert result == (CODES - 1, False)
    assert tried[-1] == CODES - 1


def test_search_rejects_a_non_boolean_flag():
    with pytest.raises(TrimError):
        search_trim(lambda code: 1)
