import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from canary_grid import collect, late, report  # noqa: E402

END = "Note: Simulation executed from .control section\n"


def full_log(code8=363.0, two_lsb="4.1"):
    lines = [f"vfail_mv_code{code} = {200.0 + code if code != 8 else code8}" for code in range(16)]
    lines += ["vf                  =  2.135000e-01", "step_min_mv = 11", "step_max_mv = 23",
              "decision_us = 5.2", f"decision_2lsb_us = {two_lsb}", "reset_recovers = 1"]
    return "\n".join(lines) + "\n" + END


def point_folder(root, corner, temp, vdd, log):
    folder = root / corner / "spec" / "canary" / f"{corner}_temp_{temp}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    return folder


def test_figures_are_read(tmp_path):
    point_folder(tmp_path, "tt", "27.0", "1.62", full_log())
    point = collect(tmp_path, ["tt"], [27.0], [1.62])[0]
    assert point["status"] == "finished"
    assert point["figures"]["vfail_mv_code8"] == 363.0
    assert point["figures"]["decision_2lsb_us"] == 4.1
    assert late(point, 8.0) is False


def test_missing_figure_is_named(tmp_path):
    log = full_log(two_lsb="missing").replace("vfail_mv_code3 = 203.0", "vfail_mv_code3 = missing")
    point_folder(tmp_path, "sf_hot", "0.0", "1.62", log)
    text = report(collect(tmp_path, ["sf_hot"], [0.0], [1.62]), 8.0)
    summary, codes = [re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith("sf  ")]
    assert summary[8] == "no flag"
    assert codes[3 + 3] == "missing"
    assert "Late: sf 0 C 1.62 V." in text


def test_slow_flag_is_late(tmp_path):
    point_folder(tmp_path, "tt", "70.0", "1.98", full_log(two_lsb="8.6"))
    assert late(collect(tmp_path, ["tt"], [70.0], [1.98])[0], 8.0) is True


def test_stopped_run_is_timed_out(tmp_path):
    folder = point_folder(tmp_path, "sf_hot", "0.0", "1.62", "vfail_mv_code0 = 231\nvfail_mv_code1 = missing\n")
    (tmp_path / "sf_hot.log").write_text(f"ngspice had not finished after 30 minutes; see {folder}/run.log\n")
    point = collect(tmp_path, ["sf_hot"], [0.0], [1.62])[0]
    assert point["status"] == "timed out"
    text = report([point], 8.0)
    assert "231" in text and "timed out" in text
    assert late(point, 8.0) is None


def test_point_without_folder_is_not_run(tmp_path):
    point_folder(tmp_path, "ff_hot", "70.0", "1.98", full_log())
    points = collect(tmp_path, ["ff_hot"], [0.0, 70.0], [1.98])
    assert [point["status"] for point in points] == ["not run", "finished"]
    assert "not run" in report(points, 8.0)


def test_folder_order_of_the_sweeps_does_not_matter(tmp_path):
    folder = tmp_path / "fs_hot" / "spec" / "canary" / "fs_hot_vdd_1.98_temp_0.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(full_log())
    assert collect(tmp_path, ["fs_hot"], [0.0], [1.98])[0]["status"] == "finished"


def test_decision_without_failure_is_missing(tmp_path):
    log = full_log(two_lsb="missing").replace("vfail_mv_code8 = 363.0", "vfail_mv_code8 = missing")
    point_folder(tmp_path, "tt", "70.0", "1.62", log)
    point = collect(tmp_path, ["tt"], [70.0], [1.62])[0]
    assert late(point, 8.0) is None
    summary = [re.split(r"\s{2,}", line) for line in report([point], 8.0).splitlines() if line.startswith("tt  ")][0]
    assert summary[4] == "missing" and summary[8] == "missing"


def test_trial_figures_join_the_static_ones(tmp_path):
    static = tmp_path / "tt" / "spec" / "canary" / "tt_temp_27_vdd_1.62"
    static.mkdir(parents=True)
    (static / "run.log").write_text("vfail_mv_code8 = 380\nstep_min_mv = 17\n")
    trial = tmp_path / "tt_trial" / "spec" / "canary_trial" / "tt_temp_27_vdd_1.62"
    trial.mkdir(parents=True)
    (trial / "run.log").write_text("vfail_mv_code8 = 382\ndecision_2lsb_us = 5.5\n")
    point = collect(tmp_path, ["tt"], [27.0], [1.62])[0]
    assert point["figures"]["decision_2lsb_us"] == 5.5
    assert point["figures"]["vfail_mv_code8"] == 382
    assert point["figures"]["step_min_mv"] == 17
