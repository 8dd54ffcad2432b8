import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def run_reference(params, stimulus):
    reference = logic.Reference(params)
    return [reference.step(*row) for row in stimulus.rows]


def first(outputs, name, start=0):
    return next(index for index, out in enumerate(outputs) if index >= start and getattr(out, name))


def perfect_trace(case, vdd=1.8):
    reference = logic.Reference(case.params)
    trace = []
    for cycle, row in enumerate(case.stimulus.rows):
        out = reference.step(*row)
        varray = reference.held_rail() if out.ready else vdd
        trace.append((cycle, out.ready, out.error, out.array_ok, out.code, varray))
    return trace


# Reference

def test_search_stores_the_edge_after_74_cycles():
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP)
    outputs = run_reference(logic.controller_params([23] * 16), stimulus)
    sleep_row = 4
    ready = first(outputs, "ready")
    assert ready - sleep_row == 74
    assert outputs[ready].code == 23
    assert outputs[ready - 5].array_ok == 1 and outputs[ready - 4].array_ok == 0


def test_no_failure_stores_code_1_and_all_failing_raise_error():
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP)
    none = run_reference(logic.controller_params([0] * 16), stimulus)
    assert none[-1].ready == 1 and none[-1].code == 1

    every = run_reference(logic.controller_params([64] * 16), stimulus)
    error = first(every, "error")
    assert error - 4 == 70
    assert not any(out.ready for out in every)
    assert every[-1].array_ok == 1 and every[-1].code == 0


def test_stuck_canary_raises_error():
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP)
    outputs = run_reference(logic.controller_params([10] * 16, stuck=0b000100), stimulus)
    assert outputs[-1].error == 1 and outputs[-1].ready == 0


def test_reuse_is_quick_and_abandoned_search_is_not_reused():
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP).wake()
    reuse_row = len(stimulus.rows)
    stimulus.sleep(12)
    outputs = run_reference(logic.controller_params([40] * 16), stimulus)
    assert first(outputs, "ready", reuse_row) - reuse_row == 7

    stimulus = logic.Stimulus().reset().sleep(30).wake()
    again_row = len(stimulus.rows)
    stimulus.sleep(logic.FULL_SLEEP)
    outputs = run_reference(logic.controller_params([40] * 16), stimulus)
    assert outputs[again_row - 1].code == 0
    assert first(outputs, "ready", again_row) - again_row == 74


def test_recal_makes_the_next_sleep_search():
    params = logic.controller_params([20, 40] + [25] * 14)
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP).wake()
    stimulus.trim = 1
    stimulus.sleep(12).wake()
    assert run_reference(params, stimulus)[-5].code == 20
    stimulus.recal().sleep(logic.FULL_SLEEP)
    assert run_reference(params, stimulus)[-1].code == 40


def test_trial_at_the_failure_is_refused():
    params = logic.controller_params([23] * 16)
    params["vfail"] = [logic.rail_volts(23)] * 16
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP)
    with pytest.raises(logic.BenchError):
        run_reference(params, stimulus)


# Comparison

@pytest.fixture
def case():
    stimulus = logic.Stimulus().reset().sleep(logic.FULL_SLEEP).wake()
    return logic.Case("known", logic.controller_params([23] * 16), stimulus)


def test_matching_trace_passes(case):
    checks, failures = logic.compare(case, perfect_trace(case), report=lambda line: None)
    assert failures == 0
    assert checks >= 4 * len(case.stimulus.rows)


@pytest.mark.parametrize("offset", [1, -1])
def test_code_off_by_one_either_way_fails(case, offset):
    trace = perfect_trace(case)
    trace = [row[:4] + (row[4] + offset,) + row[5:] if row[1] else row for row in trace]
    _, failures = logic.compare(case, trace, report=lambda line: None)
    assert failures == sum(1 for row in trace if row[1])


@pytest.mark.parametrize("volts", [0.9, 3.6])
def test_varray_off_vdd_fails(case, volts):
    trace = [row[:5] + (volts,) if row[3] else row for row in perfect_trace(case)]
    _, failures = logic.compare(case, trace, report=lambda line: None)
    assert failures == sum(1 for row in trace if row[3])


def test_unknown_bits_read_as_none_and_fail(case):
    trace = logic.read_trace(CASES / "unknown.trace", 4)
    assert trace[2][2] is None and trace[3][4] is None
    short = logic.Case("short", case.params, logic.Stimulus().reset())
    _, failures = logic.compare(short, trace, report=lambda line: None)
    assert failures == 2


@pytest.mark.parametrize("name, rows", [("garbled.trace", 3), ("skipped.trace", 2),
                                        ("unknown.trace", 5), ("missing.trace", 1)])
def test_bad_trace_is_refused(name, rows):
    with pytest.raises(logic.BenchError):
        logic.read_trace(CASES / name, rows)


def test_parameter_file_has_every_name(tmp_path):
    path = tmp_path / "case.params"
    logic.write_params(path, logic.controller_params([5] * 16))
    counts = {line.split()[0]: len(line.split()) - 1
              for line in path.read_text().splitlines() if not line.startswith("#")}
    assert len(counts) == 21
    assert counts["vctrl"] == counts["vfail"] == 16 and counts["vset"] == 64
    assert counts["leak_v"] == counts["leak_na"]
