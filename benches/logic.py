#!/usr/bin/env python3
"""Logic bench: the controller RTL inside the real-number model, against a cycle reference."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
SOURCES = [ROOT / "model" / "params.sv", *sorted((ROOT / "model").glob("*_model.sv")),
           ROOT / "rtl" / "controller.sv", TESTBENCH]

# Sequence lengths in clock cycles
START_CYCLES = 4
TRIAL_CYCLES = 11
TRIALS = 6
REUSE_CYCLES = 3
FINISH_CYCLES = 4
SEARCH_CYCLES = START_CYCLES + TRIALS * TRIAL_CYCLES
FULL_SLEEP = SEARCH_CYCLES + FINISH_CYCLES + 6

# A trial this close to the canaries' failure has no sure outcome in the model
DECISION_MARGIN_V = 0.002
RAIL_STEP_V = 0.010
VARRAY_TOLERANCE_V = 0.005


class BenchError(Exception):
    pass


# Parameter files

def rail_volts(code):
    return 0.30 + RAIL_STEP_V * code


def edge_vfail(edge):
    """Failure voltage at which trials below code `edge` fail and the others hold."""
    return rail_volts(edge) - RAIL_STEP_V / 2


def controller_params(edges, stuck=0):
    """Parameters for cases about the controller. The canary load is a thousand times the
    real one and the kick 1 mV, so a trial below failure is flagged 10 ns into HOLD and
    one above it never is, by either stage, and the LDO settles within the RESET cycle. The
    trial outcome then depends only on the failure table."""
    if len(edges) != 16:
        raise BenchError("a failure table needs 16 trim codes")
    return {
        "vdd": [1.8],
        "temp": [27],
        "vctrl": [0.90 + 0.018 * trim for trim in range(16)],
        "vfail": [edge_vfail(edge) for edge in edges],
        "vset": [0.150 + 0.005 * code for code in range(64)],
        "ldo_gain": [2.0],
        "ldo_offset": [0.0],
        "ldo_rout_kohm": [0.0],
        "ldo_tau_cal_us": [0.02],
        "ldo_tau_sleep_us": [0.2],
        "hold_r_kohm": [1.0],
        "leak_v": [0.3, 0.6, 1.8],
        "leak_na": [20.0, 45.0, 300.0],
        "canary_iload_na": [1000.0],
        "canary_cnode_ff": [10.0],
        "canary_kick_mv": [1.0],
        "canary_flag_mv": [100.0],
        "canary_slope_mv": [1.0],
        "canary_sample_us": [0.5],
        "canary_fall_mv": [10.0],
        "canary_stuck": [stuck],
    }


def write_params(path, params):
    lines = ["# logic bench parameters, written by benches/logic.py"]
    for name, values in params.items():
        lines.append(name + " " + " ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# Reference

@dataclass
class Outputs:
    ready: int
    error: int
    array_ok: int
    code: int


class Reference:
    """The calibration sequence as the IP's ports describe it, a clock edge a step."""

    def __init__(self, params):
        self.gain = params["ldo_gain"][0]
        self.offset = params["ldo_offset"][0]
        self.vset = params["vset"]
        self.vfail = params["vfail"]
        self.stuck = int(params["canary_stuck"][0])
        self.reset()
        self.outputs = Outputs(0, 0, 0, 0)

    def reset(self):
        self.mode = "idle"
        self.cycle = 0
        self.highest_fail = 0
        self.code = 0
        self.code_valid = False
        self.recal_pending = False
        self.error = 0

    def trial_fails(self, trial, trim):
        if self.stuck:
            return True
        rail = self.gain * self.vset[trial] + self.offset
        if abs(rail - self.vfail[trim]) < DECISION_MARGIN_V:
            raise BenchError(f"trial {trial} lies within {DECISION_MARGIN_V * 1e3:.0f} mV "
                             f"of the failure at trim {trim}")
        return rail < self.vfail[trim]

    def held_rail(self):
        return self.gain * self.vset[self.code] + self.offset

    def step(self, rst_n, sleep, recal, trim):
        if not rst_n:
            self.reset()
            self.outputs = Outputs(0, 0, 0, 0)
            return self.outputs

        self.recal_pending = self.recal_pending or bool(recal)
        mode = self.mode
        self.cycle += 1

        if mode == "idle":
            if sleep and self.code_valid and not self.recal_pending:
                self.mode, self.cycle = "reuse", 0
            elif sleep:
                self.mode, self.cycle = "search", 0
                self.highest_fail = 0
                self.error = 0

        elif mode == "search":
            trial_index, phase = divmod(self.cycle - START_CYCLES - 1, TRIAL_CYCLES)
            if not sleep:
                self.mode = "idle"
            elif self.cycle > START_CYCLES and phase == TRIAL_CYCLES - 1:
                trial = self.highest_fail | (1 << (TRIALS - 1 - trial_index))
                failed = self.trial_fails(trial, trim)
                if failed:
                    self.highest_fail = trial
                if trial_index == TRIALS - 1:
                    self.recal_pending = bool(recal)
                    if failed and trial == 63:
                        self.mode = "failed"
                        self.error = 1
                        self.code, self.code_valid = 0, False
                    else:
                        self.mode, self.cycle = "finish", 0
                        self.code, self.code_valid = max(self.highest_fail + 1, 1), True

        elif mode == "reuse":
            if not sleep:
                self.mode = "idle"
            elif self.cycle == REUSE_CYCLES:
                self.mode, self.cycle = "finish", 0

        elif mode == "finish":
            # The array is still on VDD in the first finish cycle
            if not sleep:
                self.mode = "idle" if self.cycle == 1 else "wake"
            elif self.cycle == FINISH_CYCLES:
                self.mode = "held"

        elif mode == "held":
            if not sleep:
                self.mode = "wake"

        elif mode == "wake":
            self.mode = "idle"

        elif mode == "failed":
            if not sleep:
                self.mode = "idle"

        array_ok = int(self.mode in ("idle", "search", "reuse", "failed"))
        self.outputs = Outputs(int(self.mode == "held"), self.error, array_ok, self.code)
        return self.outputs


