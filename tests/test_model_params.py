import math
from pathlib import Path

import pytest

from avertbitloss import model_params as mp
from avertbitloss.model_params import ModelError

CASES = Path(__file__).parent / "cases" / "model"


# printed figures

def test_numbers_reads_one_and_several():
    figures = mp.read_figures("vfail_code9 = 0.385\nload_cross0 = 4.1e-06 1.03e-05\nnoise line\n")
    assert mp.numbers(figures, "vfail_code9") == pytest.approx(0.385)
    assert mp.numbers(figures, "load_cross0", 2) == pytest.approx([4.1e-6, 1.03e-5])


@pytest.mark.parametrize("text", ["iload0 = \n", "iload0 = 1.7e-10x\n", "iload0 = nan\n", "iload0 = 1 2\n"])
def test_numbers_refuses_garbled(text):
    with pytest.raises(ModelError):
        mp.numbers(mp.read_figures(text), "iload0")


def test_numbers_refuses_missing():
    with pytest.raises(ModelError):
        mp.numbers(mp.read_figures("iload1 = 1e-10\n"), "iload0")


# wrdata tables

def test_read_table():
    rows = mp.read_table(CASES / "dac.dat", 1)
    assert [row[1] for row in rows] == pytest.approx([0.150, 0.155, 0.160])


