import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from model_records import failed_point  # noqa: E402
from avertbitloss.model_params import ModelError  # noqa: E402


def run_folder(tmp_path, name, log):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "command.log").write_text(log)
    return folder


def test_error_line_is_kept(tmp_path):
    folder = run_folder(tmp_path, "ss_cold_vdd_1.71", "rail_s = 9\nmodel: no failure voltage at trim codes [0]\n")
    assert failed_point(folder, "vdd") == {"vdd": 1.71, "failed": "no failure voltage at trim codes [0]"}


def test_stopped_run_is_named(tmp_path):
    point = failed_point(run_folder(tmp_path, "sf_hot_temp_15.0", ""), "temp")
    assert point["temp"] == 15.0
    assert "limit" in point["failed"]


def test_log_without_error_line_fails(tmp_path):
    with pytest.raises(ModelError):
        failed_point(run_folder(tmp_path, "tt_temp_5.0", "rail_s = 9\n"), "temp")


def test_folder_without_value_fails(tmp_path):
    with pytest.raises(ModelError):
        failed_point(run_folder(tmp_path, "tt", ""), "temp")