# Stimulus

@dataclass
class Stimulus:
    trim: int = 0
    rows: list = field(default_factory=list)

    def add(self, count, rst_n=1, sleep=0, recal=0):
        self.rows.extend([(rst_n, sleep, recal, self.trim)] * count)
        return self

    def reset(self, count=2):
        return self.add(count, rst_n=0).add(2)

    def sleep(self, count):
        return self.add(count, sleep=1)

    def wake(self, count=4):
        return self.add(count)

    def recal(self):
        return self.add(1, recal=1)

    def write(self, path):
        Path(path).write_text("".join(f"{r} {s} {c} {t}\n" for r, s, c, t in self.rows))


@dataclass
class Case:
    name: str
    params: dict
    stimulus: Stimulus


def edge_cases():
    """Every code's edge, none failing (0) and all failing (64), a search and a reuse each."""
    cases = []
    for first in range(0, 65, 16):
        edges = [min(first + trim, 64) for trim in range(16)]
        stimulus = Stimulus()
        for trim in range(16 if first < 64 else 1):
            stimulus.trim = trim
            stimulus.reset().sleep(FULL_SLEEP).wake().sleep(12).wake()
        cases.append(Case(f"edges_{first}", controller_params(edges), stimulus))
    return cases


def stuck_cases():
    cases = []
    for stuck in (0b001000, 0b100000):
        stimulus = Stimulus()
        stimulus.reset().sleep(FULL_SLEEP).wake().sleep(FULL_SLEEP).wake()
        cases.append(Case(f"stuck_{stuck:02x}", controller_params([10] * 16, stuck=stuck), stimulus))
    return cases


def abandon_cases():
    """Sleep dropped after each cycle of a search, of its finish and of the hold, then of a reuse."""
    params = controller_params([30] * 16)
    search = Stimulus()
    for length in range(1, FULL_SLEEP + 1):
        search.reset().sleep(length).wake().sleep(FULL_SLEEP).wake()
    reuse = Stimulus()
    reuse.reset().sleep(FULL_SLEEP).wake()
    for length in range(1, REUSE_CYCLES + FINISH_CYCLES + 4):
        reuse.sleep(length).wake(3).sleep(12).wake(3)
    return [Case("abandon_search", params, search), Case("abandon_reuse", params, reuse)]


