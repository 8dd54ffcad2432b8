import shutil
import subprocess
from pathlib import Path

import pytest

from avertbitloss import model_params as mp

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "params.sv", *sorted((ROOT / "model").glob("*_model.sv")),
           ROOT / "rtl" / "controller.sv", ROOT / "model" / "calibrate_tb.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")

# The rail is 0.30 V + 10 mV x code and trim code 9 fails at 0.405 V, so code 10 lies 5 mV
# below the failure and code 11 above it.
FAILURE = 0.405


def params(**canary):
    values = {
        "vdd": 1.8, "temp": 27, "vctrl": [0.9 + 0.018 * trim for trim in range(16)],
        "vfail": [FAILURE - 0.02 * (9 - trim) for trim in range(16)],
        "vset": [0.15 + 0.005 * code for code in range(64)], "ldo_gain": 2.0, "ldo_offset": 0.0,
        "ldo_rout_kohm": 0.0, "ldo_tau_cal_us": 0.02, "ldo_tau_sleep_us": 0.2, "hold_r_kohm": 0.5,
        "leak_v": [0.3, 1.8], "leak_na": [0.7, 3.8], "canary_iload_na": 0.175, "canary_cnode_ff": 14.0,
        "canary_kick_mv": 37, "canary_flag_mv": 150, "canary_slope_mv": 5, "canary_sample_us": 1.4,
        "canary_fall_mv": 26, "canary_stuck": 0,
    }
    values.update(canary)
    return values


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    work = tmp_path_factory.mktemp("canary_model")
    binary = work / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES], check=True)

    def calibrate(values):
        path = work / "params.txt"
        path.write_text(mp.format_params(values, "test"))
        run = subprocess.run(["vvp", "-n", str(binary), f"+params={path}", "+trim=9"], cwd=work,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stdout + run.stderr
        return int(mp.numbers(mp.read_figures(run.stdout), "model_code"))
    return calibrate


def test_fall_stage_flags_the_trial_next_to_failure(model):
    # 5 mV below failure the node falls 26 mV after S in about 5 us, while the level stage needs 17 us
    below = mp.decision_time_us(0.40, 0.037, 0.150, 0.0125, FAILURE - 0.40, 0.005, 1.4, 0.026)
    assert 3.0 < below < 6.0
    assert model(params()) == 11


def test_level_stage_alone_flags_no_trial(model):
    assert model(params(canary_fall_mv=500)) == 1
    assert model(params(canary_sample_us=100)) == 1


def test_fall_stage_never_flags_above_failure(model):
    # a large load and a fall stage that needs only 1 mV still hold every trial above failure
    assert model(params(canary_iload_na=100, canary_fall_mv=1)) == 11


def test_missing_fall_parameter_is_fatal(model, tmp_path):
    text = mp.format_params(params(), "test")
    path = tmp_path / "params.txt"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("canary_fall_mv")) + "\n")
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={path}", "+trim=9"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert "canary_fall_mv is missing" in run.stdout + run.stderr