@pytest.mark.parametrize("name", ["dac_garbled.dat", "dac_short_row.dat", "no_such_file.dat"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(ModelError):
        mp.read_table(CASES / name, 1)


# rail DAC and LDO

def test_fit_line_gain_and_offset():
    xs = [0.15 + 0.045 * i for i in range(8)]
    gain, offset = mp.fit_line(xs, [2.0 * x + 0.0023 for x in xs])
    assert gain == pytest.approx(2.0)
    assert offset == pytest.approx(0.0023)
    gain, offset = mp.fit_line(xs, [-2.0 * x + 1.0 for x in xs])
    assert gain == pytest.approx(-2.0)


def test_rail_steps_find_the_long_unit():
    vset = [0.150 + 0.005 * code for code in range(64)]
    vset = [v + (0.005 if code >= 32 else 0.0) for code, v in enumerate(vset)]
    steps = mp.rail_steps_mv(vset, [0.1, 0.5], [0.2, 1.0])
    assert min(steps) == pytest.approx(10.0)
    assert max(steps) == pytest.approx(20.0)
    assert steps.index(max(steps)) == 31


def test_interpolate_refuses_a_falling_table():
    with pytest.raises(ModelError):
        mp.interpolate([0.3, 0.2], [0.6, 0.4], 0.25)


def step_response(tau_us, start, final, step_at=2e-6, end=12e-6):
    times = [i * 20e-9 for i in range(int(end / 20e-9) + 1)]
    values = [start if t < step_at else final + (start - final) * math.exp(-(t - step_at) / (tau_us * 1e-6))
              for t in times]
    return times, values


@pytest.mark.parametrize("start, final", [(0.46, 0.62), (0.62, 0.46)])
def test_settling_tau_both_directions(start, final):
    times, values = step_response(1.5, start, final)
    assert mp.settling_tau_us(times, values, 2e-6, 12e-6) == pytest.approx(1.5, rel=0.02)


def test_settling_without_a_step_fails():
    times, values = step_response(1.5, 0.46, 0.46)
    with pytest.raises(ModelError):
        mp.settling_tau_us(times, values, 2e-6, 12e-6)


# canary decision

def test_fall_rate_from_crossings_and_from_the_window():
    assert mp.fall_rate((0.45, 0.35), (4e-6, 10e-6), (0.5e-6, 10e-6), (0.5, 0.34)) == pytest.approx(0.1 / 6e-6)
    # no crossing: the window's fall
    assert mp.fall_rate((0.45, 0.35), (-1, -1), (0.5e-6, 10.5e-6), (0.60, 0.59)) == pytest.approx(0.01 / 10e-6)


@pytest.mark.parametrize("rates, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([2.0, 1.0, 3.0], 2)])
def test_fastest_canary_in_any_order(rates, index):
    assert mp.fastest_canary(rates) == index


# a fall stage that samples late and needs a large fall never flags first
NO_FALL = (100.0, 1.0)


def test_decision_time_of_the_level_stage():
    # 60 mV to fall at 16 mV/us on a fully off header
    assert mp.decision_time_us(0.315, 0.088, 0.167, 0.016, 10.0, 0.02, *NO_FALL) == pytest.approx(3.75, rel=1e-3)
    # one e-fold below failure the net rate is 63 % of the load's
    assert mp.decision_time_us(0.315, 0.088, 0.167, 0.016, 0.02, 0.02, *NO_FALL) \
        == pytest.approx(3.75 / mp.E_FOLD, rel=1e-3)


def test_decision_time_of_the_fall_stage():
    # 130 mV to the level stage, but 18 mV after the sample at 1.4 us
    assert mp.decision_time_us(0.385, 0.088, 0.167, 0.016, 10.0, 0.02, 1.4, 0.018) \
        == pytest.approx(1.4 + 0.018 / 0.016, rel=1e-3)
    net = 0.016 * mp.E_FOLD
    assert mp.decision_time_us(0.385, 0.088, 0.167, 0.016, 0.02, 0.02, 1.4, 0.018) \
        == pytest.approx(1.4 + 0.018 / net, rel=1e-3)


def test_decision_time_takes_the_earlier_stage():
    # the level stage is reached before S falls
    assert mp.decision_time_us(0.315, 0.088, 0.167, 0.016, 10.0, 0.02, 5.0, 0.018) == pytest.approx(3.75, rel=1e-3)
    # the kick alone flags
    assert mp.decision_time_us(0.25, 0.088, 0.167, 0.016, 10.0, 0.02, 1.4, 0.018) == 0.0


def test_decision_time_above_failure_never_flags():
    assert mp.decision_time_us(0.395, 0.088, 0.167, 0.016, -0.01, 0.02, 1.4, 0.018) is None


def synthetic_trials(slope, rate=0.016, kick=0.088, flag=0.167, failure=0.385, window=14.0, fall=NO_FALL):
    trials = []
    for distance in (-0.01, 0.01, 0.02, 0.04, 0.08):
        rail = failure - distance
        time_us = mp.decision_time_us(rail, kick, flag, rate, distance, slope, *fall) if distance > 0 else None
        trials.append((rail, distance, time_us if time_us is not None and time_us < window else None))
    return trials


@pytest.mark.parametrize("slope", [0.010, 0.040, 0.250])
def test_fit_slope_recovers_a_known_slope(slope):
    trials = synthetic_trials(slope)
    assert any(trial[2] is not None for trial in trials)
    assert mp.fit_slope(trials, 0.088, 0.167, 0.016, *NO_FALL, 14.0) == pytest.approx(slope, rel=0.05)


@pytest.mark.parametrize("slope", [0.010, 0.040, 0.250])
def test_fit_slope_recovers_a_known_slope_through_the_fall_stage(slope):
    trials = synthetic_trials(slope, fall=(1.4, 0.018))
    assert any(trial[2] is not None and trial[2] > 1.4 for trial in trials)
    assert mp.fit_slope(trials, 0.088, 0.167, 0.016, 1.4, 0.018, 14.0) == pytest.approx(slope, rel=0.05)


def test_fit_slope_without_the_fall_stage_reads_a_steeper_header():
    # flag times that only the fall stage gives need a far smaller slope from the level stage alone
    trials = synthetic_trials(0.040, fall=(1.4, 0.018))
    assert mp.fit_slope(trials, 0.088, 0.167, 0.016, *NO_FALL, 14.0) < 0.020


def test_fit_slope_without_a_flag_keeps_every_trial_unflagged():
    trials = [(0.385 - d, d, None) for d in (-0.01, 0.01, 0.02, 0.04, 0.08)]
    slope = mp.fit_slope(trials, 0.088, 0.167, 0.016, 1.4, 0.018, 14.0)
    for rail, distance, _ in trials[1:]:
        assert mp.decision_time_us(rail, 0.088, 0.167, 0.016, distance, slope, 1.4, 0.018) >= 14.0


def test_fit_slope_without_a_trial_below_failure_fails():
    with pytest.raises(ModelError):
        mp.fit_slope([(0.395, -0.01, None)], 0.088, 0.167, 0.016, 1.4, 0.018, 14.0)


def test_fit_slope_without_a_load_fails():
    with pytest.raises(ModelError):
        mp.fit_slope(synthetic_trials(0.04), 0.088, 0.167, 0.0, 1.4, 0.018, 14.0)


# parameter file

def complete():
    return {
        "vdd": 1.8, "temp": 27, "vctrl": [0.02 * i for i in range(16)], "vfail": [0.2 + 0.02 * i for i in range(16)],
        "vset": [0.15 + 0.005 * i for i in range(64)], "ldo_gain": 2.0, "ldo_offset": 0.002,
        "ldo_rout_kohm": 0.48, "ldo_tau_cal_us": 0.43, "ldo_tau_sleep_us": 1.9, "hold_r_kohm": 0.57,
        "leak_v": [0.3, 1.8], "leak_na": [0.68, 3.76], "canary_iload_na": 0.17, "canary_cnode_ff": 10.6,
        "canary_kick_mv": 88, "canary_flag_mv": 167, "canary_slope_mv": 256, "canary_sample_us": 1.4,
        "canary_fall_mv": 18, "canary_stuck": 0,
    }


def test_format_params():
    text = mp.format_params(complete(), "made by the test")
    lines = text.splitlines()
    assert lines[0] == "# made by the test"
    assert lines[1] == "vdd 1.8"
    assert len(next(line for line in lines if line.startswith("vset ")).split()) == 65


@pytest.mark.parametrize("change", [{"vset": [0.15] * 63}, {"leak_v": [0.3]}, {"ldo_gain": float("nan")}])
def test_format_params_refuses_bad_values(change):
    values = complete()
    values.update(change)
    with pytest.raises(ModelError):
        mp.format_params(values, "test")


def test_format_params_refuses_a_missing_name():
    values = complete()
    del values["canary_slope_mv"]
    with pytest.raises(ModelError):
        mp.format_params(values, "test")


@pytest.mark.parametrize("short_code", [1, 63])
def test_rail_steps_find_a_short_unit_at_either_end(short_code):
    vset = [0.150 + 0.005 * code - (0.0025 if code >= short_code else 0.0) for code in range(64)]
    steps = mp.rail_steps_mv(vset, [0.1, 0.5], [0.2, 1.0])
    assert min(steps) == pytest.approx(5.0)
    assert steps.index(min(steps)) == short_code - 1
    assert max(steps) == pytest.approx(10.0)