def recal_cases():
    # trims 0..4 fail below 20, 40, 10, 64 and 12
    params = controller_params([20, 40, 10, 64, 12] + [25] * 11)
    stimulus = Stimulus()
    stimulus.reset().sleep(FULL_SLEEP).wake()

    # a new trim is not seen until recal
    stimulus.trim = 1
    stimulus.sleep(12).wake().recal().wake(2).sleep(FULL_SLEEP).wake()

    # recal during a hold, and recal in the cycle that raises sleep
    stimulus.trim = 2
    stimulus.sleep(20).add(1, sleep=1, recal=1).sleep(5).wake().sleep(FULL_SLEEP).wake()
    stimulus.trim = 4
    stimulus.add(1, sleep=1, recal=1).sleep(FULL_SLEEP).wake()

    # an abandoned recalibration searches again at the next sleep
    stimulus.trim = 0
    stimulus.recal().wake(2).sleep(30).wake().sleep(FULL_SLEEP).wake().sleep(12).wake()

    # an error, kept while awake, then cleared by the next search
    stimulus.trim = 3
    stimulus.recal().sleep(FULL_SLEEP).wake(6)
    stimulus.trim = 4
    stimulus.sleep(FULL_SLEEP).wake()

    # reset while held and while searching clears the stored code
    stimulus.sleep(12).reset().sleep(FULL_SLEEP).wake()
    stimulus.recal().sleep(40).reset(3).sleep(FULL_SLEEP).wake()
    return [Case("recal_and_reset", params, stimulus)]


def all_cases():
    return edge_cases() + stuck_cases() + abandon_cases() + recal_cases()


# Trace and comparison

TRACE_LINE = re.compile(r"^(\d+) ([01xz]) ([01xz]) ([01xz]) ([01xz]{6}) (\S+)$")


def read_trace(path, rows):
    """Rows of (cycle, ready, error, array_ok, code, varray); unknown bits read as None."""
    text = Path(path).read_text() if Path(path).exists() else None
    if text is None:
        raise BenchError(f"no trace {path}")
    trace = []
    for number, line in enumerate(text.splitlines()):
        match = TRACE_LINE.match(line)
        if not match or int(match.group(1)) != number:
            raise BenchError(f"{path}: garbled line {number + 1}: {line!r}")
        bits = [None if value in "xz" else int(value) for value in match.group(2, 3, 4)]
        code_text = match.group(5)
        code = None if re.search("[xz]", code_text) else int(code_text, 2)
        try:
            varray = float(match.group(6))
        except ValueError as exc:
            raise BenchError(f"{path}: garbled VARRAY on line {number + 1}") from exc
        trace.append((number, *bits, code, varray))
    if len(trace) != rows:
        raise BenchError(f"{path}: {len(trace)} cycles written for {rows} stimulus rows")
    return trace


def on_level(volts, level):
    return f"{volts:.3f} V" if abs(volts - level) > VARRAY_TOLERANCE_V else f"{level:.3f} V"


def compare(case, trace, report=print, limit=8):
    """Checks of every cycle against the reference: (checks, failures)."""
    reference = Reference(case.params)
    vdd = case.params["vdd"][0]
    checks = failures = 0
    for row, sample in zip(case.stimulus.rows, trace):
        expected = reference.step(*row)
        cycle, ready, error, array_ok, code, varray = sample
        results = [
            ("ready", ready, expected.ready),
            ("error", error, expected.error),
            ("array_ok", array_ok, expected.array_ok),
            ("code", code, expected.code),
        ]
        if expected.array_ok:
            results.append(("varray", on_level(varray, vdd), on_level(vdd, vdd)))
        if expected.ready:
            rail = reference.held_rail()
            results.append(("varray", on_level(varray, rail), on_level(rail, rail)))
        for name, seen, wanted in results:
            checks += 1
            if seen != wanted:
                failures += 1
                if failures <= limit:
                    report(f"FAIL {case.name} cycle {cycle}: {name} {seen}, expected {wanted}")
    return checks, failures


# Runs

def compile_bench(work):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog or vvp not found")
    binary = work / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def run_case(binary, work, case):
    params = work / f"{case.name}.params"
    stimulus = work / f"{case.name}.stim"
    trace = work / f"{case.name}.trace"
    write_params(params, case.params)
    case.stimulus.write(stimulus)
    trace.unlink(missing_ok=True)
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={stimulus}", f"+trace={trace}"],
        capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (work / f"{case.name}.log").write_text(log)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or "FATAL" in log or not unknowns:
        raise BenchError(f"{case.name}: the simulation failed:\n{log[-2000:]}")
    return read_trace(trace, len(case.stimulus.rows)), int(unknowns.group(1))


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        binary = compile_bench(work)
        cases = all_cases()
        checks = failures = unknowns = cycles = 0
        for case in cases:
            trace, case_unknowns = run_case(binary, work, case)
            case_checks, case_failures = compare(case, trace)
            print(f"case {case.name}: {len(trace)} cycles, {case_checks} checks, "
                  f"{case_failures} failed, {case_unknowns} unknown")
            checks += case_checks
            failures += case_failures
            unknowns += case_unknowns
            cycles += len(trace)
    except (BenchError, subprocess.TimeoutExpired) as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    print(f"cases = {len(cases)}")
    print(f"cycles = {cycles}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
